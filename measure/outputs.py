"""Output registers: y_a and y_b against the thermometer codes of their samples."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, reset, wave

FIRST_RISE, PERIOD = 50e-9, 100e-9
GUARD = 5e-9
MIN_PAIRS = 20
Y_A = ("v(y_a0)", "v(y_a1)", "v(y_a2)")
Y_B = ("v(y_b0)", "v(y_b1)", "v(y_b2)")
NAMES = ("time", "v(clk)", "v(rst_n)", *codes.BITS, *Y_A, *Y_B)


def crossings(time, level, threshold, rising):
    """Times at which level crosses threshold in one direction, interpolated."""
    above = level >= threshold
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    start, end = level[index], level[index + 1]
    return time[index] + (threshold - start) * (time[index + 1] - time[index]) / (end - start)


def levels(columns, names, instant, vdd):
    """Logic levels of the named signals at one instant, or None if one lies between the levels."""
    values = np.array([wave.at(columns["time"], columns[name], [instant])[0] for name in names])
    high, low = values > 0.7 * vdd, values < 0.3 * vdd
    if not np.all(high | low):
        return None
    return high


def thermometer(columns, instant, vdd):
    """Code 0 to 4 of t at one instant, or None if undecidable or not a thermometer code."""
    high = levels(columns, codes.BITS, instant, vdd)
    if high is None or np.any(np.diff(high.astype(int)) > 0):
        return None
    return int(high.sum())


def binary(columns, names, instant, vdd):
    """Value of a binary code, LSB first, at one instant, or None if undecidable."""
    high = levels(columns, names, instant, vdd)
    if high is None:
        return None
    return int(sum(1 << bit for bit, value in enumerate(high) if value))


def after(edges, instant, within):
    """First edge after instant and no later than instant + within, or None."""
    later = edges[(edges > instant) & (edges <= instant + within)]
    return later[0] if later.size else None


def race_margin(columns, edges, vdd):
    """Least time from a clock edge to the next crossing of a t bit within half a period, or None."""
    changes = np.sort(np.concatenate([crossings(columns["time"], columns[name], vdd / 2, rising)
                                      for name in codes.BITS for rising in (True, False)]))
    margins = [change - edge for edge in edges
               if (change := after(changes, edge, PERIOD / 2)) is not None]
    return min(margins) if margins else None


def compare(columns, vdd, released):
    """Pairs compared, mismatches, codes seen and race margin, from release to the end of the record.

    The A decision of a period is taken from t at the rising clk edge that ends the period, the B decision at
    the falling edge after it, and both are compared with y_a and y_b in the middle of the next period. A
    nominal rising edge with no clock edge near it, or a sample that cannot be read, counts as a mismatch.
    """
    time, clock = columns["time"], columns["v(clk)"]
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    first = int(np.ceil((released + GUARD - FIRST_RISE) / PERIOD))
    last = int(np.floor((time[-1] - FIRST_RISE - 1.5 * PERIOD) / PERIOD))
    pairs = mismatches = 0
    seen, used = set(), []
    for index in range(first, last + 1):
        pairs += 1
        nominal = FIRST_RISE + index * PERIOD
        near = rises[np.abs(rises - nominal) < PERIOD / 4]
        rise_a = near[0] if near.size else None
        fall_b = after(falls, rise_a, PERIOD) if rise_a is not None else None
        rise_y = after(rises, rise_a, 1.25 * PERIOD) if rise_a is not None else None
        read = after(falls, rise_y, PERIOD) if rise_y is not None else None
        if read is None:
            mismatches += 1
            continue
        used += [rise_a, fall_b]
        samples = (thermometer(columns, rise_a, vdd), thermometer(columns, fall_b, vdd))
        outputs = (binary(columns, Y_A, read, vdd), binary(columns, Y_B, read, vdd))
        seen.update(code for code in samples if code is not None)
        if None in samples or samples != outputs:
            mismatches += 1
    return pairs, mismatches, len(seen), race_margin(columns, np.array(used), vdd)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise wave.WaveError("SIGNOFF_VDD is not set")
    columns = wave.read(folder / "outputs.txt", NAMES)
    released = reset.release_time(columns["time"], columns["v(rst_n)"], vdd)

    # Compare every period after release
    pairs, mismatches, seen, margin = compare(columns, vdd, released)
    if pairs < MIN_PAIRS:
        raise wave.WaveError(f"only {pairs} clock periods after release, the bench needs {MIN_PAIRS}")
    print(f"outputs: {pairs} periods compared, {mismatches} mismatched, {seen} codes seen", file=sys.stderr)
    wave.report("mismatches", mismatches)
    wave.report("pairs", pairs)
    wave.report("codes_seen", seen)
    if margin is None:
        print("outputs: no t bit changed within half a period of a clock edge, so no race margin", file=sys.stderr)
    else:
        wave.report("race_margin_ns", margin * 1e9)


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        sys.exit(f"outputs: {error}")
