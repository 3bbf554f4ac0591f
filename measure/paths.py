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


# Sign of the input in each integration after reset: path A, path B, path A, path B, ...
SIGNS = np.array([1, 1, -1, -1, 1, 1, -1, -1])


def mismatch(values, signs=SIGNS, first_is_a=True):
    """(A - B)/(A + B) of the path gains, from output values read at successive phase ends.

    Each path integrates the input with both signs equally often, so a constant step (the OTA offset)
    cancels out of its gain.
    """
    steps = np.diff(np.asarray(values, dtype=float))
    signs = np.asarray(signs)
    if steps.size != signs.size or steps.size < 4:
        raise wave.WaveError(f"{steps.size} steps read, the input pattern has {signs.size}")
    gains = steps * signs
    if gains.min() <= 0.2 * gains.max():
        raise wave.WaveError("a path did not integrate, or integrated with the wrong sign")
    for first in (0, 1):
        if sum(signs[first::2]) != 0:
            raise wave.WaveError("each path must see both signs equally often")
    path_a, path_b = (gains[0::2], gains[1::2]) if first_is_a else (gains[1::2], gains[0::2])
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
