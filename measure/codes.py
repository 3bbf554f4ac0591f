"""Output codes of the modulator from its thermometer outputs."""

import numpy as np

from . import wave

FULL_SCALE = 0.8
BITS = ("v(t0)", "v(t1)", "v(t2)", "v(t3)")


def instants(first_rise, half_period, count, skip=0):
    """Mid-sample read times: each decision is read half a sample after the clock edge that made it."""
    index = np.arange(skip, skip + count)
    return first_rise + half_period * (index + 0.5)


def sample(columns, times, vdd):
    """Codes 0 to 4, one a read time, from the four thermometer bits."""
    bits = np.array([wave.at(columns["time"], columns[name], times) for name in BITS])
    high, low = bits > 0.7 * vdd, bits < 0.3 * vdd
    if not np.all(high | low):
        raise wave.WaveError("a thermometer bit is between the logic levels at a read time")
    if np.any(np.diff(high.astype(int), axis=0) > 0):
        raise wave.WaveError("a code is not a thermometer code (a higher bit is set over a clear lower one)")
    return high.sum(axis=0)


def to_full_scale(codes):
    """Code 0 to 4 as a share of full scale, -1 to +1."""
    codes = np.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() > 4:
        raise wave.WaveError("codes must be 0 to 4")
    return (codes - 2) / 2.0


def mean_error_pct(codes, input_fs):
    """Mean output against the DC input, in % of full scale (signed)."""
    return 100.0 * (to_full_scale(codes).mean() - input_fs)
