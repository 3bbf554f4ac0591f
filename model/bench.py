"""Model bench: block simulations at the corner, then the modulator's difference equations over long records."""

import csv
import os
import sys
import time
from pathlib import Path

import numpy as np

from measure import sine as sine_bench, spectrum, wave

from . import blocks, circuit, loop

LEVEL_DBFS = -3.0
LENGTH, SETTLE = 65536, 1024
SIGNAL_BIN = 320
DRAWS = 20
SWEEP_DBFS = (-60, -40, -20, -10, -6, -3, -2, -1, -0.5, 0, 0.5, 1)
SWEEP_LENGTH, SWEEP_BIN, SWEEP_DRAWS = 16384, 80, 4
UNSTABLE_DROP_DB = 6.0
ESTIMATOR_RECORDS = 200
DC_INPUTS_FS = np.round(np.linspace(-0.95, 0.95, 39), 3)
DC_SAMPLES = 400


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def sine_input(level_dbfs, signal_bin, length, records):
    """A coherent sine at level_dbfs, the settling samples ahead of the record, one row a record."""
    amplitude = loop.FULL_SCALE * 10 ** (level_dbfs / 20)
    x = loop.sine(amplitude, signal_bin, length)
    return np.tile(np.concatenate([x[-SETTLE:], x]), (records, 1))


def sndr(y, signal_bin, length):
    """SNDR of each record over the band, after the settling samples."""
    band = length // (2 * loop.OSR)
    return np.array([spectrum.sndr_db(row[SETTLE:] / loop.FULL_SCALE, signal_bin, band) for row in y])


def mismatch_figures(parameters, draws=DRAWS):
    """SNDR at -3 dBFS of each draw with 0.5% path mismatch and of the same draw with matched paths."""
    mismatched = [circuit.circuit_draw(parameters, seed) for seed in range(1, draws + 1)]
    matched = [circuit.circuit_draw(parameters, seed, path_mismatch=0.0) for seed in range(1, draws + 1)]
    x = sine_input(LEVEL_DBFS, SIGNAL_BIN, LENGTH, 2 * draws)
    y, peak = circuit.run(parameters, x, mismatched + matched, seed=1)
    found = sndr(y, SIGNAL_BIN, LENGTH)
    return found[:draws], found[draws:], peak.max()


def level_sweep(parameters, levels=SWEEP_DBFS, draws=SWEEP_DRAWS):
    """Median and lowest SNDR at each level over a few mismatch draws."""
    rows = []
    for level in levels:
        x = sine_input(level, SWEEP_BIN, SWEEP_LENGTH, draws)
        draws_here = [circuit.circuit_draw(parameters, seed) for seed in range(1, draws + 1)]
        y, _ = circuit.run(parameters, x, draws_here, seed=2)
        found = sndr(y, SWEEP_BIN, SWEEP_LENGTH)
        rows.append((level, float(np.median(found)), float(found.min())))
        log(f"sweep: {level:+.1f} dBFS, median {rows[-1][1]:.2f} dB, lowest {rows[-1][2]:.2f} dB")
    return rows


def max_stable(rows, drop=UNSTABLE_DROP_DB):
    """Highest level, above the level of the peak SNDR, before the median SNDR falls drop dB under the peak."""
    levels = np.array([row[0] for row in rows])
    medians = np.array([row[1] for row in rows])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("sweep levels must rise")
    top = int(np.argmax(medians))
    stable = levels[top]
    for level, median in zip(levels[top + 1:], medians[top + 1:]):
        if median < medians[top] - drop:
            break
        stable = level
    return float(stable)


def estimator_spread(parameters, records=ESTIMATOR_RECORDS, seed=1):
    """The 1024-sample estimator of the sine bench over start states, with the first draw's mismatch."""
    generator = np.random.default_rng(seed)
    start = (generator.uniform(-0.4, 0.4, records), generator.uniform(-0.4, 0.4, records),
             generator.uniform(-0.2, 0.2, records))
    length = sine_bench.START_UP_SAMPLES + sine_bench.RECORD
    amplitude = loop.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    x = loop.sine(amplitude, sine_bench.SIGNAL_BIN, sine_bench.RECORD)[np.arange(length) % sine_bench.RECORD]
    first = circuit.circuit_draw(parameters, 1)
    y, _ = circuit.run(parameters, np.tile(x, (records, 1)), [first] * records, seed=seed, start=start)
    record = y[:, sine_bench.START_UP_SAMPLES:] / loop.FULL_SCALE
    return np.array([spectrum.sndr_db(row, sine_bench.SIGNAL_BIN, sine_bench.BAND_BINS) for row in record])


def dc_transfer(parameters, inputs=DC_INPUTS_FS, samples=DC_SAMPLES):
    """Mean code against DC input, both as shares of full scale, over the dc bench's record length, no noise."""
    quiet = circuit.with_errors(parameters, noise1=0.0, noise2=0.0, noise3=0.0)
    x = np.repeat(np.asarray(inputs, dtype=float)[:, None] * loop.FULL_SCALE, SETTLE + samples, axis=1)
    y, _ = circuit.run(quiet, x)
    return y[:, SETTLE:].mean(axis=1) / loop.FULL_SCALE


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.monotonic()
    log(f"block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}")
    parameters = blocks.parameters(folder / "blocks")
    for name, value in parameters.notes.items():
        log(f"parameter {name} = {value:.6g}")

    # Long records at -3 dBFS, with and without path mismatch
    log(f"{DRAWS} draws of {LENGTH} samples at {LEVEL_DBFS} dBFS, with 0.5% and with no path mismatch")
    mismatched, matched, peak = mismatch_figures(parameters)
    for seed, (one, other) in enumerate(zip(mismatched, matched), start=1):
        log(f"draw {seed}: {one:.2f} dB with path mismatch, {other:.2f} dB matched")

    # Sweep the input level
    rows = level_sweep(parameters)
    with open(folder / "sndr_level.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "median_db", "lowest_db"])
        writer.writerows(rows)

    # DC transfer
    with open(folder / "dc_transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_fs", "mean_code_fs"])
        writer.writerows(zip(DC_INPUTS_FS, dc_transfer(parameters)))

    # Spread of the 1024-sample estimator
    short = estimator_spread(parameters)

    wave.report("sndr_db", float(np.median(mismatched)))
    wave.report("sndr_lowest_db", float(mismatched.min()))
    wave.report("loss_db", float(np.median(matched) - np.median(mismatched)))
    wave.report("matched_sndr_db", float(np.median(matched)))
    wave.report("x1_peak_v", float(peak))
    wave.report("max_stable_dbfs", max_stable(rows))
    wave.report("estimator_median_db", float(np.median(short)))
    wave.report("estimator_sigma_db", float(np.std(short)))
    wave.report("threshold_sigma_mv", parameters.notes["threshold_sigma_mv"])
    for row, side in enumerate("ab"):
        for column in range(circuit.UNITS):
            key = f"threshold{column}_{side}_mv"
            wave.report(key, parameters.notes[key])
    wave.report("block_cpu_s", parameters.notes["cpu_s"])
    wave.report("wall_s", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, wave.WaveError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
