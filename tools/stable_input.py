"""SQNR of the ideal loop against input level, with every state clipped at the OTA output range."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

LENGTH, SIGNAL_BIN = 65536, 320


def level_sweep(levels_dbfs, starts, limit):
    """Median SQNR over the start states at each input level, and the largest |V| seen."""
    x0 = loop.sine(1.0, SIGNAL_BIN, LENGTH)
    rows = []
    for level in levels_dbfs:
        x = np.tile(loop.FULL_SCALE * 10 ** (level / 20) * x0, (starts[0].size, 1))
        y, v = loop.run(x, start=starts, thresholds=loop.THRESHOLDS, limit=limit)
        sqnr = np.array([loop.sqnr_db(x[0], row) for row in y])
        rows.append((level, np.median(sqnr), sqnr.min(), np.abs(v).max()))
    return rows


def recovery(high_dbfs, low_dbfs, limit, length=8192):
    """Samples after a drop from high_dbfs to low_dbfs until the quantizer's last overload (|V - Y| > half a step)."""
    x = np.concatenate([loop.sine(loop.FULL_SCALE * 10 ** (high_dbfs / 20), 40, length),
                        loop.sine(loop.FULL_SCALE * 10 ** (low_dbfs / 20), 40, length)])
    y, v = loop.run(x, limit=limit)
    overloaded = np.nonzero(np.abs(v[0] - y[0]) > loop.STEP / 2 + 1e-12)[0]
    after = overloaded[overloaded >= length]
    return 0 if after.size == 0 else int(after.max() - length + 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit", type=float, default=0.6, help="state clip, volts differential (0.3 V a side)")
    parser.add_argument("--starts", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()

    # Draw the start states once for every level
    rng = np.random.default_rng(options.seed)
    starts = (rng.uniform(-0.4, 0.4, options.starts), rng.uniform(-0.4, 0.4, options.starts),
              rng.uniform(-0.2, 0.2, options.starts))
    print(f"ideal loop, {options.starts} start states of {LENGTH} samples, clip {options.limit} V, seed {options.seed}",
          flush=True)
    levels = np.arange(-6.0, 1.01, 0.5)
    rows = level_sweep(levels, starts, options.limit)
    for level, median, lowest, peak in rows:
        print(f"{level:+5.1f} dBFS: median SQNR {median:5.1f} dB, lowest {lowest:5.1f} dB, largest |V| {peak:.2f} V",
              flush=True)

    # Report the highest level that holds 62 dB in every start state
    holding = [level for level, _, lowest, _ in rows if lowest >= 62]
    print(f"highest level with SQNR of at least 62 dB in every start state: {max(holding):+.1f} dBFS")

    # Time the recovery from an overload down to -6 dBFS, the level free of quantizer overload
    for high in (0.0, 1.0, 2.0, 3.0):
        print(f"drop from {high:+.0f} to -6 dBFS: last overload {recovery(high, -6.0, options.limit)} "
              f"samples after the drop", flush=True)


if __name__ == "__main__":
    main()
