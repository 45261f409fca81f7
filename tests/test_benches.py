# -----------------------------------------------------------------------------
# test_benches.py      bench measurements against stand-in OTAs
# -----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing.corners import Corner, header, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = CASES / "ota_model.sp"
INTEGRATOR_MODEL = CASES / "integrator_model.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

pytestmark = pytest.mark.usefixtures("ngspice")


TYPICAL = Corner("typical", "tt", 1.2, 27, "typ", "typ")


def typical_header():
    return header(TYPICAL)


def write_spiceinit(folder):
    (folder / ".spiceinit").write_text(spiceinit())


def run_bench(bench, tmp_path, deck_params=None, model=MODEL, **params):
    """Run a bench on a behavioural cell at the typical corner; figures by name."""
    model = model.read_text()
    for name, value in params.items():
        model, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", model)
        assert count == 1, f"the model has no parameter {name}"
    (tmp_path / "ota.spice").write_text(model)

    write_spiceinit(tmp_path)
    text = (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)

    # A later .param wins, as signoff appends a row's values after the deck.
    overrides = "".join(f".param {name}={value}\n" for name, value in (deck_params or {}).items())
    body, count = re.subn(r"(?m)^\.end\s*$", lambda match: overrides + ".end", body)
    assert count == 1, f"{bench} has no .end"
    (tmp_path / "run.sp").write_text(f"{title}\n{typical_header()}.include ota.spice\n{body}")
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


@pytest.mark.parametrize("p2", [1e9, 3e9])
def test_ac_mirror_pole_matches_hand_calculation(tmp_path, p2):
    # A single pole at p2 is 3 dB down at p2 * sqrt(10^0.3 - 1).
    figures = run_bench("ac.sp", tmp_path, gm_side=0.5e-3, ro=200e3, p2=p2)
    pole = p2 * math.sqrt(10 ** 0.3 - 1) / 1e6
    _, ugf, _ = expected_ac(0.5e-3, 200e3, 100e-15, p2)
    assert figures["mirror_pole_mhz"][0] == pytest.approx(pole, rel=0.01)
    assert figures["pole_ratio"][0] == pytest.approx(pole / ugf, rel=0.02)


@pytest.mark.parametrize("gcm, pcm, load", [(1e-3, 300e6, 100e-15), (0.3e-3, 2e9, 100e-15), (1e-3, 300e6, 60e-15)])
def test_cmloop_matches_hand_calculation(tmp_path, gcm, pcm, load):
    figures = run_bench("cmloop.sp", tmp_path, deck_params={"cload": load}, gcm=gcm, pcm=pcm)
    frequency = np.logspace(4, 10, 200001)
    s = 2j * np.pi * frequency
    loop = gcm * 200e3 / (1 + s * 200e3 * load) / (1 + s / (2 * np.pi * pcm))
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


# -----------------------------------------------------------------------------
# op
# -----------------------------------------------------------------------------

def load_op():
    spec = importlib.util.spec_from_file_location("op_bench", ROOT / "benches" / "op.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


op = load_op()

FINGERS = {
    "mirror_out_a":   ["x2", "x3", "x4"],
    "mirror_diode_a": ["x1"],
    "mirror_out_b":   ["x9"],
    "mirror_diode_b": ["x7", "x8"],
    "steered_a":      ["x11"],
    "sink_a":         ["x11", "x12", "x13", "x14"],
    "steered_b":      ["x17", "x18", "x19"],
    "sink_b":         ["x17", "x18", "x19", "x20"],
    "load_cs":        ["x21", "x22"],
    "load_cv":        ["x23"],
}


def run_op(tmp_path, netlist, header=None):
    """Run op.py by hand as the sizing does; exit code, figures and complaint."""
    write_spiceinit(tmp_path)
    (tmp_path / "header.spice").write_text(typical_header() if header is None else header)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "op.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result.returncode, figures, result.stderr


def test_op_classes_sum_every_finger():
    assert op.classify(op.read_devices(CASES / "op_fingers.spice")) == FINGERS


def test_op_classes_of_a_netlist_without_diode_cascodes():
    devices = op.read_devices(CASES / "op_uncascoded.spice")
    counts = {name: sum(rule.holds(device) for device in devices) for name, rule in op.CLASSES.items()}
    assert counts == {"mirror_out_a": 3, "mirror_diode_a": 0, "mirror_out_b": 1, "mirror_diode_b": 0,
                      "steered_a": 1, "sink_a": 4, "steered_b": 3, "sink_b": 4, "load_cs": 2, "load_cv": 1}
    with pytest.raises(op.BenchError, match="no device in class mirror_diode_a, mirror_diode_b"):
        op.classify(devices)


@pytest.mark.parametrize("line", [
    "X2 qa d1a vdd sg13_lv_pmos w=1u l=0.5u",
    "X2 qa d1a vdd vdd sg13_lv_pmos w=1u 0.5u",
    "X2 qa d1a vdd vdd sg13_lv_pmos w= l=0.5u",
    "X2 qa d1a vdd vdd nokit_pmos w=1u l=0.5u",
    "X2",
])
def test_op_garbled_device_line_fails(line):
    with pytest.raises(op.BenchError, match="device line not understood"):
        op.parse_device(line)


def test_op_device_line_reads_names_in_lower_case():
    device = op.parse_device("XM2A  QA  d1a  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=2 $ diode")
    assert device == op.Device("xm2a", "qa", "d1a", "vdd", "vdd", "sg13_lv_pmos")
    assert device.kind == "pmos"


def test_op_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(op.BenchError, match="not a kit MOS with four nets: X2 qa d1a vdd sg13_lv_pmos"):
        op.read_devices(CASES / "op_garbled.spice")
    with pytest.raises(op.BenchError, match="is missing"):
        op.read_devices(tmp_path / "none.spice")
    with pytest.raises(op.BenchError, match="no subcircuit ota"):
        op.read_devices(ROOT / "benches" / "ac.sp")


@pytest.mark.parametrize("out, diode", [(5e-6, 1e-6), (1e-6, 5e-6)])
def test_op_ratio_arithmetic(out, diode):
    current = {"mirror_out_a": out, "mirror_diode_a": diode, "mirror_out_b": diode, "mirror_diode_b": out,
               "steered_a": diode, "sink_a": out + diode, "steered_b": out, "sink_b": out + diode,
               "load_cs": out, "load_cv": diode}
    figures = op.ratios(current)
    assert figures["mirror_ratio_a"] == pytest.approx(out / diode)
    assert figures["mirror_ratio_b"] == pytest.approx(diode / out)
    assert figures["steer_share_a"] == pytest.approx(diode / (out + diode))
    assert figures["steer_share_b"] == pytest.approx(out / (out + diode))
    assert figures["cmfb_position"] == pytest.approx(out / (out + diode))


@pytest.mark.parametrize("diode", [0.0, float("nan")])
def test_op_ratio_without_current_fails(diode):
    current = dict.fromkeys(op.CLASSES, 1e-6) | {"mirror_diode_a": diode}
    with pytest.raises(op.BenchError, match="mirror_ratio_a cannot be formed"):
        op.ratios(current)


def test_op_class_current_needs_every_finger():
    assert op.class_currents({"load_cs": ["x1", "x2"]}, {"x1": 1e-6, "x2": 3e-6}) == {"load_cs": 4e-6}
    with pytest.raises(op.BenchError, match="no ids for x2"):
        op.class_currents({"load_cs": ["x1", "x2"]}, {"x1": 1e-6})


def test_op_output_without_a_figure_fails():
    text = "@n.xdut.x1.nsg13_lv_pmos[ids] = 2.0e-06\n@n.xother.x1.nsg13_lv_pmos[ids] = 9.0e-06\ntail_v = 0.2\n"
    currents, figures = op.read_output(text, "xdut", ["tail_v"])
    assert currents == {"x1": 2e-6} and figures == {"tail_v": [0.2]}
    with pytest.raises(op.BenchError, match="printed no outcm_v"):
        op.read_output(text, "xdut", ["tail_v", "outcm_v"])
    with pytest.raises(op.BenchError, match="tail_v is nan"):
        op.read_output("tail_v = nan\n", "xdut", ["tail_v"])


def test_op_ngspice_error_fails(tmp_path):
    write_spiceinit(tmp_path)
    deck = "* probe of a device that is not there\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint @n.x9.nsg13_lv_pmos[ids]\n.endc\n.end\n"
    with pytest.raises(op.BenchError, match="ngspice: .*no such device"):
        op.simulate(tmp_path, "probe", deck)


@pytest.mark.parametrize("swap, position", [(False, 2 / 3), (True, 1 / 3)])
def test_op_bench_on_known_fingers(tmp_path, swap, position):
    netlist = CASES / "op_fingers.spice"
    if swap:
        swapped = re.sub(r"\b(cs|cv)\b", lambda match: {"cs": "cv", "cv": "cs"}[match[1]], netlist.read_text())
        netlist = tmp_path / "op_fingers_swapped.spice"
        netlist.write_text(swapped)
    code, figures, complaint = run_op(tmp_path, netlist)
    assert code == 0, complaint
    for name in ("tail_v", "mirror_vds_v", "cascode_vds_v", "sink_vds_v", "outcm_v", "rppd_cold_ratio", "rppd_hot_ratio"):
        assert len(figures[name]) == 1
    assert figures["mirror_ratio_a"][0] == pytest.approx(3, rel=1e-3)
    assert figures["mirror_ratio_b"][0] == pytest.approx(0.5, rel=1e-3)
    assert figures["steer_share_a"][0] == pytest.approx(0.25, rel=1e-3)
    assert figures["steer_share_b"][0] == pytest.approx(0.75, rel=1e-3)
    assert figures["cmfb_position"][0] == pytest.approx(position, rel=1e-3)


@pytest.mark.parametrize("netlist, header, complaint", [
    ("op_uncascoded.spice", None, "no device in class mirror_diode_a"),
    ("op_garbled.spice", None, "device line not understood"),
    ("none.spice", None, "is missing"),
    ("op_fingers.spice", "* no models\n", "ngspice"),
])
def test_op_bench_fails_without_figures(tmp_path, netlist, header, complaint):
    code, figures, text = run_op(tmp_path, CASES / netlist, header)
    assert code != 0 and not figures
    assert complaint in text


def test_op_bench_needs_its_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "op.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr


# -----------------------------------------------------------------------------
# transfer
# -----------------------------------------------------------------------------
# The model's outputs carry ro in parallel with the bench's 50 kohm loads, so
# the differential output is 2 r i tanh(gm vid / i) for the limit i of its
# sign, and the gain halves where tanh reaches 1/sqrt(2).

LOAD = 20e3 * 50e3 / 70e3


def reach(limit):
    return 2 * LOAD * limit / math.sqrt(2)


@pytest.mark.parametrize("iup, idown", [(14.6e-6, 15.1e-6), (15.1e-6, 14.6e-6), (10e-6, 25e-6)])
def test_transfer_reach_matches_hand_calculation(tmp_path, iup, idown):
    figures = run_bench("transfer.sp", tmp_path, model=INTEGRATOR_MODEL, iup=iup, idown=idown)
    assert figures["peak_gain"][0] == pytest.approx(2 * 1e-3 * LOAD, rel=0.005)
    assert figures["reach_positive_v"][0] == pytest.approx(reach(iup), rel=0.005)
    assert figures["reach_negative_v"][0] == pytest.approx(reach(idown), rel=0.005)
    assert sorted(figures["reach_v"]) == pytest.approx(sorted([reach(iup), reach(idown)]), rel=0.005)


def test_transfer_without_the_integrator_prints_no_figure(tmp_path):
    missing = tmp_path / "model.sp"
    missing.write_text(INTEGRATOR_MODEL.read_text().replace(".subckt integrator ", ".subckt other "))
    figures = run_bench("transfer.sp", tmp_path, model=missing)
    assert "reach_v" not in figures


# -----------------------------------------------------------------------------
# reset
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rout, rsum", [(3e3, 6e3), (6e3, 3e3), (5.05e3, 4.95e3)])
def test_reset_resistance_matches_the_switches(tmp_path, rout, rsum):
    figures = run_bench("reset.sp", tmp_path, model=INTEGRATOR_MODEL, rout=rout, rsum=rsum)
    assert figures["ron_output_kohm"][0] == pytest.approx(rout / 1e3, rel=0.005)
    assert figures["ron_summing_kohm"][0] == pytest.approx(rsum / 1e3, rel=0.005)
    assert figures["ron_kohm"] == pytest.approx([rout / 1e3, rsum / 1e3], rel=0.005)


@pytest.mark.parametrize("switch", [15e3, 20e3])
def test_reset_residual_matches_hand_calculation(tmp_path, switch):
    """With the OTA off, the charge on the two arrays decays through the
    output switch and loads on one side and the summing-node switch and
    input resistors on the other, in series: tau = C (1 / Gout + 1 / Gsum)."""
    figures = run_bench("reset.sp", tmp_path, model=INTEGRATOR_MODEL, rout=switch, rsum=switch)
    g_out = 2 / switch + 1 / LOAD
    g_sum = 2 / switch + 1 / 50e3
    tau = 100e-15 * (1 / g_out + 1 / g_sum)
    assert figures["residual_pct"][0] == pytest.approx(100 * math.exp(-6e-9 / tau), rel=0.05)


def test_reset_without_summing_nodes_prints_no_figure(tmp_path):
    renamed = tmp_path / "model.sp"
    renamed.write_text(re.sub(r"\bs([ab])\b", r"q\1", INTEGRATOR_MODEL.read_text()))
    figures = run_bench("reset.sp", tmp_path, model=renamed)
    assert "ron_summing_kohm" not in figures and "residual_pct" not in figures
