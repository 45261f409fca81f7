# -----------------------------------------------------------------------------
# test_shared_code.py      one trim code for four integrators
# -----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "blocks" / "integrator"))

spec = importlib.util.spec_from_file_location("shared_code", ROOT / "doc" / "shared_code.py")
shared = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shared)

# ladder of the extracted integrator at typical, in ns
LADDER = [4.14753, 4.45535, 4.7389, 5.03695, 5.30825, 5.61034, 5.88551, 6.17711]


@pytest.fixture
def rows():
    return shared.read_table(ROOT / "blocks" / "integrator" / "trim_table.csv")


def write_sample(folder, number, text):
    run = folder / f"typical_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def sample_text(rc3, code, trimmed):
    return f"rc_code3_ns = {rc3}\nratio = 1\ncode = {code}\nrc_trimmed_ns = {trimmed}\nrc_error_pct = 0\n"


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def test_scaled_error_by_hand():
    # 5.15798 ns at code 3 moved to code 2: 5.15798 * 4.7389 / 5.03695 = 4.85279 ns
    assert shared.scaled(5.15798, 2, LADDER) == pytest.approx(4.85279, abs=1e-4)
    assert shared.error_pct(5.15798, 2, LADDER) == pytest.approx(-2.944, abs=1e-3)


def test_borrowed_code_by_hand(rows):
    # the high sample takes code 2, which puts the low sample at
    # 4.99361 * 4.7389 / 5.03695 / 5 - 1 = -6.04 %
    samples = [(4.99361, 3, 4.99361), (5.15798, 2, 4.8561)]
    assert shared.borrowed_codes(samples, rows, LADDER) == pytest.approx(-6.04, abs=0.01)
    assert shared.borrowed_codes(samples[::-1], rows, LADDER) == pytest.approx(-6.04, abs=0.01)


def test_mean_of_four_by_hand(rows):
    # mean 5.0392 ns, ratio 1.0078, code 3: the worst member is 5.15798 ns, +3.16 %
    samples = [(rc3, 3, rc3) for rc3 in (4.99361, 5.0, 5.005, 5.15798)]
    worst, groups = shared.shared_codes(samples, rows, LADDER)
    assert groups == 1
    assert worst == pytest.approx(3.1596, abs=1e-3)


def test_mean_of_two_groups_keeps_the_worst(rows):
    samples = [(rc3, 3, rc3) for rc3 in (5.0, 5.01, 5.02, 5.03, 5.12)]
    worst, groups = shared.shared_codes(samples, rows, LADDER)
    assert groups == 5
    assert worst == pytest.approx(2.4, abs=1e-6)


# -----------------------------------------------------------------------------
# Worst of unequal values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0], [1.0, 3.0, -0.5], [-0.5, 3.0, 1.0]])
def test_worst_keeps_the_sign_of_the_largest(values):
    assert shared.worst(values) in (-3.0, 3.0)
    assert abs(shared.worst(values)) == 3.0


def test_worst_of_nothing_fails():
    with pytest.raises(shared.SampleError):
        shared.worst([])


def test_scaling_check_in_both_orders():
    samples = [(5.15798, 2, 4.8561), (5.0, 4, 5.26), (5.0, 3, 5.0)]
    first = shared.scaling_check(samples, LADDER)
    assert first == shared.scaling_check(samples[::-1], LADDER)
    assert first == pytest.approx((5.0 * 5.30825 / 5.03695 / 5.26 - 1) * 100)
    assert shared.scaling_check([(5.0, 3, 5.0)], LADDER) is None


# -----------------------------------------------------------------------------
# Missing and garbled runs
# -----------------------------------------------------------------------------

def test_samples_read_in_number_order(tmp_path):
    write_sample(tmp_path, 10, sample_text(5.1, 3, 5.1))
    write_sample(tmp_path, 2, sample_text(5.0, 3, 5.0))
    assert shared.read_samples(tmp_path) == [(5.0, 3, 5.0), (5.1, 3, 5.1)]


def test_no_samples_fail(tmp_path):
    with pytest.raises(shared.SampleError, match="no mismatch sample"):
        shared.read_samples(tmp_path)


@pytest.mark.parametrize("text", ["rc_code3_ns = 5.0\ncode = 3\n",
                                  "rc_code3_ns = nan5\ncode = 3\nrc_trimmed_ns = 5.0\n",
                                  sample_text(5.0, 3.5, 5.0),
                                  sample_text(5.0, 9, 5.0),
                                  sample_text(-5.0, 3, 5.0)])
def test_garbled_sample_fails(tmp_path, text):
    write_sample(tmp_path, 1, text)
    with pytest.raises(shared.SampleError):
        shared.read_samples(tmp_path)


def test_missing_run_fails(tmp_path):
    assert shared.main(["shared_code.py", str(tmp_path)]) == 1
