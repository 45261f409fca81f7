# -----------------------------------------------------------------------------
# phase_study.py      where the integrator's excess phase comes from
# -----------------------------------------------------------------------------

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "integrator"))

from figures import rst_table  # noqa: E402
from pohl.tech import default_tech  # noqa: E402
from rc_check import CheckError, devices, resistance  # noqa: E402
from sizing.corners import header, load_corners, spiceinit  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "phase_study"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
NAMES = ["phase_lag_10mhz_deg", "phase_lag_30mhz_deg", "ota_in_place_ugf_mhz"]
CHAINS = [("inp", "sa"), ("inn", "sb")]

VARIANTS = {
    "as built": "the extracted integrator with the next integrator's loads",
    "no string wiring": "the extracted wiring capacitance of the input strings' inner nets dropped",
    "ideal strings": "each input string replaced by one resistor of its value, so that the rppd model's "
                     "own capacitance goes too",
    "no loads": "the 50 kohm loads on the outputs left out",
    "no output wiring": "the extracted wiring capacitance of outp and outn dropped",
}


class StudyError(Exception):
    """An extraction that is missing or a run that printed no figure."""


# -----------------------------------------------------------------------------
# Netlist edits
# -----------------------------------------------------------------------------

def chain_nets(found, start, end):
    """Inner nets of the rppd chain from start to end."""
    links = {}
    for model, first, second, *_ in found:
        if model == "rppd" and first != second:
            links.setdefault(first, []).append(second)
            links.setdefault(second, []).append(first)
    nets, net, previous = [], start, None
    while net != end:
        onward = [other for other in links.get(net, []) if other != previous]
        if len(onward) != 1:
            raise StudyError(f"the string from {start} to {end} is no single chain at {net}")
        previous, net = net, onward[0]
        nets.append(net)
    return nets[:-1]


def inner_nets(found):
    return set().union(*(chain_nets(found, start, end) for start, end in CHAINS))


def no_string_wiring(text, netlist):
    inner = inner_nets(devices(netlist))
    return "\n".join(line for line in text.splitlines()
                     if not (line.startswith("C") and set(line.split()[1:3]) & inner)) + "\n"


def ideal_strings(text, netlist):
    found = devices(netlist)
    tech = default_tech()
    inner = inner_nets(found)
    resistors = [f"Rstudy_{end} {start} {end} {resistance(found, start, end, tech):.6g}" for start, end in CHAINS]
    kept = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "X" and "rppd" in fields and {fields[1], fields[2]} & (inner | {"inp", "inn"}):
            continue
        if fields and fields[0][0] == "C" and set(fields[1:3]) & inner:
            continue
        if line.startswith(".ends"):
            kept += resistors
        kept.append(line)
    return "\n".join(kept) + "\n"


def no_output_wiring(text):
    return "\n".join(line for line in text.splitlines()
                     if not (line.startswith("C") and set(line.split()[1:3]) & {"outp", "outn"})) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def deck(corner, variant):
    bench = (ROOT / "benches" / "integrator_ac.inc").read_text().replace("$ROOT", str(ROOT))
    if variant == "no loads":
        bench = "\n".join(line for line in bench.splitlines() if not re.match(r"XL[PN]\s", line))
    return "\n".join([
        f"* phase study, {variant}, {corner.name}",
        header(corner),
        ".include integrator.spice",
        f".include {EXTRACTED / 'gallery_resistor_string_input.spice'}",
        f".include {EXTRACTED / 'bias.spice'}",
        bench,
        ".control",
        f"setcs project_root = {ROOT}",
        f"source {ROOT / 'benches' / 'coefficients.ctl'}",
        ".endc",
        ".end",
        "",
    ])


def run(corner, variant, netlist_text):
    folder = WORK / f"{corner.name}_{variant.replace(' ', '_')}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "integrator.spice").write_text(netlist_text)
    (folder / "run.sp").write_text(deck(corner, variant))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in figures]
    if result.returncode or missing:
        raise StudyError(f"{folder / 'run.log'}: no {', '.join(missing) or 'clean exit'}")
    return figures


def main():
    netlist = EXTRACTED / "integrator.spice"
    for path in (netlist, EXTRACTED / "gallery_resistor_string_input.spice", EXTRACTED / "bias.spice"):
        if not path.is_file():
            print(f"phase_study: {path} is missing; run make phase-study", file=sys.stderr)
            return 1
    text = netlist.read_text()
    try:
        texts = {"as built": text, "no string wiring": no_string_wiring(text, netlist),
                 "ideal strings": ideal_strings(text, netlist), "no loads": text,
                 "no output wiring": no_output_wiring(text)}
    except (CheckError, StudyError) as error:
        print(f"phase_study: {error}", file=sys.stderr)
        return 1

    corners = list(load_corners().values())
    jobs = [(corner, variant) for corner in corners for variant in VARIANTS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(run, *job, texts[job[1]]) for job in jobs}
    try:
        results = {job: future.result() for job, future in futures.items()}
    except StudyError as error:
        print(f"phase_study: {error}", file=sys.stderr)
        return 1

    rows = []
    for corner in corners:
        base = results[(corner, "as built")]
        row = [corner.name, f"{base['ota_in_place_ugf_mhz']:.0f}", f"{base['phase_lag_10mhz_deg']:.1f}",
               f"{base['phase_lag_30mhz_deg']:.1f}"]
        for variant in list(VARIANTS)[1:]:
            moved = results[(corner, variant)]["phase_lag_30mhz_deg"] - base["phase_lag_30mhz_deg"]
            row.append(f"{moved:+.1f}")
        rows.append(row)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        ".. Generated by doc/phase_study.py (make phase-study); do not edit.",
        "",
        f"Run of ``make phase-study`` at commit ``{commit}``, {stamp}, on the extracted ``integrator``",
        "at code 3. The lag is that of the transfer beyond 90 deg; the last four columns give how far",
        "each variant moves the lag at 30 MHz.",
        "",
        rst_table(["Corner", "OTA in place (MHz)", "Lag 10 MHz", "Lag 30 MHz"]
                  + [f"{variant.capitalize()}" for variant in list(VARIANTS)[1:]], rows),
        "",
        "The variants are:",
        "",
    ] + [f"- {variant}: {about}." for variant, about in list(VARIANTS.items())[1:]] + [""]
    (ROOT / "doc" / "phase_study.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
