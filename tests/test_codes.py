import numpy as np
import pytest

from measure import codes, wave

VDD, HALF = 1.2, 50e-9


def bits_for(sequence, first_rise=100e-9, settle=3e-9):
    """Thermometer waveforms that change 3 ns after each clock edge."""
    time, columns = [0.0], {name: [0.0] for name in codes.BITS}
    for index, code in enumerate(sequence):
        edge = first_rise + index * HALF + settle
        for name_index, name in enumerate(codes.BITS):
            level = VDD if code > name_index else 0.0
            columns[name] += [columns[name][-1], level]
        time += [edge - 50e-12, edge + 50e-12]
    time.append(time[-1] + HALF)
    for name in codes.BITS:
        columns[name].append(columns[name][-1])
    result = {name: np.array(values) for name, values in columns.items()}
    result["time"] = np.array(time)
    return result


def test_codes_read_in_time_order():
    sequence = [0, 1, 2, 3, 4, 3, 1]
    columns = bits_for(sequence)
    found = codes.sample(columns, codes.instants(100e-9, HALF, len(sequence)), VDD)
    assert list(found) == sequence


def test_reading_at_the_edge_instead_of_mid_sample_fails_or_lags():
    sequence = [0, 4, 0, 4]
    columns = bits_for(sequence)
    early = codes.sample(columns, 100e-9 + HALF * np.arange(4) + 1e-9, VDD)
    assert list(early) != sequence


def test_mean_error_sign_and_scale():
    assert codes.mean_error_pct([4, 4, 3, 3], 0.5) == pytest.approx(25.0)
    assert codes.mean_error_pct([0, 1], -0.5) == pytest.approx(-25.0)
    assert codes.to_full_scale([0, 2, 4]).tolist() == [-1.0, 0.0, 1.0]


def test_bad_inputs_fail():
    columns = bits_for([1, 2])
    columns["v(t3)"] = columns["v(t3)"] * 0 + VDD / 2
    with pytest.raises(wave.WaveError):
        codes.sample(columns, codes.instants(100e-9, HALF, 2), VDD)
    broken = bits_for([2])
    broken["v(t3)"] = broken["v(t0)"] * 0 + VDD
    broken["v(t2)"] = broken["v(t0)"] * 0
    with pytest.raises(wave.WaveError):
        codes.sample(broken, codes.instants(100e-9, HALF, 1), VDD)
    with pytest.raises(wave.WaveError):
        codes.sample(bits_for([1]), [5e-6], VDD)
    with pytest.raises(wave.WaveError):
        codes.to_full_scale([5])


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert wave.read(good, ["time", "v(a)"])["v(a)"].tolist() == [1, 2, 3]
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "missing.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n")
    with pytest.raises(wave.WaveError):
        wave.read(garbled, ["time", "v(a)"])
    with pytest.raises(wave.WaveError):
        wave.read(good, ["time", "v(b)"])
