"""DC bench: the modulator at one DC input, mean code over 200 clock cycles."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes, wave  # noqa: E402

FIRST_RISE, HALF_PERIOD, START_UP_SAMPLES, SAMPLES = 50e-9, 50e-9, 32, 400
FAILED = re.compile(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", re.I)
PROGRESS = re.compile(r"\s*progress:")


def inline(path):
    """The deck with its project includes read in, so that it runs from any folder."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match[1].startswith("$"):
            lines += inline(Path(path).parent / match[1])
        elif not re.match(r"\s*\.end\s*$", line, re.I):
            lines.append(line)
    return lines


def input_fs():
    """The DC input in share of full scale, which signoff sets for each run."""
    text = os.environ.get("SIGNOFF_INPUT_FS")
    if text is None:
        raise KeyError("SIGNOFF_INPUT_FS is not set; the dc rows give the input of each run")
    value = float(text)
    if not -1 < value < 1:
        raise RuntimeError(f"input {value} FS lies outside the converter's range")
    return value


def simulate(folder, deck):
    """Run one deck, echo its progress lines, and return (failure lines, CPU seconds)."""
    (folder / "dc.sp").write_text("\n".join(deck) + "\n")
    text = []
    # Line-buffer ngspice, which holds a pipe's output in blocks until it ends. Run it at a lower priority, so that
    # the sine record, the longest run of a sign-off, keeps a whole core while the eight dc records share the rest.
    with subprocess.Popen(["nice", "-n", "10", "stdbuf", "-oL", "ngspice", "-b", "dc.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            text.append(line)
            if PROGRESS.match(line):
                print(f"dc: {line.strip()}", file=sys.stderr, flush=True)
    (folder / "run.log").write_text("".join(text))
    errors = [line.strip() for line in text if FAILED.match(line)]
    if process.returncode and not errors:
        errors = [f"exit code {process.returncode}"]
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", "".join(text))
    return errors, float(cpu[-1]) if cpu else float("nan")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    value = input_fs()
    print(f"dc: input {value:+.2f} FS at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)

    # Build the deck with the corner's header and netlist
    body = inline(ROOT / "benches" / "dc_run.sp")
    deck = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            *body[1:], f".param input_fs={value}", ".end"]
    started = time.monotonic()
    errors, cpu = simulate(folder, deck)
    if errors:
        raise RuntimeError(f"ngspice failed at input {value} FS: {errors[:2]}; see {folder}/run.log")

    # Mean code over the record after start-up
    columns = wave.read(folder / "dc.txt", ["time", *codes.BITS])
    times = codes.instants(FIRST_RISE, HALF_PERIOD, SAMPLES, skip=START_UP_SAMPLES)
    found = codes.sample(columns, times, vdd)
    wave.report("error_pct", abs(codes.mean_error_pct(found, value)))
    wave.report("signed_error_pct", codes.mean_error_pct(found, value))
    wave.report("cpu_s", cpu)
    wave.report("wall_s", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, RuntimeError, KeyError, ValueError) as error:
        sys.exit(f"dc: {error}")
