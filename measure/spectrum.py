"""Signal to noise and distortion of a coherent output record."""

import numpy as np

from . import wave


def sndr_db(samples, signal_bin, band_bins):
    """SNDR over bins 0 to band_bins with a Hann window; DC and its leakage are left out.

    The two DC bins and the three signal bins hold no usable noise reading. Each is filled by linear
    interpolation between the nearest counted bins on either side (bins 0 and 1 take bin 2), because
    the band mean sits far above them where the noise rises as f^4.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise wave.WaveError("a record needs at least 64 finite samples")
    if not 3 <= signal_bin <= band_bins - 2 or band_bins >= count // 2:
        raise wave.WaveError(f"signal bin {signal_bin} must lie inside the band 0 to {band_bins} with its window")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    # Split the band into signal, empty and counted bins
    signal_bins = [signal_bin - 1, signal_bin, signal_bin + 1]
    empty = [0, 1, *signal_bins]
    counted = [index for index in range(band_bins + 1) if index not in empty]

    # Fill the empty bins from their counted neighbours
    filled = np.interp(empty, counted, power[counted])
    signal = power[signal_bins].sum()
    noise = power[counted].sum() + filled.sum()
    if signal <= 0 or noise <= 0:
        raise wave.WaveError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)
