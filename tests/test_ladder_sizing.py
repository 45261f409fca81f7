# -----------------------------------------------------------------------------
# test_ladder_sizing.py      trim array C0 and unit from a code ladder
# -----------------------------------------------------------------------------

import pytest

from sizing import ladder
from sizing.errors import SizingError
from test_trim_table import range_error as swept

# measured in-band ladder at typical, C0 of ten units (ns)
MEASURED = [3.8021, 4.1314, 4.4338, 4.7537, 5.0494, 5.3735, 5.668, 5.9817]


def test_fit_gives_the_ladder_back():
    stray, unit, excess = ladder.fit(MEASURED, 10)
    assert ladder.predict(stray, unit, excess, 10, 1.0) == pytest.approx(MEASURED, rel=1e-12)
    assert excess[0] == pytest.approx(0) and excess[7] == pytest.approx(0)
    assert unit == pytest.approx((5.9817 - 3.8021) / 7)


def test_scaled_units_put_code_3_on_the_target():
    for entry in ladder.candidates(MEASURED, 10):
        assert entry["ladder"][3] == pytest.approx(ladder.TARGET)


def test_range_error_is_the_sweep_of_range_ctl():
    rows = ladder.trim_table.bins(MEASURED)
    assert ladder.range_error(MEASURED) == pytest.approx(swept(MEASURED, rows))


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_least_range_error_within_the_step(order):
    found = [dict(fixed=10, step=0.06, range_error=-3.0), dict(fixed=12, step=0.05, range_error=2.5),
             dict(fixed=8, step=0.08, range_error=1.0)][::order]
    assert ladder.choose(found)["fixed"] == 12


def test_step_just_past_the_limit_is_left_out():
    found = [dict(fixed=10, step=ladder.LARGEST + 1e-4, range_error=1.0),
             dict(fixed=12, step=ladder.LARGEST - 1e-4, range_error=4.0)]
    assert ladder.choose(found)["fixed"] == 12
    with pytest.raises(SizingError, match="no C0 keeps the largest step"):
        ladder.choose(found[:1])


@pytest.mark.parametrize("values", [MEASURED[:7], MEASURED[:7] + [float("nan")], MEASURED[::-1]])
def test_a_garbled_ladder_fails(values):
    with pytest.raises(SizingError):
        ladder.fit(values, 10)


def test_side_keeps_the_grid():
    assert ladder.side(1.825, 0.92) == pytest.approx(1.75)
    assert round(ladder.side(1.825, 1.1) / ladder.GRID, 6) == round(ladder.side(1.825, 1.1) / ladder.GRID)
