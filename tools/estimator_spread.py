"""Spread of the SNDR estimator over records of the ideal loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sine, spectrum  # noqa: E402
from model import loop  # noqa: E402

AMPLITUDE = loop.FULL_SCALE * 10 ** (-3 / 20)


def start_states(count, seed):
    """Start states inside the swing of a loop that is not overloaded (x1, x2 within 0.4 V, x3 within 0.2 V)."""
    rng = np.random.default_rng(seed)
    return rng.uniform(-0.4, 0.4, count), rng.uniform(-0.4, 0.4, count), rng.uniform(-0.2, 0.2, count)


def short_records(count, seed):
    """Estimator readings of 1024-sample records, each after the sine bench's 32 start-up samples."""
    length = sine.START_UP_SAMPLES + sine.RECORD
    x = np.tile(loop.sine(AMPLITUDE, sine.SIGNAL_BIN, sine.RECORD)[np.arange(length) % sine.RECORD], (count, 1))
    y, _ = loop.run(x, start=start_states(count, seed))
    record = y[:, sine.START_UP_SAMPLES:] / loop.FULL_SCALE
    return np.array([spectrum.sndr_db(row, sine.SIGNAL_BIN, sine.BAND_BINS) for row in record])


def long_records(count, seed, length=65536):
    """Estimator readings and SQNR from the output error of long records at the same input frequency."""
    scale = length // sine.RECORD
    x = np.tile(loop.sine(AMPLITUDE, sine.SIGNAL_BIN * scale, length), (count, 1))
    y, _ = loop.run(x, start=start_states(count, seed))
    read = [spectrum.sndr_db(row, sine.SIGNAL_BIN * scale, sine.BAND_BINS * scale) for row in y]
    error = [loop.sqnr_db(x[0], row) for row in y]
    return np.array(read), np.array(error)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", type=int, default=1000, help="number of 1024-sample records")
    parser.add_argument("--long", type=int, default=8, help="number of 65536-sample records")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()

    # Read the long records first, they set the reference
    print(f"ideal loop at -3 dBFS, {options.long} records of 65536 samples, seed {options.seed + 1}", flush=True)
    read, error = long_records(options.long, options.seed + 1)
    for index, (estimated, exact) in enumerate(zip(read, error)):
        print(f"long record {index}: estimator {estimated:.2f} dB, output error {exact:.2f} dB")
    print(f"long records: median {np.median(read):.2f} dB, lowest {read.min():.2f}, highest {read.max():.2f}")

    # Read the short records
    print(f"ideal loop at -3 dBFS, {options.short} records of 1024 samples, seed {options.seed}", flush=True)
    found = short_records(options.short, options.seed)
    print(f"short records: median {np.median(found):.2f} dB, sigma {np.std(found):.2f} dB")
    print(f"short records: 5% below {np.percentile(found, 5):.2f} dB, 95% below {np.percentile(found, 95):.2f} dB")
    print(f"short records: {100 * np.mean(found < 62):.1f}% under 62 dB")
    print(f"short median against the long median: {np.median(found) - np.median(read):+.2f} dB")


if __name__ == "__main__":
    main()
