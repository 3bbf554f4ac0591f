import numpy as np
import pytest

from measure import impulse, wave


def test_right_wiring_reads_zero():
    error, scale = impulse.wiring_error(0.03 * impulse.EXPECTED + 0.5)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert scale == pytest.approx(0.03)


def test_uncrossed_path_b_is_caught():
    # Path B straight: the second pulse adds to w3 instead of clearing it
    wrong = impulse.EXPECTED.copy()
    wrong[10:] = [2, -2, 2]
    assert impulse.wiring_error(0.03 * wrong)[0] > 1


def test_uncrossed_summer_set_b_is_caught():
    wrong = np.abs(impulse.EXPECTED)
    assert impulse.wiring_error(0.03 * wrong)[0] > 1


def test_inverted_section_is_caught():
    assert impulse.wiring_error(-0.03 * impulse.EXPECTED)[0] > 2


def test_small_settling_error_passes_and_length_is_checked():
    noisy = 0.03 * impulse.EXPECTED + np.random.default_rng(1).normal(0, 3e-4, impulse.EXPECTED.size)
    assert impulse.wiring_error(noisy)[0] < 0.1
    with pytest.raises(wave.WaveError):
        impulse.wiring_error(np.zeros(5))
