# -----------------------------------------------------------------------------
# test_loop.py      behavioural modulator, spectrum and loop bench
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loop import bench, design, measure, model, ntf, simulate, spectrum

ROOT = Path(__file__).resolve().parents[1]
IDEAL = [model.IDEAL] * model.STAGES
SHORT = 2 ** 13
SHORT_BIN = 51          # 2 MHz at 2^13 samples


@pytest.fixture(scope="module")
def table():
    return ntf.read()


@pytest.fixture(scope="module")
def scaled():
    return design.read()[0]


# -----------------------------------------------------------------------------
# NTF and coefficient tables
# -----------------------------------------------------------------------------

def pydsm_delsig():
    """pydsm is part of the test extras; a missing one fails, never skips."""
    try:
        import pydsm.delsig
    except ImportError as error:
        pytest.fail(f"pydsm cannot be imported: {error}", pytrace=False)
    return pydsm.delsig


def test_committed_ntf_is_what_pydsm_gives(table):
    pydsm_delsig()
    zeros, poles = ntf.synthesize()
    assert np.allclose(np.sort_complex(table[0]), zeros, atol=1e-12)
    assert np.allclose(np.sort_complex(table[1]), poles, atol=1e-12)


def test_committed_design_is_what_the_generator_gives(tmp_path):
    coefficients, full_scale, level = design.design()
    design.write(coefficients, full_scale, level, tmp_path / "design.csv")
    body = [line for line in (tmp_path / "design.csv").read_text().splitlines() if not line.startswith("#")]
    committed = [line for line in design.TABLE.read_text().splitlines() if not line.startswith("#")]
    assert body == committed


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("kind,real,imag\nzero,1,0\n", "needs 4 zeros"),
    ("kind,real,imag\nzero,one,0\n", "is not kind,real,imag"),
    ("real,imag\n", "first row"),
])
def test_a_missing_or_garbled_ntf_table_fails(tmp_path, text, message):
    path = tmp_path / "ntf.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ntf.NtfError, match=message):
        ntf.read(path)


def test_an_unstable_ntf_table_fails(tmp_path):
    lines = ntf.TABLE.read_text().splitlines()
    lines[-1] = "pole,1.01,0"
    (tmp_path / "ntf.csv").write_text("\n".join(lines))
    with pytest.raises(ntf.NtfError, match="outside the unit circle"):
        ntf.read(tmp_path / "ntf.csv")


@pytest.mark.parametrize("change, message", [
    (None, "is missing"),
    (lambda rows: rows[:-2], "has no"),
    (lambda rows: rows + ["b,0.5"], "not a new name"),
    (lambda rows: [row.replace("0.625", "0.6x25", 1) for row in rows], "not name,value"),
    (lambda rows: rows[:2] + ["c9,1"] + rows[2:], "not a new name"),
])
def test_a_missing_or_garbled_coefficient_table_fails(tmp_path, change, message):
    path = tmp_path / "design.csv"
    if change is not None:
        rows = design.TABLE.read_text().splitlines()
        path.write_text("\n".join(change(rows)) + "\n")
    with pytest.raises(design.DesignError, match=message):
        design.read(path)


# -----------------------------------------------------------------------------
# Realisation
# -----------------------------------------------------------------------------

def test_realised_loop_matches_the_ntf_pulse_response(table):
    coefficients = model.realise(*table)
    assert coefficients.extra["match_error"] < 1e-8


def test_scaling_keeps_the_pulse_response(table, scaled):
    unit = model.realise(*table, c=(1.0, 1.0, 1.0))

    def response(coefficients):
        found = model.pulse_responses(coefficients, IDEAL)
        return found / found[0]

    # the quantizer sees the last state times its scale, so compare shapes
    assert np.allclose(response(unit), response(scaled), atol=1e-9)


def test_resonators_sit_on_the_ntf_zeros(table, scaled):
    a, _, outputs = model.matrices(scaled, IDEAL)
    frequencies = sorted(abs(np.linalg.eigvals(a).imag))
    angles = sorted(abs(np.angle(table[0])))
    assert np.allclose(frequencies, angles, rtol=1e-9)


def test_delay_is_an_all_pass_of_the_right_phase():
    single = model.Coefficients(1.0, (0.0, 0.0, 0.0), (0.0,) * 4, (0.0, 0.0), 0.0)
    delayed = model.Integrator(delay=0.6)
    a, b, outputs = model.matrices(single, [delayed] + IDEAL[1:])
    for rate in (0.05, 0.3, 0.6):
        s = 1j * rate
        found = np.linalg.solve(s * np.eye(len(a)) - a, b[:, 0])[outputs[0]]
        wanted = np.exp(-s * 0.6) / s
        assert abs(found / wanted - 1) < 1e-3


def test_leak_gives_the_dc_gain_of_one_input():
    single = model.Coefficients(0.625, (0.0, 0.0, 0.0), (0.0,) * 4, (0.0, 0.0), 0.0)
    leaky = model.Integrator(gain=25.0)
    a, b, outputs = model.matrices(single, [leaky] + IDEAL[1:])
    state = np.linalg.solve(-a[:1, :1], b[:1, 0])
    assert state[0] == pytest.approx(25.0)


@pytest.mark.parametrize("field, value", [("tau", 0.0), ("gain", -1.0), ("delay", -0.1), ("swing", 0.0),
                                          ("tau", float("nan"))])
def test_a_bad_integrator_is_refused(field, value):
    with pytest.raises(model.ModelError):
        model.Integrator(**{field: value})


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_sqnr_of_a_tone_in_white_noise_by_hand():
    # amplitude A and noise sigma over n bins of N: SQNR = A^2 N / (4 sigma^2 n)
    samples, tone_bin, osr = 2 ** 16, 401, 16
    generator = np.random.default_rng(7)
    amplitude, sigma = 0.5, 0.01
    record = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(samples) / samples) + \
        sigma * generator.standard_normal(samples)
    edge = samples // (2 * osr)
    noise_bins = edge - spectrum.DC - (2 * spectrum.GUARD + 1)
    wanted = 10 * math.log10(amplitude ** 2 * samples / (4 * sigma ** 2 * noise_bins))
    assert spectrum.sqnr_db(record, tone_bin, osr) == pytest.approx(wanted, abs=0.3)


@pytest.mark.parametrize("record, tone_bin", [([1.0, 2.0], 3), (np.full(1024, np.nan), 5),
                                             (np.ones(1024), 40), (np.ones(1024), 2)])
def test_a_garbled_record_or_tone_fails(record, tone_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sqnr_db(record, tone_bin, 16)


# -----------------------------------------------------------------------------
# Second simulation and the leak
# -----------------------------------------------------------------------------

def ideal_peak(coefficients, levels_db):
    sqnr, _, _ = design.sweep(coefficients, IDEAL, levels_db=levels_db)
    return max(sqnr)


def test_ideal_loop_peak_sqnr_agrees_with_pydsm(table, scaled):
    pydsm = pydsm_delsig()
    levels_db = np.arange(-8.0, 0.5, 1.0)
    ours = ideal_peak(scaled, levels_db)
    theirs = []
    for level in levels_db:
        total = design.SAMPLES + simulate.SETTLE
        drive = 10 ** (level / 20) * np.sin(2 * np.pi * design.TONE_BIN / design.SAMPLES *
                                            (np.arange(total) - simulate.SETTLE))
        bits = pydsm.simulateDSM(drive, (table[0], table[1], 1))[0][simulate.SETTLE:]
        theirs.append(spectrum.sqnr_db(bits, design.TONE_BIN, design.OSR))
    assert abs(ours - max(theirs)) <= 1.0


def test_a_growing_leak_lowers_the_sqnr(scaled):
    levels_db = [-6.0]
    found = []
    for gain in (1000.0, 30.0, 8.0):
        integrators = [model.Integrator(gain=gain)] * model.STAGES
        sqnr, _, _ = design.sweep(scaled, integrators, levels_db=levels_db, samples=SHORT, tone_bin=SHORT_BIN)
        found.append(sqnr[0])
    assert found[0] > found[1] > found[2]


def test_clipping_counts_and_holds_the_states(scaled):
    tight = [model.Integrator(swing=0.5)] * model.STAGES
    result = simulate.run(scaled, tight, [0.5], SHORT_BIN, SHORT, clip=True)
    assert result.clipped[0] > 0
    free = simulate.run(scaled, tight, [0.5], SHORT_BIN, SHORT, clip=False)
    assert free.clipped[0] == 0 and free.peaks.max() > 0.5


# -----------------------------------------------------------------------------
# Peak and overload
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, sqnr, wanted", [
    ([-6, -5, -4], [40.0, 44.0, 43.0], (-5.0, 44.0)),
    ([-4, -5, -6], [43.0, 44.0, 40.0], (-5.0, 44.0)),
    ([-6, -5], [44.0, 40.0], (-6.0, 44.0)),
    ([-5, -6], [40.0, 44.0], (-6.0, 44.0)),
])
def test_peak_picks_the_best_in_either_order(levels, sqnr, wanted):
    assert bench.peak(levels, sqnr) == wanted


def test_peak_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.peak([], [])
    with pytest.raises(bench.BenchError):
        bench.peak([-3.0], [])


def test_overload_is_the_first_level_past_the_margin():
    levels = [-4.0, -3.0, -2.0, -1.0, 0.0]
    assert bench.overload(levels, [40.0, 44.0, 34.1, 20.0, 30.0]) == -1.0
    assert bench.overload(levels, [40.0, 44.0, 33.9, 20.0, 30.0]) == -2.0
    assert bench.overload(levels, [40.0, 44.0, 43.0, 42.0, 41.0]) is None


# -----------------------------------------------------------------------------
# Measured integrators
# -----------------------------------------------------------------------------

def test_fit_recovers_a_known_integrator():
    tau, gain, delay = 5.1e-9, 28.0, 1.9e-9
    values = [measure.transfer(frequency, tau, gain, delay) for frequency in measure.FREQUENCIES]
    found = measure.figures(values)
    assert found.tau_s == pytest.approx(tau, rel=1e-4)
    assert found.gain == pytest.approx(gain, rel=1e-3)
    assert found.delay_s == pytest.approx(delay, rel=1e-3)
    assert found.fit_error_pct < 1e-3
    # the in-band RC by hand: 1 / (2 pi 10 MHz |H|)
    assert found.rc_s == pytest.approx(1 / (2 * math.pi * 1e7 * abs(values[2])))
    # lag of the delay at 31.6 MHz less the leak's lead, by hand
    frequency = measure.FREQUENCIES[4]
    omega = 2 * math.pi * frequency
    lag = math.degrees(2 * math.atan((omega * delay / 2) / (1 - (omega * delay) ** 2 / 12))) - \
        math.degrees(math.atan(1 / (omega * tau * gain)))
    assert found.lag_deg == pytest.approx(lag, abs=1e-6)


def test_loop_integrators_move_between_the_two_loads(scaled):
    loaded = measure.Figures(5e-9, 240.0, 20.0, 5.2e-9, 30.0, 1.9e-9, 4.0)
    open_ = measure.Figures(4.5e-9, 230.0, 21.0, 4.6e-9, 240.0, 1.8e-9, 4.0)
    found = bench.integrators(loaded, open_, 0.6, scaled, 0.05)
    for integrator, rates in zip(found, model.loads(scaled)):
        share = bench.load_share(rates)
        assert 0 < share < 1
        assert integrator.tau * model.PERIOD_S == pytest.approx(4.6e-9 + share * 0.6e-9)
        assert 1 / integrator.gain == pytest.approx(1 / 240 + share * (1 / 30 - 1 / 240))
        assert integrator.swing == pytest.approx(12.0)
    # one input resistor of load gives the loaded figures
    one = model.Coefficients(0.625, (0.625, 0.625, 0.625), (0.625,) * 4, (0.0, 0.0), 0.0)
    assert bench.load_share((0.625,)) == pytest.approx(1.0)
    assert bench.integrators(loaded, open_, 0.6, one, 0.05)[0].gain == pytest.approx(30.0)


def test_shared_code_takes_the_mean_of_four():
    # ratios 1.05, 1.06, 1.07, 1.08: the mean 1.065 lies in code 2's bin
    assert measure.shared_code([5.25e-9, 5.3e-9, 5.35e-9, 5.4e-9]) == 2
    assert measure.shared_code([5.4e-9, 5.35e-9, 5.3e-9, 5.25e-9]) == 2
    assert measure.shared_code([5.0e-9] * 4) == 3


def test_a_run_without_a_transfer_fails():
    found = measure.parse("re_1_0 = 1\nim_1_0 = 2\n")
    with pytest.raises(measure.MeasureError, match="prints no transfer"):
        measure.responses(found)
    with pytest.raises(measure.MeasureError, match="is not a number"):
        measure.parse("re_1_0 = 1x\n")


def test_the_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "loop.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def load_study():
    import importlib.util
    sys.path.insert(0, str(ROOT / "doc"))
    spec = importlib.util.spec_from_file_location("loop_study", ROOT / "doc" / "loop_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_rates_matched_with_ideal_integrators_are_the_committed_ones(scaled):
    study = load_study()
    found = study.realised_with(IDEAL, scaled)
    assert np.allclose(found.dac, scaled.dac, rtol=1e-8)
    assert found.direct == pytest.approx(scaled.direct, rel=1e-8)


def test_study_fails_on_a_missing_or_garbled_corner(tmp_path):
    study = load_study()
    with pytest.raises(study.StudyError, match="no log"):
        study.read_corner(tmp_path, "typical")
    log = tmp_path / "spec" / "loop" / "typical" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("sqnr_db = 43.1\n")
    with pytest.raises(study.StudyError, match="prints no"):
        study.read_corner(tmp_path, "typical")
    log.write_text("sqnr_db = 4x3\n")
    with pytest.raises(study.StudyError, match="is not a number"):
        study.read_corner(tmp_path, "typical")
    assert study.main(["loop_study.py", str(tmp_path / "none")]) == 1


def test_study_reads_the_level_curve_in_order():
    study = load_study()
    found = {"sqnr_m2_dbfs_db": 43.0, "sqnr_m4_dbfs_db": 44.0, "sqnr_p1_dbfs_db": 3.0}
    levels, values = study.level_curve(found)
    assert list(levels) == [-4.0, -2.0, 1.0] and list(values) == [44.0, 43.0, 3.0]
