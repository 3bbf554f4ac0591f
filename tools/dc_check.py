"""Check of the dc record's restart step against the first one."""

import argparse
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes, wave  # noqa: E402
from model import blocks  # noqa: E402

SPEC = importlib.util.spec_from_file_location("dc_bench", ROOT / "benches" / "dc.py")
dc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dc)

X1 = ("v(xdut.x1p)", "v(xdut.x1n)")
# x1 is read this long before each clock edge, at the end of the phase that the next stage samples
BEFORE_EDGE = 1e-9


def x1_instants(last):
    """Clock edges of the sampled record up to last, less BEFORE_EDGE."""
    edges = dc.FIRST_RISE + dc.HALF_PERIOD * np.arange(dc.START_UP_SAMPLES, dc.START_UP_SAMPLES + dc.SAMPLES + 1)
    return edges[edges <= last] - BEFORE_EDGE


def compare(reference, other, vdd):
    """Largest x1 difference in mV and the number of differing codes, with the counts of both instants."""
    last = min(reference["time"][-1], other["time"][-1])
    instants = x1_instants(last)
    reads = codes.instants(dc.FIRST_RISE, dc.HALF_PERIOD, dc.SAMPLES, skip=dc.START_UP_SAMPLES)
    reads = reads[reads <= last]
    if len(instants) == 0 or len(reads) == 0:
        raise wave.WaveError("the records end before their first sample instant")

    def x1(columns):
        return wave.at(columns["time"], columns[X1[0]] - columns[X1[1]], instants)

    difference = 1e3 * np.max(np.abs(x1(reference) - x1(other)))
    differing = int(np.sum(codes.sample(reference, reads, vdd) != codes.sample(other, reads, vdd)))
    return float(difference), differing, len(instants), len(reads)


def shortened(deck, record_us):
    """The deck with its record cut to record_us, in the .tran line and in the control's tenths."""
    text = "\n".join(deck)
    if text.count("21.7u") != 2:
        raise blocks.BlockError("the dc deck does not name its 21.7 us record exactly twice")
    return re.sub(r"21\.7u", f"{record_us}u", text).splitlines()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the dc bench, with header.spice and cells.spice")
    parser.add_argument("--input", type=float, required=True, help="DC input in share of full scale")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--record", type=float, default=21.7, help="record length in us")
    parser.add_argument("--steps", default=",".join(dc.STEPS[:2]), help="the two maximum steps compared")
    arguments = parser.parse_args()
    steps = arguments.steps.split(",")
    if len(steps) != 2:
        raise wave.WaveError("give exactly two maximum steps")

    # Build the bench's deck at the corner of the run folder
    body = blocks.inline(ROOT / "benches" / "dc_run.sp")
    deck = [body[0], f".include {arguments.folder / 'header.spice'}", f".include {arguments.folder / 'cells.spice'}",
            *body[1:], f".param input_fs={arguments.input}", ".end"]
    if arguments.record != 21.7:
        deck = shortened(deck, arguments.record)

    # Run both records side by side, each in its own folder
    def run(step):
        folder = arguments.folder / f"check_{step}"
        print(f"check: record of {arguments.record} us with a {step} maximum step", file=sys.stderr, flush=True)
        text = blocks.simulate(folder, "dc", dc.with_step(deck, step), nice=10)
        return wave.read(folder / "dc.txt", ["time", *codes.BITS, *X1]), blocks.cpu_seconds(text)

    with ThreadPoolExecutor(2) as pool:
        (reference, first_cpu), (other, second_cpu) = pool.map(run, steps)

    difference, differing, instants, reads = compare(reference, other, arguments.vdd)
    print(f"check: {instants} x1 instants and {reads} codes", file=sys.stderr, flush=True)
    wave.report("x1_diff_mv", difference)
    wave.report("codes_differing", differing)
    wave.report("cpu_first_s", first_cpu)
    wave.report("cpu_second_s", second_cpu)


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, blocks.BlockError, OSError) as error:
        sys.exit(f"check: {error}")
