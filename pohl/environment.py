# -----------------------------------------------------------------------------
# environment.py      Python version and packages that POHL needs
# -----------------------------------------------------------------------------

import importlib
import sys

LEAST = (3, 11)
FIX = "give make PYTHON=/path/to/python, or set PYTHON_EXE to the kit's KLayout Python"


def problem(version=None, modules=("klayout.db",)):
    """One line naming what this Python lacks and the fix, or None."""
    version = version or sys.version_info
    if tuple(version[:2]) < LEAST:
        return (f"POHL needs Python {LEAST[0]}.{LEAST[1]} or newer (for tomllib), and this is "
                f"{version[0]}.{version[1]} at {sys.executable}; {FIX}")
    for module in modules:
        try:
            importlib.import_module(module)
        except ImportError:
            return f"POHL needs the {module.split('.')[0]} module, which {sys.executable} lacks; {FIX}"
    return None


def main():
    found = problem()
    if found:
        print(f"pohl: {found}", file=sys.stderr)
        return 1
    print(f"pohl: Python {sys.version.split()[0]} at {sys.executable} has what POHL needs")
    return 0
