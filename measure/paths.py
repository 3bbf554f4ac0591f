"""Gain of first-integrator path A against path B."""

import os
import sys
from pathlib import Path

import numpy as np

from . import wave

FIRST_RISE, HALF_PERIOD, FIRST_PHASE_END, PHASES = 50e-9, 50e-9, 500e-9, 8
READ_BEFORE_END = 2e-9


def phase_ends(count=PHASES, first=FIRST_PHASE_END):
    """Read times just before each phase ends, starting with the end of the last phase in reset."""
    return first + HALF_PERIOD * np.arange(count + 1) - READ_BEFORE_END


def mismatch(values, first_is_a=True):
    """(A - B)/(A + B) of the mean step sizes, from output values read at successive phase ends."""
    steps = np.abs(np.diff(np.asarray(values, dtype=float)))
    if steps.size < 4 or steps.size % 2:
        raise wave.WaveError("need an even number of at least four steps")
    if steps.min() < 0.2 * steps.max():
        raise wave.WaveError("a path did not integrate (a step is near zero)")
    path_a, path_b = (steps[0::2], steps[1::2]) if first_is_a else (steps[1::2], steps[0::2])
    return (path_a.mean() - path_b.mean()) / (path_a.mean() + path_b.mean())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wave.read(folder / "paths.txt", ["time", "v(x1p)", "v(x1n)"])
    output = columns["v(x1p)"] - columns["v(x1n)"]
    # The first integration after reset ends at 550 ns and is path A's (p2 while the clock is low)
    values = wave.at(columns["time"], output, phase_ends())
    signed = mismatch(values, first_is_a=True)
    wave.report("mismatch_pct", abs(signed) * 100)
    wave.report("signed_mismatch_pct", signed * 100)
    wave.report("step_v", float(np.abs(np.diff(values)).mean()))


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"paths: {error}")
