# -----------------------------------------------------------------------------
# model.py      continuous-time loop filter and its integrators
# -----------------------------------------------------------------------------
# Time runs in clock periods T and every coefficient is a rate per T. The
# loop is a chain of four integrators in two resonators, fed back from a
# 1-bit NRZ DAC into every integrator, with a direct path from the DAC to
# the quantizer input that compensates the excess loop delay. The DAC
# switches half a period after each decision.

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm, lstsq
from scipy.signal import lfilter

STAGES       = 4
DELAY        = 0.5       # comparator delay, in periods
MATCH        = 64        # samples of the pulse response that the coefficients match
FS_HZ        = 320e6
PERIOD_S     = 1 / FS_HZ
TAU_NOMINAL  = 5e-9      # RC of every integrator after trim, s
R_INPUT      = 50e3      # input resistor of every integrator, ohm


class ModelError(Exception):
    """Integrator figures or coefficients that give no usable loop."""


# -----------------------------------------------------------------------------
# Integrators
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    """An RC integrator: tau its RC in periods, gain its DC gain into its
    load (None for no leak) and delay the excess delay of its inputs in
    periods, taken as a second-order Pade all-pass. swing clips its output."""
    tau: float = TAU_NOMINAL / PERIOD_S
    gain: float | None = None
    delay: float = 0.0
    swing: float = np.inf

    def __post_init__(self):
        if not np.isfinite(self.tau) or self.tau <= 0:
            raise ModelError(f"an integrator's RC of {self.tau} periods is no time constant")
        if self.gain is not None and (not np.isfinite(self.gain) or self.gain <= 0):
            raise ModelError(f"an integrator's gain of {self.gain} is no gain")
        if not np.isfinite(self.delay) or self.delay < 0:
            raise ModelError(f"an integrator's delay of {self.delay} periods is no delay")
        if not self.swing > 0:
            raise ModelError(f"an integrator's swing of {self.swing} is no clip level")

    @property
    def states(self):
        return 3 if self.delay > 0 else 1


IDEAL = Integrator()


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    """Rates per period of the ideal loop. c are the inter-stage gains of
    integrators 2 to 4, b the input's and dac the DAC's into each
    integrator, resonator the feedback of integrator 2 into 1 and of 4
    into 3, direct the DAC's path to the quantizer input."""
    b: float
    c: tuple
    dac: tuple
    resonator: tuple
    direct: float
    extra: dict = field(default_factory=dict)

    def weights(self):
        """Each integrator's inputs as (source, rate): source is 'u', 'd' or
        the index of a state."""
        first, second = self.resonator
        return [
            [("u", self.b), ("d", -self.dac[0]), (1, -first)],
            [(0, self.c[0]), ("d", -self.dac[1])],
            [(1, self.c[1]), ("d", -self.dac[2]), (3, -second)],
            [(2, self.c[2]), ("d", -self.dac[3])],
        ]


def resonators(zeros, c):
    """Feedback rates that put the loop filter's poles on the NTF's zeros:
    the lower zero in the first resonator, the upper in the second."""
    angles = sorted({round(abs(np.angle(zero)), 12) for zero in zeros})
    if len(angles) != 2:
        raise ModelError(f"a fourth-order loop with two resonators needs two zero pairs, not {zeros}")
    return tuple(angle ** 2 / gain for angle, gain in zip(angles, (c[0], c[2])))


# -----------------------------------------------------------------------------
# State space
# -----------------------------------------------------------------------------

def matrices(coefficients, integrators):
    """A, B (columns u and d) and the index of every integrator's output.
    Each integrator's input rates are the ideal ones scaled by the nominal
    RC over its own. Its sum s passes the all-pass of its delay d, held in
    two states p, and it leaks by the sum of its rates over its gain:

        p1' = p2
        p2' = s - 12 / d^2 p1 - 6 / d p2
        x'  = s - 12 / d p2 - leak x"""
    sizes = [integrator.states for integrator in integrators]
    starts = list(np.cumsum([0] + sizes[:-1]))
    outputs = [start + size - 1 for start, size in zip(starts, sizes)]
    count = sum(sizes)
    a = np.zeros((count, count))
    b = np.zeros((count, 2))
    nominal = TAU_NOMINAL / PERIOD_S
    for stage, (integrator, inputs) in enumerate(zip(integrators, coefficients.weights())):
        scale = nominal / integrator.tau
        drive_a, drive_b = np.zeros(count), np.zeros(2)
        for source, rate in inputs:
            if source == "u":
                drive_b[0] += rate * scale
            elif source == "d":
                drive_b[1] += rate * scale
            else:
                drive_a[outputs[source]] += rate * scale
        row = outputs[stage]
        a[row] += drive_a
        b[row] += drive_b
        if integrator.gain is not None:
            a[row, row] -= sum(abs(rate) for _, rate in inputs) * scale / integrator.gain
        if integrator.delay > 0:
            first, second, d = starts[stage], starts[stage] + 1, integrator.delay
            a[first, second] = 1.0
            a[second] += drive_a
            b[second] += drive_b
            a[second, first] -= 12 / d ** 2
            a[second, second] -= 6 / d
            a[row, second] -= 12 / d
    return a, b, outputs


def discretise(a, b, step):
    """Exact transition over step periods with both inputs held."""
    count = a.shape[0]
    block = np.zeros((count + 2, count + 2))
    block[:count, :count] = a * step
    block[:count, count:] = b * step
    whole = expm(block)
    return whole[:count, :count], whole[:count, count:]


# -----------------------------------------------------------------------------
# Realisation
# -----------------------------------------------------------------------------

def pulse_responses(coefficients, integrators, length=MATCH):
    """The last integrator's output at samples 1 to length after one DAC
    pulse, decided at sample 0 and held from DELAY to 1 + DELAY."""
    a, b, outputs = matrices(coefficients, integrators)
    last = outputs[-1]
    late, late_in = discretise(a, b, 1 - DELAY)
    early, early_in = discretise(a, b, DELAY)
    state = late_in[:, 1].copy()
    found = [state[last]]
    state = late @ (early @ state + early_in[:, 1])
    found.append(state[last])
    for _ in range(length - 2):
        state = late @ (early @ state)
        found.append(state[last])
    return np.array(found)


def target_response(zeros, poles, length=MATCH):
    """Samples 1 to length of the loop filter 1 - 1/NTF seen from the
    output bits, with the sign that the quantizer input takes."""
    numerator, denominator = np.poly(poles).real, np.poly(zeros).real
    # 1/NTF - 1 = (poles - zeros) / zeros as polynomials in z^-1
    impulse = np.zeros(length + 1)
    impulse[0] = 1.0
    inverse = lfilter(numerator, denominator, impulse)
    return -inverse[1:]


def realise(zeros, poles, c=(0.625, 0.625, 0.625), b=None, integrators=(IDEAL,) * STAGES):
    """DAC and direct-path rates whose sampled pulse response matches the
    NTF's loop filter, with the inter-stage gains and resonators fixed. The
    input rate is the first DAC rate unless given."""
    c = tuple(c)
    feedback = resonators(zeros, c)
    columns = []
    for stage in range(STAGES):
        dac = tuple(1.0 if index == stage else 0.0 for index in range(STAGES))
        trial = Coefficients(0.0, c, dac, feedback, 0.0)
        columns.append(pulse_responses(trial, integrators))
    # the direct path reaches the quantizer in the first sample alone
    direct = np.zeros(MATCH)
    direct[0] = 1.0
    columns.append(direct)
    system = np.column_stack(columns)
    wanted = target_response(zeros, poles)
    solution = lstsq(system, wanted)[0]
    error = float(np.max(np.abs(system @ solution - wanted)))
    dac = tuple(float(value) for value in solution[:STAGES])
    return Coefficients(dac[0] if b is None else b, c, dac, feedback, float(solution[STAGES]),
                        {"match_error": error})


# -----------------------------------------------------------------------------
# State scaling
# -----------------------------------------------------------------------------

def scaled(coefficients, scales):
    """The same loop with state i multiplied by scales[i]."""
    s = scales
    return Coefficients(
        b=coefficients.b * s[0],
        c=tuple(gain * s[index + 1] / s[index] for index, gain in enumerate(coefficients.c)),
        dac=tuple(rate * scale for rate, scale in zip(coefficients.dac, s)),
        resonator=(coefficients.resonator[0] * s[0] / s[1], coefficients.resonator[1] * s[2] / s[3]),
        direct=coefficients.direct * s[3],
        extra=dict(coefficients.extra),
    )


def loads(coefficients):
    """Each integrator's load as the rates of the inputs that it drives."""
    first, second = coefficients.resonator
    return [(coefficients.c[0],), (coefficients.c[1], first), (coefficients.c[2],), (second,)]


def resistor(rate):
    """The resistor of an input with this rate per period, on the array of
    the nominal RC."""
    return R_INPUT * (PERIOD_S / TAU_NOMINAL) / abs(rate)
