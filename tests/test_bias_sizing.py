# -----------------------------------------------------------------------------
# test_bias_sizing.py      cost, variables and netlists of the bias sizing
# -----------------------------------------------------------------------------

import pytest

from pohl.errors import DesignError
from pohl.render import load_sizes
from sizing import bias
from sizing.corners import load_corners
from sizing.errors import SizingError

CORNERS = list(load_corners().values())


def figures(out=2e-6, ideal=2e-6, sx=0.01, volts=0.5, idd=12e-6):
    values = dict(ideal_a=ideal, idd_a=idd, sx_v=sx, m1_v=volts, m2_v=volts, m3_v=volts, m5_v=volts,
                  m6_v=volts, mo_v=volts)
    values.update({f"out{index}_a": out for index in range(1, bias.OUTPUTS + 1)})
    return values


def results(**changes):
    """Figures at every corner, typical on the law, with changes per corner."""
    found = {corner.name: figures() for corner in CORNERS}
    for corner, values in changes.items():
        found[corner].update(values)
    return found


def test_a_design_on_the_law_costs_its_share_at_hot():
    total, worst = bias.cost(results(hot=dict(idd_a=16e-6)), CORNERS)
    assert total == pytest.approx(4.0)
    assert worst["law_pct"][2] == 0 and worst["share_ua"] == ("hot", pytest.approx(4.0), 0.0)


@pytest.mark.parametrize("first, second", [(1.03, 0.95), (0.95, 1.03)])
def test_the_worst_law_error_is_kept_in_either_order(first, second):
    found = results(slow=dict(out1_a=2e-6 * first), cold=dict(out1_a=2e-6 * second))
    _, worst = bias.cost(found, CORNERS)
    corner = "slow" if first == 0.95 else "cold"
    assert worst["law_pct"][0] == corner and worst["law_pct"][1] == pytest.approx(-5.0)
    assert worst["law_pct"][2] == pytest.approx(5.0 - bias.LAW_LIMIT)


@pytest.mark.parametrize("error, penalised", [(bias.LAW_LIMIT - 0.01, False), (bias.LAW_LIMIT + 0.01, True)])
def test_law_just_past_its_limit(error, penalised):
    total, _ = bias.cost(results(fast=dict(out1_a=2e-6 * (1 + error / 100))), CORNERS)
    assert (total > 3.0 + 1e-9) == penalised


@pytest.mark.parametrize("name, value", [("sx_v", bias.STARTUP_OFF + 0.01), ("m1_v", 0.1)])
def test_a_running_start_up_or_a_device_out_of_saturation_is_penalised(name, value):
    total, worst = bias.cost(results(cold={name: value}), CORNERS)
    assert total > 3.0 + 1.0
    key = "startup_v" if name == "sx_v" else "m1_v_sat"
    assert worst[key][0] == "cold" and worst[key][2] > 0


def test_variables_round_trip():
    sizes = load_sizes(bias.SIZES)
    vector = bias.vector_of(sizes)
    again = bias.apply(sizes, vector)
    assert bias.vector_of(again) == pytest.approx(vector)
    assert again["pair"]["units"]["wide"] == sizes["pair"]["units"]["wide"]


@pytest.mark.parametrize("diode, ratio, wide", [(2, 5, 8), (3, 5, 16), (9, 12, 108), (2, 4, 8), (5, 7, 36)])
def test_the_wide_side_stays_drawable(diode, ratio, wide):
    sizes = load_sizes(bias.SIZES)
    vector = bias.vector_of(sizes)
    vector[2], vector[3] = diode, ratio
    assert bias.apply(sizes, vector)["pair"]["units"]["wide"] == wide


def test_apply_refuses_a_short_vector():
    with pytest.raises(SizingError, match="a vector of 2 values"):
        bias.apply(load_sizes(bias.SIZES), [1.0, 2.0])


def test_netlists_hold_the_block_and_its_resistor():
    text = bias.netlists(load_sizes(bias.SIZES))
    assert ".subckt bias ibias1 ibias2 ibias3 ibias4 pd vdd vss" in text
    assert ".subckt gallery_resistor_string_bias a b vss" in text


def test_a_garbled_size_fails():
    sizes = load_sizes(bias.SIZES)
    del sizes["kick"]
    with pytest.raises(DesignError, match="no group \\[kick\\]"):
        bias.netlists(sizes)


def test_a_run_without_figures_fails(tmp_path):
    with pytest.raises(SizingError, match="no ideal_a"):
        bias.simulate(tmp_path, CORNERS[0], "* no bias subcircuit\n")
