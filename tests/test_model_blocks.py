import math
import multiprocessing
import re
import time
from pathlib import Path

import numpy as np
import pytest

from measure import impulse
from model import blocks, circuit

ROOT = Path(__file__).resolve().parent.parent


def test_section_branch_of_the_expected_wiring():
    branch_b, read_a, read_b = blocks.section_branch(impulse.EXPECTED)
    assert (branch_b, read_a, read_b) == pytest.approx((-1.0, 1.0, -1.0))


def test_section_branch_of_an_uncrossed_path_b():
    terms = impulse.EXPECTED.copy()
    terms[10:] = [2.0, -2.0, 2.0]
    branch_b, read_a, read_b = blocks.section_branch(terms)
    assert branch_b == pytest.approx(1.0)
    assert (read_a, read_b) == pytest.approx((1.0, -1.0))


def test_section_branch_keeps_gain_and_sign_of_the_readings():
    branch_b, read_a, read_b = blocks.section_branch(0.5 * impulse.EXPECTED)
    assert (branch_b, read_a, read_b) == pytest.approx((-1.0, 0.5, -0.5))
    branch_b, read_a, read_b = blocks.section_branch(-impulse.EXPECTED)
    assert (branch_b, read_a, read_b) == pytest.approx((-1.0, -1.0, 1.0))


def test_section_branch_refuses_garbled_terms():
    with pytest.raises(blocks.BlockError):
        blocks.section_branch(impulse.EXPECTED[:-1])
    garbled = impulse.EXPECTED.copy()
    garbled[5] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.section_branch(garbled)


def test_time_constant_gives_back_the_settling_time():
    step, slew, tau = 0.8, 100e6, 2e-9
    settle_s = (step / slew - tau) + tau * math.log(slew * tau / (1e-3 * step))
    assert blocks.time_constant(settle_s, slew, step) == pytest.approx(tau, rel=1e-6)
    # Linear settling alone
    assert blocks.time_constant(7 * math.log(1000) * 1e-9, 1e12, step) == pytest.approx(7e-9, rel=1e-6)


def step_response(start, end, step, slew, tau, grid):
    """A full-scale step that slews, then settles linearly, over one window."""
    time = np.arange(start, end, grid)
    elapsed = time - start
    size = np.abs(step)
    slewing = size / slew - tau
    reached = np.where(elapsed < slewing, slew * elapsed, size - slew * tau * np.exp(-(elapsed - slewing) / tau))
    return time, np.sign(step) * reached


def record(slews, tau, step=0.8, grid=5e-12):
    """Windows of 48 ns, one a slew rate, stepping alternately up and down."""
    times, outputs, windows, level = [], [], [], 0.0
    for index, slew in enumerate(slews):
        start = 100e-9 * (index + 1)
        sign = 1 if index % 2 == 0 else -1
        time, moved = step_response(start, start + 48e-9, sign * step, slew, tau, grid)
        times += [np.array([start - 10e-9]), time]
        outputs += [np.array([level]), level + moved]
        level += moved[-1]
        windows.append((start, start + 48e-9 - grid))
    return np.concatenate(times), np.concatenate(outputs), windows


def test_settling_reads_slew_and_time_constant_of_the_slowest_step():
    tau = 0.5e-9
    for slews in ([100e6, 200e6, 200e6, 200e6], [200e6, 200e6, 200e6, 100e6]):
        time, output, windows = record(slews, tau)
        found_tau, found_slew = blocks.settling(time, output, windows)
        assert found_slew == pytest.approx(100e6, rel=0.01)
        assert found_tau == pytest.approx(tau, rel=0.05)


def test_settling_needs_four_steps():
    time, output, windows = record([100e6] * 3, 0.5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.settling(time, output, windows)


def test_crossing_time_of_a_falling_ramp():
    time = np.linspace(0, 10e-9, 11)
    error = np.linspace(1.0, 0.0, 11)
    assert blocks.crossing_time(time, error, 0.25) == pytest.approx(7.5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.crossing_time(time, error + 2, 0.25)


def test_onoise_total_is_read_and_squared():
    assert blocks.onoise_total("No. of Data Rows : 1\nonoise_total = 4.0e-04\n") == pytest.approx(1.6e-7)
    with pytest.raises(blocks.BlockError):
        blocks.onoise_total("inoise_total = 1e-6\n")
    with pytest.raises((blocks.BlockError, ValueError)):
        blocks.onoise_total("onoise_total = garbled\n")


def test_noise_deck_closes_the_loop_bench_without_its_dc_paths_noise():
    body = ["title", "rdcp fbp vgp 100Meg", "vinjp bp ap dc 0 ac 0", ".control", "ac dec 20 10 10g", ".endc"]
    deck = blocks.noise_deck(body)
    assert "rdcp fbp vgp 100Meg noisy=0" in deck
    assert not any(line.startswith("ac ") for line in deck)
    assert any(line.startswith("noise v(ap,an) vinjp") for line in deck)


def test_loop_phases_match_the_benches():
    print("each loop bench's phases, as its deck runs them and its post script reads them")
    config = (ROOT / "signoff" / "dsmod.toml").read_text(encoding="ascii")
    for index, phases in blocks.LOOP_PHASES.items():
        deck = (ROOT / "benches" / f"loop{index}.sp").read_text(encoding="ascii")
        found = re.findall(r"^\s*foreach phase (.+)$", deck, re.M)
        assert (tuple(found[0].split()) if found else ()) == phases
        post = re.search(rf'name = "loop{index}"\ndeck = .*\npost = "(.*)"', config).group(1)
        expected = "python3 -m measure.loop" + (f" --phases {','.join(phases)}" if phases else "")
        assert post == expected


def test_printed_figure_must_be_there():
    assert blocks.printed("farad = 1.02e-13\n", "farad") == pytest.approx(1.02e-13)
    with pytest.raises(blocks.BlockError):
        blocks.printed("nothing here\n", "farad")


def test_corner_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.corner_environment()


def test_model_parameters_default_to_the_ideal_loop():
    assert circuit.Circuit() == circuit.ideal()


HEADER = Path(__file__).parent / "fixtures" / "signoff_header_tt.spice"


def test_mismatch_header_takes_the_mismatch_section_and_the_seed():
    text = blocks.mismatch_header(HEADER.read_text(), "tt", 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text
    assert text.count("seed=") == 1
    # The rest of the header stays as signoff wrote it
    assert ".temp 27" in text and "rshunt=1e12" in text


def test_mismatch_header_adds_a_seed_where_the_header_has_none():
    plain = HEADER.read_text().replace(" seed=1", "")
    assert blocks.mismatch_header(plain, "tt", 3).rstrip().endswith(".option seed=3")


def test_mismatch_header_refuses_a_wrong_or_missing_section():
    text = HEADER.read_text()
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text, "ss", 1)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text.replace("cornerMOSlv.lib", "cornerRES2.lib"), "tt", 1)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text.replace("mos_tt", "mos_nokit"), "nokit", 1)
    with pytest.raises(blocks.BlockError):
        blocks.mismatch_header(text, "tt", 0)


def threshold_log(values, skip=None):
    lines = []
    for row, side in enumerate("ab"):
        for column in range(4):
            if (row, column) != skip:
                lines.append(f"threshold{column}_{side}_mv = {values[row][column]}")
    return "\n".join(lines) + "\n"


def test_threshold_table_reads_both_sets_in_volts():
    values = [[-12.5, 3.0, -4.0, 20.0], [1.0, -2.0, 0.5, -30.25]]
    table = blocks.threshold_table(threshold_log(values))
    assert table == pytest.approx(np.array(values) * 1e-3)
    assert table[0, 3] == pytest.approx(0.020) and table[1, 3] == pytest.approx(-0.03025)


def test_threshold_table_refuses_a_missing_or_garbled_figure():
    values = [[1.0] * 4, [2.0] * 4]
    with pytest.raises(blocks.BlockError):
        blocks.threshold_table(threshold_log(values, skip=(1, 2)))
    with pytest.raises(blocks.BlockError):
        blocks.threshold_table(threshold_log(values).replace("threshold2_a_mv = 1.0", "threshold2_a_mv = nan"))
    with pytest.raises(blocks.BlockError):
        blocks.threshold_table(threshold_log(values).replace("threshold0_b_mv = 2.0", "threshold0_b_mv = ?"))


def test_held_gain_is_read_and_must_be_a_summers():
    assert blocks.held_gain("gain_a = 0.3\ngain = 0.2098\n") == pytest.approx(0.2098)
    for text in ("gain = 20\n", "gain = -0.2\n", "gain_a = 0.2\n", "gain = none\n"):
        with pytest.raises((blocks.BlockError, ValueError)):
            blocks.held_gain(text)


def test_process_of_a_corner_is_the_kits():
    assert blocks.process_of("ss_cold") == "ss"
    assert blocks.process_of("ff_hot_low") == "ff"
    assert blocks.process_of("tt") == "tt"
    with pytest.raises(blocks.BlockError):
        blocks.process_of("nokit_cold")


def test_failures_let_only_the_named_measurement_fail():
    log = ["Error: measure  crossing  when(WHEN) : out of interval\n", "note: fine\n"]
    assert blocks.failures(log, ("crossing",)) == []
    assert blocks.failures(log) == ["Error: measure  crossing  when(WHEN) : out of interval"]
    other = ["Error: measure  held1  find(AT) : out of interval\n", "Error: unknown subckt: comparator\n"]
    assert len(blocks.failures(other, ("crossing",))) == 2


# Block runs shared through the store
def corner_files(folder, header="* tt\n.temp 27\n", netlist=".subckt unit a b\nr1 a b 1k\n.ends\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return blocks.corner_deck(["unit run", "x1 a 0 unit", ".op"], folder / "header.spice", folder / "cells.spice")


def test_the_key_follows_the_contents_of_the_included_files_not_their_paths(tmp_path):
    first = blocks.run_key("unit", corner_files(tmp_path / "dc"))
    assert blocks.run_key("unit", corner_files(tmp_path / "model")) == first
    assert blocks.run_key("unit", corner_files(tmp_path / "hot", header="* tt\n.temp 85\n")) != first
    assert blocks.run_key("unit", corner_files(tmp_path / "cell", netlist=".subckt unit a b\n.ends\n")) != first
    assert blocks.run_key("other", corner_files(tmp_path / "dc")) != first
    assert blocks.run_key("unit", corner_files(tmp_path / "dc"), may_fail=("crossing",)) != first
    assert blocks.run_key("unit", corner_files(tmp_path / "noted", header="* tt input_fs=0.3\n.temp 27\n")) == first
    noted = "* The cells of bench dc\n.subckt unit a b\nr1 a b 1k\n.ends\n"
    assert blocks.run_key("unit", corner_files(tmp_path / "cells", netlist=noted)) == first


def test_a_missing_included_file_fails(tmp_path):
    deck = corner_files(tmp_path / "dc")
    (tmp_path / "dc" / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.run_key("unit", deck)


class Simulator:
    """Stands in for ngspice: writes a log and a data file, or fails."""

    def __init__(self, fail=False):
        self.runs, self.fail = 0, fail

    def __call__(self, folder, name, deck, nice=0, may_fail=()):
        self.runs += 1
        folder.mkdir(parents=True, exist_ok=True)
        if self.fail:
            raise blocks.BlockError(f"{name} failed")
        (folder / "data.txt").write_text(f"run {self.runs}\n")
        text = "farad = 1.0e-13\nTotal analysis time (seconds) = 12.5\n"
        (folder / f"{name}.log").write_text(text)
        return text


def test_a_second_run_of_the_same_deck_takes_the_first_ones_files(tmp_path, monkeypatch):
    simulator = Simulator()
    monkeypatch.setattr(blocks, "simulate", simulator)
    monkeypatch.setattr(blocks, "STORE", tmp_path / "store")
    first = blocks.reuse(tmp_path / "dc" / "unit", "unit", corner_files(tmp_path / "dc"))
    second = blocks.reuse(tmp_path / "model" / "unit", "unit", corner_files(tmp_path / "model"))
    assert simulator.runs == 1
    assert (tmp_path / "model" / "unit" / "data.txt").read_text() == "run 1\n"
    assert blocks.printed(second, "farad") == blocks.printed(first, "farad")
    assert blocks.cpu_seconds(first) == 12.5 and blocks.cpu_seconds(second) == 0.0


def test_a_run_of_other_files_is_simulated_again(tmp_path, monkeypatch):
    simulator = Simulator()
    monkeypatch.setattr(blocks, "simulate", simulator)
    monkeypatch.setattr(blocks, "STORE", tmp_path / "store")
    blocks.reuse(tmp_path / "tt" / "unit", "unit", corner_files(tmp_path / "tt"))
    blocks.reuse(tmp_path / "hot" / "unit", "unit", corner_files(tmp_path / "hot", header="* tt\n.temp 85\n"))
    assert simulator.runs == 2
    assert (tmp_path / "hot" / "unit" / "data.txt").read_text() == "run 2\n"


def test_a_failed_run_stores_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", Simulator(fail=True))
    monkeypatch.setattr(blocks, "STORE", tmp_path / "store")
    with pytest.raises(blocks.BlockError):
        blocks.reuse(tmp_path / "dc" / "unit", "unit", corner_files(tmp_path / "dc"))
    simulator = Simulator()
    monkeypatch.setattr(blocks, "simulate", simulator)
    blocks.reuse(tmp_path / "model" / "unit", "unit", corner_files(tmp_path / "model"))
    assert simulator.runs == 1


class SlowSimulator(Simulator):
    """A stand-in that takes a while and counts its runs in a file that both processes see."""

    def __init__(self, count):
        super().__init__()
        self.count = count

    def __call__(self, folder, name, deck, nice=0, may_fail=()):
        with open(self.count, "a") as handle:
            handle.write("run\n")
        time.sleep(0.5)
        return super().__call__(folder, name, deck, nice, may_fail)


def test_two_runs_at_once_simulate_the_block_once(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "simulate", SlowSimulator(tmp_path / "count"))
    monkeypatch.setattr(blocks, "STORE", tmp_path / "store")
    decks = {name: corner_files(tmp_path / name) for name in ("dc", "model")}
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=blocks.reuse, args=(tmp_path / name / "unit", "unit", deck))
               for name, deck in decks.items()]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(timeout=30)
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert (tmp_path / "count").read_text() == "run\n"
    assert (tmp_path / "dc" / "unit" / "data.txt").read_text() == (tmp_path / "model" / "unit" / "data.txt").read_text()
