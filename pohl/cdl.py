# -----------------------------------------------------------------------------
# cdl.py      rendered netlists as the kit's LVS deck reads them
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from pohl.errors import DesignError

MOS       = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE      = re.compile(r"^(w|l)=(\S+)$", re.I)
SUBCKT    = re.compile(r"^\.subckt\s+(\S+)", re.I)

# The deck reads transistors as M cards, MIM units as C cards and poly
# resistors as three-terminal R cards; a child cell stays an X call.
KINDS = {"cap_cmim": ("C", 2), "rppd": ("R", 3)}
KINDS.update({model: ("M", 4) for model in MOS})


def convert_line(line, where):
    """One X line of a kit device as the deck's card, w and l alone."""
    fields = line.split()
    models = [index for index, field in enumerate(fields) if field.lower() in KINDS]
    if not models:
        return line
    index = models[0]
    letter, terminals = KINDS[fields[index].lower()]
    if index != terminals + 1:
        raise DesignError(f"{where}: {fields[index]} needs {terminals} nets, not {index - 1}: {line.strip()}")
    sizes = {}
    for field in fields[index + 1:]:
        match = SIZE.match(field)
        if match:
            sizes[match.group(1).lower()] = match.group(2)
    if set(sizes) != {"w", "l"}:
        raise DesignError(f"{where}: no w and l in {line.strip()}")
    name = fields[0][1:] if fields[0][:1].upper() == "X" else fields[0]
    return " ".join([letter + name, *fields[1:index], fields[index].lower(), f"w={sizes['w']}", f"l={sizes['l']}"])


def convert(text, where="netlist"):
    """A rendered netlist with every kit device as the deck's card."""
    lines, converted = [], False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            # a continued port list passes; a continued device would lose its sizes
            if converted:
                raise DesignError(f"{where}, line {number}: a continued device line is not converted: {stripped}")
            lines.append(line)
            continue
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            lines.append(line)
            converted = False
            continue
        card = convert_line(stripped, f"{where}, line {number}")
        converted = card != stripped
        lines.append(card)
    return "\n".join(lines) + "\n"


def children(text):
    """Names of the cells that a netlist's X lines call, other than kit devices."""
    defined = {match.group(1) for match in map(SUBCKT.match, text.splitlines()) if match}
    called = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() == "X" and not any(field.lower() in KINDS for field in fields):
            called.add(fields[-1])
    return called - defined


def collect(top, folder):
    """The top cell's netlist and every child's, from the rendered folder, top first."""
    folder = Path(folder)
    order, pending = [], [top]
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise DesignError(f"netlist {path} of cell {name} is missing")
        order.append(name)
        pending += sorted(children(path.read_text()))
    return "".join(convert((folder / f"{name}.spice").read_text(), f"{name}.spice") for name in order)


def main(argv):
    if len(argv) != 4:
        print("usage: python -m pohl.cdl TOP NETLIST_FOLDER OUTPUT", file=sys.stderr)
        return 2
    try:
        text = collect(argv[1], argv[2])
    except DesignError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
