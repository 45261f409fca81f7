# -----------------------------------------------------------------------------
# test_ota.py      OTA renderer, layout generator and ring fault
# -----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pohl.errors import DesignError
from pohl.render import device_size, load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "blocks" / "ota"
sys.path.insert(0, str(OTA))

import layout as ota_layout  # noqa: E402

PMOS_GROUPS = ["ota_ring_pcas_a", "ota_ring_pcas_b", "ota_ring_pbias", "ota_ring_pcmfb"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    ota_layout.build(OTA / "sizes.toml", path)
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------

def test_rendered_mirror_is_five_to_one():
    sizes = load_sizes(OTA / "sizes.toml")
    diode, out = device_size(sizes, "mirror", "diode"), device_size(sizes, "mirror", "out")
    assert out[0] / diode[0] == pytest.approx(5.0) and out[1] == diode[1]


def test_rendered_netlist_has_no_placeholder_and_no_multiplier():
    text = render((OTA / "ota.spice").read_text(), load_sizes(OTA / "sizes.toml"))
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 33
    assert not any("{" in line or " m=" in line for line in devices)


@pytest.mark.parametrize("text, message", [
    ("[mirror]\nw = 0.3\nl = 0.13\n", "has no fingers"),
    ("[mirror]\nw = 0.3\nl = 0.13\nfingers = 1\nunits = { diode = 2 }\n", "no branch out"),
    ("[mirror]\nw = 0.3\nl = 0.13\nfingers = 1\nunits = { diode = 2, out = 0 }\n", "whole number"),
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
# Layout
# -----------------------------------------------------------------------------

def test_every_port_labelled_on_metal2_in_the_top_cell(built):
    _, layout = built
    top = layout.cell("ota")
    metal = db.Region(top.begin_shapes_rec(layout.layer(10, 0)))
    labels = {}
    for shape in top.shapes(layout.layer(10, 25)).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text_pos
    assert sorted(labels) == sorted(ota_layout.PORTS)
    for port, point in labels.items():
        spot = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        assert not (metal & db.Region(spot)).is_empty(), f"label {port} is not on Metal2"


def test_each_group_has_its_own_ring(built):
    _, layout = built
    names = {instance.cell.name for instance in layout.cell("ota").each_inst()}
    for ring in PMOS_GROUPS + ["ota_ring_sink", "ota_ring_input", "ota_ring_bias"]:
        assert ring in names
    for ring in PMOS_GROUPS:
        well = db.Region(layout.cell(ring).begin_shapes_rec(layout.layer(31, 0)))
        assert not well.is_empty(), f"{ring} draws no NWell"


def test_layout_rejects_an_odd_sink_count(tmp_path):
    sizes = (OTA / "sizes.toml").read_text().replace("fixed = 16, steered = 16", "fixed = 16, steered = 12")
    path = tmp_path / "sizes.toml"
    path.write_text(sizes)
    with pytest.raises(DesignError, match="fixed = 16 and steered = 12"):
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
    assert "ota_ring_pcas_a" not in names and "ota_ring_pcas_b" in names

    # a second run finds no ring to delete
    assert fault(path).returncode == 1


def test_ring_fault_fails_without_a_layout(tmp_path):
    assert fault(tmp_path / "none.gds").returncode != 0
