"""The modulator's difference equations with the errors of the circuit."""

from dataclasses import dataclass, field, replace

import numpy as np

from . import loop

BOLTZMANN = 1.380649e-23
UNITS = 4
UNIT_LEVEL = loop.FULL_SCALE
WINDOW_S = 45e-9
STATE_LIMIT = 0.6


@dataclass(frozen=True)
class Circuit:
    """Parameters of one corner, all in volts differential and seconds.

    gain1 to gain3 are the OTAs' DC gains (plain ratios), tau and slew the first integrator's settling time
    constant and slew rate, noise1 to noise3 the noise each integrator adds to its input per sample (V²),
    branch_a and branch_b the fs/2 section's gain on each path and read_a and read_b the summer's reading
    of it in each set (ideally +1, -1, +1, -1).
    """

    gain1: float = np.inf
    gain2: float = np.inf
    gain3: float = np.inf
    tau: float = 0.0
    slew: float = np.inf
    window: float = WINDOW_S
    noise1: float = 0.0
    noise2: float = 0.0
    noise3: float = 0.0
    branch_a: float = 1.0
    branch_b: float = -1.0
    read_a: float = 1.0
    read_b: float = -1.0
    limit1: float = np.inf
    limit2: float = np.inf
    thresholds: tuple = tuple(loop.THRESHOLDS)
    notes: dict = field(default_factory=dict, compare=False)


def kt_over_c(temperature_c, sampling_farad):
    """Differential input-referred kT/C of one sample: sampling and transfer, on both sides."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / sampling_farad


def integrator_terms(gain, ratio=1.0):
    """Pole and gain of a switched-capacitor integrator whose OTA has a finite DC gain."""
    if not gain > 0:
        raise ValueError(f"OTA gain {gain} must be positive")
    return (1 + 1 / gain) / (1 + (1 + ratio) / gain), ratio / (1 + (1 + ratio) / gain)


def settle(step, tau, slew, window):
    """Output step reached in the window, linear settling with time constant tau after slewing at slew."""
    if tau <= 0:
        return step
    size = np.abs(step)
    linear = size <= slew * tau
    slewing = np.maximum(size / slew - tau, 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slewed = np.where(slewing >= window, slew * window,
                          size - slew * tau * np.exp(-(window - slewing) / tau))
    reached = np.where(linear, size * (1 - np.exp(-window / tau)), slewed)
    return np.sign(step) * reached


@dataclass(frozen=True)
class Draw:
    """Mismatch of one draw: unit capacitors of each path (rows A and B, 4 units, side average) and path gains."""

    units: np.ndarray
    paths: np.ndarray


def draw(seed, path_mismatch=0.005, unit_sigma=0.002):
    """Path A larger by path_mismatch and path B smaller, each unit of either side drawn with unit_sigma.

    The path mismatch follows (CA - CB) / (CA + CB). The second integrator and the fs/2 section carry the same
    path mismatch. Sides are drawn apart and averaged, as a unit enters the differential charge as the mean
    of its two sides.
    """
    generator = np.random.default_rng(seed)
    sides = 1 + unit_sigma * generator.standard_normal((2, 2, UNITS))
    paths = np.array([1 + path_mismatch, 1 - path_mismatch])
    return Draw(units=paths[:, None] * sides.mean(axis=0), paths=paths)


MATCHED = Draw(units=np.ones((2, UNITS)), paths=np.ones(2))


def path_gains(paths, count):
    """Gain of the path that takes each sample, one row a record: path A on even samples, path B on odd ones."""
    paths = np.atleast_2d(np.asarray(paths, dtype=float))
    return paths[:, np.arange(count) % 2]


def run(circuit, x, draws=None, seed=1, start=(0.0, 0.0, 0.0)):
    """Codes Y (volts differential) and the largest |x1| for input records x, one row a record.

    draws gives one Draw a record (the matched circuit where None). seed fixes the noise.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    if not np.all(np.isfinite(x)):
        raise ValueError("the input has a value that is not finite")
    records, count = x.shape
    draws = [MATCHED] * records if draws is None else list(draws)
    if len(draws) != records:
        raise ValueError(f"{len(draws)} draws for {records} records")
    units = np.stack([item.units for item in draws])
    weights = path_gains(np.stack([item.paths for item in draws]), count)
    thresholds = np.sort(np.asarray(circuit.thresholds, dtype=float))
    if thresholds.size != UNITS:
        raise ValueError(f"{UNITS} thresholds needed")
    pole1, gain1 = integrator_terms(circuit.gain1)
    pole2, gain2 = integrator_terms(circuit.gain2)
    pole3, gain3 = integrator_terms(circuit.gain3)
    branch = np.array([circuit.branch_a, circuit.branch_b])
    read = np.array([circuit.read_a, circuit.read_b])
    noise = np.random.default_rng(seed)
    sigma = np.sqrt([circuit.noise1, circuit.noise2, circuit.noise3])

    x1, x2, w3 = (np.broadcast_to(np.asarray(value, dtype=float), (records,)).copy() for value in start)
    y = np.empty_like(x)
    peak = np.zeros(records)
    for n in range(count):
        path = n % 2

        # Quantize the sum, the fs/2 term as the summer set reads it
        v = x[:, n] + x1 + x2 + read[path] * w3
        bits = v[:, None] > thresholds
        levels = np.where(bits, 0.5, -0.5) * UNIT_LEVEL
        y[:, n] = loop.LEVELS[bits.sum(axis=1)]

        # Integrate X - Y on this path's units, with noise and incomplete settling
        charge = (units[:, path, :] * (x[:, n, None] - 2 * levels)).sum(axis=1) / UNITS
        if sigma[0]:
            charge = charge + sigma[0] * noise.standard_normal(records)
        step1 = settle(gain1 * charge - (1 - pole1) * x1, circuit.tau, circuit.slew, circuit.window)
        step2 = gain2 * weights[:, n] * x1 - (1 - pole2) * x2
        if sigma[1]:
            step2 = step2 + gain2 * sigma[1] * noise.standard_normal(records)
        step3 = gain3 * weights[:, n] * branch[path] * x2 - (1 - pole3) * w3
        if sigma[2]:
            step3 = step3 + gain3 * sigma[2] * noise.standard_normal(records)

        # Advance the states, clipped at the OTA output range
        x1 = np.clip(x1 + step1, -circuit.limit1, circuit.limit1)
        x2 = np.clip(x2 + step2, -circuit.limit2, circuit.limit2)
        w3 = np.clip(w3 + step3, -circuit.limit2, circuit.limit2)
        peak = np.maximum(peak, np.abs(x1))
    return y, peak


def ideal():
    """The ideal loop, with the states left unclipped."""
    return Circuit()


def with_errors(circuit, **changes):
    return replace(circuit, **changes)
