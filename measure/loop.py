"""Loop gain figures of an OTA loop bench."""

import math
import os
import sys

import numpy as np

LOOPS = ("diff", "cm")
GAIN_FREQUENCY_HZ = 10.0
OUTPUT_CM_TOLERANCE_V = 0.1
INPUT_CM_TOLERANCE_V = 0.05
OP_NAMES = ("outcm", "outdiff", "vgcm", "vcmlo", "vcm")


class LoopError(Exception):
    """Raised when the bench data can't give a figure."""


def log(message):
    print(f"loop: {message}", file=sys.stderr)


def read_complex(path):
    """Return (frequency, values) from a wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise LoopError(f"missing {path}")
    if os.path.getsize(path) == 0:
        raise LoopError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"unreadable {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise LoopError(f"{path}: expected rows of frequency, real and imaginary part")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_operating_point(path):
    """Return the bench's operating point as a dict of voltages."""
    if not os.path.isfile(path):
        raise LoopError(f"missing {path}")
    values = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise LoopError(f"{path}: bad line {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError as error:
                raise LoopError(f"{path}: bad value {fields[1]!r}") from error
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    return values


def check_operating_point(values):
    """Refuse an operating point far from the intended bias."""
    if abs(values["outcm"] - values["vcm"]) > OUTPUT_CM_TOLERANCE_V:
        raise LoopError(f"output common mode {values['outcm']:.3f} V is not near vcm")
    if abs(values["outdiff"]) > OUTPUT_CM_TOLERANCE_V:
        raise LoopError(f"differential output {values['outdiff']:.3f} V is not near zero")
    if abs(values["vgcm"] - values["vcmlo"]) > INPUT_CM_TOLERANCE_V:
        raise LoopError(f"virtual grounds at {values['vgcm']:.3f} V are not near vcmlo")


def combine(voltage_ratio, current_ratio):
    """Return the loop gain from Middlebrook's voltage and current injection ratios."""
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("voltage and current injection ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def crossings(frequency, loop_gain):
    """Return (frequency, phase margin) at every unity crossing of the loop gain."""
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise LoopError("loop gain has a zero sample")
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise LoopError("loop gain is not negative feedback at the lowest frequency")

    level = np.log(magnitude)
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log(frequency[index]) + share * (
            np.log(frequency[index + 1]) - np.log(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + math.degrees(crossing_phase)
        # A phase lead beyond 90 degrees comes from an open-loop pole in the
        # right half plane, where the phase margin means nothing.
        if margin > 270:
            raise LoopError(f"phase leads by {margin - 180:.0f} degrees at "
                            f"{math.exp(log_frequency) / 1e6:.3g} MHz")
        found.append((math.exp(log_frequency), margin))
    if not found:
        raise LoopError("loop gain never crosses unity")
    return found


def analyse_phase(folder, prefix=""):
    """Return the gain in dB and {loop: (phase margin, unity-gain frequency)} of one held phase."""
    check_operating_point(read_operating_point(os.path.join(folder, f"{prefix}op.txt")))

    margins = {}
    for loop in LOOPS:
        frequency, voltage_ratio = read_complex(os.path.join(folder, f"{prefix}{loop}_tv.dat"))
        other_frequency, current_ratio = read_complex(os.path.join(folder, f"{prefix}{loop}_ti.dat"))
        if frequency.shape != other_frequency.shape or not np.allclose(frequency, other_frequency):
            raise LoopError(f"{prefix}{loop}: the two injections have different sweeps")
        found = crossings(frequency, combine(voltage_ratio, current_ratio))
        margins[loop] = (min(margin for _, margin in found), found[0][0])
        log(f"{prefix}{loop} loop: {len(found)} unity crossing(s), {margins[loop][0]:.2f} deg")

    frequency, gain = read_complex(os.path.join(folder, f"{prefix}gain.dat"))
    if not math.isclose(frequency[0], GAIN_FREQUENCY_HZ, rel_tol=1e-3):
        raise LoopError(f"gain sweep starts at {frequency[0]:g} Hz, not {GAIN_FREQUENCY_HZ:g} Hz")
    return 20 * math.log10(abs(gain[0])), margins


def analyse(folder, phases=()):
    """Return the figures of one run folder as a list of (name, value).

    With phases, each phase's files carry its name as a prefix, and the main figures are the lowest over the phases.
    """
    log(f"reading {folder}")
    if not phases:
        gain_db, margins = analyse_phase(folder)
        figures = [("gain_db", gain_db), ("pm_deg", min(margin for margin, _ in margins.values()))]
        for loop in LOOPS:
            figures.append((f"pm_{loop}_deg", margins[loop][0]))
            figures.append((f"ugf_{loop}_mhz", margins[loop][1] / 1e6))
        return figures

    results = {phase: analyse_phase(folder, f"{phase}_") for phase in phases}
    figures = [("gain_db", min(gain_db for gain_db, _ in results.values())),
               ("pm_deg", min(margin for _, margins in results.values() for margin, _ in margins.values()))]
    for loop in LOOPS:
        figures.append((f"pm_{loop}_deg", min(margins[loop][0] for _, margins in results.values())))
    for phase, (gain_db, margins) in results.items():
        figures.append((f"gain_{phase}_db", gain_db))
        for loop in LOOPS:
            figures.append((f"pm_{loop}_{phase}_deg", margins[loop][0]))
            figures.append((f"ugf_{loop}_{phase}_mhz", margins[loop][1] / 1e6))
    return figures


def parse_phases(arguments):
    """Return the phase names of --phases p1,p2, or () without it."""
    if not arguments:
        return ()
    if len(arguments) != 2 or arguments[0] != "--phases":
        raise LoopError(f"usage: python3 -m measure.loop [--phases p1,p2], not {' '.join(arguments)}")
    phases = tuple(arguments[1].split(","))
    if not all(phase.isidentifier() for phase in phases) or len(set(phases)) != len(phases):
        raise LoopError(f"bad phase list {arguments[1]!r}")
    return phases


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        log("SIGNOFF_DIR is not set")
        return 2
    try:
        figures = analyse(folder, parse_phases(arguments))
    except LoopError as error:
        log(str(error))
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
