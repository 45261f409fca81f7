# -----------------------------------------------------------------------------
# test_rc_check.py      R times C from a flat netlist, against a hand sum
# -----------------------------------------------------------------------------

import importlib.util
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


def write_log(path, value):
    path.write_text(f"rc_code3_ns = {value}\nratio = 1\n")
    return path


def hand():
    """Two 30 um segments at 260 ohm/sq over w + 12 nm, 17.5 ohm at each end,
    and units of 2 um by 2 um at 1.5 fF/um2 with 0.04 fF/um of edge."""
    r = 2 * (260 * 30 / 2.012 + 2 * 35e-6 / 2e-6)
    unit = 1.5e-15 * 4 + 40e-18 * 8
    return r, unit


def test_code_3_sums_c0_and_two_plates(tmp_path):
    r, unit = hand()
    got_r, got_c, rc = rc_check.check(NETLIST, write_log(tmp_path / "run.log", 1.0))
    assert got_r == pytest.approx(r, rel=1e-6)
    assert got_c * 1e15 == pytest.approx(5 * unit * 1e15 + 0.5, rel=1e-6)
    assert rc * 1e9 == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("factor, verdict", [(0.99, 1), (1.01, 0), (1.59, 0), (1.61, 1), (0.5, 1), (2.0, 1)])
def test_window_and_a_factor_of_two(tmp_path, factor, verdict):
    """Just inside and outside each edge, and a product off by 2 either way
    (here the wiring's 0.5 fF between sa and outp counts, the 2 fF to the
    plate of an open bit does not)."""
    r, unit = hand()
    product = r * (5 * unit + 0.5e-15) * 1e9
    log = write_log(tmp_path / "run.log", product * factor)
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


@pytest.mark.parametrize("text, message", [
    ("ratio = 1\n", "0 values"),
    ("rc_code3_ns = 5\nrc_code3_ns = 5\n", "2 values"),
    ("rc_code3_ns = five\n", "not a number"),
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
