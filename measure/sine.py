"""SNDR of the modulator's output record in the sine bench."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, spectrum, wave

FIRST_RISE, HALF_PERIOD = 50e-9, 50e-9
START_UP_SAMPLES, RECORD, SIGNAL_BIN, BAND_BINS = 32, 1024, 5, 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise wave.WaveError("SIGNOFF_VDD is not set")
    columns = wave.read(folder / "sine.txt", ["time", *codes.BITS, "v(xdut.x1p)", "v(xdut.x1n)"])
    times = codes.instants(FIRST_RISE, HALF_PERIOD, RECORD, skip=START_UP_SAMPLES)
    output = codes.to_full_scale(codes.sample(columns, times, vdd))
    np.savetxt(folder / "codes.txt", output, fmt="%.2f")
    wave.report("sndr_db", spectrum.sndr_db(output, SIGNAL_BIN, BAND_BINS))
    swing = columns["v(xdut.x1p)"] - columns["v(xdut.x1n)"]
    wave.report("x1_peak_v", float(np.abs(swing[columns["time"] > times[0]]).max()))


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"sine: {error}")
