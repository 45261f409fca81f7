# -----------------------------------------------------------------------------
# measure.py      integrator figures from the extracted four-integrator cell
# -----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "integrator"))

from sizing.corners import spiceinit  # noqa: E402
from trim_table import lookup, read_table  # noqa: E402

from loop import model  # noqa: E402

TABLE       = ROOT / "blocks" / "integrator" / "trim_table.csv"
# points of one AC sweep at ten per decade from 1 kHz: index, frequency
POINTS      = [0, 35, 40, 43, 45, 48]
FREQUENCIES = [1e3 * 10 ** (index / 10) for index in POINTS]
TIMEOUT     = 900                  # s for one ngspice run
FIGURE      = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STAGES      = range(1, model.STAGES + 1)


class MeasureError(Exception):
    """A run that failed or printed no usable figure."""


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# Each integrator's inputs copy the difference of the outputs before it,
# plus its servo's correction, about vcm, where the loop's DAC resistors
# hold the summing nodes. The current that they draw is taken from those
# outputs, so every output keeps the next integrator's input resistors as
# its load while the servo holds it at zero at DC. A plain chain of the
# cells fails to converge at typical. The first integrator is driven, and
# the last one drives nothing, as the comparator's input is not drawn yet.

def deck(header, netlist, code, sweep, plain=False):
    bits = [(code >> bit) & 1 for bit in range(3)]
    last = model.STAGES
    lines = [
        "* loop: the four extracted integrators in a chain",
        f".include {header}",
        f".include {netlist}",
        ".param vcm_level = 0.6",
        ".param servo_gm  = 1u",
        ".param servo_c   = 40n",
        ".param last_servo = 1",
        ".param load_on   = 0",
        "Vdd    vdd    0      {vdd}",
        "Vss    vss    0      0",
        "Vcm    vcm    0      {vcm_level}",
        "Vpd    pd     0      0",
        "Vrst   rst    0      0",
        *[f"Vb{bit + 1}    b{bit + 1}     0      {{vdd * {value}}}" for bit, value in enumerate(bits)],
        "Vdrive drive  0      dc 0 ac 1",
        "Vsweep sweep  0      0",
        "Binp1  inp1   0      V = v(vcm) + (v(drive) + v(servo1)) / 2",
        "Binn1  inn1   0      V = v(vcm) - (v(drive) + v(servo1)) / 2",
    ]
    for stage in STAGES:
        gain = "{servo_gm * last_servo}" if stage == last else "{servo_gm}"
        offset = f"(v(servo{stage}) + v(sweep))" if stage == last else f"v(servo{stage})"
        lines += [
            f"Gservo{stage} 0 servo{stage} outp{stage} outn{stage} {gain}",
            f"Cservo{stage} servo{stage} 0 {{servo_c}}",
            f"Rservo{stage} servo{stage} 0 1e9",
        ]
        if stage > 1 and plain:
            lines += [f"Bsp{stage} inp{stage} outp{stage - 1} V = {offset} / 2",
                      f"Bsn{stage} inn{stage} outn{stage - 1} V = -{offset} / 2"]
        elif stage > 1:
            # inputs at vcm with the previous output's difference; the
            # current that they draw is taken from the previous outputs
            previous = f"(v(outp{stage - 1}) - v(outn{stage - 1}) + {offset})"
            lines += [f"Bsp{stage} inp{stage} 0 V = v(vcm) + {previous} / 2",
                      f"Bsn{stage} inn{stage} 0 V = v(vcm) - {previous} / 2",
                      f"Blp{stage} outp{stage - 1} 0 I = -i(Bsp{stage})",
                      f"Bln{stage} outn{stage - 1} 0 I = -i(Bsn{stage})"]
    ports = " ".join(f"inp{stage} inn{stage} outp{stage} outn{stage}" for stage in STAGES)
    lines += [f"Xquad {ports} vcm b1 b2 b3 rst pd vdd vss integrator_quad",
              *[f".nodeset v(outp{stage})={{vcm_level}} v(outn{stage})={{vcm_level}}" for stage in STAGES]]
    if sweep:
        # the next integrator's input strings as loads, switched in at their
        # near ends for the DC sweep alone, so that the AC run never sees
        # their capacitance
        lines += [".subckt input_string a b vss",
                  *[f"XR{segment} {'a' if segment == 1 else f'n{segment - 1}'} "
                    f"{'b' if segment == 12 else f'n{segment}'} vss rppd w=2u l=31.975u"
                    for segment in range(1, 13)],
                  ".ends input_string",
                  f"Rswp outp{last} lp {{load_on > 0.5 ? 1m : 1e15}}",
                  f"Rswn outn{last} ln {{load_on > 0.5 ? 1m : 1e15}}",
                  "XLP lp vcm vss input_string", "XLN ln vcm vss input_string"]
    lines += [".control"]
    if plain:
        lines += ["op"]
        for stage in STAGES:
            lines += [f"let outcm = (v(outp{stage}) + v(outn{stage})) / 2", f'echo "outcm{stage}_v = $&outcm"']
        return "\n".join(lines + [".endc", ".end", ""])
    lines += ["ac dec 10 1k 100meg"]
    for stage in STAGES:
        lines += [f"let h = (v(outp{stage}) - v(outn{stage})) / (v(inp{stage}) - v(inn{stage}))"]
        for index, point in enumerate(POINTS):
            lines += [f"let re_h = real(h[{point}])", f"let im_h = imag(h[{point}])",
                      f'echo "re_{stage}_{index} = $&re_h"', f'echo "im_{stage}_{index} = $&im_h"']
    if sweep:
        # the last integrator's DC transfer into the loads of the DC-transfer row, its servo off
        lines += ["alterparam last_servo = 0", "alterparam load_on = 1", "reset",
                  "dc Vsweep -0.1 0.1 0.5m",
                  f"let vod = v(outp{last}) - v(outn{last})",
                  "let gain = -deriv(vod)",
                  "let half = maximum(gain) / 2",
                  "meas dc reach_high find vod when gain=half rise=last to=0",
                  "meas dc reach_low find vod when gain=half fall=1 from=0",
                  "let reach_positive = reach_high",
                  "let reach_negative = -reach_low",
                  'echo "reach_positive_v = $&reach_positive"',
                  'echo "reach_negative_v = $&reach_negative"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, text, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {TIMEOUT} s in {folder / name}.sp") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {folder / name}.sp (exit {result.returncode})")
    return parse(result.stdout, folder / f"{name}.log")


def parse(text, source="the run"):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    return found


def responses(found, source="the run"):
    """Complex transfer of each integrator at each frequency."""
    result = {}
    for stage in STAGES:
        values = []
        for index in range(len(FREQUENCIES)):
            names = (f"re_{stage}_{index}", f"im_{stage}_{index}")
            if any(name not in found for name in names):
                raise MeasureError(f"{source} prints no transfer of integrator {stage} at {FREQUENCIES[index]:g} Hz")
            values.append(complex(found[names[0]], found[names[1]]))
        result[stage] = np.array(values)
    return result


# -----------------------------------------------------------------------------
# Integrator figures
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    """One integrator as the bench measured it: in-band RC in s at 10 MHz,
    gain at 1 kHz, lag beyond 90 deg at 31.6 MHz, and the model fitted from
    3 MHz up (RC in s, in-band gain, excess delay in s) with its worst miss
    at those points in %."""
    rc_s: float
    low_gain: float
    lag_deg: float
    tau_s: float
    gain: float
    delay_s: float
    fit_error_pct: float


def allpass(s, delay):
    """Second-order Pade all-pass of a delay."""
    term = s * delay
    return (1 - term / 2 + term * term / 12) / (1 + term / 2 + term * term / 12)


def transfer(frequency, tau, gain, delay):
    """Inverting leaky RC integrator whose input is delayed, one input."""
    s = 2j * math.pi * frequency
    return -gain * allpass(s, delay) / (1 + s * tau * gain)


def fit(frequencies, values):
    """RC, gain and delay that best give the measured transfer in band."""
    rc = 1 / (2 * math.pi * frequencies[1] * abs(values[1]))

    def model_of(parameters):
        return rc * parameters[0], parameters[1], 1e-9 * parameters[2]

    def misses(parameters):
        found = [transfer(frequency, *model_of(parameters)) / value - 1
                 for frequency, value in zip(frequencies, values)]
        return np.concatenate([np.real(found), np.imag(found)])

    result = least_squares(misses, [1.0, 30.0, 1.0], bounds=([0.5, 1.0, 0.0], [2.0, 1e5, 10.0]))
    worst = float(np.max(np.abs(misses(result.x))))
    return (*model_of(result.x), 100 * worst)


def figures(values):
    values = np.asarray(values)
    rc = 1 / (2 * math.pi * FREQUENCIES[2] * abs(values[2]))
    lag = 90 - math.degrees(np.angle(values[4]))
    tau, gain, delay, error = fit(FREQUENCIES[1:], values[1:])
    return Figures(rc, abs(values[0]), lag, tau, gain, delay, error)


# -----------------------------------------------------------------------------
# Calibration of the four with one code
# -----------------------------------------------------------------------------

def shared_code(rcs, table=TABLE, target=model.TAU_NOMINAL):
    """The code of the mean ratio of the four RCs at code 3 to the target."""
    return lookup(read_table(table), float(np.mean(rcs)) / target)


def chain_common_modes(header, netlist, folder):
    """Each output's common mode in V when the integrators' inputs are tied
    straight to the outputs before them, as in a plain chain."""
    found = run_deck(folder, deck(header, netlist, 3, sweep=False, plain=True), "plain")
    missing = [stage for stage in STAGES if f"outcm{stage}_v" not in found]
    if missing:
        raise MeasureError(f"the plain chain in {folder} prints no common mode of integrator {missing[0]}")
    return [found[f"outcm{stage}_v"] for stage in STAGES]


@dataclass(frozen=True)
class Measured:
    """The shared code, each integrator's RC in s at code 3, its figures
    after calibration, and the last one's DC reach in V into the loads of
    the DC-transfer row."""
    code: int
    rcs: list
    figures: dict
    reach_v: float


def measure(header, netlist, folder):
    first = responses(run_deck(folder, deck(header, netlist, 3, sweep=False), "code3"))
    rcs = [figures(first[stage]).rc_s for stage in STAGES]
    code = shared_code(rcs)
    found = run_deck(folder, deck(header, netlist, code, sweep=True), "trimmed")
    values = responses(found)
    reach = [found.get(name) for name in ("reach_positive_v", "reach_negative_v")]
    if any(value is None or not value > 0 for value in reach):
        raise MeasureError(f"the DC sweep in {folder} gives no reach of the last integrator: {reach}")
    return Measured(code, rcs, {stage: figures(values[stage]) for stage in STAGES}, min(reach))
