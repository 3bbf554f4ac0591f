import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import outputs, wave

ROOT = Path(__file__).resolve().parent.parent
VDD, RELEASE, EDGE, DELAY, END = 1.2, 475e-9, 0.2e-9, 2e-9, 2.675e-6
CODES = np.array([2, 3, 1, 4, 0, 2, 2, 3, 4, 4, 1, 0, 3, 2, 2, 1] * 3)


def steps(changes, start=0.0):
    """A waveform with 0.2 ns ramps through the (time, level) changes, on a 0.1 ns grid."""
    time = np.arange(0, END, 0.1e-9)
    points_t, points_v, level = [0.0], [start], start
    for instant, value in sorted(changes):
        points_t += [instant, instant + EDGE]
        points_v += [level, value]
        level = value
    return time, np.interp(time, points_t, points_v)


def record(codes=CODES, skew=0.0, t_delay=DELAY, y_a=None, y_b=None, y_late=0, missing_rise=None):
    """Columns as the deck writes them: period n's A decision on t after falling edge n, its B decision after
    rising edge n + 1, both on y_a and y_b after rising edge n + 2 + y_late."""
    periods = codes.size // 2
    a, b = codes[0::2], codes[1::2]
    y_a = a if y_a is None else y_a
    y_b = b if y_b is None else y_b
    rises = [outputs.FIRST_RISE + skew + n * outputs.PERIOD for n in range(periods + 3)]
    clock = []
    for n, rise in enumerate(rises):
        if n != missing_rise:
            clock += [(rise, VDD), (rise + outputs.PERIOD / 2, 0.0)]
    time, clk = steps(clock)
    columns = {"time": time, "v(clk)": clk, "v(rst_n)": steps([(RELEASE, VDD)])[1]}
    for bit in range(4):
        changes = [(rises[n] + outputs.PERIOD / 2 + t_delay, VDD * (a[n] > bit)) for n in range(periods)]
        changes += [(rises[n + 1] + t_delay, VDD * (b[n] > bit)) for n in range(periods)]
        columns[f"v(t{bit})"] = steps(changes)[1]
    for name, values in (("y_a", y_a), ("y_b", y_b)):
        for bit in range(3):
            changes = [(rises[n + 2 + y_late] + 0.5e-9, VDD * ((values[n] >> bit) & 1)) for n in range(periods)
                       if n + 2 + y_late < len(rises)]
            columns[f"v({name}{bit})"] = steps(changes)[1]
    return columns


def compare(columns):
    return outputs.compare(columns, VDD, outputs.reset.release_time(columns["time"], columns["v(rst_n)"], VDD))


def test_matching_stream_has_no_mismatch():
    pairs, mismatches, seen, margin = compare(record())
    assert (pairs, mismatches, seen) == (20, 0, 5)
    # The first period compared is the one whose A sample is taken on the first rising edge after release
    assert margin == pytest.approx(DELAY, abs=0.05e-9)


def test_race_margin_follows_the_decision_delay():
    assert compare(record(t_delay=4e-9))[3] == pytest.approx(4e-9, abs=0.05e-9)
    assert compare(record(t_delay=1e-9))[3] == pytest.approx(1e-9, abs=0.05e-9)


def test_known_wrong_codes_are_counted():
    wrong_a, wrong_b = CODES[0::2].copy(), CODES[1::2].copy()
    # Periods 5 and 9 lie inside the compared range, period 0 before release
    wrong_a[[0, 5]] = (wrong_a[[0, 5]] + 1) % 5
    wrong_b[[5, 9]] = (wrong_b[[5, 9]] + 2) % 5
    assert compare(record(y_a=wrong_a, y_b=wrong_b))[1] == 2


def test_swapped_outputs_are_caught():
    a, b = CODES[0::2], CODES[1::2]
    pairs, mismatches, _, _ = compare(record(y_a=b, y_b=a))
    compared = slice(4, 4 + pairs)
    assert mismatches == np.count_nonzero(a[compared] != b[compared]) > 0


def test_outputs_one_period_late_are_caught():
    assert compare(record(y_late=1))[1] > 10


def test_decision_before_the_edge_is_caught():
    # Each decision reaching t 3 ns before its edge: the A register takes B and the B register the next A
    a, b = CODES[0::2], CODES[1::2]
    pairs, mismatches, _, _ = compare(record(t_delay=-3e-9))
    following = np.append(a[1:], b[-1])
    compared = slice(4, 4 + pairs)
    assert mismatches == np.count_nonzero((a[compared] != b[compared]) | (b[compared] != following[compared])) > 0


def test_decision_on_the_edge_is_undecidable():
    # t half way through its ramp at the clock edge reads as a mismatch wherever a bit changes there
    assert compare(record(t_delay=-0.1e-9))[1] > 10


def test_clock_shifted_by_the_bench_is_followed():
    assert compare(record(skew=7e-9))[:2] == (20, 0)
    assert compare(record(skew=-7e-9))[:2] == (20, 0)


def test_missing_clock_edge_counts():
    pairs, mismatches, _, _ = compare(record(missing_rise=12))
    assert pairs == 20 and mismatches >= 1


def write_record(folder, columns):
    names = list(outputs.NAMES)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows[::5])
    (folder / "outputs.txt").write_text(text + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.outputs"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_step_prints_the_figures(tmp_path):
    write_record(tmp_path, record())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "mismatches = 0" in result.stdout and "pairs = 20" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "mismatches" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_record(tmp_path, record())
    lines = (tmp_path / "outputs.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "outputs.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "mismatches" not in result.stdout


def test_short_record_fails(tmp_path):
    columns = {name: values[: values.size // 2] for name, values in record().items()}
    write_record(tmp_path, columns)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "mismatches" not in result.stdout


def test_missing_column_fails():
    columns = record()
    del columns["v(y_b1)"]
    with pytest.raises(KeyError):
        compare(columns)
    with pytest.raises(wave.WaveError):
        wave.read(ROOT / "tests" / "cases" / "no_such_file.txt", outputs.NAMES)
