import numpy as np
import pytest

from measure import paths, wave


def alternating(gain_a, gain_b, step=0.5, count=8):
    values, level = [0.0], 0.0
    for index in range(count):
        level += step * gain_a if index % 2 == 0 else -step * gain_b
        values.append(level)
    return values


def test_known_mismatch_and_its_sign():
    assert paths.mismatch(alternating(1.004, 0.996)) == pytest.approx(0.004, rel=1e-6)
    assert paths.mismatch(alternating(0.996, 1.004)) == pytest.approx(-0.004, rel=1e-6)


def test_path_order_flips_the_sign():
    values = alternating(1.01, 0.99)
    assert paths.mismatch(values, first_is_a=False) == pytest.approx(-paths.mismatch(values, first_is_a=True))


def test_phase_end_times():
    ends = paths.phase_ends()
    assert ends[0] == pytest.approx(498e-9)
    assert np.diff(ends) == pytest.approx(np.full(8, 50e-9))


def test_dead_path_or_short_record_fails():
    with pytest.raises(wave.WaveError):
        paths.mismatch(alternating(1.0, 0.0))
    with pytest.raises(wave.WaveError):
        paths.mismatch([0.0, 0.5, 0.0])
