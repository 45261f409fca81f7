# -----------------------------------------------------------------------------
# test_limits.py      illegal parameters, just past and just inside each limit
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import edit_rules, region
from pohl.errors import DesignError
from pohl.mos import current_mirror, differential_pair, limits, mos_row, mos_stack
from pohl.ring import guard_ring, ring_limits
from pohl.tech import Tech


def row(layout, tech, **change):
    args = dict(device="nmos", w=0.5, l=0.2, gates=["g"], diffusions=["d", "s"])
    args.update(change)
    return mos_row(layout, "row", tech=tech, **args)


# -----------------------------------------------------------------------------
# Width and length
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_width_below_minimum(layout, tech, device):
    with pytest.raises(DesignError, match=rf"mos_row: w = 0.145 um is below the minimum 0.15 um \({device}_minW\)"):
        row(layout, tech, device=device, w=0.145)
    assert row(layout, tech, device=device, w=0.15)


@pytest.mark.parametrize("w", [0.295, 0.3])
def test_widths_either_side_of_one_contact(layout, tech, w):
    primitive = row(layout, tech, w=w, gates=["a", "b"], diffusions=["x", "y", "z"])
    assert region(primitive.cell, tech, "Activ").merged().count() == 1
    assert region(primitive.cell, tech, "Cont").count() == 5 + 4


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_length_below_minimum(layout, tech, device):
    with pytest.raises(DesignError, match=r"mos_row: l = 0.125 um is below the minimum 0.13 um \(Gat.a\)"):
        row(layout, tech, device=device, l=0.125)
    assert row(layout, tech, device=device, l=0.13)


def test_width_and_length_above_maximum(layout, tech):
    with pytest.raises(DesignError, match=r"w = 10.005 um is above the maximum 10 um \(nmos_maxW\)"):
        row(layout, tech, w=10.005)
    assert row(layout, tech, w=10.0)
    with pytest.raises(DesignError, match=r"l = 10.005 um is above the maximum 10 um \(nmos_maxL\)"):
        row(layout, tech, l=10.005)
    assert row(layout, tech, l=10.0)


def test_size_off_grid(layout, tech):
    with pytest.raises(DesignError, match="w = 0.502 um is off the 0.005 um grid"):
        row(layout, tech, w=0.502)
    assert row(layout, tech, w=0.505)
    with pytest.raises(DesignError, match="l = 0.133 um is off the 0.005 um grid"):
        row(layout, tech, l=0.133)
    assert row(layout, tech, l=0.135)


def test_larger_of_kit_and_rule_minimum_wins(kit_copy, layout):
    assert limits(Tech(kit_copy), "nmos")[0] == (pytest.approx(0.15), "nmos_minW")
    edit_rules(kit_copy, Act_a=0.2)
    tech = Tech(kit_copy)
    assert limits(tech, "nmos")[0] == (pytest.approx(0.2), "Act.a")
    with pytest.raises(DesignError, match=r"w = 0.195 um is below the minimum 0.2 um \(Act.a\)"):
        row(layout, tech, w=0.195)
    edit_rules(kit_copy, nmos_minW="0.4u", nmos_minL="0.15u")
    tech = Tech(kit_copy)
    assert limits(tech, "nmos")[0] == (pytest.approx(0.4), "nmos_minW")
    assert limits(tech, "nmos")[2] == (pytest.approx(0.15), "nmos_minL")
    with pytest.raises(DesignError, match=r"w = 0.395 um is below the minimum 0.4 um \(nmos_minW\)"):
        row(layout, tech, w=0.395)
    with pytest.raises(DesignError, match=r"l = 0.145 um is below the minimum 0.15 um \(nmos_minL\)"):
        row(layout, tech, l=0.145)
    assert row(layout, tech, w=0.4, l=0.15)


# -----------------------------------------------------------------------------
# Device type, lists and dummies
# -----------------------------------------------------------------------------

def test_unknown_device_type(layout, tech):
    for call in (lambda device: row(layout, tech, device=device),
                 lambda device: current_mirror(layout, "m", device, 0.5, 0.2, ratio=(1, 1), fingers_per_unit=2, tech=tech),
                 lambda device: differential_pair(layout, "p", device, 0.5, 0.2, 2, tech=tech)):
        with pytest.raises(DesignError, match="device = 'jfet' is not nmos or pmos"):
            call("jfet")
        assert call("pmos")


def test_wrong_list_lengths(layout, tech):
    with pytest.raises(DesignError, match="2 gates need 3 diffusions, not 2"):
        row(layout, tech, gates=["a", "b"], diffusions=["x", "y"])
    with pytest.raises(DesignError, match="2 gates need 3 diffusions, not 4"):
        row(layout, tech, gates=["a", "b"], diffusions=["x", "y", "x", "y"])
    assert row(layout, tech, gates=["a", "b"], diffusions=["x", "y", "x"])
    with pytest.raises(DesignError, match="needs at least 1 gate net"):
        row(layout, tech, gates=[], diffusions=["x"])
    with pytest.raises(DesignError, match=r"gates \('inp',\) and drains .* need two nets each"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, gates=("inp",), tech=tech)


def test_bad_net_name(layout, tech):
    with pytest.raises(DesignError, match="net = 'a b' is not a net name"):
        row(layout, tech, gates=["a b"])
    assert row(layout, tech, gates=["a_b"])


@pytest.mark.parametrize("dummies", [0, -1, 1.5, True])
def test_zero_dummies(layout, tech, dummies):
    with pytest.raises(DesignError, match="dummies = .* is below the minimum 1"):
        row(layout, tech, dummies=dummies)
    with pytest.raises(DesignError, match="dummies = .* is below the minimum 1"):
        current_mirror(layout, "m", "nmos", 0.5, 0.2, ratio=(1, 1), fingers_per_unit=2, dummies=dummies, tech=tech)
    with pytest.raises(DesignError, match="dummies = .* is below the minimum 1"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, dummies=dummies, tech=tech)


def test_one_dummy_is_enough(layout, tech):
    assert row(layout, tech, dummies=1)
    assert current_mirror(layout, "m", "nmos", 0.5, 0.2, ratio=(1, 1), fingers_per_unit=2, dummies=1, tech=tech)
    assert differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, dummies=1, tech=tech)


# -----------------------------------------------------------------------------
# Dummy gates
# -----------------------------------------------------------------------------

def gates_of_dummies(primitive, rows=1):
    """Gate nets of the end dummies of each row, in row order."""
    lines = [line.split() for line in primitive.devices]
    length = len(lines) // rows
    return [lines[start][2] for start in range(0, len(lines), length)] + \
        [lines[start + length - 1][2] for start in range(0, len(lines), length)]


@pytest.mark.parametrize("device, net", [("nmos", "vdd"), ("nmos", "out"), ("pmos", "vss"), ("pmos", "outp")])
def test_dummy_gate_off_the_rail_refused(layout, tech, device, net):
    rail = {"nmos": "vss", "pmos": "vdd"}[device]
    message = rf"off_net = '{net}' would not hold the {device} dummies off; their gates must be on {rail}"
    with pytest.raises(DesignError, match=f"mos_row: {message}"):
        row(layout, tech, device=device, off_net=net)
    spec = stack_row(diffusions=[net, "d", "s", net])
    with pytest.raises(DesignError, match=f"mos_stack: {message}"):
        mos_stack(layout, "stack", device, [spec], off_net=net, outer=net, bulk=net, tech=tech)
    with pytest.raises(DesignError, match=f"current_mirror: {message}"):
        current_mirror(layout, "m", device, 0.5, 0.2, ratio=(1, 1), fingers_per_unit=2, off_net=net, tech=tech)
    with pytest.raises(DesignError, match=f"differential_pair: {message}"):
        differential_pair(layout, "p", device, 0.5, 0.2, 2, off_net=net, tech=tech)
    assert set(gates_of_dummies(row(layout, tech, device=device, off_net=rail))) == {rail}


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_dummy_beside_a_well_net_takes_the_rail(layout, tech, device):
    """A row whose outer diffusion is a signal net still gates its dummies
    from the rail, on a track of their own."""
    rail = {"nmos": "vss", "pmos": "vdd"}[device]
    spec = stack_row(diffusions=["well", "d", "s", "well"])
    primitive = mos_stack(layout, "stack", device, [spec], outer="well", bulk="well", tech=tech)
    assert set(gates_of_dummies(primitive)) == {rail}
    assert primitive.pins[rail], f"no {rail} track for the dummy gates"
    assert [line.split()[1::2][:2] for line in primitive.devices][0] == ["well", "d"]


# -----------------------------------------------------------------------------
# Source and drain on one net
# -----------------------------------------------------------------------------

def test_source_and_drain_on_one_signal_net(layout, tech):
    with pytest.raises(DesignError, match="finger 1 of row 0 has source and drain on the signal net d"):
        row(layout, tech, gates=["g"], diffusions=["d", "d"])
    assert row(layout, tech, gates=["g"], diffusions=["vss", "vss"])


# -----------------------------------------------------------------------------
# Stack rows
# -----------------------------------------------------------------------------

def stack_row(**change):
    spec = dict(gates=[None, "g", None], diffusions=["vss", "d", "s", "vss"], w=0.5, l=0.2)
    spec.update(change)
    return spec


@pytest.mark.parametrize("spec, message", [
    (stack_row(gates=[None, "g", "g"], diffusions=["vss", "d", "s", "d"]), "must begin and end with a dummy on vss"),
    (stack_row(diffusions=["d", "d", "s", "vss"]), "must begin and end with a dummy on vss"),
    (stack_row(gates=[None, None]), "needs a gate between two end dummies"),
    (stack_row(diffusions=["vss", "d", "vss"]), "has 3 gates, so it needs 4 diffusions"),
    (stack_row(w=0.145), r"w = 0.145 um is below the minimum 0.15 um"),
    (stack_row(flipped=True), "takes only"),
    ({"gates": [None, "g", None]}, "needs gates, diffusions, w and l"),
])
def test_bad_stack_row(layout, tech, spec, message):
    with pytest.raises(DesignError, match=message):
        mos_stack(layout, "stack", "nmos", [spec], tech=tech)


def test_stack_needs_rows(layout, tech):
    with pytest.raises(DesignError, match="needs at least 1 row"):
        mos_stack(layout, "stack", "nmos", [], tech=tech)
    with pytest.raises(DesignError, match="device = 'jfet' is not nmos or pmos"):
        mos_stack(layout, "stack", "jfet", [stack_row()], tech=tech)
    assert mos_stack(layout, "stack", "nmos", [stack_row()], tech=tech)


# -----------------------------------------------------------------------------
# Ratios and finger counts that cannot be centred
# -----------------------------------------------------------------------------

def test_uncentrable_ratio(layout, tech):
    with pytest.raises(DesignError, match=r"current_mirror: counts in=1, out=5 cannot be centred"):
        current_mirror(layout, "m", "pmos", 0.3, 0.13, ratio=(1, 5), tech=tech)
    assert current_mirror(layout, "m", "pmos", 0.3, 0.13, ratio=(1, 5), fingers_per_unit=2, tech=tech)
    with pytest.raises(DesignError, match=r"current_mirror: counts in=1, out=1 cannot be centred"):
        current_mirror(layout, "m", "pmos", 0.5, 0.3, ratio=(1, 1), tech=tech)
    assert current_mirror(layout, "m", "pmos", 0.5, 0.3, ratio=(1, 1), fingers_per_unit=2, tech=tech)


@pytest.mark.parametrize("ratio, units", [((0, 5), 1), ((1, 5), 0), ((1,), 1), ((1, 2.0), 2)])
def test_bad_ratio(layout, tech, ratio, units):
    with pytest.raises(DesignError, match="ratio|fingers_per_unit"):
        current_mirror(layout, "m", "nmos", 0.5, 0.2, ratio=ratio, fingers_per_unit=units, tech=tech)


def test_mirror_nets_must_differ(layout, tech):
    with pytest.raises(DesignError, match="must be three nets"):
        current_mirror(layout, "m", "nmos", 0.5, 0.2, ratio=(1, 1), fingers_per_unit=2, output="in", tech=tech)


def test_uncentrable_pair(layout, tech):
    with pytest.raises(DesignError, match=r"counts da=1, db=1 cannot be centred in one row"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 1, style="ABBA", tech=tech)
    with pytest.raises(DesignError, match=r"counts da=1, db=1 cannot be centred in two rows"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 1, style="cross", tech=tech)
    with pytest.raises(DesignError, match=r"counts da=3, db=3 cannot be centred in two rows"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 3, style="cross", tech=tech)
    assert differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, style="ABBA", tech=tech)
    assert differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, style="cross", tech=tech)
    assert differential_pair(layout, "p", "nmos", 0.5, 0.2, 4, style="cross", tech=tech)


def test_unknown_pair_style(layout, tech):
    with pytest.raises(DesignError, match="style = 'ABAB' is not ABBA or cross"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 2, style="ABAB", tech=tech)
    with pytest.raises(DesignError, match="fingers = 0 is below the minimum 1"):
        differential_pair(layout, "p", "nmos", 0.5, 0.2, 0, tech=tech)


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------

def test_unknown_tap_type(layout, tech):
    with pytest.raises(DesignError, match="tap = 'ptap1' is not ptap or ntap"):
        guard_ring(layout, "ring", "ptap1", db.DBox(0, 0, 2, 2), tech=tech)
    assert guard_ring(layout, "ring", "ptap", db.DBox(0, 0, 2, 2), tech=tech)


def test_ring_width_below_minimum(layout, tech):
    with pytest.raises(DesignError, match=r"width = 0.295 um is below the minimum 0.3 um"):
        guard_ring(layout, "ring", "ntap", db.DBox(0, 0, 2, 2), width=0.295, tech=tech)
    assert guard_ring(layout, "ring", "ntap", db.DBox(0, 0, 2, 2), width=0.3, tech=tech)


@pytest.mark.parametrize("tap, side", [("ptap", 0.56), ("ntap", 0.39)])
def test_ring_box_below_minimum(layout, tech, tap, side):
    assert ring_limits(tech, tap)[1] == pytest.approx(side)
    with pytest.raises(DesignError, match=rf"box width = {side - 0.005:g} um is below the minimum {side:g} um"):
        guard_ring(layout, "ring", tap, db.DBox(0, 0, side - 0.005, 1.0), tech=tech)
    with pytest.raises(DesignError, match=rf"box height = {side - 0.005:g} um is below the minimum {side:g} um"):
        guard_ring(layout, "ring", tap, db.DBox(0, 0, 1.0, side - 0.005), tech=tech)
    assert guard_ring(layout, "ring", tap, db.DBox(0, 0, side, side), tech=tech)


def test_ring_box_limit_follows_the_larger_rule(kit_copy):
    edit_rules(kit_copy, pSD_b=0.8)
    assert ring_limits(Tech(kit_copy), "ptap")[1] == pytest.approx(0.86)
    edit_rules(kit_copy, pSD_b=0.31, pSD_l=0.64)
    assert ring_limits(Tech(kit_copy), "ptap")[1] == pytest.approx(0.86)


def test_ring_off_grid(layout, tech):
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        guard_ring(layout, "ring", "ptap", db.DBox(0, 0, 2.002, 2), tech=tech)
    assert guard_ring(layout, "ring", "ptap", db.DBox(0, 0, 2.005, 2), tech=tech)
