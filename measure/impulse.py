"""Wiring of the fs/2 section, from the summer's response to one-sample pulses of x2."""

import os
import sys
from pathlib import Path

import numpy as np

from . import wave

# Summer output (the -x3 term) at each sample end from 500 ns on, in units of the pulse times the summer gain:
# a pulse in the path A sample at 600 ns, then one in the path B sample at 950 ns
EXPECTED = np.array([0, 0, 0, -1, 1, -1, 1, -1, 1, -1, 0, 0, 0], dtype=float)
FIRST_END, HALF_PERIOD, READ_BEFORE_END = 500e-9, 50e-9, 1e-9


def read_times():
    return FIRST_END + HALF_PERIOD * np.arange(EXPECTED.size) - READ_BEFORE_END


def wiring_error(terms, expected=EXPECTED):
    """Largest deviation from the expected term sequence after a least-squares scale; the scale must be positive."""
    terms = np.asarray(terms, dtype=float) - terms[0]
    if terms.size != expected.size:
        raise wave.WaveError(f"{terms.size} terms, expected {expected.size}")
    scale = float(terms @ expected / (expected @ expected))
    if scale <= 0:
        return float(np.abs(terms).max() / max(abs(scale), 1e-12) + 2), scale
    return float(np.abs(terms / scale - expected).max()), scale


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wave.read(folder / "impulse.txt", ["time", "v(sp)", "v(sn)"])
    terms = wave.at(columns["time"], columns["v(sp)"] - columns["v(sn)"], read_times())
    error, scale = wiring_error(terms)
    wave.report("wiring_error", error)
    wave.report("term_v", scale)


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"impulse: {error}")
