"""Comparator threshold errors of the quantizer bench, gathered over its mismatch samples."""

import re
import sys
from pathlib import Path

import numpy as np

COMPARATORS, SETS = 4, ("a", "b")
FIGURE = re.compile(r"^threshold([0-3])_([ab])_mv = (\S+)\s*$")


class ThresholdError(Exception):
    pass


def read_log(text):
    """The eight threshold errors of one run, in mV, as an array indexed [comparator, set]."""
    found = np.full((COMPARATORS, len(SETS)), np.nan)
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[int(match.group(1)), SETS.index(match.group(2))] = float(match.group(3))
    if not np.all(np.isfinite(found)):
        missing = [f"threshold{c}_{SETS[s]}" for c, s in zip(*np.nonzero(~np.isfinite(found)))]
        raise ThresholdError(f"missing or unreadable figures: {', '.join(missing)}")
    return found


def spread(errors):
    """Summary of errors shaped [sample, comparator, set]: rms about zero, sigma about each comparator's mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 3 or errors.shape[1:] != (COMPARATORS, len(SETS)) or errors.shape[0] < 2:
        raise ThresholdError(f"need at least two samples of {COMPARATORS} x {len(SETS)} errors, got {errors.shape}")
    systematic = errors.mean(axis=(0, 2))
    random = errors - systematic[None, :, None]
    return {
        "count": errors.size,
        "rms_mv": float(np.sqrt(np.mean(errors ** 2))),
        "random_sigma_mv": float(np.sqrt(np.sum(random ** 2) / (errors.size - COMPARATORS))),
        "worst_mv": float(np.max(np.abs(errors))),
        "systematic_mv": systematic,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/qa_tt")
    logs = sorted(folder.glob("spec/quantizer/*_sample_*/run.log"))
    if not logs:
        raise ThresholdError(f"no sample logs under {folder}")
    errors = []
    for log in logs:
        print(f"reading {log}", flush=True)
        errors.append(read_log(log.read_text()))
    result = spread(errors)
    print(f"samples = {len(logs)}")
    print(f"errors = {result['count']}")
    print(f"rms_mv = {result['rms_mv']:.2f}")
    print(f"random_sigma_mv = {result['random_sigma_mv']:.2f}")
    print(f"worst_mv = {result['worst_mv']:.2f}")
    for index, value in enumerate(result["systematic_mv"]):
        print(f"systematic{index}_mv = {value:.2f}")


if __name__ == "__main__":
    main()
