# -----------------------------------------------------------------------------
# test_integrator_quad_layout.py      quad floorplan, straps and ibias wires
# -----------------------------------------------------------------------------

from collections import Counter
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout, port_labels, write_sizes
from pohl import grid
from pohl.errors import DesignError

ROOT = Path(__file__).resolve().parents[1]
QUAD = ROOT / "blocks" / "integrator_quad"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
WIRES = ["Metal3", "Metal4", "Metal5"]
APART = 2 * grid.PITCH      # um, least gap between an ibias wire and another ibias net or an output

quad_layout = block_layout("integrator_quad")


def build(path, sizes):
    quad_layout.build(sizes, path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("quad") / "integrator_quad.gds", QUAD / "sizes.toml")


@pytest.fixture(scope="module")
def limits(tmp_path_factory):
    """The quad with the narrowest straps and the widest ibias wires it can draw."""
    folder = tmp_path_factory.mktemp("limits")
    sizes = write_sizes(folder / "sizes.toml", QUAD / "sizes.toml", supply={"w": 0.38}, ibias={"w": 0.36})
    return build(folder / "integrator_quad.gds", sizes)


# -----------------------------------------------------------------------------
# Look-ups
# -----------------------------------------------------------------------------

def top(layout):
    return layout.cell("integrator_quad")


def children(layout, name):
    """Boxes and transformations of the instances of a cell, left to right."""
    found = [(instance.dbbox(), instance.dcplx_trans) for instance in top(layout).each_inst()
             if instance.cell.name == name]
    return sorted(found, key=lambda child: child[0].center().x)


def label_spots(cell, tech, trans=db.DCplxTrans()):
    """Metal and place of each label of a cell, in the top cell's coordinates."""
    metals = port_labels(cell, tech, METALS)
    return {name: (metals[name], trans * spot) for name, spot in grid.port_labels(cell, tech).items()}


class Nets:
    """The flattened top cell's nets, probed at points and cut to the top cell's own wires."""

    def __init__(self, layout, tech):
        self.layout, self.tech = layout, tech
        self.extractor, self.layers = grid.connectivity(top(layout), tech)

    def at(self, metal, spot):
        net = self.extractor.probe_net(self.layers[metal], spot)
        assert net is not None, f"no {metal} net at {spot}"
        return net

    def wires(self, net, metals=WIRES):
        found = db.Region()
        for metal in metals:
            own = db.Region(top(self.layout).shapes(self.layout.layer(self.tech.layer(metal))))
            found += self.extractor.shapes_of_net(net, self.layers[metal], True) & own
        return found.merged()

    def metal(self, net):
        found = db.Region()
        for metal in ("Metal2", *WIRES):
            found += self.extractor.shapes_of_net(net, self.layers[metal], True)
        return found.merged()


def region(box, dbu):
    return db.Region(box.to_itype(dbu))


def gap(first, second, dbu, reach=20.0):
    """Least distance in um between two regions, or reach where they lie further apart."""
    pairs = first.separation_check(second, int(reach / dbu))
    return min([pair.distance() * dbu for pair in pairs.each()] or [reach])


# -----------------------------------------------------------------------------
# Floorplan and labels
# -----------------------------------------------------------------------------

def test_top_cell_places_four_integrators_and_the_bias(built):
    names = Counter(instance.cell.name for instance in top(built).each_inst())
    assert names == Counter({"integrator": 4, "bias": 1})


def test_every_port_labelled_on_metal_in_the_top_cell(built, tech):
    assert sorted(port_labels(top(built), tech, METALS)) == sorted(quad_layout.PORTS)


def test_integrators_stand_in_loop_order_with_channels(built, tech):
    row = children(built, "integrator")
    spots = label_spots(top(built), tech)
    for stage, (outline, _) in zip(quad_layout.STAGES, row):
        for signal in quad_layout.SIGNALS:
            assert outline.contains(spots[f"{signal}{stage}"][1]), f"{signal}{stage} is not on integrator {stage}"
    assert len({outline.bottom for outline, _ in row}) == 1
    for (left, _), (right, _) in zip(row, row[1:]):
        assert right.left - left.right >= quad_layout.CHANNEL


def test_bias_sits_below_the_row_centred(built, tech):
    row = children(built, "integrator")
    (bias, _), = children(built, "bias")
    assert bias.top < min(outline.bottom for outline, _ in row)
    middle = (row[0][0].left + row[-1][0].right) / 2
    assert abs(bias.center().x - middle) <= tech.grid


def test_trim_arrays_carry_no_top_level_metal(built, tech):
    integrator = built.cell("integrator")
    units = db.Region(built.cell("trimcap").begin_shapes_rec(built.layer(tech.layer("MIM")))).bbox()
    arrays = db.Region()
    for instance in integrator.each_inst():
        if instance.cell.name == "trimcap":
            for _, trans in children(built, "integrator"):
                arrays.insert(units.transformed(instance.trans).to_dtype(built.dbu).transformed(trans)
                              .to_itype(built.dbu))
    assert arrays.count() == 8
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        wires = db.Region(top(built).shapes(built.layer(tech.layer(metal))))
        assert (wires & arrays).is_empty(), f"top-level {metal} runs over a trim array"


# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

def straps(layout, tech, width):
    row = children(layout, "integrator")
    span = row[-1][0].right - row[0][0].left
    found = []
    for shape in top(layout).shapes(layout.layer(tech.layer("Metal4"))).each():
        strap = shape.dbbox()
        if abs(strap.height() - width) < 1e-6 and strap.width() >= span - 1e-6:
            found.append(strap)
    return found


@pytest.mark.parametrize("case, width", [("built", 2.0), ("limits", 0.38)])
def test_supply_straps_join_every_child_at_their_width(request, tech, case, width):
    layout = request.getfixturevalue(case)
    nets = Nets(layout, tech)
    found = straps(layout, tech, width)
    assert len(found) == 2
    outlines = [outline for name in ("integrator", "bias") for outline, _ in children(layout, name)]
    assert not any(strap.overlaps(outline) for strap in found for outline in outlines)

    spots = label_spots(top(layout), tech)
    for net in ("vdd", "vss"):
        supply = nets.at(*spots[net])
        assert any(nets.at("Metal4", strap.center()).cluster_id == supply.cluster_id for strap in found)
        for name in ("integrator", "bias"):
            for _, trans in children(layout, name):
                port = label_spots(layout.cell(name), tech, trans)[net]
                assert nets.at(*port).cluster_id == supply.cluster_id, f"{net} of a {name} misses its strap"


def test_supply_branches_are_no_narrower_than_sizes_give(built, tech):
    nets = Nets(built, tech)
    spots = label_spots(top(built), tech)
    for net in ("vdd", "vss"):
        wires = nets.wires(nets.at(*spots[net]))
        assert not wires.is_empty()
        assert wires.width_check(int(round(0.36 / built.dbu))).is_empty(), f"a {net} branch is narrower than 0.36 um"


# -----------------------------------------------------------------------------
# Reference currents
# -----------------------------------------------------------------------------

def ibias_wires(layout, tech, nets):
    (_, trans), = children(layout, "bias")
    outputs = label_spots(layout.cell("bias"), tech, trans)
    return {stage: nets.wires(nets.at(*outputs[f"ibias{stage}"])) for stage in quad_layout.STAGES}


@pytest.mark.parametrize("case, width", [("built", 0.3), ("limits", 0.36)])
def test_ibias_wires_enter_their_integrators_from_below(request, tech, case, width):
    layout = request.getfixturevalue(case)
    dbu = layout.dbu
    nets = Nets(layout, tech)
    wires = ibias_wires(layout, tech, nets)
    row = children(layout, "integrator")
    for stage, (outline, trans) in zip(quad_layout.STAGES, row):
        wire = wires[stage]
        assert wire.width_check(int(round(width / dbu))).is_empty(), f"ibias{stage} narrower than {width} um"
        port = label_spots(layout.cell("integrator"), tech, trans)["ibias"][1]
        inside = (wire & region(outline, dbu)).bbox().to_dtype(dbu)
        assert inside.bottom == pytest.approx(outline.bottom, abs=1e-3), f"ibias{stage} misses the bottom edge"
        assert inside.top <= port.y + quad_layout.COLUMN
        assert abs(inside.center().x - port.x) <= quad_layout.COLUMN
        for other, _ in row:
            if other != outline:
                assert (wire & region(other, dbu)).is_empty(), f"ibias{stage} enters another integrator"


def test_ibias_wires_keep_apart_and_off_the_outputs(built, tech):
    nets = Nets(built, tech)
    wires = ibias_wires(built, tech, nets)
    for first, second in combinations(quad_layout.STAGES, 2):
        assert gap(wires[first], wires[second], built.dbu) >= APART, f"ibias{first} runs by ibias{second}"
    spots = label_spots(top(built), tech)
    for stage, wire in wires.items():
        for output in (f"outp{stage}", f"outn{stage}"):
            assert gap(wire, nets.metal(nets.at(*spots[output])), built.dbu) >= APART


# -----------------------------------------------------------------------------
# Refused sizes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"supply": {"w": 0.375}}, "[supply]: w = 0.375 um is below the 0.38 um least width of a strap"),
    ({"supply": {"w": 0.1}}, "exceeds the 0.2 um least width of Metal4 and Metal5 (Mn.a)"),
    ({"supply": {"w": 10.01}}, "[supply]: w = 10.01 um is above 10 um"),
    ({"supply": {"w": "wide"}}, "[supply]: w = 'wide' is not a positive number of um"),
    ({"ibias": {"w": 0.37}}, "[ibias]: w = 0.37 um is outside the 0.2 to 0.36 um"),
    ({"ibias": {"w": 0.305}}, "[ibias]: w = 0.305 um is no even number of 0.005 um grid steps"),
    ({"supply": {"branch": 0.37}}, "[supply]: branch = 0.37 um is outside the 0.2 to 0.36 um"),
    ({"supply": {"branch": 0.195}}, "[supply]: branch = 0.195 um is outside the 0.2 to 0.36 um"),
], ids=["supply_below_pad", "supply_below_metal", "supply_above_mnf", "supply_garbled", "ibias_wide",
        "ibias_off_grid", "branch_wide", "branch_narrow"])
def test_a_bad_width_is_refused_and_nothing_written(tmp_path, capsys, change, message):
    sizes = write_sizes(tmp_path / "sizes.toml", QUAD / "sizes.toml", **change)
    output = tmp_path / "integrator_quad.gds"
    output.write_text("stale")
    assert quad_layout.main(["layout.py", str(sizes), str(output)]) == 1
    assert not output.exists()
    line, = capsys.readouterr().err.splitlines()
    assert str(sizes) in line and message in line


def test_a_missing_ibias_width_is_refused(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.toml", QUAD / "sizes.toml", drop=["ibias"])
    with pytest.raises(DesignError, match=r"has no \[ibias\] w"):
        quad_layout.build(sizes, tmp_path / "integrator_quad.gds")
    assert not (tmp_path / "integrator_quad.gds").exists()


def test_a_missing_branch_width_is_refused(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.toml", QUAD / "sizes.toml", drop=["supply"])
    with pytest.raises(DesignError, match=r"has no \[supply\] branch"):
        quad_layout.build(sizes, tmp_path / "integrator_quad.gds")
    assert not (tmp_path / "integrator_quad.gds").exists()


def test_widths_default_and_floor(tech):
    branch = {"branch": 0.36}
    assert quad_layout.widths(tech, {"supply": branch, "ibias": {"w": 0.3}}) == (quad_layout.SUPPLY_W, 0.36, 0.3)
    assert (quad_layout.widths(tech, {"supply": {"w": 3.0, **branch}, "ibias": {"w": 0.1}})
            == (3.0, 0.36, tech.rule("Mn_a")))
