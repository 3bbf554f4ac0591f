"""Signal to noise and distortion of a coherent output record."""

import numpy as np

from . import wave


def sndr_db(samples, signal_bin, band_bins):
    """SNDR over bins 0 to band_bins with a Hann window; DC and its leakage are left out.

    The noise under the three signal bins and the two DC bins is taken as the mean of the counted bins.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 64 or not np.all(np.isfinite(samples)):
        raise wave.WaveError("a record needs at least 64 finite samples")
    if not 3 <= signal_bin <= band_bins - 2 or band_bins >= count // 2:
        raise wave.WaveError(f"signal bin {signal_bin} must lie inside the band 0 to {band_bins} with its window")
    window = np.hanning(count + 1)[:count]
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal_bins = [signal_bin - 1, signal_bin, signal_bin + 1]
    counted = [index for index in range(2, band_bins + 1) if index not in signal_bins]
    signal = power[signal_bins].sum()
    noise = power[counted].sum() * (band_bins + 1) / len(counted)
    if signal <= 0 or noise <= 0:
        raise wave.WaveError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)
