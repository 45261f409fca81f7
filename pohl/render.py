# -----------------------------------------------------------------------------
# render.py      SPICE topology plus sizes.toml to netlist
# -----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

from pohl import capacitor, mos, resistor
from pohl.errors import DesignError
from pohl.mos import junction
from pohl.tech import default_tech

NET_NAME = r"[A-Za-z_][\w.\[\]<>]*"
PLACEHOLDER = re.compile(rf"\{{([A-Za-z_]\w*)(?:\.([A-Za-z_]\w*))?(?:\?({NET_NAME}):({NET_NAME}))?\}}")
FINGER = "finger"
PASSIVES = ("cap_cmim", "rppd")     # sized by w and l alone, one line per unit


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"sizes file {path} is missing")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"sizes file {path} is garbled: {error}") from error
    check_types(path, sizes)
    return sizes


def whole(value, least=1):
    return not isinstance(value, bool) and isinstance(value, int) and value >= least


def check_types(path, sizes):
    """Every size a positive number of um and every count a whole number."""
    for group, entry in sizes.items():
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: {group} = {entry!r} is not a group of sizes")
        for key in ("w", "l"):
            value = entry.get(key)
            if key in entry and (isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0):
                raise DesignError(f"{path} [{group}]: {key} = {value!r} is not a positive number of um")
        for key in ("fingers", "segments"):
            if key in entry and not whole(entry[key]):
                raise DesignError(f"{path} [{group}]: {key} = {entry[key]!r} is not a whole number of at least 1")
        units = entry.get("units", {})
        if not isinstance(units, dict) or not all(whole(count) for count in units.values()):
            raise DesignError(f"{path} [{group}]: units = {units!r} needs a whole number of at least 1 "
                              f"for each branch")


def check_devices(path, sizes, tech=None):
    """Each group's finger against the kit's limits of its device."""
    tech = tech or default_tech()
    for group, entry in sizes.items():
        device, caller = entry.get("device"), f"{path} [{group}]"
        if device in mos.SUPPLY:
            mos.check_size(caller, tech, device, entry.get("w"), entry.get("l"))
        elif device == "cap_cmim":
            capacitor.check_size(caller, tech, entry.get("w"), entry.get("l"))
        elif device == "rppd":
            resistor.check_size(caller, tech, entry.get("w"), entry.get("l"))


def group_entry(sizes, group):
    """One group of sizes.toml, with its finger width, length and count."""
    if group not in sizes:
        raise DesignError(f"sizes has no group [{group}]")
    entry = sizes[group]
    for key in ("w", "l", "fingers"):
        if key not in entry:
            raise DesignError(f"sizes group [{group}] has no {key}")
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DesignError(f"sizes group [{group}] fingers = {fingers!r} is not a whole number of at least 1")
    return entry


def device_size(sizes, group, branch=None):
    """Total width, length and finger count of one device of a group, or of
    one finger where branch is finger."""
    entry = group_entry(sizes, group)
    if FINGER in entry.get("units", {}):
        raise DesignError(f"sizes group [{group}] names a branch {FINGER}, which means one finger")
    if branch == FINGER:
        return entry["w"], entry["l"], 1
    units = 1
    if branch is not None:
        if branch not in entry.get("units", {}):
            raise DesignError(f"sizes group [{group}] has no branch {branch} in units")
        units = entry["units"][branch]
    elif "units" in entry:
        raise DesignError(f"sizes group [{group}] has units, so name a branch as {{{group}.BRANCH}}")
    if not isinstance(units, int) or units < 1:
        raise DesignError(f"sizes group [{group}] branch {branch} needs a whole number of units, not {units}")
    fingers = entry["fingers"] * units
    return entry["w"] * fingers, entry["l"], fingers


def render(topology, sizes):
    """Netlist text with every placeholder replaced: {group} or
    {group.branch} by the device's size, {group.finger} by one finger, and
    {group.branch?odd:even} by the net odd where the device has an odd
    finger count, else even.

    A device of several fingers becomes one line per finger, as the
    primitives netlist them, because the kit model of one multi-finger line
    gives other gate capacitances than the fingers that the extraction
    returns. Every finger takes the drain and source of half a shared
    diffusion column, as drawn."""
    tech = default_tech()

    def parity(match):
        group, branch, odd, even = match.groups()
        if odd is None:
            return match.group(0)
        if branch == FINGER:
            raise DesignError(f"placeholder {match.group(0)} asks the parity of one finger")
        return odd if device_size(sizes, group, branch)[2] % 2 else even

    lines = []
    for line in topology.splitlines(keepends=True):
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue
        line = PLACEHOLDER.sub(parity, line)
        found = PLACEHOLDER.findall(line)
        if not found:
            lines.append(line)
            continue
        if len(found) > 1:
            raise DesignError(f"a line holds more than one size placeholder: {line.strip()}")
        group, branch = found[0][0], found[0][1] or None
        width, length, fingers = device_size(sizes, group, branch)
        finger = width / fingers
        if sizes[group].get("device") in PASSIVES:
            size = f"w={finger:.4g}u l={length:.4g}u"
        else:
            area, perimeter = junction(tech, finger, length)
            size = (f"w={finger:.4g}u l={length:.4g}u ng=1 ad={area:.4g}p as={area:.4g}p "
                    f"pd={perimeter:.4g}u ps={perimeter:.4g}u")
        name, rest = line.split(None, 1)
        for index in range(fingers):
            label = name if fingers == 1 else f"{name}_{index + 1}"
            lines.append(f"{label} " + PLACEHOLDER.sub(lambda match: size, rest))
    return "".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: python -m pohl.render TOPOLOGY SIZES OUTPUT", file=sys.stderr)
        return 2
    topology, sizes, output = argv[1:]
    try:
        if not Path(topology).is_file():
            raise DesignError(f"topology {topology} is missing")
        values = load_sizes(sizes)
        check_devices(sizes, values)
        text = render(Path(topology).read_text(), values)
    except DesignError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    header = f"* Generated by pohl.render from {topology} and {sizes}; do not edit.\n"
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
