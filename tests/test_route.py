# -----------------------------------------------------------------------------
# test_route.py      via stacks, wires and labels
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import region
from pohl.errors import DesignError
from pohl.route import grow_to_area, label, via_stack, wire


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


def area(cell, tech, name):
    return region(cell, tech, name).merged().area() * cell.layout().dbu ** 2


def test_via_stack_metal1_to_metal3(cell, tech):
    inner = via_stack(cell, tech, "Metal1", "Metal3", db.DBox(0, 0, 0.1, 0.1))
    assert region(cell, tech, "Via1").count() == 1 and region(cell, tech, "Via2").count() == 1
    assert region(cell, tech, "Via3").is_empty()
    assert area(cell, tech, "Metal1") >= tech.rule("M1_d") - 1e-9
    assert area(cell, tech, "Metal2") >= tech.rule("Mn_d") - 1e-9
    assert area(cell, tech, "Metal3") >= tech.rule("Mn_d") - 1e-9
    via = region(cell, tech, "Via1").bbox().to_dtype(cell.layout().dbu)
    assert via.width() == pytest.approx(tech.rule("V1_a"))
    assert inner.contains(via.center())


def test_via_stack_array_on_a_large_box(cell, tech):
    via_stack(cell, tech, "Metal1", "Metal2", db.DBox(0, 0, 2, 2))
    vias = region(cell, tech, "Via1")
    assert vias.count() > 9
    # more than three by three vias take the wider space in one direction
    assert not vias.space_check(int(round(tech.rule("V1_b") / cell.layout().dbu))).count()


def test_via_stack_order_fails(cell, tech):
    with pytest.raises(DesignError, match="Metal1 is not above Metal2"):
        via_stack(cell, tech, "Metal2", "Metal1", db.DBox(0, 0, 1, 1))
    with pytest.raises(DesignError, match="not a pair of"):
        via_stack(cell, tech, "Metal1", "TopMetal2", db.DBox(0, 0, 1, 1))


def test_grow_to_area_along_the_longer_side(tech):
    wide = grow_to_area(tech, db.DBox(0, 0, 0.30, 0.29), 0.144)
    assert wide.height() == pytest.approx(0.29) and wide.width() * wide.height() >= 0.144
    tall = grow_to_area(tech, db.DBox(0, 0, 0.29, 0.30), 0.144)
    assert tall.width() == pytest.approx(0.29) and tall.width() * tall.height() >= 0.144
    same = db.DBox(0, 0, 1, 1)
    assert grow_to_area(tech, same, 0.144) == same


def test_wire(cell, tech):
    shape = wire(cell, tech, "Metal2", (0, 0), (5, 0))
    assert shape == db.DBox(-0.1, -0.1, 5.1, 0.1)
    shape = wire(cell, tech, "Metal3", db.DPoint(1, 3), db.DPoint(1, 0), width=0.4)
    assert shape == db.DBox(0.8, -0.2, 1.2, 3.2)


def test_wire_must_be_straight(cell, tech):
    with pytest.raises(DesignError, match="neither horizontal nor vertical"):
        wire(cell, tech, "Metal2", (0, 0), (1, 1))
    with pytest.raises(DesignError, match="half width on the 0.005 um grid"):
        wire(cell, tech, "Metal2", (0, 0), (1, 0), width=0.205)
    assert wire(cell, tech, "Metal2", (0, 0), (1, 0), width=0.21)


def test_label_on_text_layer(cell, tech):
    label(cell, tech, "Metal2", "vdd", (1.0, 2.0))
    texts = list(cell.shapes(cell.layout().layer(tech.label_layer("Metal2"))).each())
    assert len(texts) == 1 and texts[0].text_string == "vdd"
    assert texts[0].text_dpos == db.DVector(1.0, 2.0)
