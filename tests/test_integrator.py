# -----------------------------------------------------------------------------
# test_integrator.py      RC measurement of the integrator schematic
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pohl.render import load_sizes, render
from sizing.corners import header, load_corners, spiceinit

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "netlist"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
CELLS = ["ota", "trimcap", "gallery_resistor_string_input"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def integrator():
    folder = ROOT / "blocks" / "integrator"
    return render((folder / "integrator.spice").read_text(), load_sizes(folder / "sizes.toml"))


def run_trim(folder, netlist, corner="typical"):
    """The trim bench on the schematic netlists; figures by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    missing = [cell for cell in CELLS if not (BUILD / f"{cell}.spice").is_file()]
    assert not missing, f"build the netlists first (make): {missing}"
    (folder / "integrator.spice").write_text(netlist)
    includes = "".join(f".include {BUILD / cell}.spice\n" for cell in CELLS) + ".include integrator.spice\n"
    title, body = (ROOT / "benches" / "trim.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(load_corners()[corner])}{includes}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, ROOT=str(ROOT)))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return run_trim(tmp_path_factory.mktemp("plain"), integrator())[1]


def test_trim_bench_prints_its_figures(plain):
    assert len(plain["rc_error_pct"]) == 2
    assert len(plain["code"]) == 1 and 0 <= plain["code"][0] <= 7
    assert plain["ratio"][0] == pytest.approx(plain["rc_code3_ns"][0] / 5.0, rel=1e-4)


def test_offset_at_one_input_leaves_rc(tmp_path, plain):
    """20 mV at one OTA input moves the slopes of both ramps alike, so their
    difference, and with it the RC, stays."""
    netlist = integrator()
    shifted, count = re.subn(r"(?m)^XOTA\s+sb\s", "XOTA   sb_offset ", netlist)
    assert count == 1, "the OTA line was not found"
    shifted = shifted.replace(".ends integrator", "Voffset sb_offset sb 20m\n.ends integrator")
    _, figures = run_trim(tmp_path, shifted)
    assert figures["code"] == plain["code"]
    for moved, base in zip(figures["rc_error_pct"], plain["rc_error_pct"], strict=True):
        assert abs(moved - base) < 0.5
