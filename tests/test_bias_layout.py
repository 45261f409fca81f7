# -----------------------------------------------------------------------------
# test_bias_layout.py      bias reference layout, its fingers and refusals
# -----------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout, drawn_fingers, finger_counts, port_labels, region, write_sizes
from pohl.errors import DesignError
from pohl.mos import limits
from pohl.render import device_size, load_sizes, render
from pohl.tech import default_tech

ROOT = Path(__file__).resolve().parents[1]
BIAS = ROOT / "blocks" / "bias"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WELLS = ["pair", "out", "control"]

bias_layout = block_layout("bias")


def drawable(path, drop=(), **groups):
    """A copy of the committed sizes with some groups changed. The kit draws
    no gate longer than its pmos_maxL, so the pull-up is held to that."""
    longest = limits(default_tech(), "pmos")[3][0]
    pullup = dict(l=min(load_sizes(BIAS / "sizes.toml")["pullup"]["l"], longest))
    pullup.update(groups.pop("pullup", {}))
    return write_sizes(path, BIAS / "sizes.toml", drop, pullup=pullup, **groups)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    bias_layout.build(drawable(folder / "sizes.toml"), folder / "bias.gds")
    layout = db.Layout()
    layout.read(str(folder / "bias.gds"))
    return layout


def test_committed_sizes_are_drawn(tmp_path):
    bias_layout.build(BIAS / "sizes.toml", tmp_path / "bias.gds")
    assert (tmp_path / "bias.gds").is_file()


# -----------------------------------------------------------------------------
# Netlist against the drawn fingers
# -----------------------------------------------------------------------------

def netlist_fingers(sizes_path, topology=None):
    text = render(topology or (BIAS / "bias.spice").read_text(), load_sizes(sizes_path))
    return finger_counts(text.splitlines())


def layout_fingers(sizes_path, tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return drawn_fingers(bias_layout.build_groups(layout, tech, load_sizes(sizes_path)))


# Each count that sets a dummy's outer net takes both parities over the cases.
PARITIES = [
    {},
    {"pair": {"units": {"diode": 4, "wide": 32}}, "mirror": {"units": {"core": 2, "diode": 2, "copy": 3, "sense": 2}},
     "out": {"units": {"diode": 2, "out": 3}}, "powerdown": {"fingers": 2}, "kick": {"fingers": 2},
     "inverter_n": {"fingers": 2}, "inverter_p": {"fingers": 2}, "powerup": {"fingers": 2},
     "pullup": {"fingers": 2}},
    {"pair": {"units": {"diode": 1, "wide": 8}}, "mirror": {"units": {"core": 3, "diode": 3, "copy": 1, "sense": 4}},
     "out": {"fingers": 4}, "powerdown": {"fingers": 3}},
]


@pytest.mark.parametrize("change", PARITIES, ids=["as_sized", "flipped", "least_pair"])
def test_netlist_lists_every_drawn_finger(tmp_path, tech, change):
    path = drawable(tmp_path / "sizes.toml", **change)
    assert netlist_fingers(path) == layout_fingers(path, tech)


def test_missing_dummy_line_is_found(tmp_path, tech):
    path = drawable(tmp_path / "sizes.toml")
    topology, removed = re.subn(r"^XDO2 .*\n", "", (BIAS / "bias.spice").read_text(), flags=re.MULTILINE)
    assert removed == 1
    assert netlist_fingers(path, topology) != layout_fingers(path, tech)


# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

def centroids(rows, device_of):
    """Centroid in finger pitches of each device over rows that share one
    centre, from the device_of(gate, left, right) of each finger."""
    sums = {}
    for row_number, spec in enumerate(rows):
        gates, diffusions = spec["gates"], spec["diffusions"]
        for index, gate in enumerate(gates):
            device = device_of(gate, diffusions[index], diffusions[index + 1])
            if device is None:
                continue
            total = sums.setdefault(device, [0.0, Counter()])
            total[0] += index - (len(gates) - 1) / 2
            total[1][row_number] += 1
    return sums


def pair_device(gate, left, right):
    if gate is None:
        return None
    return "diode" if {left, right} == {"vdd", "vgp"} else "wide" if {left, right} == {"pr", "vgn"} else "other"


@pytest.mark.parametrize("diode, wide", [(9, 108), (4, 32), (1, 8), (3, 12)])
def test_pair_sides_share_one_centroid(tmp_path, tech, layout, diode, wide):
    sizes = load_sizes(drawable(tmp_path / "sizes.toml", pair={"units": {"diode": diode, "wide": wide}}))
    rows = bias_layout.pair_rows(tech, sizes)
    found = centroids(rows, pair_device)
    assert set(found) == {"diode", "wide"}
    assert found["diode"][0] == pytest.approx(0.0) and found["wide"][0] == pytest.approx(0.0)

    # rows in y from the drawn diffusion, the diode's row in the middle
    primitive = bias_layout.pair(layout, tech, sizes)
    strips = db.Region(primitive.cell.begin_shapes_rec(layout.layer(tech.layer("Activ")))).merged()
    heights = sorted(polygon.bbox().center().y * layout.dbu for polygon in strips.each())
    assert len(heights) == 3
    assert found["diode"][1] == Counter({1: diode})
    wide_y = sum(heights[row] * fingers for row, fingers in found["wide"][1].items()) / wide
    assert wide_y == pytest.approx(heights[1], abs=0.02)


def test_output_mirror_centres_on_its_diode(tech, layout, tmp_path):
    """With two units a branch every output shares the diode's centroid;
    with one, the diode takes the middle and the outputs mirror pairs."""
    for units, exact in (({"diode": 2, "out": 2}, True), ({"diode": 1, "out": 1}, False)):
        sizes = load_sizes(drawable(tmp_path / "sizes.toml", out={"fingers": 2, "units": units}))
        devices = [line.split() for line in bias_layout.output_mirror(layout, tech, sizes).devices]
        middle = (len(devices) - 1) / 2
        places = {}
        for index, fields in enumerate(devices):
            drain = fields[1] if fields[1] != "vdd" else fields[3]
            if fields[2] == "vgo":
                places.setdefault(drain, []).append(index - middle)
        assert set(places) == {"vgo", *bias_layout.OUTPUTS}
        assert sum(places["vgo"]) == pytest.approx(0.0)
        spots = {net: sum(found) / len(found) for net, found in places.items()}
        if exact:
            assert all(spot == pytest.approx(0.0) for spot in spots.values())
        else:
            assert spots["ibias1"] == pytest.approx(-spots["ibias4"])
            assert spots["ibias2"] == pytest.approx(-spots["ibias3"])


@pytest.mark.parametrize("units", [{}, {"copy": 3, "sense": 3}, {"core": 3, "diode": 1, "copy": 4, "sense": 1}])
def test_mirror_core_and_diode_sit_side_by_side_in_the_middle(tmp_path, tech, layout, units):
    sizes = load_sizes(drawable(tmp_path / "sizes.toml", mirror={"units": units}))
    devices = [line.split() for line in bias_layout.mirror(layout, tech, sizes).devices]
    fingers = sum(device_size(sizes, "mirror", branch)[2] for branch in ("core", "diode", "copy", "sense"))
    first_row = devices[:fingers + 4]
    core = [index for index, fields in enumerate(first_row) if fields[2] == "vgn" and "vgp" in fields[1:4:2]]
    diode = [index for index, fields in enumerate(first_row) if fields[2] == "vgn" and "vgn" in fields[1:4:2]]
    assert len(diode) == 1 and len(core) == sizes["mirror"]["units"]["core"]
    assert min(abs(finger - diode[0]) for finger in core) == 1

    # the run of the core and diode between the second and third dummy
    dummies = [index for index, fields in enumerate(first_row) if fields[2] == "vss"]
    assert len(dummies) == 4
    assert dummies[1] < min(core + diode) and max(core + diode) < dummies[2]
    assert abs(dummies[1] + dummies[2] - (len(first_row) - 1)) <= 1


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def test_every_port_labelled_on_metal_in_the_top_cell(built, tech):
    assert sorted(port_labels(built.cell("bias"), tech, METALS)) == sorted(bias_layout.PORTS)


def test_each_well_group_has_its_own_ring(built, tech):
    top = built.cell("bias")
    names = Counter(instance.cell.name for instance in top.each_inst())
    assert names == Counter({**{f"bias_ring_{group}": 1 for group in bias_layout.BUILDERS},
                             **{f"bias_{group}": 1 for group in bias_layout.BUILDERS},
                             bias_layout.RESISTOR: 1})
    placed = {instance.cell.name: instance for instance in top.each_inst()}
    for group in WELLS:
        ring = region(built.cell(f"bias_ring_{group}"), tech, "NWell")
        assert not ring.is_empty(), f"ring of {group} draws no NWell"
        well = region(built.cell(f"bias_{group}"), tech, "NWell").transformed(placed[f"bias_{group}"].cplx_trans)
        assert not well.is_empty() and (well - ring).is_empty(), f"the well of {group} reaches past its ring"
    assert region(built.cell("bias_ring_mirror"), tech, "NWell").is_empty()

    # one well for each PMOS group, apart from the others
    assert region(top, tech, "NWell").merged().count() == len(WELLS)


def test_resistor_ends_face_the_pair(built):
    top = built.cell("bias")
    (resistor,) = [instance for instance in top.each_inst() if instance.cell.name == bias_layout.RESISTOR]
    (pair,) = [instance for instance in top.each_inst() if instance.cell.name == "bias_ring_pair"]
    assert resistor.dbbox().right < pair.dbbox().left
    assert resistor.dbbox().bottom == pytest.approx(pair.dbbox().bottom, abs=0.5)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"pair": {"units": {"wide": 30}}}, "pair.wide has 30 fingers, which must be a multiple of 4"),
    ({"pair": {"units": {"diode": 1, "wide": 4}}}, "pair.wide has 4 fingers, which must be a multiple of 4 and at "
                                                   "least 8"),
    ({"out": {"fingers": 1, "units": {"diode": 3}}}, "out.diode has 3 fingers, which must be even"),
    ({"pullup": {"l": 10.005}}, r"\[pullup\]: l = 10.005 um is above the maximum 10 um \(pmos_maxL\)"),
    ({"mirror": {"w": 0.145}}, r"\[mirror\]: w = 0.145 um is below the minimum 0.15 um \(nmos_minW\)"),
    ({"kick": {"device": "pmos"}}, r"sizes group \[kick\] has device = 'pmos', but the bias layout draws it as nmos"),
    ({"resistor": {"segments": 0}}, r"\[resistor\]: segments = 0 is not a whole number of at least 1"),
])
def test_sizes_that_cannot_be_drawn_fail(tmp_path, change, message):
    path = drawable(tmp_path / "sizes.toml", **change)
    with pytest.raises(DesignError, match=message):
        bias_layout.build(path, tmp_path / "bias.gds")


def test_just_inside_the_limits(tmp_path):
    path = drawable(tmp_path / "sizes.toml", pair={"units": {"diode": 1, "wide": 8}}, mirror={"w": 0.15},
                    pullup={"l": 10.0})
    bias_layout.build(path, tmp_path / "bias.gds")
    assert (tmp_path / "bias.gds").is_file()


def test_missing_group_fails(tmp_path):
    path = drawable(tmp_path / "sizes.toml", drop=("powerup",))
    with pytest.raises(DesignError, match=r"sizes has no group \[powerup\]"):
        bias_layout.build(path, tmp_path / "bias.gds")


def test_missing_or_garbled_sizes_fail(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        bias_layout.build(tmp_path / "none.toml", tmp_path / "bias.gds")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pair\nw = 1.0\n")
    with pytest.raises(DesignError, match="garbled"):
        bias_layout.build(garbled, tmp_path / "bias.gds")
