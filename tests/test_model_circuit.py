import numpy as np
import pytest

from measure import spectrum
from model import bench, circuit, loop


def test_ideal_circuit_is_the_ideal_loop():
    x = loop.sine(0.566, 40, 4096)
    expected, _ = loop.run(x)
    found, _ = circuit.run(circuit.ideal(), x)
    assert np.array_equal(found, expected)


def test_in_band_noise_of_the_ideal_circuit_follows_the_ntf():
    print("ideal circuit, 4 records of 65536 samples with a busy input")
    x = np.random.default_rng(7).uniform(-0.3, 0.3, (4, 65536))
    y, _ = circuit.run(circuit.ideal(), x)
    measured = np.mean([loop.band_power(y[index] - x[index]) for index in range(4)])
    predicted = loop.STEP**2 / 12 * loop.ntf_band_gain()
    assert 10 * np.log10(measured / predicted) == pytest.approx(0, abs=1.0)


def test_input_noise_reaches_the_band_at_its_white_share():
    # 1 mV rms at the input sits about 14 dB over the quantization noise in the band
    x = np.random.default_rng(7).uniform(-0.3, 0.3, (8, 65536))
    noisy = circuit.with_errors(circuit.ideal(), noise1=1e-6)
    clean, _ = circuit.run(circuit.ideal(), x)
    found, _ = circuit.run(noisy, x, seed=3)
    added = np.mean([loop.band_power(found[index] - x[index]) - loop.band_power(clean[index] - x[index])
                     for index in range(8)])
    assert added == pytest.approx(1e-6 / loop.OSR, rel=0.2)


def test_path_mismatch_folds_a_tone_from_near_half_the_sample_rate():
    count, signal_bin, delta, amplitude = 4096, 37, 0.01, 0.2
    tone = loop.sine(amplitude, count // 2 - signal_bin, count)
    weighted = circuit.path_gains([1 + delta, 1 - delta], count)[0] * tone
    spectrum_amplitude = 2 * np.abs(np.fft.rfft(weighted)) / count
    assert spectrum_amplitude[signal_bin] == pytest.approx(delta * amplitude, rel=1e-9)
    assert spectrum_amplitude[count // 2 - signal_bin] == pytest.approx(amplitude, rel=1e-9)

    # Equal paths fold nothing
    plain = circuit.path_gains([1.0, 1.0], count)[0] * tone
    assert 2 * np.abs(np.fft.rfft(plain))[signal_bin] / count < 1e-12


def test_path_gains_take_path_a_on_even_samples():
    gains = circuit.path_gains([[1.1, 0.9], [1.0, 2.0]], 5)
    assert np.array_equal(gains, [[1.1, 0.9, 1.1, 0.9, 1.1], [1.0, 2.0, 1.0, 2.0, 1.0]])


def test_draw_gives_path_a_the_larger_units():
    found = circuit.draw(1, path_mismatch=0.005, unit_sigma=0.0)
    assert np.allclose(found.units[0], 1.005) and np.allclose(found.units[1], 0.995)
    assert (found.paths[0] - found.paths[1]) / (found.paths[0] + found.paths[1]) == pytest.approx(0.005)
    spread = np.concatenate([circuit.draw(seed, 0.0).units.ravel() for seed in range(1, 201)])
    # Each unit is the mean of two sides, so its spread is the unit sigma over the root of two
    assert np.std(spread) == pytest.approx(0.002 / np.sqrt(2), rel=0.1)
    assert np.array_equal(circuit.draw(5).units, circuit.draw(5).units)


def test_kt_over_c_of_the_first_integrator():
    assert circuit.kt_over_c(26.85, 0.4e-12) == pytest.approx(4 * 1.380649e-23 * 300 / 0.4e-12)
    assert circuit.kt_over_c(85, 0.4e-12) / loop.OSR == pytest.approx(1.5e-9, rel=0.05)


def test_finite_gain_leaks_the_integrator():
    pole, gain = circuit.integrator_terms(1000.0)
    assert 1 - pole == pytest.approx(1e-3, rel=0.01)
    assert 1 - gain == pytest.approx(2e-3, rel=0.01)
    assert circuit.integrator_terms(np.inf) == (1.0, 1.0)
    with pytest.raises(ValueError):
        circuit.integrator_terms(0.0)


def test_settling_in_its_linear_and_slewing_regions():
    tau, window = 2e-9, 10e-9
    # Small step: linear settling only, in either sign
    assert circuit.settle(np.array([0.01]), tau, 1e9, window)[0] == pytest.approx(0.01 * (1 - np.exp(-5)))
    assert circuit.settle(np.array([-0.01]), tau, 1e9, window)[0] == pytest.approx(-0.01 * (1 - np.exp(-5)))
    # Large step: 0.8 V at 100 V/us slews for 6 ns, then settles for 4 ns from 0.2 V away
    found = circuit.settle(np.array([0.8]), tau, 100e6, window)[0]
    assert found == pytest.approx(0.8 - 0.2 * np.exp(-2))
    # A step that the window cannot slew through
    assert circuit.settle(np.array([2.0]), tau, 100e6, window)[0] == pytest.approx(1.0)


def test_uncrossed_fs2_path_collapses_the_sndr():
    good = circuit.with_errors(circuit.ideal(), limit1=0.6, limit2=0.6)
    bad = circuit.with_errors(good, branch_b=1.0)
    x = bench.sine_input(-3, 80, 16384, 1)
    found = [bench.sndr(circuit.run(item, x)[0], 80, 16384)[0] for item in (good, bad)]
    assert found[0] > 60
    assert found[1] < 45


def test_halved_first_integrator_gain_is_seen():
    # Half the charge on both paths halves x1's coefficient, which the loop shows as a change of the codes
    half = circuit.Draw(units=np.full((2, circuit.UNITS), 0.5), paths=np.ones(2))
    x = bench.sine_input(-3, 80, 16384, 1)
    full, _ = circuit.run(circuit.ideal(), x)
    halved, _ = circuit.run(circuit.ideal(), x, [half])
    assert not np.array_equal(full, halved)


def test_input_that_is_not_finite_is_refused():
    with pytest.raises(ValueError):
        circuit.run(circuit.ideal(), np.array([0.0, np.nan]))
    with pytest.raises(ValueError):
        circuit.run(circuit.ideal(), np.zeros((2, 8)), [circuit.MATCHED])


def test_unstable_sign_pattern_still_gives_a_figure():
    # Both readings straight: the loop is unstable, the states rail at the clip and the SNDR is still a number
    unstable = circuit.with_errors(circuit.ideal(), read_b=1.0, limit1=0.6, limit2=0.6)
    x = bench.sine_input(-3, 80, 16384, 1)
    y, peak = circuit.run(unstable, x)
    assert np.isfinite(bench.sndr(y, 80, 16384)[0])
    assert peak[0] == pytest.approx(0.6)


def test_max_stable_level_from_a_sweep():
    rows = [(-20, 50.0, 49.0), (-6, 63.0, 62.0), (-3, 66.0, 65.0), (-1, 64.0, 63.0), (0, 45.0, 40.0), (1, 20.0, 10.0)]
    assert bench.max_stable(rows) == -1
    assert bench.max_stable(rows[:4]) == -1
    with pytest.raises(ValueError):
        bench.max_stable(rows[::-1])


def test_sndr_of_a_known_tone_in_white_noise():
    count, signal_bin = 65536 + bench.SETTLE, 320
    x = loop.sine(0.4, signal_bin, 65536)
    noise = np.random.default_rng(5).normal(0, 1e-3, 65536)
    record = np.concatenate([np.zeros(bench.SETTLE), x + noise])[None, :] * loop.FULL_SCALE
    expected = 10 * np.log10((0.4**2 / 2) / (1e-6 / loop.OSR))
    assert bench.sndr(record, signal_bin, 65536)[0] == pytest.approx(expected, abs=0.3)
    assert count > 65536
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(1024, np.nan), 5, 16)


def test_dc_transfer_of_the_ideal_loop_follows_the_input():
    inputs = np.array([-0.9, -0.45, 0.0, 0.3, 0.9])
    found = bench.dc_transfer(circuit.ideal(), inputs, samples=400)
    assert np.max(np.abs(found - inputs)) < 0.4 / 400 / 0.8 * 2 + 1e-9
