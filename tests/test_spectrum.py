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


def test_known_tone_in_white_noise():
    for noise_rms in (1e-3, 1e-2):
        found = np.mean([spectrum.sndr_db(tone(1.0, noise_rms, seed), BIN, BAND) for seed in range(20)])
        assert found == pytest.approx(expected_db(1.0, noise_rms), abs=1.0)


def test_factor_of_two_in_amplitude_moves_six_db():
    low = spectrum.sndr_db(tone(0.5, 1e-3), BIN, BAND)
    high = spectrum.sndr_db(tone(1.0, 1e-3), BIN, BAND)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_harmonic_in_band_counts_as_distortion():
    index = np.arange(COUNT)
    clean = np.sin(2 * np.pi * BIN * index / COUNT) + np.random.default_rng(3).normal(0, 1e-5, COUNT)
    distorted = clean + 0.01 * np.sin(2 * np.pi * 3 * BIN * index / COUNT)
    # A tone is scaled up like noise by the band's 17 bins over the 12 counted, so 40 dB reads 1.5 dB lower
    assert spectrum.sndr_db(distorted, BIN, BAND) == pytest.approx(40.0 - 10 * np.log10(17 / 12), abs=0.1)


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
