# -----------------------------------------------------------------------------
# ladder.py      trim array C0 and unit from a code ladder
# -----------------------------------------------------------------------------

import argparse
import importlib.util
import math
import sys
from pathlib import Path

from pohl.render import load_sizes
from sizing.corners import ROOT
from sizing.errors import SizingError
from sizing.space import dump

SIZES     = ROOT / "blocks" / "trimcap" / "sizes.toml"
TARGET    = 5.0                 # ns, in-band RC at code 3 and typical
LARGEST   = 0.075               # largest relative step of the ladder
SPREAD    = (0.8, 1.2)
FIXED     = range(6, 31, 2)     # C0 in units; the fixed group must be even
GRID      = 0.005               # um


def load_table_module():
    spec = importlib.util.spec_from_file_location("trim_table", ROOT / "blocks" / "integrator" / "trim_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_table = load_table_module()


# -----------------------------------------------------------------------------
# Ladder model
# -----------------------------------------------------------------------------
# RC(k) = b + u (n + k + e_k): n units of C0, u ns per unit and b ns from
# strays that do not scale with the array. e_k keeps each code's departure
# from a straight line, such as the larger step of b1, in units.

def fit(ladder, fixed):
    """(b, u, excess) of a measured ladder of eight codes, in ns."""
    if len(ladder) != 8 or any(not math.isfinite(value) or value <= 0 for value in ladder):
        raise SizingError(f"a ladder needs eight positive RC values, not {ladder}")
    unit = (ladder[7] - ladder[0]) / 7
    if unit <= 0:
        raise SizingError(f"the ladder {ladder} does not rise with the code")
    stray = ladder[0] - fixed * unit
    excess = [(value - stray) / unit - fixed - code for code, value in enumerate(ladder)]
    return stray, unit, excess


def predict(stray, unit, excess, fixed, scale):
    """The ladder with C0 of fixed units and every unit scaled by scale."""
    return [stray + scale * unit * (fixed + code + excess[code]) for code in range(8)]


def range_error(ladder):
    """Worst error in % that a table made from this ladder leaves over the
    spread, as range.ctl sweeps it."""
    rows = trim_table.bins(ladder)
    worst = 0.0
    for step in range(round((SPREAD[1] - SPREAD[0]) / 0.001) + 1):
        spread = SPREAD[0] + step * 0.001
        error = (spread * ladder[trim_table.lookup(rows, spread)] / ladder[3] - 1) * 100
        if abs(error) > abs(worst):
            worst = error
    return worst


def largest_step(ladder):
    return max(later / earlier - 1 for earlier, later in zip(ladder, ladder[1:]))


def candidates(ladder, fixed):
    """For each C0, the unit scale that puts code 3 on the target, with the
    predicted ladder, its largest step and its range error."""
    stray, unit, excess = fit(ladder, fixed)
    found = []
    for count in FIXED:
        scale = (TARGET - stray) / (unit * (count + 3 + excess[3]))
        if scale <= 0:
            continue
        predicted = predict(stray, unit, excess, count, scale)
        found.append(dict(fixed=count, scale=scale, ladder=predicted, step=largest_step(predicted),
                          range_error=range_error(predicted)))
    return found


def choose(found):
    """The C0 with the least range error among those within the step limit."""
    within = [entry for entry in found if entry["step"] <= LARGEST]
    if not within:
        raise SizingError(f"no C0 keeps the largest step at or below {LARGEST:.1%}")
    return min(within, key=lambda entry: abs(entry["range_error"]))


def side(w, scale):
    """Side of a square unit of scale times the area of a w-wide one, on the grid."""
    return round(w * math.sqrt(scale) / GRID) * GRID


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="C0 and unit of the trim array from the ladder at typical")
    parser.add_argument("log", help="ladder bench printout at typical, with rc0_ns to rc7_ns")
    parser.add_argument("--write", action="store_true", help="write the choice into the trim array's sizes.toml")
    arguments = parser.parse_args(argv[1:])
    try:
        ladder = trim_table.read_ladder(arguments.log)
    except trim_table.TableError as error:
        raise SizingError(str(error)) from None
    sizes = load_sizes(SIZES)
    unit = sizes["unit"]
    if unit["w"] != unit["l"]:
        raise SizingError(f"the unit is {unit['w']} um by {unit['l']} um; the sizing keeps it square")
    fixed = unit["units"]["fixed"]
    found = candidates(ladder, fixed)

    print(f"measured: C0 {fixed} units of {unit['w']:g} um, RC(3) {ladder[3]:.3f} ns, "
          f"largest step {largest_step(ladder):.2%}, range error {range_error(ladder):+.2f} %")
    print("C0  side (um)  RC(0)   RC(3)   RC(7)   step    range error (%)")
    for entry in found:
        predicted = entry["ladder"]
        print(f"{entry['fixed']:<3} {side(unit['w'], entry['scale']):<10.3f} {predicted[0]:<7.3f} "
              f"{predicted[3]:<7.3f} {predicted[7]:<7.3f} {entry['step']:<7.2%} {entry['range_error']:+.2f}")
    best = choose(found)
    new_side = side(unit["w"], best["scale"])
    print(f"chosen: C0 {best['fixed']} units of {new_side:.3f} um")
    if arguments.write:
        unit["w"] = unit["l"] = new_side
        unit["units"]["fixed"] = best["fixed"]
        text = SIZES.read_text()
        header = "".join(line + "\n" for line in text.splitlines() if line.startswith("#"))
        SIZES.write_text(header + "\n" + dump(sizes))
        print(f"wrote {SIZES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except SizingError as error:
        print(f"ladder: {error}", file=sys.stderr)
        sys.exit(1)
