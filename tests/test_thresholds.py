import numpy as np
import pytest

from measure import thresholds


def log_text(values):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for comparator in range(4):
        for index, name in enumerate("ab"):
            lines.append(f"threshold{comparator}_{name}_mv = {values[comparator, index]:.6e}")
        lines.append(f"threshold{comparator}_mv = 0")
    return "\n".join(lines)


def test_log_round_trip():
    values = np.arange(8, dtype=float).reshape(4, 2) - 3.5
    assert np.array_equal(thresholds.read_log(log_text(values)), values)


def test_missing_or_garbled_figure_fails():
    text = log_text(np.zeros((4, 2)))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.read_log(text.replace("threshold2_b_mv", "threshold2_c_mv"))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.read_log(text.replace("threshold1_a_mv = 0.000000e+00", "threshold1_a_mv = nan"))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.read_log("")


def test_spread_of_known_errors():
    # Comparator c carries a systematic 10 c mV and every error then moves by +-3 mV
    signs = np.array([1, -1] * 16, dtype=float).reshape(4, 4, 2)
    errors = 10.0 * np.arange(4)[None, :, None] + 3.0 * signs
    result = thresholds.spread(errors)
    assert result["count"] == 32
    assert result["worst_mv"] == pytest.approx(33.0)
    assert result["systematic_mv"] == pytest.approx([0, 10, 20, 30])
    assert result["random_sigma_mv"] == pytest.approx(3.0 * np.sqrt(32 / 28))
    assert result["rms_mv"] == pytest.approx(np.sqrt(np.mean(errors ** 2)))


def test_spread_needs_samples_of_the_right_shape():
    with pytest.raises(thresholds.ThresholdError):
        thresholds.spread(np.zeros((1, 4, 2)))
    with pytest.raises(thresholds.ThresholdError):
        thresholds.spread(np.zeros((8, 3, 2)))
