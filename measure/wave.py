"""Waveform files written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, empty or not what the bench wrote."""


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    header = [word.lower() for word in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise WaveError(f"{path}: no column {name} (has {header})")
        columns[name] = rows[:, header.index(name.lower())]
    return columns


def at(time, values, instants):
    """Values interpolated at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError(f"instants from {instants.min():.4g} to {instants.max():.4g} s lie outside the record")
    if np.any(np.diff(time) < 0):
        raise WaveError("time is not monotonic")
    return np.interp(instants, time, values)


def report(name, value):
    """Print one figure as the benches expect, refusing anything that is not a finite number."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")
