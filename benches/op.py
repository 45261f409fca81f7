# -----------------------------------------------------------------------------
# op.py      OTA operating point and device current ratios
# -----------------------------------------------------------------------------
# Runs the deck op.sp on the netlist in SIGNOFF_NETLIST with the models of
# SIGNOFF_HEADER, in the folder SIGNOFF_DIR, as signoff does for a command
# bench. Run by hand, the folder must hold a .spiceinit that loads the kit's
# OSDI models (or SPICE_USERINIT_DIR must name one), and PDK must be set.

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "op.sp"
CELL = "ota"

MOS = re.compile(r"sg13_(?:lv|hv)_([np])mos")
PARAMETER = re.compile(r"[^=\s]+=[^=\s]+")
CURRENT = re.compile(r"^@n\.(\S+)\[ids\]\s*=\s*(\S+)\s*$", re.I)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
ECHO = re.compile(r'(?m)^\s*echo\s+"([A-Za-z_]\w*)\s*=')
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|no such (vector|device)|"
                   r"not available|unable to open|undefined parameter|unknown subckt|could not find", re.I)


class BenchError(Exception):
    """A netlist, deck or simulation from which no figure can be taken."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def kind(self):
        return MOS.fullmatch(self.model)[1] + "mos"


@dataclass(frozen=True)
class DeviceClass:
    kind: str
    ends: tuple
    gate: str = None

    def holds(self, device):
        # Extraction writes drain and source in either order.
        return (device.kind == self.kind and {device.drain, device.source} == set(self.ends)
                and self.gate in (None, device.gate))


# -----------------------------------------------------------------------------
# Device classes of the OTA
# -----------------------------------------------------------------------------
CLASSES = {
    "mirror_out_a":   DeviceClass("pmos", ("pp", "vdd"), "d1a"),
    "mirror_diode_a": DeviceClass("pmos", ("qa", "vdd"), "d1a"),
    "mirror_out_b":   DeviceClass("pmos", ("pn", "vdd"), "d1b"),
    "mirror_diode_b": DeviceClass("pmos", ("qb", "vdd"), "d1b"),
    "steered_a":      DeviceClass("nmos", ("np", "vss"), "cmfb"),
    "sink_a":         DeviceClass("nmos", ("np", "vss")),
    "steered_b":      DeviceClass("nmos", ("nn", "vss"), "cmfb"),
    "sink_b":         DeviceClass("nmos", ("nn", "vss")),
    "load_cs":        DeviceClass("pmos", ("cs", "vdd"), "cs"),
    "load_cv":        DeviceClass("pmos", ("cv", "vdd"), "cv"),
}


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def parse_device(line):
    """One kit MOS instance line of the cell."""
    words = re.split(r"\s+(?:\$|;).*", line.strip())[0].split()
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    head, parameters = words[:count], words[count:]
    if len(head) != 6 or not MOS.fullmatch(head[5].lower()):
        raise BenchError(f"device line not understood, not a kit MOS with four nets: {line.strip()}")
    if not all(PARAMETER.fullmatch(word) for word in parameters):
        raise BenchError(f"device line not understood, garbled parameters: {line.strip()}")
    return Device(*(word.lower() for word in head))


def read_devices(path, cell=CELL):
    """Devices of the cell's subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    lines = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace")).split("\n")
    devices, inside, found = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif keyword.startswith(".ends") and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            devices.append(parse_device(line))
    if not found:
        raise BenchError(f"netlist {path} holds no subcircuit {cell}")
    if inside:
        raise BenchError(f"subcircuit {cell} in {path} has no .ends")
    return devices


def classify(devices, classes=CLASSES):
    """Device names of each class; every class must hold at least one device."""
    members = {name: [device.name for device in devices if rule.holds(device)] for name, rule in classes.items()}
    empty = [name for name, names in members.items() if not names]
    if empty:
        raise BenchError(f"no device in class {', '.join(empty)}")
    return members


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def divide(numerator, denominator, name):
    if not (math.isfinite(numerator) and math.isfinite(denominator)) or denominator <= 0:
        raise BenchError(f"{name} cannot be formed from {numerator:g} A over {denominator:g} A")
    return numerator / denominator


def ratios(current):
    """Figures from the summed current of each class, in A."""
    return {
        "mirror_ratio_a": divide(current["mirror_out_a"], current["mirror_diode_a"], "mirror_ratio_a"),
        "mirror_ratio_b": divide(current["mirror_out_b"], current["mirror_diode_b"], "mirror_ratio_b"),
        "steer_share_a":  divide(current["steered_a"], current["sink_a"], "steer_share_a"),
        "steer_share_b":  divide(current["steered_b"], current["sink_b"], "steer_share_b"),
        "cmfb_position":  divide(current["load_cs"], current["load_cs"] + current["load_cv"], "cmfb_position"),
    }


def class_currents(members, currents):
    """Sum over the fingers of each class; PSP gives ids in the direction of conduction."""
    missing = sorted({name for names in members.values() for name in names} - set(currents))
    if missing:
        raise BenchError(f"ngspice printed no ids for {', '.join(missing)}")
    return {name: sum(currents[device] for device in names) for name, names in members.items()}


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {text}")
    return value


def read_output(text, instance, expected):
    """Device currents by device name and the deck's own figures, from ngspice's output."""
    currents, figures = {}, {}
    prefix = f"{instance}."
    for line in text.splitlines():
        line = line.strip()
        if match := CURRENT.match(line):
            path = match[1].lower()
            if path.startswith(prefix):
                currents[path[len(prefix):].split(".")[0]] = number(match[2], f"ids of {path}")
        elif (match := FIGURE.match(line)) and match[1] in expected:
            figures.setdefault(match[1], []).append(number(match[2], match[1]))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    return currents, figures


# -----------------------------------------------------------------------------
# Deck and run
# -----------------------------------------------------------------------------

def instance_of(body, cell=CELL):
    match = re.search(rf"(?im)^(x\S*)\s.*\s{cell}\s*$", body)
    if not match:
        raise BenchError(f"the deck {DECK.name} instantiates no {cell}")
    return match[1].lower()


def build_deck(text, header, netlist, devices, instance):
    """The deck with the netlist and header, and the device currents printed after its first op."""
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    lines = [line for line in body.split("\n") if line.strip().lower() != ".end"]
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    first_op = next((index for index, line in enumerate(lines)
                     if control is not None and index > control and line.strip().lower() == "op"), None)
    if first_op is None:
        raise BenchError(f"the deck {DECK.name} runs no op in its .control section")
    probes = [f"print @n.{instance}.{device.name}.n{device.model}[ids]" for device in devices]
    lines[first_op + 1:first_op + 1] = probes

    # The header goes last, so that its parameters win over the deck's defaults.
    return "\n".join([title, f'.include "{netlist}"', *lines, f'.include "{header}"', ".end", ""])


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}, see {log}")
    return result.stdout


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return Path(value).resolve()


def measure():
    header, netlist, folder = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_DIR")
    if not header.is_file():
        raise BenchError(f"header {header} is missing")
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} is missing")
    devices = read_devices(netlist)
    members = classify(devices)

    text = DECK.read_text()
    instance = instance_of(text)
    used = {name for names in members.values() for name in names}
    deck = build_deck(text, header, netlist, [device for device in devices if device.name in used], instance)
    run = f"op_{os.environ.get('SIGNOFF_CORNER') or 'run'}"
    currents, figures = read_output(simulate(folder, run, deck), instance, ECHO.findall(text))

    for name, value in ratios(class_currents(members, currents)).items():
        figures[name] = [value]
    return figures


def main():
    try:
        figures = measure()
    except BenchError as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
