import numpy as np
import pytest

from measure import paths, wave


def record(gain_a, gain_b, offset=0.0, step=0.25):
    """Output at each phase end for the bench's input pattern, with a constant offset step."""
    values, level = [0.0], 0.0
    for index, sign in enumerate(paths.SIGNS):
        gain = gain_a if index % 2 == 0 else gain_b
        level += sign * step * gain + offset
        values.append(level)
    return values


def test_known_mismatch_and_its_sign():
    assert paths.mismatch(record(1.004, 0.996)) == pytest.approx(0.004, rel=1e-6)
    assert paths.mismatch(record(0.996, 1.004)) == pytest.approx(-0.004, rel=1e-6)


def test_offset_does_not_read_as_mismatch():
    assert paths.mismatch(record(1.0, 1.0, offset=0.002)) == pytest.approx(0.0, abs=1e-12)
    assert paths.mismatch(record(1.004, 0.996, offset=-0.003)) == pytest.approx(0.004, rel=1e-6)


def test_path_order_flips_the_sign():
    values = record(1.01, 0.99)
    assert paths.mismatch(values, first_is_a=False) == pytest.approx(-paths.mismatch(values, first_is_a=True))


def test_phase_end_times():
    ends = paths.phase_ends()
    assert ends[0] == pytest.approx(498e-9)
    assert np.diff(ends) == pytest.approx(np.full(8, 50e-9))


def test_dead_path_wrong_sign_or_short_record_fails():
    with pytest.raises(wave.WaveError):
        paths.mismatch(record(1.0, 0.0))
    with pytest.raises(wave.WaveError):
        paths.mismatch(record(1.0, -1.0))
    with pytest.raises(wave.WaveError):
        paths.mismatch([0.0, 0.5, 0.0])
    with pytest.raises(wave.WaveError):
        paths.mismatch(record(1.0, 1.0), signs=np.ones(8))
