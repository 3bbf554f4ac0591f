"""Ideal loop of the modulator as difference equations."""

import numpy as np

FULL_SCALE = 0.8
STEP = 0.4
LEVELS = np.array([-0.8, -0.4, 0.0, 0.4, 0.8])
THRESHOLDS = np.array([-0.6, -0.2, 0.2, 0.6])
SAMPLE_RATE, OSR = 20e6, 32


def quantize(v, thresholds=THRESHOLDS):
    """Five-level quantizer, V to Y, with the four comparator thresholds referred to V."""
    return LEVELS[np.searchsorted(np.sort(thresholds), v)]


def clip(state, limit):
    return state if limit is None else np.clip(state, -limit, limit)


def run(x, start=(0.0, 0.0, 0.0), thresholds=THRESHOLDS, limit=None):
    """Output Y and quantizer input V for the input X, all in volts differential.

    x has one row a record (or is one record), start gives x1, x2, x3 at the first sample (one value or
    one a record), and limit clips every state at that magnitude, the OTA output range.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    if not np.all(np.isfinite(x)):
        raise ValueError("the input has a value that is not finite")
    if np.size(thresholds) != LEVELS.size - 1:
        raise ValueError(f"{LEVELS.size} levels need {LEVELS.size - 1} thresholds")
    records, count = x.shape
    x1, x2, x3 = (np.broadcast_to(np.asarray(value, dtype=float), (records,)).copy() for value in start)
    y = np.empty_like(x)
    v = np.empty_like(x)
    for n in range(count):
        # Quantize the sum
        v[:, n] = x[:, n] + x1 + x2 - x3
        y[:, n] = quantize(v[:, n], thresholds)

        # Advance the two integrators and the fs/2 section
        x1, x2, x3 = x1 + x[:, n] - y[:, n], x2 + x1, x2 - x3
        x1, x2, x3 = clip(x1, limit), clip(x2, limit), clip(x3, limit)
    return y, v


def sine(amplitude, signal_bin, count, phase=0.0):
    """Coherent input sine, signal_bin periods in count samples."""
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)


def ntf_band_gain(osr=OSR):
    """Share of a white error's power that (1 - z^-1)^2 (1 + z^-1) leaves in the band.

    |NTF|^2 = 4 - 2 cos(w) - 4 cos(2w) + 2 cos(3w), integrated from 0 to pi/osr and divided by pi.
    """
    edge = np.pi / osr
    return (4 * edge - 2 * np.sin(edge) - 2 * np.sin(2 * edge) + 2 * np.sin(3 * edge) / 3) / np.pi


def band_power(error, osr=OSR):
    """In-band power of an error record, Hann window, normalised to the record's power."""
    error = np.asarray(error, dtype=float)
    count = error.size
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2 / np.sum(window**2)
    # Bin 0 and the band edge bin count once, every other bin twice for the negative frequencies
    edge = count // (2 * osr)
    return (spectrum[0] + 2 * spectrum[1:edge + 1].sum()) / count


def sqnr_db(x, y, osr=OSR):
    """Long-record SQNR from the output error Y - X, which the loop shapes by the NTF."""
    signal = np.mean(np.asarray(x) ** 2)
    return 10 * np.log10(signal / band_power(np.asarray(y) - np.asarray(x), osr))
