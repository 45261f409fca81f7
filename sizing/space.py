# -----------------------------------------------------------------------------
# space.py      search variables of the OTA sizing
# -----------------------------------------------------------------------------

import copy
import math
from dataclasses import dataclass

from sizing.errors import SizingError

GRID = 0.01     # um, the drawing grid of finger widths and lengths


@dataclass(frozen=True)
class Variable:
    name: str       # group.key, or group.units.branch
    low: float
    high: float
    step: float     # um for sizes, 1 or 2 for counts

    def snap(self, value):
        if not math.isfinite(value):
            raise SizingError(f"variable {self.name} = {value} is not a number")
        value = min(max(value, self.low), self.high)
        count = round((value - self.low) / self.step)
        snapped = self.low + count * self.step
        return int(round(snapped)) if self.counts else round(snapped, 4)

    @property
    def counts(self):
        return self.name.count(".") == 2 or self.name.endswith(".fingers")


# The variables below are searched; every other size stays as sizes.toml has
# it. The ratio of the mirror and of its cascodes stays at 1:5, and the
# diode side of the bias bank at two units.
VARIABLES = (
    Variable("input_pair.w",           0.50, 2.00, GRID),
    Variable("input_pair.l",           0.20, 0.45, GRID),
    Variable("input_pair.fingers",     2,    4,    2),
    Variable("mirror.w",               0.20, 0.80, GRID),
    Variable("pcascode.w",             0.50, 2.00, GRID),
    Variable("pcascode.l",             0.13, 0.25, GRID),
    Variable("bias.w",                 0.50, 2.00, GRID),
    Variable("bias.l",                 0.40, 1.50, GRID),
    Variable("bias.units.tail",        10,   18,   2),
    Variable("bias.units.sink",        14,   36,   1),
    Variable("bias.units.cmfb",        1,    3,    1),
    Variable("steer.w",                0.30, 1.50, GRID),
    Variable("steer.l",                0.13, 0.50, GRID),
    Variable("steer.units.sink",       6,    16,   1),
    Variable("steer.units.control",    1,    4,    1),
    Variable("pbias_bottom.l",         1.00, 4.00, GRID),
    Variable("pbias_top.w",            0.20, 1.00, GRID),
    Variable("pbias_top.l",            0.13, 0.40, GRID),
    Variable("ncascode.w",             0.50, 2.50, GRID),
    Variable("ncascode.l",             0.13, 0.60, GRID),
    Variable("cmfb_load.l",            0.13, 0.50, GRID),
)


def bounds(variables=VARIABLES):
    return [(variable.low, variable.high) for variable in variables]


def apply(base, vector, variables=VARIABLES):
    """Sizes with the searched variables set from vector, snapped to their steps."""
    if len(vector) != len(variables):
        raise SizingError(f"{len(vector)} values for {len(variables)} variables")
    sizes = copy.deepcopy(base)
    for variable, value in zip(variables, vector):
        group, *path = variable.name.split(".")
        if group not in sizes:
            raise SizingError(f"sizes has no group [{group}] for variable {variable.name}")
        target = sizes[group]
        for key in path[:-1]:
            if key not in target:
                raise SizingError(f"sizes group [{group}] has no {key} for variable {variable.name}")
            target = target[key]
        if path[-1] not in target:
            raise SizingError(f"sizes group [{group}] has no {path[-1]} for variable {variable.name}")
        target[path[-1]] = variable.snap(float(value))
    return sizes


def vector_of(sizes, variables=VARIABLES):
    """The variables' values in a sizes table, for a start point."""
    values = []
    for variable in variables:
        group, *path = variable.name.split(".")
        target = sizes[group]
        for key in path:
            target = target[key]
        values.append(float(target))
    return values


def dump(sizes):
    """sizes.toml text, groups in their order, values aligned."""
    lines = []
    for group, entry in sizes.items():
        lines.append(f"[{group}]")
        for key, value in entry.items():
            if isinstance(value, dict):
                text = "{ " + ", ".join(f"{name} = {count}" for name, count in value.items()) + " }"
            elif isinstance(value, str):
                text = f'"{value}"'
            elif isinstance(value, float):
                text = f"{value:.4f}".rstrip("0")
                text += "0" if text.endswith(".") else ""
            else:
                text = str(value)
            lines.append(f"{key:<7s} = {text}")
        lines.append("")
    return "\n".join(lines)
