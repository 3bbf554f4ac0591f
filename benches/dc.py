"""DC bench: the modulator at one DC input, mean code over 200 clock cycles."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes, wave  # noqa: E402
from model import blocks, circuit  # noqa: E402

FIRST_RISE, HALF_PERIOD, START_UP_SAMPLES, SAMPLES = 50e-9, 50e-9, 32, 400
# Reset is released at 450 ns, eight samples after the first clock edge, where the model starts
RELEASE_SAMPLES = 8

# A record that stops is run again from zero with the next maximum step, which changes the whole step sequence.
# Newton's stops move with the step sequence, and a snapshot restart is not possible here (design notes).
STEPS = ("2.5n", "2.4n", "2.3n")
TRAN = re.compile(r"(\s*\.tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+uic\s*)$", re.I)
STOPPED = re.compile(r"\s*progress: the simulation stopped at (\S+) s")
INPUT = re.compile(r"\s*\.param\s+input_fs\s*=", re.I)


def input_fs():
    """The DC input in share of full scale, which signoff sets for each run."""
    text = os.environ.get("SIGNOFF_INPUT_FS")
    if text is None:
        raise KeyError("SIGNOFF_INPUT_FS is not set; the dc rows give the input of each run")
    value = float(text)
    if not -1 < value < 1:
        raise RuntimeError(f"input {value} FS lies outside the converter's range")
    return value


def model_mean_fs(parameters, value):
    """Mean code of the model, as a share of full scale, over the record that the transistor run reads.

    The transistor run carries no noise and no mismatch, so neither does the model here. Its comparators take the
    thresholds that the corner's quantizer search found.
    """
    quiet = circuit.with_errors(parameters, noise1=0.0, noise2=0.0, noise3=0.0)
    first = START_UP_SAMPLES - RELEASE_SAMPLES
    x = np.full((1, first + SAMPLES), value * codes.FULL_SCALE)
    y, _ = circuit.run(quiet, x)
    return float(y[0, first:].mean() / codes.FULL_SCALE)


def agree_pct(model_fs, transistor_fs):
    """Model against transistors, mean code in % of full scale."""
    for name, found in (("model", model_fs), ("transistor", transistor_fs)):
        if not -1 <= found <= 1:
            raise ValueError(f"{name} mean code {found} lies outside full scale")
    return 100.0 * abs(model_fs - transistor_fs)


def with_step(deck, step):
    """The deck with the given maximum step on its one .tran line."""
    found = [index for index, line in enumerate(deck) if TRAN.match(line)]
    if len(found) != 1:
        raise blocks.BlockError(f"the dc deck holds {len(found)} .tran lines with uic, not one")
    changed = list(deck)
    changed[found[0]] = TRAN.sub(lambda match: match[1] + step + match[3], deck[found[0]])
    return changed


def without_input(header):
    """The corner's header less the line that sets the dc input."""
    lines = header.splitlines(keepends=True)
    kept = [line for line in lines if not INPUT.match(line)]
    if len(kept) != len(lines) - 1:
        raise blocks.BlockError(f"the header sets the dc input {len(lines) - len(kept)} times, expected once")
    return "".join(kept)


def stopped_at(text):
    """The instant in s at which a run stopped short of its end, or None for a run that reached it."""
    found = [float(match[1]) for match in map(STOPPED.match, text.splitlines()) if match]
    return found[-1] if found else None


def run_record(folder, deck, steps=STEPS):
    """Run the record, again from zero with the next maximum step after every stop.

    Returns the last run's log, the number of restarts and the CPU seconds of every run.
    """
    print(f"dc: restart rule: a record that stops is run again from zero with the next maximum step of "
          f"{', '.join(steps)}", file=sys.stderr, flush=True)
    cpu = 0.0
    for restarts, step in enumerate(steps):
        name = "dc" if restarts == 0 else f"dc_{step}"
        try:
            text = blocks.simulate(folder, name, with_step(deck, step))
            return text, restarts, cpu + blocks.cpu_seconds(text)
        except blocks.BlockError:
            text = (Path(folder) / f"{name}.log").read_text()
            instant = stopped_at(text)
            if instant is None:
                raise
            cpu += blocks.cpu_seconds(text)
        print(f"dc: the record with a {step} maximum step stopped at {instant:.5g} s", file=sys.stderr, flush=True)
    raise blocks.BlockError(f"the record stopped with every maximum step of {', '.join(steps)}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    value = input_fs()
    print(f"dc: input {value:+.2f} FS at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)

    # Run the record first, the longest run of its corner
    body = blocks.inline(ROOT / "benches" / "dc_run.sp")
    deck = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            *body[1:], f".param input_fs={value}", ".end"]
    started = time.monotonic()
    _, restarts, cpu = run_record(folder, deck)
    wall = time.monotonic() - started

    # Run the model at the same corner and input, its parameters from the block benches
    # The transistor record has no mismatch, so the model takes the systematic thresholds without offset runs. The
    # block runs take the header without the dc input, which none of their decks reads, so that they are the ones
    # that the model bench and the other dc run at this corner make, and are taken from whichever made them first.
    header = folder / "corner.spice"
    header.write_text(without_input(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    parameters = blocks.parameters(folder / "blocks", draws=0, header=header)
    model_fs = model_mean_fs(parameters, value)
    print(f"dc: model mean code {model_fs:+.5f} FS", file=sys.stderr, flush=True)

    # Mean code over the record after start-up
    columns = wave.read(folder / "dc.txt", ["time", *codes.BITS])
    times = codes.instants(FIRST_RISE, HALF_PERIOD, SAMPLES, skip=START_UP_SAMPLES)
    found = codes.sample(columns, times, vdd)
    wave.report("error_pct", abs(codes.mean_error_pct(found, value)))
    wave.report("signed_error_pct", codes.mean_error_pct(found, value))
    wave.report("agree_pct", agree_pct(model_fs, codes.to_full_scale(found).mean()))
    wave.report("model_error_pct", 100.0 * (model_fs - value))
    wave.report("restarts", restarts)
    wave.report("cpu_s", cpu)
    wave.report("wall_s", wall)


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, blocks.BlockError, RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"dc: {error}")
