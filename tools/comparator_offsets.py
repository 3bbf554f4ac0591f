"""Model SNDR at -3 dBFS with comparator threshold offsets drawn at several spreads, referred to V."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, circuit, loop  # noqa: E402

LENGTH, SIGNAL_BIN = 16384, 80


def typical_circuit():
    """The model's parameters at tt, as the model bench found them on the extracted first integrator."""
    return circuit.Circuit(
        gain1=10 ** (59.57 / 20), gain2=10 ** (59.31 / 20), gain3=10 ** (59.31 / 20), tau=2.58e-9, slew=81.7e6,
        noise1=circuit.kt_over_c(27, 0.4e-12) + 1.63e-7, noise2=circuit.kt_over_c(27, 0.1e-12) + 3.51e-7,
        noise3=circuit.kt_over_c(27, 0.1e-12) + 4.37e-7, branch_b=-1.008, read_a=0.935, read_b=-0.935,
        limit1=circuit.STATE_LIMIT, limit2=circuit.STATE_LIMIT)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sigma-mv", type=float, nargs="+", default=[0, 15, 30, 60, 100])
    parser.add_argument("--draws", type=int, default=8)
    options = parser.parse_args()
    base = typical_circuit()
    x = bench.sine_input(-3, SIGNAL_BIN, LENGTH, 1)
    for sigma in options.sigma_mv:
        found = []
        for seed in range(1, options.draws + 1):
            # Draw the four offsets and the capacitor mismatch of one sample
            offsets = np.random.default_rng(100 + seed).normal(0, sigma * 1e-3, loop.THRESHOLDS.size)
            sample = circuit.with_errors(base, thresholds=tuple(loop.THRESHOLDS + offsets))
            y, _ = circuit.run(sample, x, [circuit.draw(seed)])
            found.append(bench.sndr(y, SIGNAL_BIN, LENGTH)[0])
        print(f"comparator offsets sigma {sigma:.0f} mV: median {np.median(found):.2f} dB, "
              f"lowest {min(found):.2f} dB over {options.draws} draws", flush=True)


if __name__ == "__main__":
    main()
