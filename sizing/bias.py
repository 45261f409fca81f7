# -----------------------------------------------------------------------------
# bias.py      differential evolution over the bias reference sizes
# -----------------------------------------------------------------------------

import argparse
import copy
import csv
import json
import math
import multiprocessing
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from pohl.errors import DesignError
from pohl.primitive import subckt
from pohl.render import load_sizes, render
from pohl.resistor import resistor_string
from pohl.tech import default_tech
from sizing.corners import ROOT, header, load_corners, spiceinit
from sizing.errors import SizingError
from sizing.workers import start as start_worker, state as _worker
from sizing.space import GRID, Variable, dump

SIZES    = ROOT / "blocks" / "bias" / "sizes.toml"
TOPOLOGY = ROOT / "blocks" / "bias" / "bias.spice"
OUTPUT   = ROOT / "build" / "sizing"
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED   = 1e6
TARGET   = 2e-6         # A from each output at typical, as the OTA was sized
OUTPUTS  = 4

# The pair's wide side is ratio times its diode side; every other size not
# listed stays as sizes.toml has it.
VARIABLES = (
    Variable("pair.w",             1.00, 5.00, GRID),
    Variable("pair.l",             0.50, 3.00, GRID),
    Variable("pair.units.diode",   2,    12,   1),
    Variable("pair.ratio",         4,    12,   1),
    Variable("mirror.w",           0.50, 4.00, GRID),
    Variable("mirror.l",           2.00, 10.0, GRID),
    Variable("out.w",              0.50, 5.00, GRID),
    Variable("out.l",              0.50, 6.00, GRID),
)

# The resistor sets the scale alone, so the search leaves it and the chosen
# sizes get the segment length that puts 2 uA on each output at typical.
SCALE_STEPS = 4

# Margins asked at every corner, with the weight of each missing unit
LAW_LIMIT   = 1.5       # % from the T/R law, against typical
SCALE_LIMIT = 0.5       # % from 2 uA at typical
SATURATION  = 0.05      # V above the least drain voltage of a device
STARTUP_OFF = 0.1       # V on sx once the core runs, well under the kick's threshold
WEIGHTS = dict(law=5.0, saturation=200.0, startup=200.0)


# -----------------------------------------------------------------------------
# Sizes and netlists
# -----------------------------------------------------------------------------

def vector_of(sizes):
    values = []
    for variable in VARIABLES:
        if variable.name == "pair.ratio":
            units = sizes["pair"]["units"]
            values.append(units["wide"] / units["diode"])
            continue
        group, *keys = variable.name.split(".")
        entry = sizes[group]
        for key in keys:
            entry = entry[key]
        values.append(entry)
    return values


def apply(base, vector):
    """A copy of the sizes with every variable set, on its grid."""
    if len(vector) != len(VARIABLES):
        raise SizingError(f"a vector of {len(vector)} values for {len(VARIABLES)} variables")
    sizes = copy.deepcopy(base)
    values = {variable.name: variable.snap(value) for variable, value in zip(VARIABLES, vector)}
    for name, value in values.items():
        group, *keys = name.split(".")
        if name == "pair.ratio":
            continue
        if keys[0] == "units":
            sizes[group]["units"][keys[1]] = value
        else:
            sizes[group][keys[0]] = value
    # The layout splits the wide side into mirrored halves of even counts.
    wide = int(values["pair.ratio"]) * sizes["pair"]["units"]["diode"]
    sizes["pair"]["units"]["wide"] = max(8, 4 * round(wide / 4))
    return sizes


def netlists(sizes, tech=None):
    """The bias schematic and its resistor string, as the build renders them."""
    tech = tech or default_tech()
    entry = sizes["resistor"]
    layout = db.Layout()
    layout.dbu = tech.dbu
    string = resistor_string(layout, "gallery_resistor_string_bias", entry["w"], entry["l"], entry["segments"],
                             tech=tech)
    resistor = subckt("gallery_resistor_string_bias", string.ports, string.devices, origin="sizing.bias")
    return render(TOPOLOGY.read_text(), sizes) + resistor


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------
# Each output feeds a copy of the OTA's bias diode, two fingers of 0.52 um by
# 0.99 um. The ideal source is the law of the benches' ideal ibias.

LOADS = "".join(f"Vout{index} src{index} ibias{index} 0\n"
                f"XLA{index} ibias{index} ibias{index} vss vss sg13_lv_nmos w=0.52u l=0.99u ng=1\n"
                f"XLB{index} ibias{index} ibias{index} vss vss sg13_lv_nmos w=0.52u l=0.99u ng=1\n"
                for index in range(1, OUTPUTS + 1))
OUTPUT_FIGURES = "".join(f'let out{index}_a = i(vout{index})\necho "out{index}_a = $&out{index}_a"\n'
                         for index in range(1, OUTPUTS + 1))
VOLTAGES = {
    "sx_v": "v(xdut.sx)",
    "m1_v": "v(vdd) - v(xdut.vgp)",
    "m2_v": "v(xdut.pr) - v(xdut.vgn)",
    "m3_v": "v(xdut.vgp)",
    "m5_v": "v(xdut.vgo)",
    "m6_v": "v(vdd) - v(xdut.vgo)",
    "mo_v": "v(vdd) - v(ibias1)",
}
NEEDED = ["ideal_a", "idd_a", *VOLTAGES] + [f"out{index}_a" for index in range(1, OUTPUTS + 1)]

DECK = """* bias sizing, {corner}
{header}
.include bias.spice
Vdd    vdd    0      {{vdd}}
Vss    vss    0      0
Xdut   src1 src2 src3 src4 vss vdd vss bias
{loads}
.param r_typical = 2.6195e3
Iref   0      rref   10u
XRref  rref   0      vss    rppd w=2u l=20u
Bideal ideal  0      V = 2u * ((temper + 273.15) / 300.15) * r_typical * 10u / max(v(rref), 1m)
.nodeset v(xdut.vgp)={{vdd - 0.3}} v(xdut.vgn)=0.45 v(xdut.vgo)={{vdd - 0.6}} v(xdut.sx)=0
.control
op
let ideal_a = v(ideal)
let idd_a = -i(vdd)
echo "ideal_a = $&ideal_a"
echo "idd_a = $&idd_a"
{figures}
.endc
.end
"""


def deck(corner):
    voltages = "".join(f'let {name} = {expression}\necho "{name} = $&{name}"\n'
                       for name, expression in VOLTAGES.items())
    return DECK.format(corner=corner.name, header=header(corner), loads=LOADS, figures=voltages + OUTPUT_FIGURES)


def simulate(folder, corner, netlist):
    """Figures of one corner's operating point, by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "bias.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in figures or not math.isfinite(figures[name])]
    if result.returncode or missing:
        raise SizingError(f"{folder / 'run.log'}: no {', '.join(missing) or 'clean exit'}")
    return figures


# -----------------------------------------------------------------------------
# Cost
# -----------------------------------------------------------------------------

def thermal(corner):
    return 1.380649e-23 * (corner.temp + 273.15) / 1.602176634e-19


def cost(results, corners):
    """Quarter of the block's current at hot in uA, with a penalty for each
    margin missed; the worst of each margin as (corner, value, shortfall)."""
    typical = results["typical"]
    ratio = typical["out1_a"] / typical["ideal_a"]
    worst, total = {}, 0.0

    def keep(name, corner, value, shortfall, weight):
        nonlocal total
        total += weight * max(0.0, shortfall)
        if name not in worst or shortfall > worst[name][2]:
            worst[name] = (corner, value, max(0.0, shortfall))

    for corner in corners:
        figures = results[corner.name]
        law = 100 * (figures["out1_a"] / figures["ideal_a"] / ratio - 1)
        keep("law_pct", corner.name, law, abs(law) - LAW_LIMIT, WEIGHTS["law"])
        # weak inversion saturates beyond four thermal voltages
        least = 4 * thermal(corner) + SATURATION
        for device in ("m1_v", "m2_v", "m3_v", "m5_v"):
            keep(f"{device}_sat", corner.name, figures[device], least - figures[device], WEIGHTS["saturation"])
        # an output counts as saturated while it keeps half its diode's gate voltage
        keep("mo_margin", corner.name, figures["mo_v"] - figures["m6_v"] / 2,
             figures["m6_v"] / 2 - figures["mo_v"] + SATURATION, WEIGHTS["saturation"])
        keep("startup_v", corner.name, figures["sx_v"], figures["sx_v"] - STARTUP_OFF, WEIGHTS["startup"])
    scale = 100 * (typical["out1_a"] / TARGET - 1)
    worst["scale_pct"] = ("typical", scale, max(0.0, abs(scale) - SCALE_LIMIT))
    share = results["hot"]["idd_a"] / OUTPUTS * 1e6
    worst["share_ua"] = ("hot", share, 0.0)
    return share + total, worst


def evaluate(sizes, corners, folder):
    netlist = netlists(sizes)
    return {corner.name: simulate(folder / corner.name, corner, netlist) for corner in corners}


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def objective(vector):
    settings = _worker
    settings["count"] += 1
    folder = settings["folder"] / f"run{settings['count']:05d}"
    try:
        results = evaluate(apply(settings["base"], vector), settings["corners"], folder)
        total, worst = cost(results, settings["corners"])
        error = ""
    except (SizingError, DesignError) as failure:
        total, worst, results, error = FAILED, {}, {}, str(failure)
    with open(settings["folder"] / "evaluations.csv", "a", newline="") as handle:
        csv.writer(handle).writerow([f"{value:.4f}" for value in vector] + [f"{total:.3f}", error])
    if not error:
        if total < settings.get("best", math.inf):
            settings["best"] = total
            (settings["folder"] / "best.json").write_text(json.dumps(
                {"vector": list(map(float, vector)), "cost": total, "figures": results}))
        shutil.rmtree(folder, ignore_errors=True)
    return total


def scale(sizes, corners, folder):
    """The sizes with the segment length that gives 2 uA at typical, found by
    steps that take the current as inverse to the length; their figures."""
    sizes = copy.deepcopy(sizes)
    resistor = sizes["resistor"]
    for step in range(SCALE_STEPS):
        results = evaluate(sizes, corners, folder / f"step{step}")
        current = results["typical"]["out1_a"]
        if abs(current / TARGET - 1) * 100 <= SCALE_LIMIT / 4:
            return sizes, results
        resistor["l"] = round(resistor["l"] * current / TARGET / 0.005) * 0.005
    return sizes, evaluate(sizes, corners, folder / "last")


def bounds():
    return [(variable.low, variable.high) for variable in VARIABLES]


def search(evaluations, seed, workers, name, popsize=1, sizes=SIZES):
    corners = list(load_corners().values())
    base = load_sizes(sizes)
    output = OUTPUT / name
    shutil.rmtree(output, ignore_errors=True)
    output.mkdir(parents=True, exist_ok=True)
    settings = dict(base=base, corners=corners, output=str(output))

    size = max(5, popsize * len(VARIABLES))
    if evaluations < 2 * size:
        raise SizingError(f"a budget of {evaluations} evaluations is below two populations of {size}")
    generations = evaluations // size - 1
    low, high = np.array(bounds()).T
    start = np.clip(np.array(vector_of(base), dtype=float), low, high)
    population = np.vstack([start, low + qmc.LatinHypercube(d=len(low), seed=seed).random(size - 1) * (high - low)])

    started = time.time()
    manager = multiprocessing.Manager()
    slots = manager.Queue()
    for index in range(workers):
        slots.put(index)
    with multiprocessing.Pool(workers, initializer=start_worker, initargs=(slots, settings)) as pool:
        result = differential_evolution(objective, bounds(), init=population, maxiter=generations, seed=seed,
                                        polish=False, updating="deferred", workers=pool.map, tol=0, atol=0,
                                        mutation=(0.5, 0.9), recombination=0.7)
    wall = time.time() - started

    best = min((json.loads(path.read_text()) for path in output.glob("worker*/best.json")),
               key=lambda item: item["cost"], default=None)
    if best is None:
        raise SizingError("no evaluation of the search could be measured")
    chosen, figures = scale(apply(base, best["vector"]), corners, output / "scale")
    (output / "sizes.toml").write_text(dump(chosen))
    best["figures"] = figures
    _, worst = cost(figures, corners)
    summary = dict(seed=seed, evaluations=int(result.nfev), population=size, generations=generations,
                   workers=workers, wall_s=round(wall, 1), cost=best["cost"],
                   worst={key: list(value) for key, value in worst.items()}, figures=best["figures"],
                   vector=best["vector"])
    (output / "report.json").write_text(json.dumps(summary, indent=1))
    return summary


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m sizing.bias")
    parser.add_argument("--evaluations", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--popsize", type=int, default=2)
    parser.add_argument("--name", default="bias")
    parser.add_argument("--write", action="store_true", help="copy the best sizes into blocks/bias/sizes.toml")
    args = parser.parse_args(argv[1:])
    try:
        summary = search(args.evaluations, args.seed, args.workers, args.name, args.popsize)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing {args.name}: {summary['evaluations']} evaluations in {summary['wall_s']} s, "
          f"cost {summary['cost']:.3f}")
    for key, (corner, value, miss) in summary["worst"].items():
        print(f"  {key:14s} {value:10.4g} at {corner:8s} shortfall {miss:.4f}")
    if args.write:
        text = SIZES.read_text()
        head = "".join(line + "\n" for line in text.splitlines() if line.startswith("#"))
        origin = (f"# Written by sizing.bias, run {args.name}: seed {args.seed}, {summary['evaluations']} "
                  f"evaluations.\n")
        SIZES.write_text(head + origin + "\n" + (OUTPUT / args.name / "sizes.toml").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
