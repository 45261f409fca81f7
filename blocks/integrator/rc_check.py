# -----------------------------------------------------------------------------
# rc_check.py      measured RC against R times C of the extraction
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from pohl.resistor import segment_resistance  # noqa: E402
from pohl.tech import default_tech  # noqa: E402

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(?:(\S+)\s+)?(rppd|cap_cmim)\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([\d.eE+-]+)(u?)", re.I)
WIRING = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", re.I)

# The in-band RC at 10 MHz is R C with three more terms: the summing node,
# feedback capacitor and strays over the OTA's loaded gain, the OTA's output
# time constant in place, (C + CL) / Gm, and the leak of the finite gain in
# quadrature. The sum leaves out the devices' own capacitance on the
# summing node (the OTA gates and the switch junctions), which the
# extraction does not list, so it may fall short by a little more than it
# may run over.
LOWEST, HIGHEST = 0.96, 1.02
FREQUENCY = 10e6

# plate nets of side A's array, by trim bit
PLATES = {1: "xca_p1", 2: "xca_p2", 4: "xca_p4"}


class CheckError(Exception):
    """A netlist, log or kit file that is missing or garbled."""


# -----------------------------------------------------------------------------
# Kit values at the typical corner
# -----------------------------------------------------------------------------

def kit_capacitance():
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at cap_typ."""
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corners, model = models / "cornerCAP.lib", models / "capacitors_mod.lib"
    for path in (corners, model):
        if not path.is_file():
            raise CheckError(f"kit model file {path} is missing")
    section = re.search(r"(?is)^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners.read_text(), re.M)
    area = section and re.search(r"cap_carea\s*=\s*([\d.eE+-]+)", section.group(1))
    perimeter = re.search(r"cmim_core\s+C\s*\(.*?CJSW\s*=\s*([\d.eE+-]+)", model.read_text())
    if not area or not perimeter:
        raise CheckError("the kit's cap_cmim area or perimeter capacitance was not found")
    return float(area.group(1)), float(perimeter.group(1))


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def wiring(path, top, bottoms):
    """Farads of the extracted wiring capacitors between top and the bottom nets."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        match = WIRING.match(line.strip())
        if match:
            first, second, value = match.group(1).lower(), match.group(2).lower(), float(match.group(3))
            if {first, second} & {top} and {first, second} & set(bottoms):
                total += value
    return total


def devices(path):
    """(model, first net, second net, w um, l um) of every rppd and cap_cmim."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} is missing")
    found = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        first, second, _, model, rest = match.groups()
        sizes = {key.lower(): float(value) * (1 if unit else 1e6) for key, value, unit in SIZE.findall(rest)}
        if set(sizes) != {"w", "l"}:
            raise CheckError(f"{path}: no w and l in {line.strip()!r}")
        found.append((model.lower(), first.lower(), second.lower(), sizes["w"], sizes["l"]))
    if not found:
        raise CheckError(f"{path}: no rppd or cap_cmim device")
    return found


def resistance(found, start, end, tech):
    """Ohms of the series chain of rppd segments from start to end."""
    links = {}
    for model, first, second, w, l in found:
        if model == "rppd" and first != second:
            links.setdefault(first, []).append((second, w, l))
            links.setdefault(second, []).append((first, w, l))
    total, net, previous = 0.0, start, None
    while net != end:
        onward = [link for link in links.get(net, []) if link[0] != previous]
        if len(onward) != 1:
            raise CheckError(f"the resistor from {start} to {end} is no single chain at net {net}")
        previous, (net, w, l) = net, onward[0]
        total += segment_resistance(tech, w, l)
    return total


def capacitance(found, top, bottoms, area, perimeter):
    """Farads of the cap_cmim units between top and any of the bottom nets."""
    total = sum(area * w * l + perimeter * 2 * (w + l) for model, first, second, w, l in found
                if model == "cap_cmim" and first == top and second in bottoms)
    if total == 0:
        raise CheckError(f"no cap_cmim unit between {top} and {', '.join(sorted(bottoms))}")
    return total


def strays(found, netlist, top, bottoms, area, perimeter):
    """Farads on top that do not reach the bottom nets: open units and wiring."""
    units = sum(area * w * l + perimeter * 2 * (w + l) for model, first, second, w, l in found
                if model == "cap_cmim" and top in (first, second) and not {first, second} & set(bottoms))
    wires = 0.0
    for line in Path(netlist).read_text().splitlines():
        match = WIRING.match(line.strip())
        if match:
            nets = {match.group(1).lower(), match.group(2).lower()}
            if top in nets and not nets & set(bottoms) and len(nets) == 2:
                wires += float(match.group(3))
    return units + wires


def figure(path, name):
    """The one value of a figure that a bench log prints."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"bench log {path} is missing")
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text())
    if len(values) != 1:
        raise CheckError(f"{path}: {len(values)} values of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"{path}: {name} = {values[0]!r} is not a number") from None
    if not value > 0:
        raise CheckError(f"{path}: {name} = {value} is not above zero")
    return value


def terms(r, c, stray, gain, tau):
    """Each term of the in-band RC in seconds, and their sum."""
    omega = 2 * math.pi * FREQUENCY
    found = {
        "R C": r * c,
        "R (C + Cs) / A": r * (c + stray) / gain,
        "(C + CL) / Gm": tau,
    }
    along = sum(found.values())
    across = (1 / gain - omega ** 2 * r * (c + stray) * tau) / omega
    found["leak, in quadrature"] = math.hypot(along, across) - along
    return found, math.hypot(along, across)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def check(netlist, log, code=3):
    """R, C, the strays on sa, the loaded gain, the OTA's time constant and
    the measured RC at code, all in ohms, farads and seconds."""
    tech = default_tech()
    found = devices(netlist)
    area, perimeter = kit_capacitance()
    bottoms = {"outp"} | {net for bit, net in PLATES.items() if code & bit}
    r = resistance(found, "inp", "sa", tech)
    c = capacitance(found, "sa", bottoms, area, perimeter) + wiring(netlist, "sa", bottoms)
    stray = strays(found, netlist, "sa", bottoms, area, perimeter)
    gain = figure(log, "dc_gain")
    tau = figure(log, f"ota_tau_code{code}_ns") * 1e-9
    rc = figure(log, f"rc_code{code}_ns") * 1e-9
    return dict(r=r, c=c, stray=stray, gain=gain, tau=tau, rc=rc)


def main(argv):
    parser = argparse.ArgumentParser(description="measured in-band RC at code 3 against its terms")
    parser.add_argument("netlist", help="extracted integrator netlist")
    parser.add_argument("log", help="trim bench log at typical")
    arguments = parser.parse_args(argv[1:])
    try:
        values = check(arguments.netlist, arguments.log)
    except CheckError as error:
        print(f"rc_check: {error}", file=sys.stderr)
        return 1
    parts, total = terms(values["r"], values["c"], values["stray"], values["gain"], values["tau"])
    rc = values["rc"]
    print(f"rc_check: R = {values['r'] / 1e3:.2f} kohm, C = {values['c'] * 1e15:.2f} fF, "
          f"strays on sa = {values['stray'] * 1e15:.2f} fF, A = {values['gain']:.2f}")
    for name, value in parts.items():
        print(f"rc_check:   {name:<22} {value * 1e9:7.3f} ns  {value / rc:6.1%}")
    print(f"rc_check:   {'sum':<22} {total * 1e9:7.3f} ns  {total / rc:6.1%}")
    print(f"rc_check: measured {rc * 1e9:.3f} ns, {rc / (values['r'] * values['c']):.3f} times R C")
    ratio = total / rc
    if not LOWEST <= ratio <= HIGHEST:
        print(f"rc_check: FAIL, the terms sum to {ratio:.3f} of the measured RC, outside {LOWEST:g} to "
              f"{HIGHEST:g}", file=sys.stderr)
        return 1
    print(f"rc_check: PASS, the terms sum to {ratio:.3f} of the measured RC, inside {LOWEST:g} to {HIGHEST:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
