import numpy as np
import pytest

from model import circuit, loop


def error_feedback(x, thresholds):
    """The loop written as V = X + (NTF - 1) E, with E = Y - V and set A's thresholds on even samples."""
    count = x.size
    v, y, e = np.zeros(count), np.zeros(count), np.zeros(count + 3)
    for n in range(count):
        # NTF - 1 = -z^-1 - z^-2 + z^-3, with E zero before the first sample
        v[n] = x[n] - e[n + 2] - e[n + 1] + e[n]
        y[n] = loop.LEVELS[np.count_nonzero(v[n] > thresholds[n % 2])]
        e[n + 3] = y[n] - v[n]
    return y


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_moved_threshold_moves_the_switching_point_by_exactly_that(index, shift):
    moved = loop.THRESHOLDS.copy()
    moved[index] += shift
    thresholds = circuit.quantizer_thresholds(moved)
    point = loop.THRESHOLDS[index] + shift
    above = circuit.decide(np.array([point + 1e-4]), thresholds[0])
    below = circuit.decide(np.array([point - 1e-4]), thresholds[0])
    assert above.sum() == index + 1
    assert below.sum() == index

    # Neither the unmoved point nor the point moved twice or the other way switches it
    for wrong in (loop.THRESHOLDS[index], loop.THRESHOLDS[index] + 2 * shift, loop.THRESHOLDS[index] - shift):
        side = circuit.decide(np.array([wrong - 1e-4, wrong + 1e-4]), thresholds[0]).sum(axis=1)
        assert side[0] == side[1]


def test_set_b_thresholds_act_on_odd_samples_only():
    # From zero states V is X in the first sample (set A) and X + (X0 - Y0) in the second (set B)
    up = np.array([0, 0, 0.1, 0])
    x = np.array([[0.25, 0.40]])
    cases = {
        "ideal": (loop.THRESHOLDS, [0.4, 0.4]),
        "set B moved": ([loop.THRESHOLDS, loop.THRESHOLDS + up], [0.4, 0.0]),
        "set A moved": ([loop.THRESHOLDS + up, loop.THRESHOLDS], [0.0, 0.8]),
    }
    for name, (thresholds, expected) in cases.items():
        y, _ = circuit.run(circuit.with_errors(circuit.ideal(), thresholds=thresholds), x)
        assert y[0] == pytest.approx(expected), name


def test_loop_with_offset_thresholds_is_the_error_feedback_form():
    generator = np.random.default_rng(11)
    x = loop.sine(0.5, 37, 4096) + generator.uniform(-0.02, 0.02, 4096)
    offsets = generator.normal(0, 0.03, (2, 4))
    thresholds = circuit.quantizer_thresholds(loop.THRESHOLDS + offsets)
    expected = error_feedback(x, thresholds)
    found, _ = circuit.run(circuit.with_errors(circuit.ideal(), thresholds=thresholds), x)
    assert np.array_equal(found[0], expected)
    # The ideal thresholds give another sequence, so the comparison can fail
    assert not np.array_equal(expected, error_feedback(x, circuit.quantizer_thresholds(loop.THRESHOLDS)))


def test_common_shift_of_the_thresholds_leaves_the_mean_code():
    count = 4096
    x = np.full((1, count), 0.3 * loop.FULL_SCALE)
    plain, _ = circuit.run(circuit.ideal(), x)
    shifted, _ = circuit.run(circuit.with_errors(circuit.ideal(), thresholds=loop.THRESHOLDS + 0.1), x)
    # The codes differ, but the zero of the NTF at DC leaves only edge terms of the error in the mean
    assert not np.array_equal(plain, shifted)
    bound = 4 * loop.STEP / count
    assert abs(shifted.mean() - plain.mean()) < bound
    assert abs(shifted.mean() - x.mean()) < bound

    # An offset on the code itself would move the mean by the offset
    assert abs((shifted + 0.01).mean() - plain.mean()) > bound


def test_draw_carries_its_own_offsets():
    offsets = np.array([[0.01, -0.02, 0.03, -0.04], [0.0, 0.01, 0.0, -0.01]])
    one = circuit.draw(3, offsets=offsets)
    assert np.array_equal(one.offsets, offsets)
    assert np.array_equal(one.units, circuit.draw(3).units)
    assert np.array_equal(circuit.draw(3).offsets, np.zeros((2, 4)))
    # Offsets move the codes of a record
    x = loop.sine(0.566, 40, 2048)[None, :]
    clean, _ = circuit.run(circuit.ideal(), x, [circuit.draw(3)])
    offset, _ = circuit.run(circuit.ideal(), x, [one])
    assert not np.array_equal(clean, offset)


def test_thresholds_out_of_order_are_refused():
    with pytest.raises(ValueError, match="out of order"):
        circuit.quantizer_thresholds([-0.6, 0.2, -0.2, 0.6])
    with pytest.raises(ValueError, match="out of order"):
        circuit.run(circuit.with_errors(circuit.ideal(), thresholds=[-0.6, -0.2, 0.2, 0.2]), np.zeros((1, 4)))
    # An offset large enough to cross the next threshold is refused too
    crossing = circuit.draw(1, offsets=[[0, 0.45, 0, 0], [0, 0, 0, 0]])
    with pytest.raises(ValueError, match="out of order"):
        circuit.run(circuit.ideal(), np.zeros((1, 4)), [crossing])


def test_missing_or_garbled_thresholds_are_refused():
    with pytest.raises(ValueError):
        circuit.quantizer_thresholds([-0.6, -0.2, 0.2])
    with pytest.raises(ValueError):
        circuit.quantizer_thresholds([-0.6, -0.2, np.nan, 0.6])
    with pytest.raises(ValueError):
        circuit.quantizer_thresholds(np.zeros((3, 4)))


def test_circuit_draw_takes_the_offsets_of_its_own_draw():
    offsets = np.zeros((3, 2, 4))
    offsets[1, 0, 2] = 0.02
    offsets[2, 1, 0] = -0.03
    parameters = circuit.with_errors(circuit.ideal(), offsets=offsets)
    assert np.array_equal(circuit.circuit_draw(parameters, 2).offsets, offsets[1])
    assert np.array_equal(circuit.circuit_draw(parameters, 3).offsets, offsets[2])
    # The matched draw keeps the comparators of its mismatched twin
    assert np.array_equal(circuit.circuit_draw(parameters, 3, path_mismatch=0.0).offsets, offsets[2])
    assert np.array_equal(circuit.circuit_draw(parameters, 3).units, circuit.draw(3).units)


def test_circuit_draw_refuses_a_draw_without_offsets():
    parameters = circuit.with_errors(circuit.ideal(), offsets=np.zeros((2, 2, 4)))
    for seed in (0, 3):
        with pytest.raises(ValueError, match="no comparator offsets"):
            circuit.circuit_draw(parameters, seed)
    # The ideal loop has none to take
    assert np.array_equal(circuit.circuit_draw(circuit.ideal(), 5).offsets, np.zeros((2, 4)))
