# -----------------------------------------------------------------------------
# bench.py      loop bench: SQNR on the extracted integrators
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from loop import design, model, simulate, spectrum
from loop.measure import STAGES, MeasureError, measure

SAMPLES   = 2 ** 16
TONE_BIN  = 401                               # 1.96 MHz
LEVELS_DB = np.arange(-12.0, 6.5, 1.0)        # dBFS
OVERLOAD  = 10.0                              # dB under the peak SQNR


class BenchError(Exception):
    """A bench that cannot run: a missing variable or figure."""


# -----------------------------------------------------------------------------
# Integrators of the loop
# -----------------------------------------------------------------------------

def load_share(rates):
    """A load of inputs with these rates, as a share of one input resistor."""
    return sum(model.R_INPUT / model.resistor(rate) for rate in rates if rate)


def integrators(loaded, open_, reach_v, coefficients, full_scale_v):
    """The loop's four integrators from the measured ones. Each is the
    first integrator's OTA and array, moved between its figures with one
    input resistor as load (loaded) and with none (open_) in proportion to
    the conductance of the inputs that it drives."""
    found = []
    for rates in model.loads(coefficients):
        share = load_share(rates)
        tau = open_.tau_s + share * (loaded.tau_s - open_.tau_s)
        leak = 1 / open_.gain + share * (1 / loaded.gain - 1 / open_.gain)
        delay = open_.delay_s + share * (loaded.delay_s - open_.delay_s)
        found.append(model.Integrator(tau=tau / model.PERIOD_S, gain=1 / leak, delay=delay / model.PERIOD_S,
                                      swing=reach_v / full_scale_v))
    return found


# -----------------------------------------------------------------------------
# Level sweep
# -----------------------------------------------------------------------------

def peak(levels, sqnr):
    """Level and SQNR of the best point; the lower level on a tie."""
    if len(levels) == 0 or len(levels) != len(sqnr):
        raise BenchError("a level sweep needs one SQNR per level")
    best = int(np.argmax(sqnr))
    return float(levels[best]), float(sqnr[best])


def overload(levels, sqnr, margin=OVERLOAD):
    """The lowest level above the peak at which the SQNR falls margin dB
    under it; None where the sweep never does."""
    level, best = peak(levels, sqnr)
    for candidate, value in zip(levels, sqnr):
        if candidate > level and value < best - margin:
            return float(candidate)
    return None


def sweep(coefficients, loop_integrators, clip, levels_db=LEVELS_DB, samples=SAMPLES, tone_bin=TONE_BIN):
    levels = 10 ** (np.asarray(levels_db) / 20)
    result = simulate.run(coefficients, loop_integrators, levels, tone_bin, samples, clip=clip)
    sqnr = np.array([spectrum.sqnr_db(bits, tone_bin, design.OSR) for bits in result.bits])
    return sqnr, result


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the loop bench runs under signoff, and {', '.join(missing)} is not set")
    return [Path(os.environ[name]) for name in names]


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    try:
        header, netlist, folder = environment()
        coefficients, full_scale_v = design.read()
        found = measure(header, netlist, folder)
    except (BenchError, MeasureError, design.DesignError, model.ModelError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    report("code", found.code)
    for stage in STAGES:
        figures = found.figures[stage]
        report(f"rc{stage}_code3_ns", found.rcs[stage - 1] * 1e9)
        report(f"rc{stage}_ns", figures.rc_s * 1e9)
        report(f"gain{stage}", figures.gain)
        report(f"low_gain{stage}", figures.low_gain)
        report(f"lag{stage}_deg", figures.lag_deg)
        report(f"tau{stage}_ns", figures.tau_s * 1e9)
        report(f"delay{stage}_ns", figures.delay_s * 1e9)
        report(f"fit{stage}_error_pct", figures.fit_error_pct)
    report("swing_v", found.reach_v)
    report("full_scale_v", full_scale_v)

    loop_integrators = integrators(found.figures[1], found.figures[model.STAGES], found.reach_v, coefficients,
                                   full_scale_v)
    for stage, integrator in enumerate(loop_integrators, 1):
        report(f"loop{stage}_rc_ns", integrator.tau * model.PERIOD_S * 1e9)
        report(f"loop{stage}_gain", integrator.gain)
        report(f"loop{stage}_delay_periods", integrator.delay)

    sqnr, clipped = sweep(coefficients, loop_integrators, clip=True)
    free, unclipped = sweep(coefficients, loop_integrators, clip=False)
    for level, value, open_value in zip(LEVELS_DB, sqnr, free):
        tag = f"{'m' if level < 0 else 'p'}{abs(level):g}"
        report(f"sqnr_{tag}_dbfs_db", value)
        report(f"unclipped_sqnr_{tag}_dbfs_db", open_value)
    level, best = peak(LEVELS_DB, sqnr)
    report("peak_level_dbfs", level)
    index = list(LEVELS_DB).index(level)
    for stage in STAGES:
        report(f"peak{stage}_v", clipped.peaks[index, stage - 1] * full_scale_v)
        report(f"need{stage}_v", unclipped.peaks[index, stage - 1] * full_scale_v)
    report("clipped_substeps", clipped.clipped[index])
    limit = overload(LEVELS_DB, sqnr)
    if limit is None:
        print(f"loop: the SQNR stays within {OVERLOAD:g} dB of its peak up to {LEVELS_DB[-1]:+g} dBFS")
    else:
        report("overload_dbfs", limit)
    report("sqnr_db", best)
    return 0


if __name__ == "__main__":
    sys.exit(main())
