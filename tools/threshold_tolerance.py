"""SQNR of the ideal loop against comparator-threshold errors referred to V."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

AMPLITUDE = loop.FULL_SCALE * 10 ** (-3 / 20)
LENGTH, SIGNAL_BIN = 65536, 320


def patterns(error, draws, seed):
    """Threshold errors in volts: fixed shapes whose largest error is error, then random draws of that sigma.

    "gain low" and "gain high" are a summer gain off the ladder's, which moves the outer thresholds three times as far.
    """
    shapes = {
        "all up": [1, 1, 1, 1],
        "one inner up": [0, 0, 1, 0],
        "one outer up": [0, 0, 0, 1],
        "inner out": [0, -1, 1, 0],
        "outer out": [-1, 0, 0, 1],
        "gain low": [-1, -1 / 3, 1 / 3, 1],
        "gain high": [1, 1 / 3, -1 / 3, -1],
        "alternate": [1, -1, 1, -1],
    }
    rows = {name: error * np.array(shape, dtype=float) for name, shape in shapes.items()}
    rng = np.random.default_rng(seed)
    for index in range(draws):
        rows[f"random {index}"] = rng.normal(0, error, 4)
    return rows


def sqnr(thresholds, starts, limit):
    """SQNR of one long record at -3 dBFS from each start state."""
    x = np.tile(loop.sine(AMPLITUDE, SIGNAL_BIN, LENGTH), (starts[0].size, 1))
    y, _ = loop.run(x, start=starts, thresholds=thresholds, limit=limit)
    return np.array([loop.sqnr_db(x[0], row) for row in y])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--errors-mv", default="10,15,20,30,40")
    parser.add_argument("--starts", type=int, default=16)
    parser.add_argument("--draws", type=int, default=8)
    parser.add_argument("--limit", type=float, default=0.6, help="state clip, volts differential")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()

    # Draw the start states once, so that every loss is a paired difference
    rng = np.random.default_rng(options.seed)
    starts = (rng.uniform(-0.4, 0.4, options.starts), rng.uniform(-0.4, 0.4, options.starts),
              rng.uniform(-0.2, 0.2, options.starts))
    print(f"ideal loop, -3 dBFS, {options.starts} start states of {LENGTH} samples, clip {options.limit} V, "
          f"seed {options.seed}", flush=True)
    reference = sqnr(loop.THRESHOLDS, starts, options.limit)
    print(f"nominal thresholds: median SQNR {np.median(reference):.2f} dB")

    # Sweep the error size over every pattern
    for error_mv in [float(word) for word in options.errors_mv.split(",")]:
        losses = {}
        for name, error in patterns(error_mv * 1e-3, options.draws, options.seed + 1).items():
            losses[name] = np.median(reference - sqnr(loop.THRESHOLDS + error, starts, options.limit))
        fixed = {name: loss for name, loss in losses.items() if not name.startswith("random")}
        drawn = [loss for name, loss in losses.items() if name.startswith("random")]
        worst = max(fixed, key=fixed.get)
        listed = ", ".join(f"{name} {loss:+.2f}" for name, loss in fixed.items())
        print(f"{error_mv:5.0f} mV: median loss {listed} dB", flush=True)
        print(f"{error_mv:5.0f} mV: worst shape {worst} {fixed[worst]:+.2f} dB, random sigma median "
              f"{np.median(drawn):+.2f} dB, worst draw {max(drawn):+.2f} dB", flush=True)


if __name__ == "__main__":
    main()
