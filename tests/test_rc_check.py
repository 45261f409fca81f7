# -----------------------------------------------------------------------------
# test_rc_check.py      rc_check on a flat netlist against a hand sum
# -----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "rc_flat.spice"


def load():
    spec = importlib.util.spec_from_file_location("rc_check", ROOT / "blocks" / "integrator" / "rc_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rc_check = load()


GAIN, TAU = 20.0, 0.5e-9


def write_log(path, value, gain=GAIN, tau=TAU):
    path.write_text(f"rc_code3_ns = {value}\nota_tau_code3_ns = {tau * 1e9}\ndc_gain = {gain}\nratio = 1\n")
    return path


def hand():
    """Two 30 um segments at 260 ohm/sq over w + 12 nm, 17.5 ohm at each end,
    and units of 2 um by 2 um at 1.5 fF/um2 with 0.04 fF/um of edge."""
    r = 2 * (260 * 30 / 2.012 + 2 * 35e-6 / 2e-6)
    unit = 1.5e-15 * 4 + 40e-18 * 8
    return r, unit


def expected(r, c, stray, gain, tau, frequency=10e6):
    """|vin / vout| / omega of the loop equations, with the OTA in place as
    1 / T = 1 / A + j omega tau: vin / vout = -j w R C - (1 + j w R (C + Cs)) / T."""
    jw = 2j * math.pi * frequency
    ratio = -jw * r * c - (1 + jw * r * (c + stray)) * (1 / gain + jw * tau)
    return abs(ratio) / abs(jw)


def test_code_3_sums_c0_and_two_plates(tmp_path):
    r, unit = hand()
    values = rc_check.check(NETLIST, write_log(tmp_path / "run.log", 1.0))
    assert values["r"] == pytest.approx(r, rel=1e-6)
    assert values["c"] * 1e15 == pytest.approx(5 * unit * 1e15 + 0.5, rel=1e-6)
    # the open b3 unit, 2 fF to its plate and 1 fF to ground
    assert values["stray"] * 1e15 == pytest.approx(unit * 1e15 + 3.0, rel=1e-6)
    assert (values["gain"], values["tau"], values["rc"]) == pytest.approx((GAIN, TAU, 1e-9))


@pytest.mark.parametrize("gain, tau", [(20.0, 0.5e-9), (8.0, 1.5e-9), (200.0, 0.1e-9)])
def test_terms_sum_to_the_loop_equations(gain, tau):
    r, c, stray = 50e3, 100e-15, 40e-15
    parts, total = rc_check.terms(r, c, stray, gain, tau)
    assert total == pytest.approx(expected(r, c, stray, gain, tau), rel=1e-9)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-9)
    assert parts["R C"] == pytest.approx(5e-9) and parts["(C + CL) / Gm"] == tau
    assert parts["R (C + Cs) / A"] == pytest.approx(50e3 * 140e-15 / gain)


@pytest.mark.parametrize("factor, verdict", [(0.961, 0), (0.959, 1), (1.019, 0), (1.021, 1), (0.5, 1), (2.0, 1)])
def test_window_and_a_factor_of_two(tmp_path, factor, verdict):
    """The sum of the terms just inside and outside each edge of the
    measured RC, and off by 2 either way."""
    r, unit = hand()
    total = expected(r, 5 * unit + 0.5e-15, unit + 3e-15, GAIN, TAU)
    log = write_log(tmp_path / "run.log", total / factor * 1e9)
    assert rc_check.main(["rc_check", str(NETLIST), str(log)]) == verdict


def test_broken_chain_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace("XR2 xra_n1 sa", "XR2 xra_n2 sa"))
    with pytest.raises(rc_check.CheckError, match="no single chain"):
        rc_check.check(broken, write_log(tmp_path / "run.log", 1.0))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XC3 sa xca_p1 cap_cmim w=2u l=2u", "XC3 sa xca_p1 cap_cmim w=2u"), "no w and l"),
    (lambda text: "* nothing\n", "no rppd or cap_cmim"),
])
def test_garbled_netlist_fails(tmp_path, edit, message):
    path = tmp_path / "garbled.spice"
    path.write_text(edit(NETLIST.read_text()))
    with pytest.raises(rc_check.CheckError, match=message):
        rc_check.check(path, write_log(tmp_path / "run.log", 1.0))


GOOD_LOG = "ota_tau_code3_ns = 0.5\ndc_gain = 20\n"


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG, "0 values of rc_code3_ns"),
    (GOOD_LOG + "rc_code3_ns = 5\nrc_code3_ns = 5\n", "2 values"),
    (GOOD_LOG + "rc_code3_ns = five\n", "not a number"),
    ("rc_code3_ns = 5\nota_tau_code3_ns = 0.5\n", "0 values of dc_gain"),
    ("rc_code3_ns = 5\ndc_gain = 20\n", "0 values of ota_tau_code3_ns"),
    ("rc_code3_ns = 5\nota_tau_code3_ns = 0.5\ndc_gain = -3\n", "not above zero"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(rc_check.CheckError, match=message):
        rc_check.check(NETLIST, path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(rc_check.CheckError, match="missing"):
        rc_check.check(tmp_path / "none.spice", write_log(tmp_path / "run.log", 1.0))
    with pytest.raises(rc_check.CheckError, match="missing"):
        rc_check.check(NETLIST, tmp_path / "none.log")
