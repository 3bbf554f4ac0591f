"""Tests of the loop gain measurement."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.logspace(1, 10, 181)

# source and load impedances at the break, so that both injections differ from the loop gain
SOURCE_OHM = 2e3
LOAD_FARAD = 0.5e-12


def single_pole(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCY / pole_hz)


def two_pole(gain, pole1_hz, pole2_hz):
    return gain / ((1 + 1j * FREQUENCY / pole1_hz) * (1 + 1j * FREQUENCY / pole2_hz))


def two_pole_answer(gain, pole1_hz, pole2_hz):
    """Unity-gain frequency and phase margin of a two-pole loop, solved by hand."""
    a, b = pole1_hz ** 2, pole2_hz ** 2
    # (1 + x/a)(1 + x/b) = gain^2 with x = f^2
    x = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - gain ** 2) / (a * b))) / (2 / (a * b))
    unity = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(unity / pole1_hz) + math.atan(unity / pole2_hz))
    return unity, margin


def injection_ratios(loop_gain):
    """Voltage and current injection ratios that a break between SOURCE_OHM and LOAD_FARAD reads."""
    source = SOURCE_OHM
    load = 1 / (2j * math.pi * FREQUENCY * LOAD_FARAD)
    forward = loop_gain * (source + load) / load
    return forward + source / load, (1 + forward) * load / source


def write_complex(path, values, frequency=FREQUENCY):
    with open(path, "w", encoding="ascii") as handle:
        for point, value in zip(frequency, values):
            handle.write(f" {point:.10e}  {value.real:.10e}  {value.imag:.10e} \n")


def write_run(folder, diff, cm, gain=1000.0, op=None, prefix=""):
    for name, loop_gain in (("diff", diff), ("cm", cm)):
        voltage_ratio, current_ratio = injection_ratios(loop_gain)
        write_complex(folder / f"{prefix}{name}_tv.dat", voltage_ratio)
        write_complex(folder / f"{prefix}{name}_ti.dat", current_ratio)
    write_complex(folder / f"{prefix}gain.dat", np.full(FREQUENCY.shape, gain, dtype=complex))
    point = {"outcm": 0.6, "outdiff": 0.0, "vgcm": 0.3, "vcmlo": 0.3, "vcm": 0.6}
    point.update(op or {})
    with open(folder / f"{prefix}op.txt", "w", encoding="ascii") as handle:
        for name, value in point.items():
            handle.write(f"{name} {value}\n")


def figures(folder):
    return dict(loop.analyse(str(folder)))


def test_single_pole(tmp_path):
    print("single pole: 60 dB, pole at 100 kHz")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    result = figures(tmp_path)
    assert result["ugf_diff_mhz"] == pytest.approx(1e5 * math.sqrt(1000 ** 2 - 1) / 1e6, rel=2e-3)
    assert result["pm_diff_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.05)
    assert result["ugf_cm_mhz"] == pytest.approx(1e6 * math.sqrt(100 ** 2 - 1) / 1e6, rel=2e-3)


def test_injections_alone_would_be_wrong(tmp_path):
    print("two pole: the voltage ratio alone reads a different margin")
    diff = two_pole(1000, 1e5, 1e8)
    voltage_ratio, _ = injection_ratios(diff)
    unity, margin = two_pole_answer(1000, 1e5, 1e8)
    naive = loop.crossings(FREQUENCY, voltage_ratio)
    assert abs(naive[0][1] - margin) > 3
    write_run(tmp_path, diff, single_pole(100, 1e6))
    result = figures(tmp_path)
    assert result["ugf_diff_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert result["pm_diff_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("worse", ["diff", "cm"])
def test_worst_margin_in_both_orders(tmp_path, worse):
    print(f"two loops, the lower margin in the {worse} loop")
    low = two_pole(1000, 1e5, 5e7)
    high = two_pole(1000, 1e5, 1e9)
    low_margin = two_pole_answer(1000, 1e5, 5e7)[1]
    high_margin = two_pole_answer(1000, 1e5, 1e9)[1]
    assert high_margin - low_margin > 20
    if worse == "diff":
        write_run(tmp_path, low, high)
    else:
        write_run(tmp_path, high, low)
    result = figures(tmp_path)
    other = "cm" if worse == "diff" else "diff"
    assert result["pm_deg"] == pytest.approx(low_margin, abs=0.2)
    assert result[f"pm_{worse}_deg"] == pytest.approx(low_margin, abs=0.2)
    assert result[f"pm_{other}_deg"] == pytest.approx(high_margin, abs=0.2)


def test_gain_is_the_ota_gain(tmp_path):
    print("gain: 631 reads 56.0 dB")
    write_run(tmp_path, single_pole(300, 1e5), single_pole(100, 1e6), gain=631.0)
    assert figures(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(631.0), abs=0.01)


def test_positive_feedback_fails(tmp_path):
    print("inverted loop must fail")
    write_run(tmp_path, -single_pole(1000, 1e5), single_pole(100, 1e6))
    with pytest.raises(loop.LoopError, match="negative feedback"):
        figures(tmp_path)


def test_no_crossing_fails(tmp_path):
    print("loop gain below unity must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(0.5, 1e6))
    with pytest.raises(loop.LoopError, match="never crosses"):
        figures(tmp_path)


def test_right_half_plane_pole_fails(tmp_path):
    print("phase lead from an unstable open loop must fail")
    unstable = 1000 / ((1 - 1j * FREQUENCY / 1e3) * (1 - 1j * FREQUENCY / 2e3) * (1 + 1j * FREQUENCY / 1e6))
    write_run(tmp_path, single_pole(1000, 1e5), unstable)
    with pytest.raises(loop.LoopError, match="phase leads"):
        figures(tmp_path)


@pytest.mark.parametrize("name", ["diff_tv.dat", "cm_ti.dat", "gain.dat", "op.txt"])
def test_missing_file_fails(tmp_path, name):
    print(f"missing {name} must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    os.remove(tmp_path / name)
    with pytest.raises(loop.LoopError, match="missing"):
        figures(tmp_path)


@pytest.mark.parametrize("text", ["", "1 2\n3 4\n", "1 2 x\n2 3 4\n", "1 nan 0\n2 1 0\n", "2 1 0\n1 1 0\n"])
def test_garbled_file_fails(tmp_path, text):
    print(f"garbled cm_tv.dat {text!r} must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    (tmp_path / "cm_tv.dat").write_text(text, encoding="ascii")
    with pytest.raises(loop.LoopError):
        figures(tmp_path)


def test_different_sweeps_fail(tmp_path):
    print("injections on different sweeps must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    voltage_ratio, _ = injection_ratios(single_pole(1000, 1e5))
    write_complex(tmp_path / "diff_tv.dat", voltage_ratio, FREQUENCY * 1.01)
    with pytest.raises(loop.LoopError, match="different sweeps"):
        figures(tmp_path)


def test_gain_off_frequency_fails(tmp_path):
    print("gain sweep that starts at 100 Hz must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    write_complex(tmp_path / "gain.dat", np.full(FREQUENCY.shape, 1000, dtype=complex), FREQUENCY * 10)
    with pytest.raises(loop.LoopError, match="10 Hz"):
        figures(tmp_path)


@pytest.mark.parametrize("point", [{"outcm": 0.45}, {"outdiff": -0.2}, {"vgcm": 0.4}])
def test_operating_point_off_fails(tmp_path, point):
    print(f"operating point {point} must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6), op=point)
    with pytest.raises(loop.LoopError, match="not near"):
        figures(tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    print("garbled op.txt must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6))
    (tmp_path / "op.txt").write_text("outcm\nvcm 0.6\n", encoding="ascii")
    with pytest.raises(loop.LoopError):
        figures(tmp_path)


@pytest.mark.parametrize("worse", ["p1", "p2"])
def test_lower_phase_in_both_orders(tmp_path, worse):
    print(f"two held phases, the lower common-mode margin and gain in {worse}")
    low = two_pole(100, 1e6, 5e7)
    high = two_pole(100, 1e6, 1e9)
    low_margin = two_pole_answer(100, 1e6, 5e7)[1]
    high_margin = two_pole_answer(100, 1e6, 1e9)[1]
    diff_margin = two_pole_answer(1000, 1e5, 1e10)[1]
    assert high_margin - low_margin > 10
    other = "p2" if worse == "p1" else "p1"
    write_run(tmp_path, two_pole(1000, 1e5, 1e10), low, gain=500.0, prefix=f"{worse}_")
    write_run(tmp_path, two_pole(1000, 1e5, 1e10), high, gain=1000.0, prefix=f"{other}_")
    result = dict(loop.analyse(str(tmp_path), ("p1", "p2")))
    assert result["pm_deg"] == pytest.approx(low_margin, abs=0.2)
    assert result["pm_cm_deg"] == pytest.approx(low_margin, abs=0.2)
    assert result[f"pm_cm_{worse}_deg"] == pytest.approx(low_margin, abs=0.2)
    assert result[f"pm_cm_{other}_deg"] == pytest.approx(high_margin, abs=0.2)
    assert result["pm_diff_deg"] == pytest.approx(diff_margin, abs=0.2)
    assert result["gain_db"] == pytest.approx(20 * math.log10(500.0), abs=0.01)
    assert result[f"gain_{other}_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("name", ["p2_cm_tv.dat", "p2_op.txt", "p1_gain.dat"])
def test_missing_phase_fails(tmp_path, name):
    print(f"missing {name} of a held phase must fail")
    for prefix in ("p1_", "p2_"):
        write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6), prefix=prefix)
    os.remove(tmp_path / name)
    with pytest.raises(loop.LoopError, match="missing"):
        loop.analyse(str(tmp_path), ("p1", "p2"))


def test_phase_operating_point_off_fails(tmp_path):
    print("an operating point off in p2 alone must fail")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6), prefix="p1_")
    write_run(tmp_path, single_pole(1000, 1e5), single_pole(100, 1e6), op={"outcm": 0.75}, prefix="p2_")
    with pytest.raises(loop.LoopError, match="not near"):
        loop.analyse(str(tmp_path), ("p1", "p2"))


@pytest.mark.parametrize("arguments", [["--phases"], ["--phase", "p1,p2"], ["--phases", "p1,p1"],
                                       ["--phases", "p1,"], ["p1"]])
def test_bad_phase_arguments_fail(arguments):
    print(f"arguments {arguments} must fail")
    with pytest.raises(loop.LoopError):
        loop.parse_phases(arguments)


def run_module(folder, arguments=()):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.loop", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_command_prints_figures(tmp_path):
    print("post script prints name = number")
    write_run(tmp_path, single_pole(1000, 1e5), two_pole(1000, 1e5, 5e7))
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"gain_db", "pm_deg", "pm_diff_deg", "ugf_diff_mhz", "pm_cm_deg", "ugf_cm_mhz"}
    assert float(printed["pm_deg"]) == pytest.approx(two_pole_answer(1000, 1e5, 5e7)[1], abs=0.2)


def test_command_fails_without_data(tmp_path):
    print("post script on an empty folder or none must exit non-zero")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert run_module(None).returncode != 0


def test_command_prints_both_phases(tmp_path):
    print("post script with --phases p1,p2 prints the lower margin and each phase's")
    write_run(tmp_path, single_pole(1000, 1e5), two_pole(1000, 1e5, 1e9), prefix="p1_")
    write_run(tmp_path, single_pole(1000, 1e5), two_pole(1000, 1e5, 5e7), prefix="p2_")
    result = run_module(tmp_path, ["--phases", "p1,p2"])
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(two_pole_answer(1000, 1e5, 5e7)[1], abs=0.2)
    assert float(printed["pm_cm_p1_deg"]) == pytest.approx(two_pole_answer(1000, 1e5, 1e9)[1], abs=0.2)
    assert "ugf_diff_p2_mhz" in printed
    assert run_module(tmp_path).returncode != 0
