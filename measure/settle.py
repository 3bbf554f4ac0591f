"""Settling time of the first integrator within one integration phase."""

import os
import sys
from pathlib import Path

import numpy as np

from . import wave


def settle_ns(time, output, start, end, step, tolerance=1e-3):
    """Time from start until the output stays within tolerance * step of its value at end."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise wave.WaveError("fewer than ten points in the integration phase")
    window_time, window_output = time[inside], output[inside]
    final = window_output[-1]
    moved = final - window_output[0]
    if abs(moved) < 0.5 * abs(step) or np.sign(moved) != np.sign(step):
        raise wave.WaveError(f"the output moved {moved:.4g} V in the phase, not the step of {step:.4g} V")
    outside = np.nonzero(np.abs(window_output - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise wave.WaveError("the output never settled inside the phase")
    # Interpolate the crossing of the error band after the last point outside it
    error_before = abs(window_output[last] - final)
    error_after = abs(window_output[last + 1] - final)
    band = tolerance * abs(step)
    share = (error_before - band) / (error_before - error_after) if error_before != error_after else 0.0
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return (crossing - start) * 1e9


FULL_SCALE_STEP = 0.8


def phases(time, level, vdd):
    """(start, end) of every complete high interval of a phase: from its rise through half the supply to the
    last instant before its fall at 98% of the supply, when the switches it drives begin to open."""
    high, on = level > vdd / 2, level > 0.98 * vdd
    rises = [time[index + 1] for index in np.nonzero(~high[:-1] & high[1:])[0]]
    ends = [time[index] for index in np.nonzero(on[:-1] & ~on[1:])[0]]
    return [(rise, min(end for end in ends if end > rise)) for rise in rises if any(end > rise for end in ends)]


def worst(time, output, windows, step=FULL_SCALE_STEP):
    """The longest settling time over the windows in which the output stepped by about the full-scale step."""
    times = []
    for start, end in windows:
        before, after = np.interp([start, end], time, output)
        if abs(abs(after - before) - step) < 0.1 * step:
            times.append(settle_ns(time, output, start, end, np.sign(after - before) * step))
    if len(times) < 4:
        raise wave.WaveError(f"only {len(times)} full-scale steps found, the bench makes four")
    return max(times), len(times)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wave.read(folder / "settle.txt", ["time", "v(p1)", "v(p2)", "v(x1p)", "v(x1n)"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise wave.WaveError("SIGNOFF_VDD is not set")
    time = columns["time"]
    output = columns["v(x1p)"] - columns["v(x1n)"]
    windows = phases(time, columns["v(p1)"], vdd) + phases(time, columns["v(p2)"], vdd)
    slowest, count = worst(time, output, windows)
    wave.report("settle_ns", slowest)
    wave.report("steps", count)


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"settle: {error}")
