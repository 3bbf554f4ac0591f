"""DC bench: the modulator at two DC inputs, mean code over 200 clock cycles."""

import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes, wave  # noqa: E402

INPUTS = {"low": -0.45, "high": 0.3}
FIRST_RISE, HALF_PERIOD, START_UP_SAMPLES, SAMPLES = 50e-9, 50e-9, 32, 400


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


FAILED = re.compile(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", re.I)


def simulate(folder, deck):
    """Run one deck; return (failure lines, CPU seconds)."""
    (folder / "dc.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    errors = [line for line in text.splitlines() if FAILED.match(line)]
    if done.returncode and not errors:
        errors = [f"exit code {done.returncode}"]
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    return errors, float(cpu[-1]) if cpu else float("nan")


def run(name, input_fs, folder):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(ROOT / "benches" / "dc_run.sp")
    deck = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", *body[1:],
            f".param input_fs={input_fs}", ".end"]
    started = time.monotonic()
    errors, cpu = simulate(folder, deck)
    if errors:
        raise RuntimeError(f"ngspice failed at input {input_fs} FS: {errors[:2]}; see {folder}/run.log")
    return folder / "dc.txt", cpu, time.monotonic() - started


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Run both inputs at once, one thread each, to keep this bench off the critical path of a whole sign-off
    print(f"dc: inputs {', '.join(f'{value:+.2f}' for value in INPUTS.values())} FS at {os.environ.get('SIGNOFF_CORNER', '?')}",
          file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(len(INPUTS)) as pool:
        runs = {name: pool.submit(run, name, value, folder) for name, value in INPUTS.items()}
        results = {name: future.result() for name, future in runs.items()}
    errors = []
    for name, (path, cpu, wall) in results.items():
        columns = wave.read(path, ["time", *codes.BITS])
        times = codes.instants(FIRST_RISE, HALF_PERIOD, SAMPLES, skip=START_UP_SAMPLES)
        found = codes.sample(columns, times, vdd)
        error = codes.mean_error_pct(found, INPUTS[name])
        errors.append(abs(error))
        wave.report(f"error_{name}_pct", error)
        wave.report(f"cpu_{name}_s", cpu)
        wave.report(f"wall_{name}_s", wall)
    wave.report("error_pct", max(errors))


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, RuntimeError, KeyError) as error:
        sys.exit(f"dc: {error}")
