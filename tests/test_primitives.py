# -----------------------------------------------------------------------------
# test_primitives.py      netlists, pins and shapes of every primitive
# -----------------------------------------------------------------------------

import tomllib

import klayout.db as db
import pytest

from conftest import CASES, covered, devices, region
from pohl.mos import SUPPLY, current_mirror, differential_pair, mos_row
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
    off_net = case.get("off_net", SUPPLY[case["device"]])
    assert len(parsed) == active + 2 * dummies * rows
    for drain, gate, source, body, model, w, l in parsed:
        assert (body, model) == (bulk, MODELS[case["device"]])
        assert (w, l) == pytest.approx((case["w"], case["l"]))

    length = len(parsed) // rows
    for start in range(0, len(parsed), length):
        row = parsed[start:start + length]
        for drain, gate, source, *_ in row[:dummies] + row[-dummies:]:
            assert gate == off_net and drain == source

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


def test_shorted_dummies_share_one_net(layout, tech):
    primitive = mos_row(layout, "row", "nmos", 0.5, 0.2, ["g"], ["d", "s"], shorted_dummies=True, tech=tech)
    parsed = devices(primitive)
    assert parsed[0][:3] == ("d", "d", "d") and parsed[-1][:3] == ("s", "s", "s")
    assert primitive.ports == ["g", "d", "s", "vss"]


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
