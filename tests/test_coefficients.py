# -----------------------------------------------------------------------------
# test_coefficients.py      loop coefficient table from the trim bench logs
# -----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("coefficients", ROOT / "blocks" / "integrator" / "coefficients.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


coefficients = load()

LOG = """rc_code3_ns = 5.03
code = {code}
rc_trimmed_ns = {rc}
rc_error_pct = 0.7
dc_gain = 22.1
phase_lag_10mhz_deg = -1.1
ota_tau_ns = 0.56
phase_lag_30mhz_deg = 18.5
ota_in_place_ugf_mhz = 266
rc_error_pct = 1.0
"""


def run_folder(tmp_path, skip=None, text=None):
    for index, corner in enumerate(coefficients.CORNERS):
        if corner == skip:
            continue
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text if text is not None else LOG.format(code=index, rc=4.9 + index / 100))
    return tmp_path


def test_rows_follow_the_corners(tmp_path):
    rows = coefficients.table(run_folder(tmp_path))
    assert [row[0] for row in rows] == coefficients.CORNERS
    assert [row[1] for row in rows] == [str(index) for index in range(6)]
    assert [float(row[2]) for row in rows] == pytest.approx([4.9 + index / 100 for index in range(6)])
    assert rows[0][3:] == ["22.1", "-1.1", "18.5", "266", "0.56"]


def test_table_reads_back(tmp_path):
    run = run_folder(tmp_path / "run")
    path = tmp_path / "coefficients.csv"
    assert coefficients.main(["coefficients", str(run), str(path)]) == 0
    found = coefficients.read_table(path)
    assert found["hot"]["rc_ns"] == pytest.approx(4.93) and found["cold"]["code"] == 4


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(coefficients.CoefficientError, match="cold/run.log is missing"):
        coefficients.table(run_folder(tmp_path, skip="cold"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("dc_gain = 22.1\n", ""), "0 values of dc_gain"),
    (lambda text: text + "ota_tau_ns = 0.6\n", "2 values of ota_tau_ns"),
    (lambda text: text.replace("= 266", "= many"), "is not a number"),
    (lambda text: text.replace("= 266", "= nan"), "is not finite"),
])
def test_a_garbled_log_fails(tmp_path, edit, message):
    with pytest.raises(coefficients.CoefficientError, match=message):
        coefficients.table(run_folder(tmp_path, text=edit(LOG.format(code=3, rc=5.0))))


@pytest.mark.parametrize("text, message", [
    ("corner,code\n", "the first row must be"),
    (coefficients.HEADER + "\ntypical,3,5.0\n", "is not a corner and"),
    (coefficients.HEADER + "\ntypical,3,5.0,22,-1,18,266,x\n", "not a number"),
    (coefficients.HEADER + "\ntypical,3,5.0,22,-1,18,266,0.5\n", "no row for slow"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "coefficients.csv"
    path.write_text(text)
    with pytest.raises(coefficients.CoefficientError, match=message):
        coefficients.read_table(path)
    with pytest.raises(coefficients.CoefficientError, match="is missing"):
        coefficients.read_table(tmp_path / "none.csv")
