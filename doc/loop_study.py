# -----------------------------------------------------------------------------
# loop_study.py      SQNR study of the modulator on the measured integrators
# -----------------------------------------------------------------------------

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from loop import bench, design, model, simulate, spectrum  # noqa: E402
from figures import provenance, rst_table  # noqa: E402

RUN = ROOT / "build" / "signoff" / "integrator"
CORNERS = ["typical", "slow", "fast", "hot", "cold", "heavy"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LEVELS_DB = np.arange(-8.0, 0.5, 1.0)
GAINS = [5.0, 10.0, 15.0, 20.0, 30.0, 50.0, 100.0, 1000.0]
DELAYS = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]              # periods
TONES = [389, 401, 409]                               # bins of 2^16 near 1.9 MHz
LAG_PER_PERIOD = 360 * 30e6 * model.PERIOD_S           # deg at 30 MHz per period of delay


class StudyError(Exception):
    """A corner of the loop bench that is missing or printed no figure."""


# -----------------------------------------------------------------------------
# Bench logs
# -----------------------------------------------------------------------------

def read_corner(run, corner):
    log = Path(run) / "spec" / "loop" / corner / "command.log"
    if not log.is_file():
        raise StudyError(f"the loop bench has no log at {corner} in {run}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{log}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    needed = ["sqnr_db", "peak_level_dbfs", "swing_v", "full_scale_v", "code"]
    needed += [f"loop{stage}_{name}" for stage in range(1, 5) for name in ("rc_ns", "gain", "delay_periods")]
    missing = [name for name in needed if name not in found]
    if missing:
        raise StudyError(f"{log} prints no {', '.join(missing)}")
    return found


def other_bench(run, bench_name, corner, name):
    """The first value of a figure in another bench's log of the same run."""
    log = Path(run) / "spec" / bench_name / corner / "run.log"
    if not log.is_file():
        return None
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            return float(match.group(2))
    return None


def loop_integrators(found):
    return [model.Integrator(tau=found[f"loop{stage}_rc_ns"] * 1e-9 / model.PERIOD_S,
                             gain=found[f"loop{stage}_gain"], delay=found[f"loop{stage}_delay_periods"],
                             swing=found["swing_v"] / found["full_scale_v"]) for stage in range(1, 5)]


def level_curve(found):
    levels, values = [], []
    for level in bench.LEVELS_DB:
        name = f"sqnr_{'m' if level < 0 else 'p'}{abs(level):g}_dbfs_db"
        if name in found:
            levels.append(level)
            values.append(found[name])
    return np.array(levels), np.array(values)


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

def best(coefficients, integrators, tone_bin=bench.TONE_BIN):
    sqnr, _ = bench.sweep(coefficients, integrators, clip=True, levels_db=LEVELS_DB, tone_bin=tone_bin)
    return bench.peak(LEVELS_DB, sqnr)[1]


def columns(coefficients, integrators):
    """Pulse response of a unit DAC rate into each integrator, and of the direct path."""
    found = []
    for stage in range(model.STAGES):
        dac = tuple(1.0 if index == stage else 0.0 for index in range(model.STAGES))
        trial = model.Coefficients(0.0, coefficients.c, dac, coefficients.resonator, 0.0)
        found.append(model.pulse_responses(trial, integrators))
    direct = np.zeros(model.MATCH)
    direct[0] = 1.0
    return np.column_stack(found + [direct])


def realised_with(integrators, committed):
    """DAC and direct rates whose pulse response with these integrators
    matches the committed loop's with ideal ones. The inter-stage, input
    and resonator rates stay, and so does the state scaling."""
    target = columns(committed, [model.IDEAL] * model.STAGES) @ np.array([*committed.dac, committed.direct])
    solution = np.linalg.lstsq(columns(committed, integrators), target, rcond=None)[0]
    return model.Coefficients(committed.b, committed.c, tuple(float(value) for value in solution[:model.STAGES]),
                              committed.resonator, float(solution[model.STAGES]))


def plots(corners, spectrum_bits, worst):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, found in corners.items():
        levels, values = level_curve(found)
        axis.plot(levels, values, marker="o", markersize=3, label=corner)
    axis.axhline(42, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SQNR (dB)")
    axis.set_ylim(0, 60)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_sqnr.png", dpi=120)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 4))
    power = spectrum.power(spectrum_bits)
    frequency = np.arange(len(power)) / len(spectrum_bits) * 320
    scale = power / power.max()
    axis.semilogx(frequency[1:], 10 * np.log10(scale[1:] + 1e-20), linewidth=0.5)
    axis.axvline(10, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB, tone at 0)")
    axis.set_ylim(-120, 5)
    axis.set_title(f"{worst}, peak level", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_spectrum.png", dpi=120)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def study(run=RUN):
    corners = {corner: read_corner(run, corner) for corner in CORNERS}
    coefficients, full_scale = design.read()
    worst = min(corners, key=lambda corner: corners[corner]["sqnr_db"])
    measured = loop_integrators(corners[worst])

    gain_rows = [[f"{gain:g}", f"{best(coefficients, [replace(item, gain=gain) for item in measured]):.2f}"]
                 for gain in GAINS]
    delay_rows = [[f"{delay:.1f}", f"{delay * LAG_PER_PERIOD:.1f}",
                   f"{best(coefficients, [replace(item, delay=delay) for item in measured]):.2f}"]
                  for delay in DELAYS]

    as_measured = best(coefficients, measured)
    repeats = [best(coefficients, measured, tone) for tone in TONES]
    current = best(coefficients, [replace(item, gain=item.gain * 1.18) for item in measured])
    capacitance = best(coefficients, [replace(item, delay=item.delay * 0.75) for item in measured])
    retuned = realised_with(loop_integrators(corners["typical"]), coefficients)
    retuned_rows = [[corner, f"{corners[corner]['sqnr_db']:.2f}", f"{best(retuned, loop_integrators(found)):.2f}"]
                    for corner, found in corners.items()]

    checks = []
    for corner, found in corners.items():
        reach = other_bench(run, "transfer", corner, "reach_v")
        trim = other_bench(run, "trim", corner, "rc_code3_ns")
        fits = [found.get(f"fit{stage}_error_pct", float("nan")) for stage in range(1, 5)]
        checks.append([corner, f"{found['swing_v']:.4f}", "-" if reach is None else f"{reach:.4f}",
                       f"{found.get('rc1_code3_ns', float('nan')):.4f}", "-" if trim is None else f"{trim:.4f}",
                       f"{max(fits):.1f}"])

    level = corners[worst]["peak_level_dbfs"]
    result = simulate.run(coefficients, measured, [10 ** (level / 20)], bench.TONE_BIN, bench.SAMPLES, clip=True)
    plots(corners, result.bits[0], worst)
    return corners, worst, gain_rows, delay_rows, (as_measured, current, capacitance, repeats), retuned, \
        retuned_rows, full_scale, checks


def cell(found, name, digits=3):
    return f"{found[name]:.{digits}g}" if name in found else "-"


def report(commit, stamp, corners, worst, gain_rows, delay_rows, levers, retuned, retuned_rows, full_scale, checks):
    rows = []
    for corner, found in corners.items():
        over = f"{found['overload_dbfs']:+g}" if "overload_dbfs" in found else "above +6"
        rows.append([corner, str(int(found["code"])), f"{found['sqnr_db']:.2f}", f"{found['peak_level_dbfs']:+g}", over,
                     f"{found['swing_v']:.3f}"] + [cell(found, f"need{stage}_v") for stage in range(1, 5)])
    model_rows = []
    for corner, found in corners.items():
        model_rows.append([corner] + [f"{found[f'loop{stage}_rc_ns']:.3f} / {found[f'loop{stage}_gain']:.0f} / "
                                      f"{found[f'loop{stage}_delay_periods']:.2f}" for stage in range(1, 5)])
    as_measured, current, capacitance, repeats = levers
    lines = [
        ".. Generated by doc/loop_study.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of the ``loop`` bench in ``signoff run signoff/integrator.toml`` at commit ``{commit}``,",
        f"{stamp}, with a full scale of {full_scale * 1e3:.1f} mV. The table gives the shared",
        "code, the peak SQNR (dB) over the level sweep, its level and the overload level (dBFS), the",
        "last integrator's DC reach into the loads of the DC-transfer row (V), and the peak of each",
        "integrator's output (V) at the peak level without clipping, the least swing the loop needs.",
        "",
        rst_table(["Corner", "Code", "SQNR", "Level", "Overload", "Reach", "Need 1", "Need 2", "Need 3", "Need 4"],
                  rows),
        "",
        "Each method is set against a second one below: the last integrator's reach (V) against",
        "the ``transfer`` bench's, integrator 1's RC at code 3 (ns) in the chain against the ``trim``",
        "bench's with its loads on ``vcm``, and the worst miss (%) of the fitted model over the four",
        "integrators' transfers from 3 MHz to 63 MHz.",
        "",
        rst_table(["Corner", "Reach", "transfer", "RC", "trim", "Fit miss"], checks),
        "",
        "The loop's integrators at each corner are listed below as RC (ns), DC gain into their",
        "loads and excess delay (periods).",
        "",
        rst_table(["Corner", "Integrator 1", "Integrator 2", "Integrator 3", "Integrator 4"], model_rows),
        "",
        f"The peak SQNR is itself a spread figure. At ``{worst}``, the corner of the least SQNR, tones",
        f"in bins {', '.join(str(tone) for tone in TONES)} of the same sweep from -8 dBFS give "
        f"{', '.join(f'{value:.2f}' for value in repeats)} dB.",
        "",
        f"At ``{worst}`` the gain of all four integrators was swept",
        "with the delays as measured, and then their delay with the gains as measured. The peak",
        "SQNR (dB) of each point is listed below.",
        "",
        rst_table(["Gain", "SQNR"], gain_rows),
        "",
        rst_table(["Delay (periods)", "Lag at 30 MHz (deg)", "SQNR"], delay_rows),
        "",
        f"At ``{worst}`` the loop reaches {as_measured:.2f} dB as measured, {current:.2f} dB with every",
        f"gain 18 % higher and {capacitance:.2f} dB with every delay 25 % shorter. With the DAC and",
        "direct rates matched to the NTF with the integrators of ``typical`` in the loop, the peak",
        "SQNR at each corner becomes as listed below (dB).",
        "",
        rst_table(["Corner", "Committed rates", "Rates matched at typical"], retuned_rows),
        "",
        "The matched rates are " + ", ".join(f"{value:.4g}" for value in (*retuned.dac, retuned.direct)) +
        " (DAC into integrators 1 to 4, direct path).",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else RUN
    try:
        found = study(run)
    except (StudyError, design.DesignError, model.ModelError) as error:
        print(f"loop_study: {error}", file=sys.stderr)
        return 1
    commit, stamp = provenance(run)
    text = report(commit, stamp, *found)
    (ROOT / "doc" / "loop_figures.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
