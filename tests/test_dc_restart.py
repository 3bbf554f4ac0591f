import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import wave
from model import blocks

ROOT = Path(__file__).parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dc = load("dc_bench", "benches/dc.py")
check = load("dc_check", "tools/dc_check.py")

DECK = ["* Modulator at a DC input", "r1 a 0 1k", ".tran 0.1n 21.7u 0 2.5n uic", ".control",
        "let record = 21.7u", ".endc", ".end"]


# Maximum step of the deck
def test_the_step_replaces_only_the_maximum_step_of_the_tran_line():
    changed = dc.with_step(DECK, "2.4n")
    assert changed[2] == ".tran 0.1n 21.7u 0 2.4n uic"
    assert changed[:2] == DECK[:2] and changed[3:] == DECK[3:]


def test_a_deck_without_one_tran_line_fails():
    with pytest.raises(blocks.BlockError):
        dc.with_step([line for line in DECK if not line.startswith(".tran")], "2.4n")
    with pytest.raises(blocks.BlockError):
        dc.with_step([*DECK, ".tran 0.1n 1u 0 1n uic"], "2.4n")


# Reading a stop from the log
def test_the_stop_instant_is_read_from_the_progress_line():
    text = ("progress: 9 of 10 tenths of the record simulated\ndoAnalyses: TRAN:  Timestep too small\n"
            "progress: the simulation stopped at 2.065e-05 s before the end of this tenth and no data is written\n")
    assert dc.stopped_at(text) == pytest.approx(20.65e-6)
    assert dc.stopped_at("progress: record done\n") is None


# The restart rule with a stand-in simulator
class Simulator:
    def __init__(self, folder, stops):
        self.folder, self.stops, self.steps = Path(folder), stops, []

    def __call__(self, folder, name, deck, nice=0):
        step = next(line for line in deck if line.startswith(".tran")).split()[4]
        self.steps.append(step)
        if step in self.stops:
            text = f"progress: the simulation stopped at {self.stops[step]} s\nTotal analysis time (seconds) = 10\n"
            (self.folder / f"{name}.log").write_text(text)
            raise blocks.BlockError("stopped")
        if step == "garbled":
            (self.folder / f"{name}.log").write_text("Error: unknown\n")
            raise blocks.BlockError("failed")
        return "progress: record done\nTotal analysis time (seconds) = 12\n"


def test_a_stopped_record_runs_again_with_the_next_step_and_is_counted(tmp_path, monkeypatch):
    simulator = Simulator(tmp_path, {"2.5n": "2.065e-05"})
    monkeypatch.setattr(dc.blocks, "simulate", simulator)
    text, restarts, cpu = dc.run_record(tmp_path, DECK)
    assert simulator.steps == ["2.5n", "2.4n"] and restarts == 1
    assert "record done" in text and cpu == 22


def test_a_record_that_runs_through_is_not_restarted(tmp_path, monkeypatch):
    simulator = Simulator(tmp_path, {})
    monkeypatch.setattr(dc.blocks, "simulate", simulator)
    assert dc.run_record(tmp_path, DECK)[1] == 0 and simulator.steps == ["2.5n"]


def test_stops_at_every_step_or_a_failure_that_is_no_stop_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(dc.blocks, "simulate", Simulator(tmp_path, {step: "1e-06" for step in dc.STEPS}))
    with pytest.raises(blocks.BlockError):
        dc.run_record(tmp_path, DECK)
    monkeypatch.setattr(dc.blocks, "simulate", Simulator(tmp_path, {}))
    with pytest.raises(blocks.BlockError):
        dc.run_record(tmp_path, DECK, steps=("garbled", "2.4n"))


# Comparing two records
def columns(stop=21.7e-6, count=43401):
    time = np.linspace(0, stop, count)
    found = {"time": time}
    for index, name in enumerate(("v(t0)", "v(t1)", "v(t2)", "v(t3)")):
        found[name] = np.full(len(time), 1.2 if index < 2 else 0.0)
    found["v(xdut.x1p)"] = 0.1 * np.sin(time / 1e-7)
    found["v(xdut.x1n)"] = np.zeros(len(time))
    return found


def test_compare_finds_the_x1_difference_in_mv_and_no_code_change():
    reference, other = columns(), columns()
    other["v(xdut.x1n)"] = other["v(xdut.x1n)"] - 0.15e-3
    difference, differing, instants, reads = check.compare(reference, other, 1.2)
    assert difference == pytest.approx(0.15, abs=1e-6)
    assert differing == 0 and instants == 401 and reads == 400


def test_compare_counts_differing_codes_over_the_shorter_record():
    reference, other = columns(), columns(12e-6, 24001)
    for name in ("v(t2)", "v(t3)"):
        other[name][other["time"] > 10e-6] = 1.2
    _, differing, instants, reads = check.compare(reference, other, 1.2)
    # Reads from 10 to 12 us: 50 ns + 50 ns (i + 0.5) for i = 199 to 238
    assert differing == 40 and reads == 207


def test_compare_refuses_records_without_a_sample_or_with_a_broken_code():
    with pytest.raises(wave.WaveError):
        check.compare(columns(), columns(1e-6, 2001), 1.2)
    broken = columns()
    broken["v(t3)"][:] = 1.2
    with pytest.raises(wave.WaveError):
        check.compare(columns(), broken, 1.2)


def test_the_record_is_cut_in_the_tran_line_and_the_control():
    cut = check.shortened(DECK, 12)
    assert cut[2] == ".tran 0.1n 12u 0 2.5n uic" and cut[4] == "let record = 12u"
    with pytest.raises(blocks.BlockError):
        check.shortened(DECK[:3], 12)


# The block runs' header
def test_the_block_runs_header_drops_only_the_dc_input():
    header = "* tt input_fs=0.3\n.temp 27\n.param vdd=1.2\n.param input_fs=0.3\n"
    assert dc.without_input(header) == "* tt input_fs=0.3\n.temp 27\n.param vdd=1.2\n"


def test_a_header_without_one_dc_input_fails():
    with pytest.raises(blocks.BlockError):
        dc.without_input("* tt\n.temp 27\n")
    with pytest.raises(blocks.BlockError):
        dc.without_input(".param input_fs=0.3\n.param input_fs=-0.45\n")
