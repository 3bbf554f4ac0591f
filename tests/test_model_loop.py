import numpy as np
import pytest

from model import loop

NTF = [1, -1, -1, 1]


def test_quantizer_levels_and_thresholds():
    v = np.array([-0.9, -0.61, -0.59, -0.21, -0.19, 0.19, 0.21, 0.59, 0.61, 0.9])
    expected = [-0.8, -0.8, -0.4, -0.4, 0.0, 0.0, 0.4, 0.4, 0.8, 0.8]
    assert np.array_equal(loop.quantize(v), expected)

    # Move the top threshold up by 20 mV in either order of the list
    moved = np.array([-0.6, -0.2, 0.2, 0.62])
    assert loop.quantize(np.array([0.61]), moved)[0] == pytest.approx(0.4)
    assert loop.quantize(np.array([0.61]), moved[::-1])[0] == pytest.approx(0.4)


def test_output_error_is_the_quantization_error_shaped_by_the_ntf():
    x = loop.sine(0.566, 5, 4096)
    y, v = loop.run(x)
    shaped = np.convolve(y[0] - v[0], NTF)[: x.size]
    assert np.max(np.abs((y[0] - x) - shaped)) < 1e-12


def test_ntf_band_gain_against_a_sum():
    omega = np.linspace(0, np.pi / 32, 100001)
    z = np.exp(-1j * omega)
    summed = np.mean(np.abs((1 - z) ** 2 * (1 + z)) ** 2) / 32
    assert loop.ntf_band_gain() == pytest.approx(summed, rel=1e-4)
    assert loop.ntf_band_gain(16) / loop.ntf_band_gain(32) == pytest.approx(32, rel=0.02)


def test_band_power_of_white_noise_and_of_a_tone():
    noise = np.random.default_rng(3).normal(0, 0.1, 65536)
    assert loop.band_power(noise) == pytest.approx(0.01 / 32, rel=0.1)
    inside = loop.sine(0.5, 300, 65536)
    outside = loop.sine(0.5, 3000, 65536)
    assert loop.band_power(inside) == pytest.approx(0.125, rel=1e-3)
    assert loop.band_power(outside) < 1e-9


def test_in_band_noise_matches_the_ntf_over_the_band():
    print("ideal loop, 8 records of 65536 samples with a busy input")
    x = np.random.default_rng(7).uniform(-0.3, 0.3, (8, 65536))
    y, v = loop.run(x)
    measured = np.mean([loop.band_power(y[index] - x[index]) for index in range(8)])
    predicted = np.mean(np.var(y - v, axis=1)) * loop.ntf_band_gain()
    assert 10 * np.log10(measured / predicted) == pytest.approx(0, abs=0.5)


def test_long_record_at_minus_3_dbfs():
    x = loop.sine(0.566, 320, 65536)
    y, _ = loop.run(x)
    assert 65 < loop.sqnr_db(x, y[0]) < 70


def test_clip_holds_every_state():
    x = loop.sine(0.8, 5, 2048)
    _, free = loop.run(x)
    _, clipped = loop.run(x, limit=0.3)
    # V = X + x1 + x2 - x3, so with every state clipped at 0.3 V it lies within |X| + 0.9 V
    assert np.max(np.abs(clipped - x)) <= 0.9 + 1e-12
    assert np.max(np.abs(free - x)) > 0.9


def test_bad_input_fails():
    with pytest.raises(ValueError):
        loop.run(np.array([0.1, np.nan, 0.2]))
    with pytest.raises(ValueError):
        loop.run(np.zeros(8), thresholds=[0.2, 0.6])
