# -----------------------------------------------------------------------------
# simulate.py      exact discrete-time run of the modulator
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from loop.model import DELAY, discretise, matrices

SUBSTEPS = 4        # per period; the DAC switches on one of their edges
SETTLE   = 512      # periods run before the recorded ones


@dataclass
class Run:
    """Output bits (levels by samples), each integrator's largest output
    (levels by stages) and the number of clipped substeps per level."""
    bits: np.ndarray
    peaks: np.ndarray
    clipped: np.ndarray


def tone(bin_number, samples):
    """Angular rate in rad per period of a tone that falls on an FFT bin."""
    return 2 * np.pi * bin_number / samples


def run(coefficients, integrators, levels, bin_number, samples, clip=True, substeps=SUBSTEPS):
    """The loop driven by a sine of each amplitude in levels at once. The
    input is held at each substep's middle value. States are clamped to
    each integrator's swing after every substep when clip is set."""
    if round(DELAY * substeps) != DELAY * substeps:
        raise ValueError(f"{substeps} substeps per period put no edge at the DAC delay of {DELAY}")
    a, b, outputs = matrices(coefficients, integrators)
    step = 1 / substeps
    transition, inputs = discretise(a, b, step)
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    count = len(levels)
    state = np.zeros((a.shape[0], count))
    swings = np.array([[integrator.swing] for integrator in integrators])
    last = outputs[-1]
    switch = round(DELAY * substeps)
    rate = tone(bin_number, samples)
    total = SETTLE + samples

    # input at every substep's middle, for all levels
    middles = (np.arange(total * substeps) + 0.5) * step
    drive = np.sin(rate * (middles - SETTLE))

    bits = np.empty((count, samples))
    peaks = np.zeros((count, len(integrators)))
    clipped = np.zeros(count, dtype=int)
    held = np.ones(count)        # DAC level in use
    decided = np.ones(count)     # last decision
    for period in range(total):
        quantizer = state[last] + coefficients.direct * held
        decided = np.where(quantizer >= 0, 1.0, -1.0)
        if period >= SETTLE:
            bits[:, period - SETTLE] = decided
        for sub in range(substeps):
            if sub == switch:
                held = decided
            index = period * substeps + sub
            # einsum keeps to its own loops, so no BLAS threading changes the sums
            state = np.einsum("ij,jk->ik", transition, state) + np.outer(inputs[:, 0], levels * drive[index]) + \
                np.outer(inputs[:, 1], held)
            values = state[outputs]
            if period >= SETTLE:
                np.maximum(peaks, np.abs(values).T, out=peaks)
            if clip:
                over = np.abs(values) > swings
                if over.any():
                    clipped += over.any(axis=0)
                    state[outputs] = np.clip(values, -swings, swings)
    return Run(bits, peaks, clipped)
