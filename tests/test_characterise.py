# -----------------------------------------------------------------------------
# test_characterise.py      gm/Id and fT extraction of the device report
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import characterise  # noqa: E402


def sweep(efficiency_top=25.0, efficiency_bottom=5.0):
    """A device whose gm/Id falls linearly with VGS and whose fT rises with it."""
    vgs = np.linspace(0.2, 0.8, 61)
    efficiency = np.linspace(efficiency_top, efficiency_bottom, 61)
    ids = 1e-6 * np.exp(vgs * 10)
    gm = efficiency * ids
    ft = 1e9 * (vgs * 10)
    cgg = gm / (2 * np.pi * ft)
    return vgs, ids, gm, cgg


def test_figures_match_the_constructed_device():
    vgs_at, ft_at = characterise.figures(*sweep())
    assert len(characterise.figures(*sweep(), sweep()[3] / 2)) == 3
    # gm/Id = 18 at a third of the way, gm/Id = 10 at three quarters
    assert vgs_at == pytest.approx(0.2 + 0.6 * 7 / 20, abs=1e-6)
    assert ft_at == pytest.approx(10 * (0.2 + 0.6 * 15 / 20), rel=1e-3)


@pytest.mark.parametrize("level, expected", [(17.99, 0.5), (18.01, 0.4)])
def test_crossing_each_side_of_a_point(level, expected):
    x = np.array([0.3, 0.4, 0.5, 0.6])
    y = np.array([20.0, 18.01, 17.99, 16.0])
    assert characterise.crossing(x, y, level) == pytest.approx(expected, abs=0.01)


def test_crossing_takes_the_first_fall_in_either_order():
    x = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    assert characterise.crossing(x, np.array([20, 10, 20, 10, 5.0]), 15) == pytest.approx(0.15)
    assert characterise.crossing(x, np.array([20, 20, 20, 10, 5.0]), 15) == pytest.approx(0.35)


def test_a_sweep_that_never_reaches_the_level_fails():
    with pytest.raises(ValueError, match="never falls through 18"):
        characterise.figures(*sweep(efficiency_top=17.0))


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "WORK", tmp_path)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        characterise.run("nmos", 0.3, "nokit", 27)
