"""Reset release: virtual-ground common mode and the first valid codes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, wave

INTEGRATORS = ("xint1", "xint2", "xnyq.xint")
FIRST_RISE, HALF_PERIOD, VALID_AFTER, CHECKED = 50e-9, 50e-9, 4, 12


def release_time(time, level, vdd):
    rising = np.nonzero((level[:-1] < vdd / 2) & (level[1:] >= vdd / 2))[0]
    if rising.size != 1:
        raise wave.WaveError(f"rst_n rose {rising.size} times, the bench releases it once")
    return time[rising[0] + 1]


def fourth_sample(released):
    """Index of the fourth decision after release, as codes.instants counts samples.

    Decision k is taken at the clock edge FIRST_RISE + k HALF_PERIOD. An edge within half a nanosecond of the
    release counts as the release itself, because the fixture's clock and reset edges cross mid-supply together.
    """
    at_release = int(np.floor((released - FIRST_RISE) / HALF_PERIOD + 0.01))
    return at_release + VALID_AFTER


def worst_common_mode_mv(columns, at):
    """Largest distance of a virtual-ground pair's common mode from vcmlo at one instant, in mV."""
    time = columns["time"]
    reference = wave.at(time, columns["v(xdut.vcmlo)"], [at])[0]
    worst = 0.0
    for name in INTEGRATORS:
        pair = [wave.at(time, columns[f"v(xdut.{name}.{node})"], [at])[0] for node in ("vgp", "vgn")]
        worst = max(worst, abs(np.mean(pair) - reference) * 1e3)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise wave.WaveError("SIGNOFF_VDD is not set")
    names = ["time", *codes.BITS, "v(rst_n)", "v(xdut.vcmlo)"]
    names += [f"v(xdut.{name}.{node})" for name in INTEGRATORS for node in ("vgp", "vgn")]
    columns = wave.read(folder / "reset.txt", names)
    released = release_time(columns["time"], columns["v(rst_n)"], vdd)
    wave.report("vg_cm_mv", worst_common_mode_mv(columns, released + HALF_PERIOD))

    # Read every sample from the fourth after release; each must be a clean thermometer code
    first = fourth_sample(released)
    wave.report("release_ns", released * 1e9)
    wave.report("first_valid_ns", (FIRST_RISE + first * HALF_PERIOD) * 1e9)
    times = codes.instants(FIRST_RISE, HALF_PERIOD, CHECKED, skip=first)
    found = codes.sample(columns, times, vdd)
    wave.report("first_codes_mean_fs", float(codes.to_full_scale(found).mean()))


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"reset: {error}")
