# -----------------------------------------------------------------------------
# agreement.py      schematic with wiring table against the extraction
# -----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from pohl.render import load_sizes
from sizing.corners import ROOT, load_corners
from sizing.errors import SizingError
from sizing.evaluate import evaluate, measure_cells
from sizing.wiring import read_table

EXTRACTED = ROOT / "build" / "extracted" / "ota.spice"
SIZES     = ROOT / "blocks" / "ota" / "sizes.toml"
WIRING    = ROOT / "blocks" / "ota" / "wiring.csv"
OUTPUT    = ROOT / "build" / "sizing" / "agreement"

RUNS = (("ac", {}), ("cmloop", {"cload": "100f"}), ("cmloop", {"cload": "60f"}))

# figure, tolerance, relative; the sizing is trusted only inside both
BOUNDS = (
    ("ac.ugf_mhz",       0.01, True),
    ("cmloop.cm_pm_deg", 2.0,  False),
)
REPORTED = ("ac.gain_db", "ac.pm_deg", "ac.pole_ratio", "ac.mirror_pole_mhz", "cmloop.cm_ugf_mhz")


def difference(schematic, extracted, relative):
    if relative:
        if extracted == 0:
            raise SizingError("an extracted figure of zero has no relative difference")
        return (schematic - extracted) / abs(extracted)
    return schematic - extracted


def compare(schematic, extracted, bounds=BOUNDS, reported=REPORTED):
    """Rows of (figure, schematic, extracted, difference, tolerance, within) per printed value."""
    rows = []
    for figure, tolerance, relative in list(bounds) + [(name, None, False) for name in reported]:
        for side, figures in (("schematic", schematic), ("extracted", extracted)):
            if not figures.get(figure):
                raise SizingError(f"figure {figure} is missing from the {side} run")
        if len(schematic[figure]) != len(extracted[figure]):
            raise SizingError(f"figure {figure} has {len(schematic[figure])} values on the schematic and "
                              f"{len(extracted[figure])} on the extraction")
        for first, second in zip(schematic[figure], extracted[figure]):
            gap = difference(first, second, relative)
            within = None if tolerance is None else abs(gap) <= tolerance
            rows.append((figure, first, second, gap, tolerance, within))
    return rows


def check(corner_name, sizes=SIZES, wiring=WIRING, extracted=EXTRACTED, output=OUTPUT):
    # a run that fails leaves no verdict of an earlier one behind
    (Path(output) / "agreement.json").unlink(missing_ok=True)
    corners = load_corners()
    if corner_name not in corners:
        raise SizingError(f"unknown corner {corner_name}")
    corner = corners[corner_name]
    if not Path(extracted).is_file():
        raise SizingError(f"extracted netlist {extracted} is missing; run signoff extract first")
    schematic = evaluate(load_sizes(sizes), [corner], Path(output) / "schematic", read_table(wiring), RUNS)
    layout = measure_cells(Path(extracted), [corner], Path(output) / "extracted", RUNS)
    rows = compare(schematic[corner_name], layout[corner_name])
    Path(output).mkdir(parents=True, exist_ok=True)
    (Path(output) / "agreement.json").write_text(json.dumps(dict(corner=corner_name, rows=rows), indent=1))
    return rows


def load(figure, count):
    """The output load of the run that printed a figure's count-th value; a
    bench of one run prints every value at its load."""
    bench = figure.split(".")[0]
    loads = [params.get("cload", "100f") for name, params in RUNS if name == bench]
    return loads[min(count, len(loads) - 1)]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m sizing.agreement")
    parser.add_argument("--corner", default="slow")
    args = parser.parse_args(argv[1:])
    try:
        rows = check(args.corner)
    except SizingError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    failed = False
    seen = {}
    for figure, first, second, gap, tolerance, within in rows:
        verdict = "" if within is None else ("within" if within else "OUTSIDE")
        limit = "" if tolerance is None else f"{tolerance:g}"
        count = seen[figure] = seen.get(figure, -1) + 1
        print(f"{figure:22s} {load(figure, count):>5s} schematic {first:10.4g} extracted {second:10.4g} "
              f"difference {gap:+9.4g} {limit:>6s} {verdict}")
        failed |= within is False
    print(f"agreement at {args.corner}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
