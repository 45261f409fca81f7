# -----------------------------------------------------------------------------
# test_margin.py      phase margin script against loops known by hand
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

pytestmark = pytest.mark.usefixtures("ngspice")


def loop_deck(gain, poles, zero=None, sign=1):
    """A loop gain of gain, two real poles in Hz and an optional zero at the
    origin with its corner at zero Hz, built from ideal stages."""
    lines = ["* loop", "V1 x 0 dc 0 ac 1", f"E1 y 0 x 0 {gain}"]
    node = "y"
    if zero is not None:
        lines += ["Cz y z 1p", f"Rz z 0 {1 / (2 * np.pi * zero * 1e-12)}", "Ez zb 0 z 0 1"]
        node = "zb"
    for index, pole in enumerate(poles):
        lines += [f"R{index} {node} p{index} 1k", f"C{index} p{index} 0 {1 / (2 * np.pi * pole * 1e3)}",
                  f"B{index} q{index} 0 V = v(p{index})"]
        node = f"q{index}"
    lines += [".control", "ac dec 100 10k 100G", f"let loop = {sign} * v({node})", "set kind = test",
              "source $ROOT/benches/margin.ctl", ".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, deck):
    (tmp_path / "loop.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, ROOT=str(ROOT)))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def by_hand(gain, poles, zero=None):
    """Unity-gain frequency (last crossing downwards) and phase margin."""
    frequency = np.logspace(4, 11, 700001)
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    if zero is not None:
        loop *= (s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * zero))
    for pole in poles:
        loop /= 1 + s / (2 * np.pi * pole)
    above = np.abs(loop) >= 1
    crossing = np.nonzero(above[:-1] & ~above[1:])[0][-1] + 1
    return frequency[crossing], 180 + np.degrees(np.angle(loop[crossing]))


@pytest.mark.parametrize("poles", [(1e6, 400e6), (1e6, 150e6)])
def test_two_pole_loop(tmp_path, poles):
    figures = run(tmp_path, loop_deck(1000, poles))
    ugf, margin = by_hand(1000, poles)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["test_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)


def pole_for(margin):
    """Second pole of the 1 GHz loop that leaves the margin given, by bisection."""
    low, high = 100e6, 10e9
    for _ in range(60):
        middle = (low * high) ** 0.5
        if by_hand(1000, (1e6, middle))[1] < margin:
            low = middle
        else:
            high = middle
    return middle


@pytest.mark.parametrize("margin", [44.5, 45.5])
def test_margin_half_a_degree_each_side_of_45(tmp_path, margin):
    figures = run(tmp_path, loop_deck(1000, (1e6, pole_for(margin))))
    assert (figures["pm_deg"] < 45) == (margin < 45)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_band_pass_loop_takes_the_falling_crossing(tmp_path):
    """An integrator's loop rises through unity at low frequency; the margin
    belongs to the crossing downwards."""
    figures = run(tmp_path, loop_deck(10, (300e6, 2e9), zero=30e6))
    ugf, margin = by_hand(10, (300e6, 2e9), zero=30e6)
    assert figures["test_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_positive_loop_has_no_margin(tmp_path):
    figures = run(tmp_path, loop_deck(1000, (1e6, 400e6), sign=-1))
    assert figures["pm_deg"] < 0


def test_loop_below_unity_fails(tmp_path):
    """A loop that never reaches unity prints no margin."""
    figures = run(tmp_path, loop_deck(0.5, (1e6, 400e6)))
    assert "pm_deg" not in figures
