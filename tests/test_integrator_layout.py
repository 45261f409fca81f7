# -----------------------------------------------------------------------------
# test_integrator_layout.py      integrator floorplan, labels and reset switches
# -----------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout, drawn_fingers, finger_counts, port_labels, write_sizes
from pohl.errors import DesignError
from pohl.render import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
INTEGRATOR = ROOT / "blocks" / "integrator"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


integrator_layout = block_layout("integrator")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("integrator") / "integrator.gds"
    integrator_layout.build(INTEGRATOR / "sizes.toml", path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def placed(layout, name):
    return [instance for instance in layout.cell("integrator").each_inst() if instance.cell.name == name]


def flat(layout, tech, layer, cells=None):
    """A layer of the top cell flattened, from the named cells only where given."""
    shapes = layout.cell("integrator").begin_shapes_rec(layout.layer(tech.layer(layer)))
    if cells is not None:
        shapes.unselect_all_cells()
        shapes.select_cells([layout.cell(name).cell_index() for name in cells])
    return db.Region(shapes).merged()


# -----------------------------------------------------------------------------
# Floorplan and labels
# -----------------------------------------------------------------------------

def test_top_cell_places_every_block(built):
    names = Counter(instance.cell.name for instance in built.cell("integrator").each_inst())
    assert names == Counter({"ota": 1, "trimcap": 2, integrator_layout.RESISTOR: 2,
                             "integrator_reset_sum": 1, "integrator_reset_out": 1})


def test_every_port_labelled_on_metal_in_the_top_cell(built, tech):
    assert sorted(port_labels(built.cell("integrator"), tech, METALS)) == sorted(integrator_layout.PORTS)


def test_trim_arrays_are_mirror_images_about_the_ota_axis(built):
    (ota,) = placed(built, "ota")
    axis = ota.dtrans.disp.x
    first, second = (instance.dtrans for instance in placed(built, "trimcap"))
    mirror = db.DTrans(db.DTrans.M90, db.DVector(2 * axis, 0))
    assert mirror * first == second
    sides = sorted(instance.dbbox().center().x - axis for instance in placed(built, "trimcap"))
    assert sides[0] < 0 < sides[1]


def test_trim_arrays_carry_no_top_level_metal(built, tech):
    top = built.cell("integrator")
    units = db.Region(built.cell("trimcap").begin_shapes_rec(built.layer(tech.layer("MIM")))).bbox()
    arrays = db.Region()
    for instance in placed(built, "trimcap"):
        arrays.insert(units.transformed(instance.trans))
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        wires = db.Region(top.shapes(built.layer(tech.layer(metal))))
        assert (wires & arrays).is_empty(), f"top-level {metal} runs over a trim array"


# -----------------------------------------------------------------------------
# Reset switches
# -----------------------------------------------------------------------------

def test_reset_pmos_wells_sit_on_vdd(tech):
    """A well on either node of an output switch would clamp the other
    node one junction drop above it."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    groups = integrator_layout.reset_groups(layout, tech, load_sizes(INTEGRATOR / "sizes.toml"))
    assert {name: (group.tap, group.net) for name, group in groups.items() if group.tap == "ntap"} == \
        {"psum": ("ntap", "vdd"), "pout": ("ntap", "vdd"), "pinv": ("ntap", "vdd")}
    text = render((INTEGRATOR / "integrator.spice").read_text(), load_sizes(INTEGRATOR / "sizes.toml"))
    bulks = {line.split()[4] for line in text.splitlines() if re.match(r"XM(RO|RS)P", line)}
    assert bulks == {"vdd"}


def netlist_fingers(sizes_path):
    """Reset fingers of the rendered netlist, by finger_counts."""
    text = render((INTEGRATOR / "integrator.spice").read_text(), load_sizes(sizes_path))
    return finger_counts(text.splitlines())


def layout_fingers(sizes_path, tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return drawn_fingers(integrator_layout.reset_groups(layout, tech, load_sizes(sizes_path)))


@pytest.mark.parametrize("change", [
    {},
    {"inverter_n": {"fingers": 2}, "inverter_p": {"fingers": 2}},
    {"reset_n": {"w": 1.5, "fingers": 4}, "reset_p": {"w": 1.5, "fingers": 4}},
], ids=["as_sized", "even_inverter", "four_fingers"])
def test_netlist_lists_every_drawn_reset_finger(tmp_path, tech, change):
    path = write_sizes(tmp_path / "sizes.toml", INTEGRATOR / "sizes.toml", **change)
    assert netlist_fingers(path) == layout_fingers(path, tech)


def test_odd_reset_fingers_refused(tmp_path, tech):
    path = write_sizes(tmp_path / "sizes.toml", INTEGRATOR / "sizes.toml", reset_p={"fingers": 3})
    layout = db.Layout()
    layout.dbu = tech.dbu
    with pytest.raises(DesignError, match="reset_p has 3 fingers"):
        integrator_layout.reset_groups(layout, tech, load_sizes(path))
