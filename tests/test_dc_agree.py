import importlib.util
from pathlib import Path

import pytest

from model import circuit

SPEC = importlib.util.spec_from_file_location("dc_bench", Path(__file__).parent.parent / "benches" / "dc.py")
dc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc)


def test_agree_is_the_distance_in_percent_of_full_scale():
    assert dc.agree_pct(0.3, 0.2975) == pytest.approx(0.25)
    assert dc.agree_pct(0.2975, 0.3) == pytest.approx(0.25)
    assert dc.agree_pct(-0.45, -0.4375) == pytest.approx(1.25)


def test_agree_refuses_a_mean_outside_full_scale_or_not_a_number():
    with pytest.raises(ValueError):
        dc.agree_pct(1.5, 0.3)
    with pytest.raises(ValueError):
        dc.agree_pct(0.3, float("nan"))


@pytest.mark.parametrize("value", [-0.45, 0.3])
def test_ideal_model_mean_code_follows_the_input(value):
    found = dc.model_mean_fs(circuit.ideal(), value)
    # Over 400 samples the mean code can miss the input by the integrator's change over the record
    assert found == pytest.approx(value, abs=0.4 / 400 / 0.8 * 2 + 1e-9)


def test_model_mean_code_leaves_out_the_noise():
    noisy = circuit.with_errors(circuit.ideal(), noise1=1e-4)
    assert dc.model_mean_fs(noisy, 0.3) == dc.model_mean_fs(circuit.ideal(), 0.3)
