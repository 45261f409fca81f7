# -----------------------------------------------------------------------------
# test_primitives.py      netlists, pins and shapes of every primitive
# -----------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from conftest import CASES, covered, devices, region
from pohl.mos import SUPPLY, current_mirror, differential_pair, geometry, mos_row, mos_stack
from pohl.primitive import MODELS
from pohl.ring import guard_ring, ring_limits

SIZES = tomllib.loads((CASES / "primitives.toml").read_text())


def case_id(case):
    return f"{case['device']}-w{case['w']}-l{case['l']}"


def check_common(primitive, tech, case, rows, active):
    """Sizes, bulk, dummies at the row ends, subckt text and pins on Metal2."""
    parsed = devices(primitive)
    dummies = case.get("dummies", 1)
    bulk = case.get("bulk", SUPPLY[case["device"]])
    rail = SUPPLY[case["device"]]
    outer = case.get("outer", rail)
    assert len(parsed) == active + 2 * dummies * rows
    for drain, gate, source, body, model, w, l in parsed:
        assert (body, model) == (bulk, MODELS[case["device"]])
        assert (w, l) == pytest.approx((case["w"], case["l"]))

    # each end dummy lies between the outer diffusion and the row, gated by the supply
    length = len(parsed) // rows
    for start in range(0, len(parsed), length):
        row = parsed[start:start + length]
        for drain, gate, source, *_ in row[:dummies]:
            assert gate == rail and drain == outer
        for drain, gate, source, *_ in row[-dummies:]:
            assert gate == rail and source == outer
    for drain, gate, source, *_ in parsed:
        assert drain != source or drain in (rail, outer, bulk), f"{drain} is both source and drain"

    lines = primitive.spice.strip().splitlines()
    assert f".subckt {primitive.cell.name} {' '.join(primitive.ports)}" in lines
    assert lines[-1] == f".ends {primitive.cell.name}"
    assert all(line in lines for line in primitive.devices)

    vias = region(primitive.cell, tech, "Via1")
    dbu = primitive.cell.layout().dbu
    for port in primitive.ports:
        if port == bulk and port not in primitive.pins:
            continue
        assert primitive.pins[port], f"no pin for port {port}"
        for pin in primitive.pins[port]:
            assert covered(primitive.cell, tech, "Metal2", pin)
            assert not (vias & db.Region(pin.to_itype(dbu))).is_empty(), f"pin {pin} of {port} has no Via1"
    assert primitive.bbox == primitive.cell.dbbox()
    return parsed


# -----------------------------------------------------------------------------
# MOS row
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", SIZES["mos_row"], ids=case_id)
def test_mos_row(layout, tech, case):
    primitive = mos_row(layout, "row", tech=tech, **case)
    parsed = check_common(primitive, tech, case, 1, len(case["gates"]))
    dummies = case.get("dummies", 1)
    for index, gate in enumerate(case["gates"]):
        drain, got, source, *_ = parsed[dummies + index]
        assert (drain, got, source) == (case["diffusions"][index], gate, case["diffusions"][index + 1])

    # gate tracks above the diffusion, diffusion tracks below
    active = region(primitive.cell, tech, "Activ").bbox().to_dtype(layout.dbu)
    for net in case["gates"]:
        assert all(pin.bottom > active.top for pin in primitive.pins[net])
    for net in case["diffusions"]:
        assert all(pin.top < active.bottom for pin in primitive.pins[net])

    # implant and well only on PMOS
    has_well = not region(primitive.cell, tech, "NWell").is_empty()
    has_implant = not region(primitive.cell, tech, "pSD").is_empty()
    assert has_well == has_implant == (case["device"] == "pmos")
    if has_well:
        well = region(primitive.cell, tech, "NWell")
        grown = region(primitive.cell, tech, "Activ").sized(int(round(tech.rule("NW_c") / layout.dbu)))
        assert (grown - well).is_empty()


def test_mos_row_gate_count_per_finger(layout, tech):
    primitive = mos_row(layout, "row", "nmos", 0.5, 0.2, ["a", "b", "a"], ["x", "y", "x", "y"], dummies=2, tech=tech)
    polys = [polygon for polygon in region(primitive.cell, tech, "GatPoly").merged().each()]
    assert len(polys) == 3 + 4
    assert primitive.ports == ["a", "b", "x", "y", "vss"]


def test_end_dummies_sit_between_the_row_and_the_supply(layout, tech):
    primitive = mos_row(layout, "row", "nmos", 0.5, 0.2, ["g"], ["d", "s"], tech=tech)
    parsed = devices(primitive)
    assert parsed[0][:3] == ("vss", "vss", "d") and parsed[-1][:3] == ("s", "vss", "vss")
    assert primitive.ports == ["g", "d", "s", "vss"]

    # the dummy gates are tied on Metal1, so vss has no gate track
    active = region(primitive.cell, tech, "Activ").bbox().to_dtype(layout.dbu)
    assert all(pin.top < active.bottom for pin in primitive.pins["vss"])


def test_row_ending_on_the_supply_has_shorted_supply_dummies(layout, tech):
    parsed = devices(mos_row(layout, "row", "nmos", 0.5, 0.2, ["g", "g"], ["vss", "d", "vss"], tech=tech))
    assert parsed[0][:3] == parsed[-1][:3] == ("vss", "vss", "vss")


def test_poly_bar_joins_a_run_of_gates(layout, tech):
    primitive = mos_row(layout, "row", "nmos", 0.5, 0.3, ["g"] * 4, ["s", "d", "s", "d", "s"], bars=("g",),
                        tech=tech)
    polys = region(primitive.cell, tech, "GatPoly").merged()
    assert polys.count() == 1 + 2
    active = region(primitive.cell, tech, "Activ").bbox().to_dtype(layout.dbu)
    gate_vias = [box for box in region(primitive.cell, tech, "Via1").each()
                 if box.bbox().to_dtype(layout.dbu).bottom > active.top]
    assert len(gate_vias) == 1
    assert len(primitive.pins["g"]) == 1


@pytest.mark.parametrize("target, finger", [(-10.0, 0), (10.0, 3)])
def test_bar_landing_follows_its_target(layout, tech, target, finger):
    row = dict(gates=[None, "g", "g", "g", "g", None], diffusions=["vss", "s", "d", "s", "d", "s", "vss"],
               w=0.5, l=0.3, bars=("g",), landing={"g": target})
    primitive = mos_stack(layout, "stack", "nmos", [row], tech=tech)
    pitch = geometry(tech, 0.5, 0.3)["pitch"]
    pin = primitive.pins["g"][0]
    assert abs(pin.center().x - (finger + 1.5) * pitch) < pitch / 2


# -----------------------------------------------------------------------------
# Stack
# -----------------------------------------------------------------------------

def facing_rows(**change):
    lower = dict(gates=[None, "m", "m", None], diffusions=["vdd", "p", "vdd", "p", "vdd"], w=0.5, l=0.13,
                 flip=True, order=("vdd", "p"))
    upper = dict(gates=[None, "c", "c", None], diffusions=["vdd", "p", "o", "p", "vdd"], w=0.8, l=0.2,
                 order=("vdd", "o", "p"))
    upper.update(change)
    return [lower, upper]


def test_stack_rows_keep_their_own_sizes(layout, tech):
    primitive = mos_stack(layout, "stack", "pmos", facing_rows(), tech=tech)
    parsed = devices(primitive)
    assert [(w, l) for *_, w, l in parsed] == [(0.5, 0.13)] * 4 + [(0.8, 0.2)] * 4
    assert primitive.ports == ["m", "c", "vdd", "p", "o"]
    assert len(region(primitive.cell, tech, "Activ").merged()) == 2


def test_facing_rows_share_the_track_of_their_common_net(layout, tech):
    primitive = mos_stack(layout, "stack", "pmos", facing_rows(), tech=tech)
    actives = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                      region(primitive.cell, tech, "Activ").merged().each()), key=lambda box: box.bottom)
    assert len(primitive.pins["p"]) == 1
    pin = primitive.pins["p"][0]
    assert actives[0].top < pin.bottom and pin.top < actives[1].bottom
    assert "p" not in primitive.jumpers


def test_rows_that_do_not_face_are_joined_by_a_jumper(layout, tech):
    primitive = mos_stack(layout, "stack", "pmos", facing_rows(flip=True), tech=tech)
    assert len(primitive.pins["p"]) == 2 and len(primitive.jumpers["p"]) == 1


# -----------------------------------------------------------------------------
# Current mirror
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", SIZES["current_mirror"], ids=case_id)
def test_current_mirror(layout, tech, case):
    case = dict(case, ratio=tuple(case["ratio"]))
    primitive = current_mirror(layout, "mirror", tech=tech, **case)
    units = case.get("fingers_per_unit", 1)
    rows = case.get("rows", 1)
    active = sum(case["ratio"]) * units
    parsed = check_common(primitive, tech, case, rows, active)
    source = SUPPLY[case["device"]]
    input, output = case.get("input", "in"), case.get("output", "out")

    fingers = [row for row in parsed if row[1] == input]
    drains = [({drain, source_net} - {source}).pop() for drain, _, source_net, *_ in fingers]
    assert len(fingers) == active
    assert drains.count(input) == case["ratio"][0] * units
    assert drains.count(output) == case["ratio"][1] * units
    if rows == 1:
        assert drains == drains[::-1]
    assert primitive.ports[:3] == [input, output, source]
    assert len(primitive.pins[input]) == 2 * rows


def test_mirror_of_the_ota_is_one_row(layout, tech):
    primitive = current_mirror(layout, "mirror", "pmos", 0.3, 0.13, ratio=(2, 10), tech=tech)
    drains = [row[0] if row[0] != "vdd" else row[2] for row in devices(primitive)[1:-1]]
    assert drains == ["out"] * 5 + ["in"] * 2 + ["out"] * 5
    assert len(region(primitive.cell, tech, "Activ").merged()) == 1


@pytest.mark.parametrize("diode", [2, 4])
def test_mirror_ending_on_its_output(layout, tech, diode):
    parsed = devices(current_mirror(layout, "mirror", "pmos", 0.5, 0.13, ratio=(diode, 10), drain_ends=True,
                                    tech=tech))
    assert parsed[0][:3] == ("vdd", "vdd", "out") and parsed[-1][:3] == ("out", "vdd", "vdd")


# -----------------------------------------------------------------------------
# Differential pair
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", SIZES["differential_pair"], ids=case_id)
def test_differential_pair(layout, tech, case):
    primitive = differential_pair(layout, "pair", tech=tech, **case)
    rows = 1 if case["style"] == "ABBA" else 2
    parsed = check_common(primitive, tech, case, rows, 2 * case["fingers"])
    for gate, drain in (("inp", "da"), ("inn", "db")):
        fingers = [row for row in parsed if row[1] == gate]
        assert len(fingers) == case["fingers"]
        assert all({row[0], row[2]} == {drain, "tail"} for row in fingers)
    assert len(region(primitive.cell, tech, "Activ").merged()) == rows
    assert primitive.ports[:5] == ["inp", "inn", "da", "db", "tail"]


def test_abba_order(layout, tech):
    primitive = differential_pair(layout, "pair", "nmos", 1.5, 0.25, 4, tech=tech)
    gates = [row[1] for row in devices(primitive)[1:-1]]
    assert gates == ["inp"] * 2 + ["inn"] * 4 + ["inp"] * 2


# -----------------------------------------------------------------------------
# Guard ring
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tap, size, width", [("ptap", None, None), ("ntap", None, None),
                                              ("ptap", 5.0, 0.5), ("ntap", 3.2, 1.0)])
def test_guard_ring(layout, tech, tap, size, width):
    least_width, least_side = ring_limits(tech, tap)
    side = size or least_side
    area = db.DBox(1.0, 2.0, 1.0 + side, 2.0 + side * 1.5)
    ring = guard_ring(layout, f"ring_{tap}", tap, area, width=width, tech=tech)
    width = width or least_width
    dbu = layout.dbu

    tap_area = region(ring.cell, tech, "Activ").merged()
    assert tap_area.count() == 1
    polygon = next(tap_area.each())
    assert polygon.holes() == 1
    assert polygon.bbox().to_dtype(dbu) == area.enlarged(width, width)
    assert (region(ring.cell, tech, "Metal1") ^ tap_area).is_empty()

    contacts = region(ring.cell, tech, "Cont")
    for side_box in (db.DBox(area.left - width, area.bottom, area.left, area.top),
                     db.DBox(area.right, area.bottom, area.right + width, area.top),
                     db.DBox(area.left, area.top, area.right, area.top + width),
                     db.DBox(area.left, area.bottom - width, area.right, area.bottom)):
        assert not (contacts & db.Region(side_box.to_itype(dbu))).is_empty()

    net = {"ptap": "vss", "ntap": "vdd"}[tap]
    assert ring.ports == [net] and len(ring.pins[net]) == 1
    strap = ring.pins[net][0]
    assert strap.bottom == pytest.approx(area.top) and covered(ring.cell, tech, "Metal2", strap)
    assert not region(ring.cell, tech, "Via1").is_empty()
    if tap == "ptap":
        assert region(ring.cell, tech, "NWell").is_empty()
        assert not region(ring.cell, tech, "pSD").is_empty()
    else:
        assert region(ring.cell, tech, "pSD").is_empty()
        assert covered(ring.cell, tech, "NWell", area.enlarged(width, width))
    assert ring.cell.name == f"ring_{tap}" and ring.devices == []


def test_ring_net_given_by_caller(layout, tech):
    ring = guard_ring(layout, "ring", "ntap", db.DBox(0, 0, 4, 4), net="vdda", tech=tech)
    assert ring.ports == ["vdda"] and ".subckt ring vdda" in ring.spice


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_drain_ended_pair_keeps_its_end_dummies(layout, tech, fingers):
    primitive = differential_pair(layout, "pair", "nmos", 0.5, 0.2, fingers, style="cross", drain_ends=True,
                                  flip=True, tech=tech)
    parsed = devices(primitive)
    ends = sorted(drain if gate == "vss" and source == "vss" else source
                  for drain, gate, source, *_ in parsed if gate == "vss")
    assert ends == ["da", "da", "db", "db"]

    # flipped rows put the drain tracks above their actives
    top_active = max(polygon.bbox().to_dtype(layout.dbu).top
                     for polygon in region(primitive.cell, tech, "Activ").merged().each())
    assert max(pin.top for pin in primitive.pins["da"]) > top_active
