# -----------------------------------------------------------------------------
# test_integrator.py      RC measurement of the integrator schematic
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import require
from pohl.render import load_sizes, render
from sizing.corners import header, load_corners, spiceinit

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "netlist"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
CELLS = ["ota", "trimcap", "gallery_resistor_string_input", "bias", "gallery_resistor_string_bias"]

pytestmark = pytest.mark.usefixtures("ngspice")


def integrator():
    folder = ROOT / "blocks" / "integrator"
    return render((folder / "integrator.spice").read_text(), load_sizes(folder / "sizes.toml"))


def run_deck(folder, text, netlist, corner="typical", cells=CELLS):
    """A deck on the integrator netlist given and the schematic netlists of
    its cells; the run and its figures by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    missing = [cell for cell in cells if not (BUILD / f"{cell}.spice").is_file()]
    assert not missing, f"build the netlists first (make): {missing}"
    (folder / "integrator.spice").write_text(netlist)
    includes = "".join(f".include {BUILD / cell}.spice\n" for cell in cells) + ".include integrator.spice\n"
    title, body = text.replace("$ROOT", str(ROOT)).split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{header(load_corners()[corner])}{includes}{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, ROOT=str(ROOT)))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result, figures


def run_trim(folder, netlist, corner="typical"):
    """The trim bench on the schematic netlists; figures by name."""
    return run_deck(folder, (ROOT / "benches" / "trim.sp").read_text(), netlist, corner)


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


# -----------------------------------------------------------------------------
# Reset switches and DC transfer against a second method
# -----------------------------------------------------------------------------

GDS = re.compile(r"^@n\.(\S+)\[gds\]\s*=\s*(\S+)\s*$")
BIAS = """* operating point of the output reset
.param vcm_level = 0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
.include $ROOT/benches/bias.inc
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Vrst rst 0 {vdd}
Vinp inp 0 {vcm_level}
Vinn inn 0 {vcm_level}
Voutp outp 0 {vcm_level}
Voutn outn 0 {vcm_level}
Xdut inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss integrator
"""


def test_reset_bench_matches_operating_point(tmp_path):
    """The output switch's figure against 1/sum(gds) of its fingers at the
    kit's operating point, at cold, where it is highest."""
    netlist = integrator()
    _, bench = run_deck(tmp_path / "bench", (ROOT / "benches" / "reset.sp").read_text(), netlist, "cold")
    fingers = [line.split()[0].lower() for line in netlist.splitlines() if re.match(r"XMRO[NP]_", line)]
    probes = "\n".join(f"print @n.xdut.{name}.n{'sg13_lv_pmos' if name[4] == 'p' else 'sg13_lv_nmos'}[gds]"
                       for name in fingers)
    result, _ = run_deck(tmp_path / "hand", BIAS + f".control\nop\n{probes}\n.endc\n.end\n", netlist, "cold")
    conductances = [float(match.group(2)) for match in map(GDS.match, result.stdout.splitlines()) if match]
    assert len(conductances) == len(fingers) >= 4
    hand = 1e-3 / sum(conductances)
    assert bench["ron_output_kohm"][0] == pytest.approx(hand, rel=0.02)
    assert bench["ron_kohm"][1] == pytest.approx(bench["ron_output_kohm"][0], rel=0.05)


def test_transfer_reach_matches_small_signal_gain(tmp_path):
    """The DC sweep's half-gain points against AC runs: at the input where
    the sweep puts each reach, the AC gain is half the AC gain at zero input,
    which is the sweep's peak."""
    text = (ROOT / "benches" / "transfer.sp").read_text()
    _, bench = run_deck(tmp_path / "bench", text, integrator())
    levels = {"positive": bench["reach_positive_v"][0], "negative": -bench["reach_negative_v"][0]}
    control = [".control", "dc Vid -0.1 0.1 0.05m", "let vod = v(outp) - v(outn)"]
    for name, level in levels.items():
        control.append(f"meas dc input_{name} find v(vid) when vod={level}")
    control.append("set sweep = $curplot")
    for name in ("zero", *levels):
        level = "0" if name == "zero" else f"{{$sweep}}.input_{name}"
        control += [f"let level = {level}", "alter vid dc = $&level", "ac lin 1 1 1",
                    f"let ac_gain_{name} = -real(v(outp) - v(outn))", f'echo "ac_gain_{name} = $&ac_gain_{name}"']
    control += [".endc", ".end", ""]
    deck = text.split(".control")[0].replace("Vid    vid    0      0", "Vid    vid    0      dc 0 ac 1")
    _, second = run_deck(tmp_path / "second", deck + "\n".join(control), integrator())
    peak = second["ac_gain_zero"][0]
    assert peak == pytest.approx(bench["peak_gain"][0], rel=0.01)
    assert second["ac_gain_positive"][0] == pytest.approx(peak / 2, rel=0.02)
    assert second["ac_gain_negative"][0] == pytest.approx(peak / 2, rel=0.02)


# -----------------------------------------------------------------------------
# In-band RC against a separate AC run of the extracted integrator
# -----------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "extracted"
SWEEP = """* separate AC run: no servo, two input sources, a sweep read at 10 MHz
.param vcm_level = 0.6
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
.include $ROOT/benches/bias.inc
Vrst rst 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vinp inp 0 dc {vcm_level} ac 0.5
Vinn inn 0 dc {vcm_level} ac 0.5 180
Xdut inp inn outp outn vcm ibias b1 b2 b3 rst vdd vss integrator
XLP outp vcm vss gallery_resistor_string_input
XLN outn vcm vss gallery_resistor_string_input
.control
ac dec 200 1meg 100meg
let gain = mag(v(outp) - v(outn))
let spread = 1 / (2 * pi * frequency * gain)
meas ac rc_sweep find spread at=10meg
let rc_sweep_ns = rc_sweep * 1e9
echo "rc_sweep_ns = $&rc_sweep_ns"
.endc
.end
"""


def extracted():
    """The extracted integrator and load cell, as sign-off simulates them."""
    require("signoff")
    cells = ["integrator", "gallery_resistor_string_input"]
    result = subprocess.run(["signoff", "extract", "signoff/integrator.toml", *cells], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return "".join((EXTRACTED / f"{cell}.spice").read_text() for cell in cells)


def test_inband_rc_matches_a_separate_ac_sweep(tmp_path):
    """The trim bench's RC at code 3, from one AC point with the servo,
    against a sweep of the same extracted integrator with no servo at all,
    read at 10 MHz; the typical corner has no offset to hold."""
    netlist = extracted()
    cells = ("bias", "gallery_resistor_string_bias")
    _, bench = run_deck(tmp_path / "bench", (ROOT / "benches" / "trim.sp").read_text(), netlist, cells=cells)
    _, sweep = run_deck(tmp_path / "sweep", SWEEP, netlist, cells=cells)
    assert sweep["rc_sweep_ns"][0] == pytest.approx(bench["rc_code3_ns"][0], rel=0.005)
    assert 4.0 < sweep["rc_sweep_ns"][0] < 6.0
