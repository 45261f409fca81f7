# -----------------------------------------------------------------------------
# test_benches.py      bench measurements against a behavioural OTA
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "tests" / "cases" / "ota_model.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the bench tests cannot find the kit models")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_bench(bench, tmp_path, **params):
    """Run a bench on the behavioural OTA at the typical corner; figures by name."""
    model = MODEL.read_text()
    for name, value in params.items():
        model, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", model)
        assert count == 1, f"the model has no parameter {name}"
    (tmp_path / "ota.spice").write_text(model)

    models = kit()
    (tmp_path / ".spiceinit").write_text(
        f"osdi '{models}/osdi/psp103.osdi'\nosdi '{models}/osdi/r3_cmc.osdi'\nset num_threads=1\n")
    text = (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    header = "\n".join([
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        f".lib {models}/models/cornerRES.lib res_typ",
        f".lib {models}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        ".include ota.spice",
    ])
    (tmp_path / "run.sp").write_text(f"{title}\n{header}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def expected_ac(gm_side, ro, load, p2):
    """Gain, unity-gain frequency and phase margin of the model, by hand."""
    frequency = np.logspace(3, 11, 200001)
    s = 2j * np.pi * frequency
    response = 2 * gm_side * (ro / (1 + s * ro * load)) / (1 + s / (2 * np.pi * p2))
    magnitude = np.abs(response)
    crossing = np.argmax(magnitude < 1)
    ugf = frequency[crossing]
    margin = 180 + np.degrees(np.angle(response[crossing]))
    return 20 * math.log10(2 * gm_side * ro), ugf / 1e6, margin


# -----------------------------------------------------------------------------
# ac
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gm_side, ro, p2", [(0.5e-3, 200e3, 1e9), (0.3e-3, 50e3, 3e9)])
def test_ac_matches_hand_calculation(tmp_path, gm_side, ro, p2):
    figures = run_bench("ac.sp", tmp_path, gm_side=gm_side, ro=ro, p2=p2)
    gain, ugf, margin = expected_ac(gm_side, ro, 100e-15, p2)
    assert figures["gain_db"][0] == pytest.approx(gain, abs=0.1)
    assert figures["ugf_mhz"][0] == pytest.approx(ugf, rel=0.02)
    assert figures["pm_deg"][0] == pytest.approx(margin, abs=1.0)


def test_ac_inverted_output_reads_no_margin(tmp_path):
    figures = run_bench("ac.sp", tmp_path, gm_side=-0.5e-3, ro=200e3, p2=1e9)
    assert figures["pm_deg"][0] < 45


def test_ac_supply_current_is_the_ota_alone(tmp_path):
    figures = run_bench("ac.sp", tmp_path, rsupply=12e3)
    assert figures["idd_ua"][0] == pytest.approx(1.2 / 12e3 * 1e6, rel=0.01)


def test_ac_loaded_takes_the_resistor_into_account(tmp_path):
    figures = run_bench("ac.sp", tmp_path, gm_side=0.5e-3, ro=200e3)
    parallel = 200e3 * 50e3 / 250e3
    assert figures["gain_db"][0] == pytest.approx(20 * math.log10(2 * 0.5e-3 * 200e3), abs=0.1)
    assert figures["loaded_gain_db"][0] == pytest.approx(20 * math.log10(2 * 0.5e-3 * parallel), abs=0.1)


@pytest.mark.parametrize("gcm, pcm", [(1e-3, 300e6), (0.3e-3, 2e9)])
def test_cmloop_matches_hand_calculation(tmp_path, gcm, pcm):
    figures = run_bench("cmloop.sp", tmp_path, gcm=gcm, pcm=pcm)
    frequency = np.logspace(4, 10, 200001)
    s = 2j * np.pi * frequency
    loop = gcm * 200e3 / (1 + s * 200e3 * 100e-15) / (1 + s / (2 * np.pi * pcm))
    crossing = np.argmax(np.abs(loop) < 1)
    assert figures["cm_gain_db"][0] == pytest.approx(20 * math.log10(gcm * 200e3), abs=0.1)
    assert figures["cm_ugf_mhz"][0] == pytest.approx(frequency[crossing] / 1e6, rel=0.02)
    assert figures["cm_pm_deg"][0] == pytest.approx(180 + np.degrees(np.angle(loop[crossing])), abs=1.0)


def test_cmloop_with_positive_feedback_reads_no_margin(tmp_path):
    figures = run_bench("cmloop.sp", tmp_path, gcm=-1e-3, pcm=300e6)
    assert figures["cm_pm_deg"][0] < 45


# -----------------------------------------------------------------------------
# swing and slew
# -----------------------------------------------------------------------------

def test_swing_is_where_gain_halves(tmp_path):
    # Gain falls to half where tanh reaches 1/sqrt(2), at ro * imax / sqrt(2).
    figures = run_bench("swing.sp", tmp_path, gm_side=2e-3, ro=20e3, iup=10e-6, idown=10e-6)
    assert figures["swing_v"][0] == pytest.approx(20e3 * 10e-6 / math.sqrt(2), rel=0.03)


@pytest.mark.parametrize("iup, idown", [(10e-6, 10e-6), (10e-6, 20e-6), (20e-6, 10e-6)])
def test_slew_matches_hand_calculation(tmp_path, iup, idown):
    # Each output charges 100 fF plus Cf in series with Cin. The step spans the
    # printed swing, and at the 20 % point of an edge, 0.3 swing from vcm, ro
    # adds its own current to the limited one.
    load = 100e-15 + 50e-15
    ro = 20e3
    figures = run_bench("slew.sp", tmp_path, gm_side=2e-3, ro=ro, iup=iup, idown=idown)
    extra = 0.3 * figures["swing_v"][0] / ro
    assert len(figures["rise_v_us"]) == 2 and len(figures["fall_v_us"]) == 2
    for value in figures["rise_v_us"]:
        assert value == pytest.approx((iup + extra) / load / 1e6, rel=0.05)
    for value in figures["fall_v_us"]:
        assert value == pytest.approx((idown + extra) / load / 1e6, rel=0.05)


def test_a_bench_without_the_ota_prints_no_figure(tmp_path):
    figures = run_bench("ac.sp", tmp_path, gm_side="{1/0}")
    assert "gain_db" not in figures or not all(math.isfinite(value) for value in figures["gain_db"])
