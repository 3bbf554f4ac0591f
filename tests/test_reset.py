import numpy as np
import pytest

from measure import codes, reset, wave


def test_release_time_and_single_edge():
    time = np.linspace(0, 1e-6, 1001)
    level = np.where(time > 450e-9, 1.2, 0.0)
    assert reset.release_time(time, level, 1.2) == pytest.approx(450e-9, abs=1.1e-9)
    twice = np.where((time > 300e-9) & (time < 400e-9) | (time > 600e-9), 1.2, 0.0)
    with pytest.raises(wave.WaveError):
        reset.release_time(time, twice, 1.2)


def test_worst_common_mode_in_both_orders():
    time = np.linspace(0, 1e-6, 101)
    for offsets in ((0.010, 0.030, 0.0), (0.030, 0.010, 0.0), (0.0, -0.020, 0.005)):
        columns = {"time": time, "v(xdut.vcmlo)": np.full(101, 0.3)}
        for name, offset in zip(reset.INTEGRATORS, offsets):
            columns[f"v(xdut.{name}.vgp)"] = np.full(101, 0.3 + offset + 0.1)
            columns[f"v(xdut.{name}.vgn)"] = np.full(101, 0.3 + offset - 0.1)
        assert reset.worst_common_mode_mv(columns, 500e-9) == pytest.approx(max(map(abs, offsets)) * 1e3)


def test_missing_node_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(KeyError):
        reset.worst_common_mode_mv({"time": time, "v(xdut.vcmlo)": time}, 5e-7)


def test_fourth_sample_after_release_at_an_edge_and_in_each_phase():
    # Edges at 450, 500, 550, 600, 650 and 700 ns; the fixture's reset edge crosses mid-supply 0.1 ns late
    cases = {450.1e-9: 650e-9, 449.9e-9: 650e-9, 475.1e-9: 650e-9, 499.0e-9: 650e-9, 525.1e-9: 700e-9, 550.1e-9: 750e-9}
    for released, edge in cases.items():
        first = reset.fourth_sample(released)
        assert reset.FIRST_RISE + first * reset.HALF_PERIOD == pytest.approx(edge)
        # The read time lies half a sample after that edge
        assert codes.instants(reset.FIRST_RISE, reset.HALF_PERIOD, 1, skip=first)[0] == pytest.approx(edge + 25e-9)


def test_release_time_in_the_middle_of_each_phase():
    time = np.linspace(0, 1e-6, 10001)
    for release in (475e-9, 525e-9):
        level = np.clip((time - release) / 200e-12, 0, 1) * 1.08
        assert reset.release_time(time, level, 1.08) == pytest.approx(release + 100e-12, abs=0.11e-9)
