# -----------------------------------------------------------------------------
# test_matching.py      end dummies, guard rings and the missing dummy fault
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout
from pohl import gallery, matching
from pohl.assemble import load_block
from pohl.errors import DesignError
from pohl.render import main as render
from pohl.route import box

ROOT    = Path(__file__).resolve().parents[1]
FAULT   = ROOT / "tests" / "faults" / "missing_dummy.py"
FINGERS = load_block(FAULT)
BLOCKS  = ("ota", "trimcap", "integrator", "bias")
GROUPS  = ("ota", "bias")       # blocks whose groups the gallery draws alone


# -----------------------------------------------------------------------------
# Built cells
# -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every block and gallery cell built from the sources into one folder,
    as make lays them out; a cell that cannot be built fails the tests."""
    root = tmp_path_factory.mktemp("build")
    try:
        gallery.build(root, blocks=[(ROOT / "blocks" / name / "layout.py", ROOT / "blocks" / name / "sizes.toml")
                                    for name in GROUPS])
        for name in BLOCKS:
            folder = ROOT / "blocks" / name
            block_layout(name).build(folder / "sizes.toml", root / "gds" / f"{name}.gds")
            if render(["render", str(folder / f"{name}.spice"), str(folder / "sizes.toml"),
                       str(root / "netlist" / f"{name}.spice")]):
                pytest.fail(f"the netlist of {name} cannot be rendered", pytrace=False)
    except DesignError as error:
        pytest.fail(f"the cells cannot be built: {error}", pytrace=False)
    return root


def copy_cell(built, folder, cell):
    for kind, suffix in (("gds", ".gds"), ("netlist", ".spice")):
        (folder / kind).mkdir(parents=True, exist_ok=True)
        shutil.copy(built / kind / f"{cell}{suffix}", folder / kind / f"{cell}{suffix}")
    return folder / "gds" / f"{cell}.gds", folder / "netlist" / f"{cell}.spice"


def judge(tmp_path, name, layout, spice):
    gds, netlist = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    layout.write(str(gds))
    netlist.write_text(spice)
    return matching.check(name, gds, netlist)


def layer(layout, tech, name):
    return layout.layer(tech.layer(name))


def cut(cell, index, area, dbu):
    """Remove an area in um from one layer of a cell."""
    region = db.Region(cell.shapes(index)) - db.Region(area.to_itype(dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def test_every_built_cell_passes(built, tech):
    cells = matching.built_cells(built)
    assert set(BLOCKS) <= set(cells)
    assert len(cells) >= len(BLOCKS) + len(gallery.cells(tech)), cells
    failed = [line for line, ok in (matching.verdict(cell, built / "gds" / f"{cell}.gds",
                                                     built / "netlist" / f"{cell}.spice") for cell in cells)
              if not ok]
    assert not failed, "\n".join(failed)


# -----------------------------------------------------------------------------
# End dummies of MOS rows
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, rail", [("gallery_mos_row_min", "vss"), ("gallery_mos_row_pmos_min", "vdd")])
@pytest.mark.parametrize("end", ["left", "right"])
def test_row_without_an_end_dummy_fails(tmp_path, tech, name, rail, end):
    layout, spice = gallery.build_cell(name, tech)
    assert judge(tmp_path, name, layout, spice) == []
    FINGERS.delete_finger(layout, f"{name}_core", end=end, tech=tech)
    problems = judge(tmp_path, name, layout, spice)
    assert any(f"row of {name}_core" in problem and f"its {end} end finger is gated by" in problem
               and f"not a dummy on {rail}" in problem for problem in problems), problems
    assert any("the netlist lists 3 fingers, the layout draws 2" in problem for problem in problems), problems


def test_dummy_cut_off_its_rail_fails(tmp_path, tech):
    name = "gallery_mos_row_min"
    layout, spice = gallery.build_cell(name, tech)
    core = layout.cell(f"{name}_core")
    _, _, heads = FINGERS.end_finger(layout, core.name, end="right", tech=tech)
    metal = core.shapes(layer(layout, tech, "Metal1"))
    contacts = db.Region([head.polygon for head in heads])
    for shape in [shape for shape in metal.each() if not (db.Region(shape.polygon) & contacts).is_empty()]:
        shape.delete()
    problems = judge(tmp_path, name, layout, spice)
    assert any(f"row of {name}_core" in problem and "its right end finger is gated by $" in problem
               for problem in problems), problems
    assert any("the netlist gates 2 of its fingers on vss, the layout 1" in problem for problem in problems)


# -----------------------------------------------------------------------------
# Guard rings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, tap", [("gallery_mos_row_min", "ptap"), ("gallery_mos_row_pmos_min", "ntap")])
def test_row_without_its_ring_fails(tmp_path, tech, name, tap):
    layout, spice = gallery.build_cell(name, tech)
    top, ring = layout.cell(name), layout.cell(f"{name}_ring")
    for instance in [instance for instance in top.each_inst() if instance.cell_index == ring.cell_index()]:
        instance.delete()
    problems = judge(tmp_path, name, layout, spice)
    assert any(f"row of {name}_core" in problem and f"lies in no closed {tap} ring" in problem
               for problem in problems), problems


@pytest.mark.parametrize("layers, depth, fails", [
    (("Activ", "Metal1"), 1.0, True),
    (("Activ",), 1.0, True),
    (("Metal1",), 1.0, True),
    (("Activ", "Metal1"), 0.5, False),
])
def test_gap_in_a_ring(tmp_path, tech, layers, depth, fails):
    """A cut through the whole width of one side opens the ring; a notch
    half as deep leaves it closed."""
    name = "gallery_mos_row_min"
    layout, spice = gallery.build_cell(name, tech)
    ring = layout.cell(f"{name}_ring")
    outer = ring.dbbox_per_layer(layer(layout, tech, "Activ"))
    width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    middle = tech.snap(outer.center().y)
    gap = box(outer.left - 0.1, middle - 0.2, tech.snap(outer.left + depth * width), middle + 0.2)
    for name_of_layer in layers:
        cut(ring, layer(layout, tech, name_of_layer), gap, layout.dbu)
    problems = judge(tmp_path, name, layout, spice)
    opened = [problem for problem in problems if f"row of {name}_core" in problem
              and "lies in no closed ptap ring" in problem]
    assert bool(opened) == fails and (fails or problems == []), problems


@pytest.mark.parametrize("bridged", [False, True])
def test_ntap_ring_in_another_well(tmp_path, tech, bridged):
    """The ring's n-well shrunk to the ring alone leaves the row in a well
    of its own, unless a strip of well joins the two."""
    name = "gallery_mos_row_pmos_min"
    layout, spice = gallery.build_cell(name, tech)
    ring, core = layout.cell(f"{name}_ring"), layout.cell(f"{name}_core")
    well = layer(layout, tech, "NWell")
    outer = ring.dbbox_per_layer(layer(layout, tech, "Activ"))
    width = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    hole = outer.enlarged(-width, -width)
    ring.shapes(well).clear()
    ring.shapes(well).insert(db.Region(outer.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu)))
    if bridged:
        row = core.dbbox()
        ring.shapes(well).insert(box(outer.left, row.center().y - 0.5, row.center().x, row.center().y + 0.5))
    problems = judge(tmp_path, name, layout, spice)
    if bridged:
        assert problems == []
    else:
        assert any(f"row of {name}_core" in problem and "its n-well has no ntap ring of its own" in problem
                   for problem in problems), problems


# -----------------------------------------------------------------------------
# Dummies in the netlist
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dummy, rail, signal", [("XDM1", "vdd", "d1a"), ("XDP1", "vss", "inp")])
def test_dummy_gate_on_a_signal_net_fails(tmp_path, built, dummy, rail, signal):
    gds, netlist = copy_cell(built, tmp_path, "ota")
    lines = netlist.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == [dummy])
    fields = lines[index].split()
    assert fields[2] == rail
    fields[2] = signal
    lines[index] = " ".join(fields)
    netlist.write_text("\n".join(lines) + "\n")
    problems = matching.check("ota", gds, netlist)
    assert f"dummy {dummy} of ota in ota.spice has its gate on {signal}, not on {rail}" in problems
    assert any(f"of its fingers on {rail}" in problem for problem in problems), problems


@pytest.mark.parametrize("change", ["drop", "repeat"])
def test_finger_count_against_the_netlist(tmp_path, built, change):
    gds, netlist = copy_cell(built, tmp_path, "ota")
    lines = netlist.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XDM1 "))
    lines[index:index + 1] = [] if change == "drop" else [lines[index], "XDM1X" + lines[index][4:]]
    netlist.write_text("\n".join(lines) + "\n")
    listed = 27 if change == "drop" else 29
    assert matching.check("ota", gds, netlist) == [
        f"sg13_lv_pmos w=0.25 l=0.13 um: the netlist lists {listed} fingers, the layout draws 28"]


# -----------------------------------------------------------------------------
# Capacitor arrays and resistor strings
# -----------------------------------------------------------------------------

def units(layout, tech, cell):
    """MIM units of a cell by (column, row), counted from 1 at the bottom left."""
    shapes = list(cell.shapes(layer(layout, tech, "MIM")).each())
    xs = sorted({shape.bbox().center().x for shape in shapes})
    ys = sorted({shape.bbox().center().y for shape in shapes})
    return {(xs.index(shape.bbox().center().x) + 1, ys.index(shape.bbox().center().y) + 1): shape for shape in shapes}


def delete_unit(layout, tech, cell, shape):
    area = db.Region(shape.polygon)
    for name in ("MIM", "Vmim"):
        for other in [other for other in cell.shapes(layer(layout, tech, name)).each()
                      if (db.Region(other.polygon) - area).is_empty()]:
            other.delete()


@pytest.mark.parametrize("spots, message", [
    ([(2, 1)], "lacks the dummy unit of its ring at column 2, row 1"),
    ([(3, 3)], "lacks the dummy unit of its ring at column 3, row 3"),
    ([(1, 3), (2, 3), (3, 3)], "the unit at column 2, row 2 on its edge is not a dummy"),
])
def test_capacitor_array_missing_a_dummy_unit_fails(tmp_path, tech, spots, message):
    name = "gallery_capacitor_array_min"
    layout, spice = gallery.build_cell(name, tech)
    core = layout.cell(f"{name}_core")
    grid = units(layout, tech, core)
    assert len(grid) == 9
    for spot in spots:
        delete_unit(layout, tech, core, grid[spot])
    problems = judge(tmp_path, name, layout, spice)
    assert any(f"capacitor array of {name}_core" in problem and message in problem
               for problem in problems), problems


@pytest.mark.parametrize("end, index", [("left", 0), ("right", -1)])
def test_resistor_string_missing_an_end_dummy_fails(tmp_path, tech, end, index):
    name = "gallery_resistor_string_min"
    layout, spice = gallery.build_cell(name, tech)
    assert judge(tmp_path, name, layout, spice) == []
    core = layout.cell(f"{name}_core")
    bars = sorted(core.shapes(layer(layout, tech, "PolyRes")).each(), key=lambda shape: shape.bbox().left)
    bar = bars[index]
    around = db.Region(bar.polygon).sized(1)
    heads = [shape for shape in core.shapes(layer(layout, tech, "GatPoly")).each()
             if not (db.Region(shape.polygon) & around).is_empty()]
    area = db.Region([shape.polygon for shape in heads])
    contacts = [shape for shape in core.shapes(layer(layout, tech, "Cont")).each()
                if (db.Region(shape.polygon) - area).is_empty()]
    for shape in [bar, *heads, *contacts]:
        shape.delete()
    problems = judge(tmp_path, name, layout, spice)
    assert any(f"resistor string of {name}_core" in problem and f"its {end} end segment joins" in problem
               and "not a dummy" in problem for problem in problems), problems


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    (b"\xff\xfe\x00garbled", "cannot be read"),
    ("* nothing here\n", "has no subcircuit gallery_mos_row_min"),
    (".subckt gallery_mos_row_min g d s vss\nXM0 d g s vss sg13_lv_nmos w=0.15u l=0.13u\n", "has no .ends"),
    (".subckt gallery_mos_row_min g d s vss\nR1 d s 1k\n.ends\n", "is not understood"),
    (".subckt gallery_mos_row_min g d s vss\nXM0 d g s vss sg13_lv_nmos w=wide l=0.13u\n.ends\n",
     "'wide' is not a length"),
    (".subckt gallery_mos_row_min g d s vss\nXM0 d g s vss sg13_lv_nmos l=0.13u\n.ends\n", "XM0 has no w"),
    (".subckt gallery_mos_row_min g d s vss\nXM0 d g s sg13_lv_nmos w=0.15u l=0.13u\n.ends\n",
     "sg13_lv_nmos takes 4 nets, not 3"),
    (".subckt gallery_mos_row_min g d s vss\nX1 d g s vss other_cell\n.ends\n",
     "other_cell is neither a device nor a subcircuit"),
])
def test_bad_netlist_fails(tmp_path, tech, text, message):
    name = "gallery_mos_row_min"
    layout, _ = gallery.build_cell(name, tech)
    gds, netlist = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    layout.write(str(gds))
    if isinstance(text, bytes):
        netlist.write_bytes(text)
    elif text is not None:
        netlist.write_text(text)
    with pytest.raises(matching.MatchingError, match=message):
        matching.check(name, gds, netlist)
    line, ok = matching.verdict(name, gds, netlist)
    assert not ok and line.startswith(f"matching {name}: FAIL, ") and str(netlist) in line


@pytest.mark.parametrize("content, message", [
    (None, "is missing"),
    (b"this is not a GDS file at all", "cannot be read"),
    (b"", "cannot be read"),
    ("other", "has no cell gallery_mos_row_min"),
    ("empty", "holds no MOS row, MIM unit or rppd segment"),
])
def test_bad_layout_fails(tmp_path, tech, content, message):
    name = "gallery_mos_row_min"
    layout, spice = gallery.build_cell(name, tech)
    gds, netlist = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    netlist.write_text(spice)
    if content == "other":
        layout.cell(name).name = "other"
        layout.write(str(gds))
    elif content == "empty":
        top = layout.cell(name)
        for instance in list(top.each_inst()):
            instance.delete()
        layout.write(str(gds))
    elif content is not None:
        gds.write_bytes(content)
    with pytest.raises(matching.MatchingError, match=message):
        matching.check(name, gds, netlist)
    line, ok = matching.verdict(name, gds, netlist)
    assert not ok and line.startswith(f"matching {name}: FAIL, ")


def test_subcircuit_netlist_beside_it_is_needed(tmp_path, built):
    gds, netlist = copy_cell(built, tmp_path, "integrator")
    with pytest.raises(matching.MatchingError, match="gallery_resistor_string_input is neither a device"):
        matching.check("integrator", gds, netlist)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(tmp_path, built, capsys):
    copy_cell(built, tmp_path, "ota")
    assert matching.main(["--build", str(tmp_path), "ota"]) == 0
    assert capsys.readouterr().out == "matching ota: PASS\n"
    assert matching.main(["--build", str(tmp_path), "ota", "nocell"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "matching ota: PASS" and out[1].startswith("matching nocell: FAIL, netlist ")
    assert matching.main(["--build", str(built), "--every"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == len(matching.built_cells(built))
    assert matching.main(["--gds", str(tmp_path / "gds" / "ota.gds"),
                          "--netlist", str(tmp_path / "netlist" / "ota.spice"), "ota"]) == 0
    for argv in ([], ["--gds", "x.gds", "ota", "trimcap"]):
        with pytest.raises(SystemExit) as stop:
            matching.main(argv)
        assert stop.value.code == 2


def test_missing_kit_fails(tmp_path, built):
    copy_cell(built, tmp_path, "ota")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "pohl.matching", "--build", str(tmp_path), "ota"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("matching ota: FAIL, PDK_ROOT=") and "nokit" in result.stdout


# -----------------------------------------------------------------------------
# Planted fault
# -----------------------------------------------------------------------------

def test_missing_dummy_fault(tmp_path, built):
    assert "deliberate test bug" in "\n".join(FAULT.read_text().splitlines()[:6]).lower()
    gds, netlist = copy_cell(built, tmp_path, "ota")
    assert matching.verdict("ota", gds, netlist) == ("matching ota: PASS", True)
    result = subprocess.run([sys.executable, str(FAULT), str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    line, ok = matching.verdict("ota", gds, netlist)
    assert not ok
    assert "pmos row of ota_mirror_node at " in line and "its left end finger is gated by" in line, line
    assert (built / "gds" / "ota.gds").read_bytes() != gds.read_bytes()
