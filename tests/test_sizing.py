# -----------------------------------------------------------------------------
# test_sizing.py      sizing cost, variables, wiring table and corners
# -----------------------------------------------------------------------------

import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pohl.render import load_sizes
from sizing import cost as costs
from sizing import report
from sizing import space
from sizing.corners import header, load_corners
from sizing.agreement import compare, load
from sizing.errors import SizingError
from sizing.evaluate import parse, with_bias
from sizing.search import initial_population, measure, plan
from sizing.wiring import annotate, extract_table, net_totals, read_table, write_table

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parents[1]


def chosen():
    return costs.penalties(costs.limit_rows([CASES / "limits.toml"]))


def passing(**changes):
    """Figures of one corner that meet every penalty with room to spare."""
    figures = {"ac.gain_db": [50.0], "ac.ugf_mhz": [700.0], "ac.pm_deg": [60.0], "ac.idd_ua": [80.0],
               "ac.pole_ratio": [2.0], "swing.swing_v": [0.25], "op.tail_v": [0.2],
               "cmloop.cm_pm_deg": [60.0, 58.0], "op.cmfb_position": [0.5, 0.5]}
    figures.update({name.replace("__", "."): value for name, value in changes.items()})
    return figures


# -----------------------------------------------------------------------------
# Cost
# -----------------------------------------------------------------------------

def test_passing_design_costs_its_current():
    total, report = costs.cost({"hot": passing()}, chosen())
    assert total == pytest.approx(80.0 + costs.IBIAS_HOT + costs.SHARE_HOT)
    assert all(miss == 0 for _, _, miss in report.values())


@pytest.mark.parametrize("order", [("slow", "cold"), ("cold", "slow")])
def test_cost_picks_the_worst_corner(order):
    values = {"slow": 470.0, "cold": 430.0}
    results = {corner: passing(ac__ugf_mhz=[values[corner]]) for corner in order}
    _, report = costs.cost(results, chosen())
    corner, value, miss = report["unity_gain"]
    assert (corner, value) == ("cold", 430.0)
    assert miss == pytest.approx((550.0 - 430.0) / 500.0)


@pytest.mark.parametrize("order", [(100.0, 140.0), (140.0, 100.0)])
def test_current_is_the_greatest(order):
    results = {"hot": passing(ac__idd_ua=[order[0]]), "cold": passing(ac__idd_ua=[order[1]])}
    total, _ = costs.cost(results, chosen())
    assert total == pytest.approx(140.0 + costs.IBIAS_HOT + costs.SHARE_HOT)


@pytest.mark.parametrize("values", [[0.05, 0.5], [0.5, 0.05]])
def test_worst_value_of_a_figure_printed_twice(values):
    _, report = costs.cost({"typical": passing(op__cmfb_position=values)}, chosen())
    assert report["cmfb_range"][1] == 0.05


@pytest.mark.parametrize("name, figure, inside, outside", [
    ("dc_gain",         "ac.gain_db",       44.01, 43.99),
    ("unity_gain",      "ac.ugf_mhz",       550.1, 549.9),
    ("phase_margin",    "ac.pm_deg",        49.51, 49.49),
    ("output_swing",    "swing.swing_v",    0.1651, 0.1649),
    ("tail_headroom",   "op.tail_v",        0.1101, 0.1099),
    ("cm_phase_margin", "cmloop.cm_pm_deg", 49.51, 49.49),
    ("pole_ratio",      "ac.pole_ratio",    1.651, 1.649),
    ("cmfb_range",      "op.cmfb_position",    0.899, 0.901),
    ("cmfb_range",      "op.cmfb_position",    0.101, 0.099),
])
def test_penalty_starts_just_past_the_margin(name, figure, inside, outside):
    base = costs.cost({"typical": passing()}, chosen())[0]
    met = costs.cost({"typical": passing(**{figure.replace(".", "__"): [inside]})}, chosen())[0]
    missed = costs.cost({"typical": passing(**{figure.replace(".", "__"): [outside]})}, chosen())[0]
    assert met == pytest.approx(base)
    assert missed > base


def test_missing_figure_fails_the_cost():
    figures = passing()
    del figures["ac.pm_deg"]
    with pytest.raises(SizingError, match="ac.pm_deg is missing"):
        costs.cost({"typical": figures}, chosen())


def test_missing_row_of_the_specification_fails():
    with pytest.raises(SizingError, match="no row cm_phase_margin"):
        costs.penalties({name: spec for name, spec in costs.limit_rows([CASES / "limits.toml"]).items()
                         if name != "cm_phase_margin"})


@pytest.mark.parametrize("text", ["gain_db = nan", "gain_db = inf", "gain_db = 4.2x"])
def test_garbled_figure_fails(text):
    with pytest.raises(SizingError):
        parse(f"something\n{text}\n", "ac")


def test_parse_keeps_every_value():
    figures = parse("pm_deg = 50\nnoise\npm_deg            =  4.8e+01\n", "ac")
    assert figures == {"pm_deg": [50.0, 48.0]}


def test_failed_evaluation_is_not_a_zero(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise SizingError("ac at slow failed")
    monkeypatch.setattr("sizing.search.evaluate", broken)
    base = load_sizes(ROOT / "blocks" / "ota" / "sizes.toml")
    total, report, results, error = measure(space.vector_of(base), base, [], tmp_path, None)
    assert total == costs.FAILED and error == "ac at slow failed"


# -----------------------------------------------------------------------------
# Variables and seeds
# -----------------------------------------------------------------------------

def test_same_seed_gives_the_same_first_evaluations():
    start = space.vector_of(load_sizes(ROOT / "blocks" / "ota" / "sizes.toml"))
    first = initial_population(start, 20, seed=7)
    again = initial_population(start, 20, seed=7)
    other = initial_population(start, 20, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.allclose(first[0], np.clip(start, *np.array(space.bounds()).T))


def test_budget_counts_evaluations():
    size, generations = plan(100, 1)
    assert size == len(space.VARIABLES)
    assert size * (generations + 1) <= 100
    with pytest.raises(SizingError, match="below one population"):
        plan(size - 1, 1)


def test_apply_snaps_and_clips():
    base = load_sizes(ROOT / "blocks" / "ota" / "sizes.toml")
    vector = [variable.high + 5 for variable in space.VARIABLES]
    vector[0] = space.VARIABLES[0].low + 0.0349
    sizes = space.apply(base, vector)
    assert sizes["input_pair"]["w"] == pytest.approx(space.VARIABLES[0].low + 0.03)
    assert sizes["bias"]["units"]["tail"] == next(v.high for v in space.VARIABLES if v.name == "bias.units.tail")
    assert isinstance(sizes["bias"]["units"]["tail"], int)
    assert tomllib.loads(space.dump(sizes)) == sizes


def test_apply_rejects_a_short_vector_and_a_missing_group():
    base = load_sizes(ROOT / "blocks" / "ota" / "sizes.toml")
    with pytest.raises(SizingError, match="values for"):
        space.apply(base, [1.0])
    del base["steer"]
    with pytest.raises(SizingError, match=r"no group \[steer\]"):
        space.apply(base, space.vector_of(load_sizes(ROOT / "blocks" / "ota" / "sizes.toml")))


def test_snap_refuses_nan():
    with pytest.raises(SizingError):
        space.VARIABLES[0].snap(math.nan)


# -----------------------------------------------------------------------------
# Wiring table
# -----------------------------------------------------------------------------

def test_table_sums_both_orders_of_a_pair():
    rows = extract_table(CASES / "extracted.spice", "ota")
    assert rows == [("a", "b", pytest.approx(0.15)), ("b", "vss", pytest.approx(2.5)),
                    ("c", "vdd", pytest.approx(1.2))]
    assert net_totals(rows)["b"] == pytest.approx(2.65)


def test_table_round_trip(tmp_path):
    rows = extract_table(CASES / "extracted.spice", "ota")
    path = tmp_path / "wiring.csv"
    path.write_text(write_table(rows, "extracted.spice", "ota"))
    assert path.read_text().startswith("# Generated by sizing.wiring")
    assert read_table(path) == [(a, b, pytest.approx(value, abs=1e-4)) for a, b, value in rows]


def test_annotate_puts_the_capacitors_inside_the_cell():
    rows = [("a", "b", 0.15)]
    text = annotate(".subckt ota a b c vdd vss\nX0 b a vss vss sg13_lv_nmos\n.ends ota\n", "ota", rows)
    assert text.splitlines()[-2] == "Cwire0 a b 0.1500f"


def test_annotate_refuses_a_net_that_the_cell_lacks():
    with pytest.raises(SizingError, match="missing from ota: qx"):
        annotate(".subckt ota a b vdd vss\n.ends ota\n", "ota", [("qx", "vdd", 1.0)])


@pytest.mark.parametrize("path, message", [
    (CASES / "garbled_wiring.csv", "garbled"),
    (CASES / "absent.csv", "missing"),
])
def test_bad_table_fails(path, message):
    with pytest.raises(SizingError, match=message):
        read_table(path)


def test_extract_refuses_a_cell_without_capacitors():
    with pytest.raises(SizingError, match="no subcircuit other"):
        extract_table(CASES / "extracted.spice", "other")


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

def test_header_names_the_corner_models(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "nokit"))
    corner = load_corners(CASES / "corners.toml")["cold"]
    text = header(corner, models="/kit")
    assert "/kit/models/cornerMOSlv.lib mos_ss" in text
    assert "/kit/models/cornerRES.lib res_bcs" in text
    assert ".temp -40" in text and ".param vdd=1.14" in text


@pytest.mark.parametrize("path, message", [
    (CASES / "garbled_corners.toml", "garbled"),
    (CASES / "absent.toml", "missing"),
])
def test_bad_corners_fail(path, message):
    with pytest.raises(SizingError, match=message):
        load_corners(path)


# -----------------------------------------------------------------------------
# Agreement of schematic and extraction
# -----------------------------------------------------------------------------

def agreement_figures(ugf, cm_pm):
    return {"ac.ugf_mhz": [ugf], "cmloop.cm_pm_deg": cm_pm, "ac.gain_db": [45.0], "ac.pm_deg": [50.0],
            "ac.pole_ratio": [1.8], "ac.mirror_pole_mhz": [1000.0], "cmloop.cm_ugf_mhz": [80.0, 120.0]}


@pytest.mark.parametrize("schematic, extracted, within", [
    (604.0, 600.0, True), (606.1, 600.0, False), (593.9, 600.0, False), (600.0, 605.9, True), (600.0, 606.1, False),
])
def test_unity_gain_agrees_within_one_percent(schematic, extracted, within):
    rows = compare(agreement_figures(schematic, [50.0, 48.0]), agreement_figures(extracted, [50.0, 48.0]))
    assert rows[0][5] is within


@pytest.mark.parametrize("schematic, extracted, within", [
    ([51.9, 48.0], [50.0, 48.0], True), ([52.1, 48.0], [50.0, 48.0], False),
    ([50.0, 48.0], [52.1, 48.0], False), ([50.0, 45.9], [50.0, 48.0], False),
])
def test_common_mode_margin_agrees_within_two_degrees(schematic, extracted, within):
    rows = compare(agreement_figures(600.0, schematic), agreement_figures(600.0, extracted))
    verdicts = [row[5] for row in rows if row[0] == "cmloop.cm_pm_deg"]
    assert all(verdicts) is within


def test_agreement_needs_every_figure():
    extracted = agreement_figures(600.0, [50.0, 48.0])
    del extracted["ac.pole_ratio"]
    with pytest.raises(SizingError, match="ac.pole_ratio is missing from the extracted run"):
        compare(agreement_figures(600.0, [50.0, 48.0]), extracted)


def test_agreement_needs_as_many_values():
    with pytest.raises(SizingError, match="2 values on the schematic and 1"):
        compare(agreement_figures(600.0, [50.0, 48.0]), agreement_figures(600.0, [50.0]))


# -----------------------------------------------------------------------------
# Report tables
# -----------------------------------------------------------------------------

def test_report_cell_gives_least_and_greatest():
    assert report.cell([48.0, 45.0], "{:.1f}") == "45.0/48.0"
    assert report.cell([45.0], "{:.1f}") == "45.0"
    assert report.cell(None, "{:.1f}") == "-"


def test_report_table_needs_a_corner():
    with pytest.raises(SizingError, match="no corner"):
        report.corner_table({"elsewhere": {}})


def test_report_needs_a_signoff_run(tmp_path):
    with pytest.raises(SizingError, match="no sign-off run"):
        report.signoff_figures(tmp_path)


def test_the_bias_netlist_goes_into_a_fresh_folder(tmp_path):
    cells = tmp_path / "ota.spice"
    cells.write_text(".subckt ota a b\n.ends ota\n")
    combined = with_bias(cells, tmp_path / "fresh" / "extracted")
    text = combined.read_text()
    assert ".subckt ota a b" in text and ".subckt bias " in text and ".subckt gallery_resistor_string_bias" in text


def test_agreement_labels_each_value_with_its_load():
    assert [load("cmloop.cm_pm_deg", count) for count in range(2)] == ["100f", "60f"]
    assert [load("ac.gain_db", count) for count in range(2)] == ["100f", "100f"]
