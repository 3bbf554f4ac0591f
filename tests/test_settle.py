import numpy as np
import pytest

from measure import settle, wave

STEP, TAU = 0.8, 4e-9


def integration(start, end, begin, final, tau=TAU, delay=0.0):
    time = np.linspace(start, end, 2001)
    moved = np.where(time < start + delay, 0.0, 1 - np.exp(-(time - start - delay) / tau))
    return time, begin + (final - begin) * moved


def expected_ns(tau, window=50e-9):
    # The band is taken around the value at the window's end, which is short of the target by exp(-window/tau)
    return -tau * np.log(1e-3 + np.exp(-window / tau)) * 1e9


def test_single_pole_settles_in_ln_1000_tau():
    time, output = integration(0.0, 50e-9, -0.2, 0.6)
    found = settle.settle_ns(time, output, 0.0, 50e-9, STEP)
    assert found == pytest.approx(expected_ns(TAU), rel=0.01)
    assert found == pytest.approx(TAU * np.log(1000) * 1e9, rel=0.02)


def test_slower_and_negative_steps():
    time, output = integration(0.0, 50e-9, 0.6, -0.2, tau=1.5 * TAU)
    assert settle.settle_ns(time, output, 0.0, 50e-9, -STEP) == pytest.approx(expected_ns(1.5 * TAU), rel=0.01)


def test_worst_of_windows_in_both_orders():
    for first_tau, second_tau in ((TAU, 1.5 * TAU), (1.5 * TAU, TAU)):
        first_time, first = integration(0.0, 50e-9, -0.2, 0.6, tau=first_tau)
        second_time, second = integration(50e-9, 100e-9, 0.6, -0.2, tau=second_tau)
        time = np.concatenate([first_time, second_time[1:]])
        output = np.concatenate([first, second[1:]])
        windows = [(0.0, 50e-9), (50e-9, 100e-9)] * 2
        slowest, count = settle.worst(time, output, windows)
        assert count == 4
        assert slowest == pytest.approx(expected_ns(1.5 * TAU), rel=0.01)


def test_wrong_sign_or_missing_step_fails():
    time, output = integration(0.0, 50e-9, -0.2, 0.6)
    with pytest.raises(wave.WaveError):
        settle.settle_ns(time, output, 0.0, 50e-9, -STEP)
    with pytest.raises(wave.WaveError):
        settle.settle_ns(time, output * 0, 0.0, 50e-9, STEP)
    with pytest.raises(wave.WaveError):
        settle.worst(time, output, [(0.0, 50e-9)])


def test_phase_edges():
    time = np.linspace(0, 200e-9, 2001)
    level = np.where((time % 100e-9) < 48e-9, 1.2, 0.0)
    found = settle.phases(time, level, 1.2)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(100e-9, abs=0.2e-9)
    assert found[0][1] == pytest.approx(148e-9, abs=0.2e-9)
