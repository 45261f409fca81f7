# -----------------------------------------------------------------------------
# test_ota.py      OTA renderer, layout generator and ring fault
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import block_layout, write_sizes
from pohl.errors import DesignError
from pohl.render import device_size, load_sizes, render
from pohl.tech import default_tech

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "blocks" / "ota"

ota_layout = block_layout("ota")

PMOS_GROUPS = ["mirror", "pcmfb", "pbias"]
RING = "ota_ring_mirror"
NUMBER = re.compile(r"^([\d.]+)u$")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    ota_layout.build(OTA / "sizes.toml", path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def sizes_file(path, drop=(), **groups):
    return write_sizes(path, OTA / "sizes.toml", drop, **groups)


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def test_rendered_mirror_is_five_to_one():
    sizes = load_sizes(OTA / "sizes.toml")
    diode, out = device_size(sizes, "mirror", "diode"), device_size(sizes, "mirror", "out")
    assert out[0] / diode[0] == pytest.approx(5.0) and out[1] == diode[1]


def test_rendered_netlist_has_no_placeholder_and_no_multiplier():
    sizes = load_sizes(OTA / "sizes.toml")
    topology = (OTA / "ota.spice").read_text()
    fingers = sum(device_size(sizes, group, branch or None)[2]
                  for group, branch in re.findall(r"^XM\S+\s.*\{(\w+)(?:\.(\w+))?\}", topology, re.MULTILINE))
    text = render(topology, sizes)
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    dummies = [line for line in text.splitlines() if line.startswith("XD")]
    assert len(devices) == fingers and len(dummies) == 48
    assert not any("{" in line or " m=" in line for line in devices + dummies)
    assert all(" ng=1 " in line and re.search(r"ps=[\d.]+u$", line) for line in devices + dummies)


def test_fingers_take_half_a_shared_column(tech):
    text = render("XA d g s b sg13_lv_nmos {h}\n", {"h": {"w": 1.0, "l": 0.3, "fingers": 2}})
    half = tech.rule("Cnt_a") / 2 + tech.rule("Cnt_f")
    first, second = text.splitlines()
    assert first.startswith("XA_1 d g s b sg13_lv_nmos w=1u l=0.3u ng=1") and second.startswith("XA_2 ")
    assert f"ad={1.0 * half:.4g}p" in first and f"pd={1.0 + 2 * half:.4g}u" in first


@pytest.mark.parametrize("text, message", [
    ("[mirror]\nw = 0.3\nl = 0.13\n", "has no fingers"),
    ("[mirror]\nw = 0.3\nl = 0.13\nfingers = 1\nunits = { diode = 2 }\n", "no branch out"),
    ("[mirror]\nw = 0.3\nl = 0.13\nfingers = 1\nunits = { diode = 2, out = 0 }\n", "whole number"),
    ("[mirror]\nw = 0.3\nl = 0.13\nfingers = 1\nunits = { diode = 2, finger = 1 }\n", "names a branch finger"),
    ("[mirror\nw = ", "garbled"),
])
def test_bad_sizes_fail(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        sizes = load_sizes(path)
        device_size(sizes, "mirror", "diode")
        device_size(sizes, "mirror", "out")


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        load_sizes(tmp_path / "none.toml")


# -----------------------------------------------------------------------------
# Placeholders for one finger and for an end dummy's net
# -----------------------------------------------------------------------------

SIZES = {"g": {"w": 0.5, "l": 0.2, "fingers": 2, "units": {"odd": 3, "even": 4}},
         "h": {"w": 1.25, "l": 0.3, "fingers": 1}}


def test_one_finger_of_a_group():
    assert render("X a {g.finger}\n", SIZES).startswith("X a w=0.5u l=0.2u ng=1 ad=")
    assert render("X a {h.finger}\n", SIZES).startswith("X a w=1.25u l=0.3u ng=1 ad=")
    lines = render("X a {g.odd}\n", SIZES).splitlines()
    assert [line.split()[0] for line in lines] == [f"X_{index}" for index in range(1, 7)]
    assert all(line.startswith(f"X_{index} a w=0.5u l=0.2u ng=1 ") for index, line in enumerate(lines, 1))


@pytest.mark.parametrize("fingers, net", [(1, "d"), (2, "vss"), (3, "d"), (4, "vss")])
def test_end_net_follows_the_parity_of_the_count(fingers, net):
    sizes = {"h": dict(SIZES["h"], fingers=fingers), "g": SIZES["g"]}
    assert render("X {h?d:vss} vss\n", sizes) == f"X {net} vss\n"


def test_end_net_of_a_branch():
    # g has 2 fingers a unit, so both branches have even counts
    assert render("X {g.odd?d:s} {g.even?d:s}\n", SIZES) == "X s s\n"
    sizes = {"g": dict(SIZES["g"], fingers=1)}
    assert render("X {g.odd?d:s} {g.even?d:s}\n", sizes) == "X d s\n"


@pytest.mark.parametrize("text, message", [
    ("X {g.finger?d:s}\n", "parity of one finger"),
    ("X {k?d:s}\n", "no group"),
    ("X {g?d:s}\n", "has units"),
    ("X {g.none?d:s}\n", "no branch none"),
])
def test_bad_end_net_placeholder_fails(text, message):
    with pytest.raises(DesignError, match=message):
        render(text, SIZES)


def test_comment_lines_keep_their_braces():
    assert render("* {g?d:s} and {g.finger}\n", SIZES) == "* {g?d:s} and {g.finger}\n"


# -----------------------------------------------------------------------------
# Netlist against the drawn fingers
# -----------------------------------------------------------------------------

def number(text):
    match = NUMBER.match(text.split("=")[1])
    assert match, f"size not understood: {text}"
    return float(match.group(1))


def netlist_fingers(sizes_path):
    """Fingers per (drain and source, gate, w, l) of the rendered netlist."""
    text = render((OTA / "ota.spice").read_text(), load_sizes(sizes_path))
    fingers = Counter()
    for line in text.splitlines():
        if not line.startswith(("XM", "XD")):
            continue
        name, drain, gate, source, bulk, model, w, l, ng, *junctions = line.split()
        assert ng == "ng=1", f"a rendered line holds several fingers: {line}"
        fingers[(tuple(sorted((drain, source))), gate, round(number(w), 4), round(number(l), 4))] += 1
    return fingers


def layout_fingers(sizes_path):
    tech = default_tech()
    layout = db.Layout()
    layout.dbu = tech.dbu
    fingers = Counter()
    for group in ota_layout.build_groups(layout, tech, load_sizes(sizes_path)).values():
        for line in group.primitive.devices:
            name, drain, gate, source, bulk, model, w, l, ng = line.split()
            fingers[(tuple(sorted((drain, source))), gate, round(number(w), 4), round(number(l), 4))] += 1
    return fingers


# Every finger count below differs in parity from the one before, so each
# end dummy that follows a parity is drawn both ways.
PARITIES = [
    {},
    {"steer": {"units": {"sink": 7, "control": 2}}, "bias": {"units": {"cascode": 2, "cmfb": 3, "sink": 23}},
     "cmfb_load": {"fingers": 1}, "pbias_top": {"fingers": 2}, "pbias_bottom": {"fingers": 2},
     "nbias_top": {"fingers": 2}, "nbias_bottom": {"fingers": 2}, "cmfb_pair": {"fingers": 2},
     "input_pair": {"fingers": 4}},
    {"steer": {"units": {"sink": 10, "control": 1}}, "bias": {"units": {"cascode": 1, "cmfb": 1, "sink": 30}},
     "cmfb_load": {"fingers": 2}, "pbias_top": {"fingers": 1}, "pbias_bottom": {"fingers": 1},
     "nbias_top": {"fingers": 1}, "nbias_bottom": {"fingers": 1}, "input_pair": {"fingers": 6},
     "mirror": {"fingers": 2}, "pcascode": {"fingers": 2}},
]


@pytest.mark.parametrize("change", PARITIES, ids=["as_sized", "flipped", "flipped_back"])
def test_netlist_lists_every_drawn_finger(tmp_path, change):
    path = sizes_file(tmp_path / "sizes.toml", **change)
    assert netlist_fingers(path) == layout_fingers(path)


def test_halved_mirror_still_matches(tmp_path):
    path = sizes_file(tmp_path / "sizes.toml", mirror={"units": {"diode": 4}})
    assert netlist_fingers(path) == layout_fingers(path)


def test_no_device_has_source_and_drain_on_one_signal_net():
    for key in layout_fingers(OTA / "sizes.toml"):
        (first, second), *_ = key
        assert first != second or first in ("vdd", "vss"), key


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def test_every_port_labelled_on_metal_in_the_top_cell(built):
    _, layout = built
    tech = default_tech()
    top = layout.cell("ota")
    labels = {}
    for metal in ("Metal2", "Metal3", "Metal4"):
        shapes = db.Region(top.shapes(layout.layer(tech.layer(metal))))
        for shape in top.shapes(layout.layer(tech.label_layer(metal))).each():
            spot = db.Box(shape.text_pos.x - 1, shape.text_pos.y - 1, shape.text_pos.x + 1, shape.text_pos.y + 1)
            assert not (shapes & db.Region(spot)).is_empty(), f"label {shape.text_string} is not on {metal}"
            labels[shape.text_string] = metal
    assert sorted(labels) == sorted(ota_layout.PORTS)


def test_each_group_has_its_own_ring(built):
    _, layout = built
    names = {instance.cell.name for instance in layout.cell("ota").each_inst()}
    for group in ota_layout.BUILDERS:
        assert f"ota_ring_{group}" in names
    for group in PMOS_GROUPS:
        well = db.Region(layout.cell(f"ota_ring_{group}").begin_shapes_rec(layout.layer(31, 0)))
        assert not well.is_empty(), f"ring of {group} draws no NWell"


def test_mirror_node_sits_against_the_input_pair():
    tech = default_tech()
    layout = db.Layout()
    layout.dbu = tech.dbu
    groups = ota_layout.build_groups(layout, tech, load_sizes(OTA / "sizes.toml"))
    ota_layout.place(tech, groups)
    mirror, pair = groups["mirror"].ring_box, groups["input"].ring_box
    assert mirror.bottom - pair.top == pytest.approx(ota_layout.NEAR)
    assert mirror.left < pair.left and pair.right < mirror.right


@pytest.mark.parametrize("change, message", [
    ({"input_pair": {"fingers": 3}}, "input_pair fingers = 3 must be even"),
    ({"ncascode": {"fingers": 5}}, "ncascode has 5 fingers, which must be even"),
    ({"pcascode": {"units": {"out": 9}}}, "pcascode.out has 9 fingers, which must be even"),
    ({"bias": {"units": {"tail": 13}}}, "bias.tail has 13 fingers, which must be even"),
    ({"bias": {"units": {"sink": 7}}}, "bias.sink has 7 fingers, below the 8"),
    ({"mirror": {"units": {"diode": 3}}}, "mirror diode = 3 and out = 10 fingers cannot be centred"),
    ({"steer": {"fingers": 0}}, r"\[steer\]: fingers = 0 is not a whole number of at least 1"),
])
def test_sizes_that_cannot_be_drawn_fail(tmp_path, change, message):
    path = sizes_file(tmp_path / "sizes.toml", **change)
    with pytest.raises(DesignError, match=message):
        ota_layout.build(path, tmp_path / "ota.gds")


def test_just_inside_the_odd_counts(tmp_path):
    path = sizes_file(tmp_path / "sizes.toml", input_pair={"fingers": 2}, ncascode={"fingers": 2},
                      bias={"units": {"tail": 8, "sink": 8}})
    ota_layout.build(path, tmp_path / "ota.gds")
    assert (tmp_path / "ota.gds").is_file()


def test_missing_group_fails(tmp_path):
    path = sizes_file(tmp_path / "sizes.toml", drop=("nbias_bottom",))
    with pytest.raises(DesignError, match=r"sizes has no group \[nbias_bottom\]"):
        ota_layout.build(path, tmp_path / "ota.gds")


# -----------------------------------------------------------------------------
# Planted ring fault
# -----------------------------------------------------------------------------

def fault(path):
    return subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "missing_guard_ring.py"), str(path)],
                          capture_output=True, text=True)


def test_ring_fault_deletes_the_ring(built, tmp_path):
    path = tmp_path / "ota.gds"
    shutil.copy(built[0], path)
    assert fault(path).returncode == 0
    layout = db.Layout()
    layout.read(str(path))
    names = {instance.cell.name for instance in layout.cell("ota").each_inst()}
    assert RING not in names and "ota_ring_pcmfb" in names

    # a second run finds no ring to delete
    assert fault(path).returncode == 1


def test_ring_fault_fails_without_a_layout(tmp_path):
    assert fault(tmp_path / "none.gds").returncode != 0
