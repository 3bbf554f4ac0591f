import numpy as np
import pytest

from measure import spectrum, wave

COUNT, BIN, BAND = 1024, 5, 16


def tone(amplitude, noise_rms, seed=1):
    index = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0, noise_rms, COUNT)
    return amplitude * np.sin(2 * np.pi * BIN * index / COUNT) + noise


def expected_db(amplitude, noise_rms):
    # White noise spreads evenly over COUNT/2 bins, so the band holds (BAND + 1)/(COUNT/2) of it
    return 10 * np.log10((amplitude**2 / 2) / (noise_rms**2 * (BAND + 1) / (COUNT / 2)))


def shaped_noise(band_power, seed):
    """Noise with the spectrum of (1 - z^-1)^2 (1 + z^-1), scaled so that bins 0 to BAND hold band_power.

    Every bin is given its power exactly and a random phase, so the in-band power is known whatever the seed.
    """
    frequency = np.arange(COUNT // 2 + 1) / COUNT
    z = np.exp(-2j * np.pi * frequency)
    shape = np.abs((1 - z) ** 2 * (1 + z)) ** 2
    shape[0] = shape[-1] = 0
    shape *= band_power / shape[: BAND + 1].sum()

    # A bin of amplitude a holds a^2 / 2 of the time-domain power
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, shape.size)
    spectrum_bins = np.sqrt(2 * shape) * np.exp(1j * phase) * COUNT / 2
    return np.fft.irfft(spectrum_bins, COUNT)


def test_shaped_noise_has_its_set_band_power():
    noise = shaped_noise(1e-6, seed=0)
    power = np.abs(np.fft.rfft(noise) / (COUNT / 2)) ** 2 / 2
    assert power[: BAND + 1].sum() == pytest.approx(1e-6, rel=1e-9)


def test_known_tone_in_shaped_noise():
    # A single record is a draw of about 2 dB either way, so the noise is averaged as power over the seeds
    index = np.arange(COUNT)
    amplitude = 0.566
    for band_power in (1e-8, 1e-6):
        print(f"shaped noise, band power {band_power:g}, 100 seeds")
        truth = 10 * np.log10((amplitude**2 / 2) / band_power)
        ratios = []
        for seed in range(100):
            record = amplitude * np.sin(2 * np.pi * BIN * index / COUNT + 0.3 * seed) + shaped_noise(band_power, seed)
            ratios.append(10 ** (-spectrum.sndr_db(record, BIN, BAND) / 10))
        assert -10 * np.log10(np.mean(ratios)) == pytest.approx(truth, abs=0.5)


def test_known_tone_in_white_noise():
    for noise_rms in (1e-3, 1e-2):
        found = np.mean([spectrum.sndr_db(tone(1.0, noise_rms, seed), BIN, BAND) for seed in range(20)])
        assert found == pytest.approx(expected_db(1.0, noise_rms), abs=1.0)


def test_factor_of_two_in_amplitude_moves_six_db():
    low = spectrum.sndr_db(tone(0.5, 1e-3), BIN, BAND)
    high = spectrum.sndr_db(tone(1.0, 1e-3), BIN, BAND)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_factor_of_two_in_shaped_noise_moves_three_db():
    index = np.arange(COUNT)
    record = np.sin(2 * np.pi * BIN * index / COUNT)
    low = spectrum.sndr_db(record + shaped_noise(2e-6, 4), BIN, BAND)
    high = spectrum.sndr_db(record + shaped_noise(1e-6, 4), BIN, BAND)
    assert high - low == pytest.approx(3.01, abs=0.05)


def test_harmonic_in_band_counts_as_distortion():
    index = np.arange(COUNT)
    clean = np.sin(2 * np.pi * BIN * index / COUNT) + np.random.default_rng(3).normal(0, 1e-5, COUNT)
    distorted = clean + 0.01 * np.sin(2 * np.pi * 3 * BIN * index / COUNT)
    # The harmonic's three bins are all counted, and the filled bins take only the floor of their neighbours
    assert spectrum.sndr_db(distorted, BIN, BAND) == pytest.approx(40.0, abs=0.1)


def test_out_of_band_noise_is_ignored():
    index = np.arange(COUNT)
    base = tone(1.0, 1e-3)
    shaped = base + 0.1 * np.sin(2 * np.pi * 300 * index / COUNT)
    assert spectrum.sndr_db(shaped, BIN, BAND) == pytest.approx(spectrum.sndr_db(base, BIN, BAND), abs=0.01)


def test_bad_records_fail():
    with pytest.raises(wave.WaveError):
        spectrum.sndr_db(np.ones(10), BIN, BAND)
    with pytest.raises(wave.WaveError):
        spectrum.sndr_db(np.full(COUNT, np.nan), BIN, BAND)
    with pytest.raises(wave.WaveError):
        spectrum.sndr_db(tone(1.0, 1e-3), 1, BAND)
    with pytest.raises(wave.WaveError):
        spectrum.sndr_db(np.zeros(COUNT), BIN, BAND)
