# -----------------------------------------------------------------------------
# spectrum.py      SQNR from a Hann-windowed FFT
# -----------------------------------------------------------------------------

import numpy as np

GUARD = 2        # bins either side of the tone counted as signal
DC    = 2        # bins from DC left out of the noise


class SpectrumError(Exception):
    """A record or tone that gives no SQNR."""


def power(record):
    """One-sided power per bin of a Hann-windowed record."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or not np.all(np.isfinite(record)):
        raise SpectrumError("the record must be one row of at least 16 finite samples")
    window = np.hanning(len(record) + 1)[:-1]
    return np.abs(np.fft.rfft(record * window)) ** 2


def sqnr_db(record, bin_number, osr):
    """Signal over the noise of the band in dB. The band runs from DC to
    fs / (2 osr); the tone's bins are signal and the rest of the band,
    past the bins next to DC, is noise."""
    bins = power(record)
    edge = len(record) // (2 * osr)
    if not DC + GUARD < bin_number < edge - GUARD:
        raise SpectrumError(f"tone bin {bin_number} lies outside the band of {edge} bins")
    signal = bins[bin_number - GUARD:bin_number + GUARD + 1].sum()
    noise = bins[DC + 1:edge + 1].sum() - signal
    if noise <= 0:
        raise SpectrumError("the band holds no noise")
    return 10 * np.log10(signal / noise)
