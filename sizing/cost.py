# -----------------------------------------------------------------------------
# cost.py      supply current at hot with penalties per row
# -----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizing.corners import ROOT
from sizing.errors import SizingError

MARGIN      = 0.10      # every penalty aims 10 % inside its limit
PENALTY_UA  = 500.0     # uA of cost for a shortfall of the whole limit
IBIAS_HOT   = 2.62      # uA, the T/R law of the bench's ibias at hot
SHARE_HOT   = 3.93      # uA, a quarter of the reference (3 uA typical) at hot
FAILED      = 1.0e6     # cost of an evaluation that could not be measured
CURRENT     = "ac.idd_ua"


@dataclass(frozen=True)
class Penalty:
    name: str
    figure: str
    low: float = None
    high: float = None
    weight: float = 1.0

    def target(self):
        """Bounds moved inside by the margin: of the value, or of the width of a range."""
        if self.low is not None and self.high is not None:
            inset = MARGIN * (self.high - self.low)
            return self.low + inset, self.high - inset
        low = None if self.low is None else self.low + MARGIN * abs(self.low)
        high = None if self.high is None else self.high - MARGIN * abs(self.high)
        return low, high

    def scale(self):
        if self.low is not None and self.high is not None:
            return self.high - self.low
        return abs(self.low if self.low is not None else self.high) or 1.0

    def shortfall(self, value):
        """Relative distance outside the target bounds, 0 inside."""
        low, high = self.target()
        miss = 0.0
        if low is not None and value < low:
            miss = low - value
        if high is not None and value > high:
            miss = max(miss, value - high)
        return miss / self.scale()


def limit_rows(paths=(ROOT / "signoff" / "integrator.limits.toml", ROOT / "signoff" / "integrator.toml")):
    rows = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"limits file {path} is missing")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def penalties(rows=None):
    """The sizing's penalties: the OTA rows of the specification, then its own aims."""
    rows = rows if rows is not None else limit_rows()
    chosen = []
    for name, weight in (("dc_gain", 1.0), ("unity_gain", 1.0), ("phase_margin", 1.0), ("output_swing", 1.0),
                         ("tail_headroom", 1.0), ("cm_phase_margin", 1.0)):
        if name not in rows:
            raise SizingError(f"the specification has no row {name}")
        spec = rows[name]
        chosen.append(Penalty(name, spec["figure"], spec.get("min"), spec.get("max"), weight))

    # the mirror pole at 1.5 times the unity gain, and the CMFB inside its range
    chosen.append(Penalty("pole_ratio", "ac.pole_ratio", 1.5))
    chosen.append(Penalty("cmfb_range", "op.cmfb_position", 0.0, 1.0))
    return chosen


def worst(penalty, results):
    """The corner and value that miss the penalty most; ties keep the first corner."""
    found = None
    for corner, figures in results.items():
        if penalty.figure not in figures:
            raise SizingError(f"figure {penalty.figure} is missing at {corner}")
        values = figures[penalty.figure]
        if not values:
            raise SizingError(f"figure {penalty.figure} has no value at {corner}")
        for value in values:
            miss = penalty.shortfall(value)
            if found is None or miss > found[2] or (miss == found[2] == 0 and closer(penalty, value, found[1])):
                found = (corner, value, miss)
    if found is None:
        raise SizingError("no corner was evaluated")
    return found


def closer(penalty, value, other):
    """Whether value lies nearer a bound than other, for reporting the worst met value."""
    low, high = penalty.target()

    def distance(item):
        gaps = []
        if low is not None:
            gaps.append(item - low)
        if high is not None:
            gaps.append(high - item)
        return min(gaps)

    return distance(value) < distance(other)


def current(results):
    """Greatest OTA current over the corners, with ibias and the bias share at hot."""
    values = []
    for corner, figures in results.items():
        if CURRENT not in figures or not figures[CURRENT]:
            raise SizingError(f"figure {CURRENT} is missing at {corner}")
        values += figures[CURRENT]
    return max(values) + IBIAS_HOT + SHARE_HOT


def cost(results, chosen=None):
    """Total cost in uA and the worst (corner, value, shortfall) of each penalty."""
    chosen = chosen if chosen is not None else penalties()
    total = current(results)
    report = {}
    for penalty in chosen:
        corner, value, miss = worst(penalty, results)
        report[penalty.name] = (corner, value, miss)
        total += penalty.weight * PENALTY_UA * miss
    return total, report
