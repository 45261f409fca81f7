# -----------------------------------------------------------------------------
# test_capacitor.py      MIM capacitor arrays: centroid, dummy ring, netlist, limits
# -----------------------------------------------------------------------------

import re
import tomllib
from collections import Counter

import klayout.db as db
import pytest

from conftest import CASES, covered, edit_rules
from pohl.capacitor import capacitor_array, smallest_unit
from pohl.errors import DesignError
from pohl.tech import Tech, TechError, default_tech

ARRAYS = tomllib.loads((CASES / "capacitor_arrays.toml").read_text())["array"]
CHAIN  = ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM"]
DEVICE = re.compile(r"^XC\d+ (\S+) (\S+) cap_cmim w=([\d.]+)u l=([\d.]+)u$")
TECH   = default_tech()
GRID   = TECH.grid


def case_id(case):
    return "-".join(f"{net}{count}" for net, count in case["groups"].items()) + f"-w{case['w']}-l{case['l']}"


def draw(layout, tech, case):
    return capacitor_array(layout, "array", tech=tech, **case)


def traced(primitive, tech):
    """(top net, bottom net, MIM box) of every drawn unit, each net named by
    the pin that it reaches through the drawn shapes."""
    layout = primitive.cell.layout()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, primitive.cell, []))
    layers = {name: netlist.make_layer(layout.layer(tech.layer(name)), name) for name in CHAIN}
    for name in CHAIN:
        netlist.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    def net(layer, point):
        found = netlist.probe_net(layers[layer], point)
        return found.cluster_id if found else None

    named = {net("Metal2", pins[0].center()): port for port, pins in primitive.pins.items()}
    assert len(named) == len(primitive.ports), "two ports share a net"
    units = []
    for polygon in layers["MIM"].each():
        mim = polygon.bbox().to_dtype(layout.dbu)
        units.append((named.get(net("MIM", mim.center())), named.get(net("Metal5", mim.center())), mim))
    return units


# -----------------------------------------------------------------------------
# Drawn arrays
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ARRAYS, ids=case_id)
def test_every_group_is_centred(layout, tech, case):
    units = traced(draw(layout, tech, case), tech)
    centre = db.DBox()
    for *_, mim in units:
        centre += mim
    centre = centre.center()
    common = case.get("common", "top")
    for group, count in case["groups"].items():
        spots = [mim.center() for top, bottom, mim in units if bottom == group]
        assert len(spots) == count
        assert all(top == common for top, bottom, _ in units if bottom == group)
        x, y = sum(spot.x for spot in spots) / count, sum(spot.y for spot in spots) / count
        assert (x, y) == pytest.approx((centre.x, centre.y), abs=1e-6), f"group {group} is off the centre"


@pytest.mark.parametrize("case", ARRAYS, ids=case_id)
def test_dummies_ring_the_array(layout, tech, case):
    units = traced(draw(layout, tech, case), tech)
    dummy = case.get("dummy_net", "vss")
    columns = sorted({round(mim.center().x, 4) for *_, mim in units})
    rows = sorted({round(mim.center().y, 4) for *_, mim in units})
    assert len(units) == len(columns) * len(rows)
    edge = [(top, bottom) for top, bottom, mim in units
            if round(mim.center().x, 4) in (columns[0], columns[-1]) or round(mim.center().y, 4) in (rows[0], rows[-1])]
    assert len(edge) == 2 * (len(columns) + len(rows)) - 4
    assert set(edge) == {(dummy, dummy)}
    assert all(top is not None and bottom is not None for top, bottom, _ in units)


@pytest.mark.parametrize("case", ARRAYS, ids=case_id)
def test_one_device_line_per_drawn_unit(layout, tech, case):
    primitive = draw(layout, tech, case)
    units = traced(primitive, tech)
    lines = [DEVICE.match(line) for line in primitive.devices]
    assert all(lines), "device line not understood"
    assert Counter((line[1], line[2]) for line in lines) == Counter((top, bottom) for top, bottom, _ in units)
    for line in lines:
        assert (float(line[3]), float(line[4])) == pytest.approx((case["w"], case["l"]))
    for *_, mim in units:
        assert (mim.width(), mim.height()) == pytest.approx((case["w"], case["l"]))

    ports = [case.get("common", "top"), *case["groups"], case.get("dummy_net", "vss")]
    spice = primitive.spice.strip().splitlines()
    assert primitive.ports == ports and f".subckt array {' '.join(ports)}" in spice
    assert spice[-1] == ".ends array" and all(line in spice for line in primitive.devices)
    for port in ports:
        assert covered(primitive.cell, tech, "Metal2", primitive.pins[port][0])
    assert primitive.bbox == primitive.cell.dbbox()


def test_least_unit_is_legal(layout, tech):
    w, l = smallest_unit(tech)
    assert w == pytest.approx(tech.rule("Mim_a")) and w * l >= tech.rule("Mim_f")
    capacitor_array(layout, "array", w, l, {"c0": 1}, tech=tech)
    with pytest.raises(DesignError, match=r"\(Mim.f\)"):
        capacitor_array(layout, "smaller", w, l - tech.grid, {"c0": 1}, tech=tech)


# -----------------------------------------------------------------------------
# Illegal parameters
# -----------------------------------------------------------------------------

LEAST, MOST = TECH.rule("Mim_a"), TECH.rule("Mim_g") ** 0.5


@pytest.mark.parametrize("change, match", [
    (dict(w=LEAST - GRID, l=2.0), rf"w = {LEAST - GRID:g} um is below the minimum {LEAST:g} um \(Mim.a\)"),
    (dict(w=2.0, l=LEAST - GRID), rf"l = {LEAST - GRID:g} um is below the minimum {LEAST:g} um \(Mim.a\)"),
    (dict(w=2.0025), r"w = 2.0025 um is off the 0.005 um grid"),
    (dict(w="2u"), r"w = '2u' is not a number of um"),
    (dict(w=LEAST, l=LEAST), r"w x l = 1.2996 um2 is below the minimum 1.3 um2 \(Mim.f\)"),
    (dict(w=MOST, l=MOST + GRID), r"w x l = [\d.]+ um2 is above the maximum 5625 um2 \(Mim.g\)"),
    (dict(groups={}), r"groups = \{\} needs at least 1 group"),
    (dict(groups=["c0", 2]), r"groups = \['c0', 2\] is not a dict of group nets"),
    (dict(groups={"a": 1, "b": 3}), r"groups a, b have odd numbers of units.*cannot be centred"),
    (dict(groups={"a b": 2}), r"group = 'a b' is not a net name"),
    (dict(groups={"a": 0}), r"group a has 0 units, below the minimum 1"),
    (dict(groups={"a": -2}), r"group a has -2 units, below the minimum 1"),
    (dict(groups={"a": 2.0}), r"group a has 2.0 units, below the minimum 1"),
    (dict(groups={"top": 2}), r"group top has the name of common"),
    (dict(groups={"vss": 2}), r"group vss has the name of dummy_net"),
    (dict(common="vss"), r"common and dummy_net must be two nets, not vss and vss"),
    (dict(dummy_net=""), r"dummy_net = '' is not a net name"),
], ids=lambda value: str(value)[:40])
def test_illegal_parameters_fail(layout, tech, change, match):
    arguments = dict(w=2.08, l=2.08, groups={"c0": 2}) | change
    with pytest.raises(DesignError, match=f"^capacitor_array: {match}"):
        capacitor_array(layout, "array", tech=tech, **arguments)


@pytest.mark.parametrize("w, l", [(LEAST, 2.0), (2.0, LEAST), (MOST, MOST)])
def test_units_at_the_limits_pass(layout, tech, w, l):
    primitive = capacitor_array(layout, "array", w, l, {"c0": 1}, tech=tech)
    assert len(primitive.devices) == 9


def test_garbled_mim_rule_fails(kit_copy, layout):
    edit_rules(kit_copy, Mim_c="wide")
    with pytest.raises(TechError, match="rule Mim_c = 'wide'.* is not a number"):
        capacitor_array(layout, "array", 2.08, 2.08, {"c0": 2}, tech=Tech(kit_copy))
