# -----------------------------------------------------------------------------
# test_figures.py      worst value and margin of the datasheet tables
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import figures  # noqa: E402

SPECS = {"slew_rise": {"min": 120}, "supply": {"min": 40, "max": 150}, "leak": {"max": 5}}


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return figures.values(path, SPECS)


@pytest.mark.parametrize("first, second", [("130", "125"), ("125", "130")])
def test_a_lower_bound_keeps_the_least(tmp_path, first, second):
    result = table(tmp_path, [f"slew_rise,typical,{first},V/us,layout", f"slew_rise,typical,{second},V/us,layout"])
    assert result[("slew_rise", "typical")] == 125


@pytest.mark.parametrize("first, second", [("4.9", "5.1"), ("5.1", "4.9")])
def test_an_upper_bound_keeps_the_greatest(tmp_path, first, second):
    result = table(tmp_path, [f"leak,cold,{first},uA,layout", f"leak,cold,{second},uA,layout"])
    assert result[("leak", "cold")] == 5.1


@pytest.mark.parametrize("first, second", [("45", "140"), ("140", "45")])
def test_a_two_sided_row_keeps_the_value_nearer_its_bound(tmp_path, first, second):
    result = table(tmp_path, [f"supply,hot,{first},uA,layout", f"supply,hot,{second},uA,layout"])
    assert result[("supply", "hot")] == 45


def test_margin_just_past_each_bound():
    assert figures.margin(SPECS["slew_rise"], 119.99) < 0 < figures.margin(SPECS["slew_rise"], 120.01)
    assert figures.margin(SPECS["leak"], 5.01) < 0 < figures.margin(SPECS["leak"], 4.99)
    assert figures.margin(SPECS["supply"], 150.01) < 0 < figures.margin(SPECS["supply"], 39.99 + 0.02)


def test_schematic_values_and_other_corners_are_left_out(tmp_path):
    result = table(tmp_path, ["slew_rise,typical,50,V/us,schematic", "slew_rise,nowhere,50,V/us,layout"])
    assert result == {}


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path, ["slew_rise,typical,fast,V/us,layout"])


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.values(tmp_path / "values.csv", SPECS)


def test_wiring_sums_every_capacitor_of_a_net(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* extracted\nCw0 d1a vdd 2e-15\nCw1 d1a pp 1.5e-15\nCw2 pp vdd 4e-15\nXM1 a b c d m\n")
    caps = figures.wiring(netlist, ["d1a", "pp"])
    assert caps["d1a"] == pytest.approx(3.5) and caps["pp"] == pytest.approx(5.5)


def test_wiring_of_a_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("Cw0 d1a vdd big\n")
    with pytest.raises(ValueError):
        figures.wiring(netlist, ["d1a"])


def test_ends_of_a_ladder_by_hand():
    # 1.05 * 5 / 4.8 - 1 = 9.375 %; 1 - 0.95 * 5 / 6.0 = 20.83 %
    low, high = figures.ends([4.8, 5.0, 5.2, 5.4, 5.6, 5.8, 5.9, 6.0])
    assert low == pytest.approx(9.375) and high == pytest.approx(20.8333, rel=1e-4)


@pytest.mark.parametrize("first, inside", [(5.249, True), (5.251, False)])
def test_ends_just_past_the_code_0_limit(first, inside):
    low, _ = figures.ends([first, 5.3, 5.4, 5.5, 5.6, 5.7, 5.8, 5.9])
    assert (low > 0) == inside


@pytest.mark.parametrize("last, inside", [(4.751, True), (4.749, False)])
def test_ends_just_past_the_code_7_limit(last, inside):
    _, high = figures.ends([4.0, 4.1, 4.2, 4.3, 4.4, 4.5, 4.6, last])
    assert (high > 0) == inside
