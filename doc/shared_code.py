# -----------------------------------------------------------------------------
# shared_code.py      one trim code for the four integrators
# -----------------------------------------------------------------------------

import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "integrator"))

from figures import provenance, rst_table  # noqa: E402
from trim_table import TableError, lookup, read_ladder, read_table  # noqa: E402

RUN = ROOT / "build" / "signoff" / "integrator"
TARGET_NS = 5.0
GROUP = 4
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    """A trim sample that is missing or printed no usable figure."""


# -----------------------------------------------------------------------------
# Samples
# -----------------------------------------------------------------------------

def first_figures(log):
    """The first value printed under each name in one run log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) in found:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SampleError(f"{log}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    return found


def read_samples(folder):
    """(rc at code 3, own code, trimmed rc) of every mismatch sample, in ns."""
    logs = sorted(Path(folder).glob("typical_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SampleError(f"no mismatch sample of the trim bench in {folder}")
    samples = []
    for log in logs:
        found = first_figures(log)
        missing = [name for name in ("rc_code3_ns", "code", "rc_trimmed_ns") if name not in found]
        if missing:
            raise SampleError(f"{log} prints no {', '.join(missing)}")
        rc3, code, trimmed = found["rc_code3_ns"], found["code"], found["rc_trimmed_ns"]
        if code not in range(8) or not 0 < rc3 < 1e3 or not 0 < trimmed < 1e3:
            raise SampleError(f"{log}: code {code:g}, rc {rc3:g} ns and {trimmed:g} ns are no trim result")
        samples.append((rc3, int(code), trimmed))
    return samples


# -----------------------------------------------------------------------------
# Errors of a code
# -----------------------------------------------------------------------------

def scaled(rc3, code, ladder):
    """RC of a sample at another code. The sample's mismatch is taken as a
    common scale on the typical ladder, which the unit capacitors' own
    mismatch moves by far less than a step."""
    return rc3 * ladder[code] / ladder[3]


def error_pct(rc3, code, ladder, target=TARGET_NS):
    return (scaled(rc3, code, ladder) / target - 1) * 100


def worst(values):
    """The value furthest from zero, with its sign; the first one on a tie."""
    if not values:
        raise SampleError("no value to choose the worst from")
    return max(values, key=abs)


def own_codes(samples, rows, ladder, target=TARGET_NS):
    return [error_pct(rc3, lookup(rows, rc3 / target), ladder, target) for rc3, _, _ in samples]


def borrowed_codes(samples, rows, ladder, target=TARGET_NS):
    """Worst error of a sample trimmed with another sample's code."""
    codes = [lookup(rows, rc3 / target) for rc3, _, _ in samples]
    return worst([error_pct(rc3, code, ladder, target)
                  for (rc3, _, _), code in itertools.product(samples, codes)])


def shared_codes(samples, rows, ladder, target=TARGET_NS, size=GROUP):
    """Worst error over every group of size samples trimmed with the code of
    the group's mean RC, and the number of groups."""
    values, groups = [], 0
    for group in itertools.combinations([rc3 for rc3, _, _ in samples], size):
        code = lookup(rows, sum(group) / size / target)
        values.append(worst([error_pct(rc3, code, ladder, target) for rc3 in group]))
        groups += 1
    return worst(values), groups


def scaling_check(samples, ladder):
    """Largest gap in % between a simulated trimmed RC at a code other than
    3 and the same RC scaled along the ladder; None without such a sample."""
    gaps = [(scaled(rc3, code, ladder) / trimmed - 1) * 100
            for rc3, code, trimmed in samples if code != 3]
    return worst(gaps) if gaps else None


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(samples, rows, ladder, commit, stamp):
    own = own_codes(samples, rows, ladder)
    borrowed = borrowed_codes(samples, rows, ladder)
    shared, groups = shared_codes(samples, rows, ladder)
    check = scaling_check(samples, ladder)
    table = [["own code", f"{min(own):+.2f} to {max(own):+.2f}", str(len(samples))],
             ["code of another sample", f"{borrowed:+.2f}", str(len(samples) ** 2)],
             ["code of the mean of four", f"{shared:+.2f}", str(groups)]]
    if check is None:
        gap = ["No sample took a code other than 3, so the scaling along the ladder was not compared",
               "with a simulation in this run."]
    else:
        gap = ["Where a sample's own code is not 3, its trimmed RC was also simulated, and the scaled",
               f"value differs from it by at most {check:+.2f} %."]
    lines = [
        ".. Generated by doc/shared_code.py from the sign-off run named below; do not edit.",
        "",
        f"Figures from the {len(samples)} mismatch samples of the ``trim`` bench at ``typical`` of",
        f"``signoff run signoff/integrator.toml`` at commit ``{commit}``, {stamp}. Each sample's",
        "in-band RC at code 3 is scaled along the ladder of the same run to the code in use, and the",
        f"error against {TARGET_NS:g} ns is listed below in %, with the number of cases.",
        "",
        rst_table(["Trim", "Error (%)", "Cases"], table),
        "",
        *gap,
        "",
    ]
    return "\n".join(lines)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else RUN
    try:
        ladder = read_ladder(run / "spec" / "ladder" / "typical" / "run.log")
        rows = read_table(ROOT / "blocks" / "integrator" / "trim_table.csv")
        samples = read_samples(run / "spec" / "trim")
    except (SampleError, TableError) as error:
        print(f"shared_code: {error}", file=sys.stderr)
        return 1
    commit, stamp = provenance(run)
    text = report(samples, rows, ladder, commit, stamp)
    (ROOT / "doc" / "shared_code.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
