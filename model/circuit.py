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
    of it in each set (ideally +1, -1, +1, -1). thresholds are the comparators' thresholds referred to V without
    mismatch, four rising values, or one row of four for summer set A and one for set B. offsets holds the
    random part of the thresholds, one 2 x 4 table for each mismatch draw, where the corner's offset runs made
    them.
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
    offsets: np.ndarray = field(default=None, compare=False)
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


def quantizer_thresholds(values):
    """Thresholds of summer sets A and B as a 2 x 4 array, from four values for both sets or one row a set.

    A comparator whose threshold lies above the next one's is no flash quantizer, so that is refused.
    """
    values = np.asarray(values, dtype=float)
    if values.shape == (UNITS,):
        values = np.tile(values, (2, 1))
    if values.shape != (2, UNITS):
        raise ValueError(f"thresholds of shape {values.shape}, expected {UNITS} or 2 x {UNITS}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a threshold is not finite")
    if np.any(np.diff(values, axis=1) <= 0):
        raise ValueError(f"thresholds out of order: {np.round(values, 4).tolist()}")
    return values


def decide(v, thresholds):
    """Thermometer bits of the quantizer: bit k is set where V lies above threshold k (one row of V a record)."""
    return np.asarray(v)[..., None] > thresholds


@dataclass(frozen=True)
class Draw:
    """Mismatch of one draw: unit capacitors of each path (rows A and B, 4 units, side average), path gains, and
    the random part of each comparator's threshold referred to V (rows for summer sets A and B)."""

    units: np.ndarray
    paths: np.ndarray
    offsets: np.ndarray = field(default_factory=lambda: np.zeros((2, UNITS)))


def draw(seed, path_mismatch=0.005, unit_sigma=0.002, offsets=None):
    """Path A larger by path_mismatch and path B smaller, each unit of either side drawn with unit_sigma.

    The path mismatch follows (CA - CB) / (CA + CB). The second integrator and the fs/2 section carry the same
    path mismatch. Sides are drawn apart and averaged, as a unit enters the differential charge as the mean
    of its two sides. offsets are the comparators' random threshold parts of the same draw, from the comparator
    offset runs.
    """
    generator = np.random.default_rng(seed)
    sides = 1 + unit_sigma * generator.standard_normal((2, 2, UNITS))
    paths = np.array([1 + path_mismatch, 1 - path_mismatch])
    offsets = np.zeros((2, UNITS)) if offsets is None else np.broadcast_to(np.asarray(offsets, float), (2, UNITS))
    return Draw(units=paths[:, None] * sides.mean(axis=0), paths=paths, offsets=offsets)


def circuit_draw(circuit, seed, path_mismatch=0.005):
    """Draw seed (numbered from 1) with the comparator offsets that the circuit's offset runs gave that draw.

    A circuit without offset runs (the ideal loop, a test's circuit) has comparators without random parts.
    """
    if circuit.offsets is None:
        return draw(seed, path_mismatch)
    if not 1 <= seed <= len(circuit.offsets):
        raise ValueError(f"draw {seed} has no comparator offsets, the corner's runs gave {len(circuit.offsets)}")
    return draw(seed, path_mismatch, offsets=circuit.offsets[seed - 1])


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
    base = quantizer_thresholds(circuit.thresholds)
    thresholds = np.stack([quantizer_thresholds(base + item.offsets) for item in draws])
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
        bits = decide(v, thresholds[:, path, :])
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
