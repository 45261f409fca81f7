# -----------------------------------------------------------------------------
# __init__.py      POHL analog layout primitives for SG13G2
# -----------------------------------------------------------------------------

from pohl.environment import problem as _problem

_found = _problem()
if _found:
    raise SystemExit(f"pohl: {_found}")
