"""DC bench: the modulator at two DC inputs, mean code over 200 clock cycles."""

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


def run(name, input_fs, folder):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(ROOT / "benches" / "dc_run.sp")
    deck = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", *body[1:],
            f".param input_fs={input_fs}", ".end"]
    (folder / "dc.sp").write_text("\n".join(deck) + "\n")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line, re.I)]
    if done.returncode or errors:
        raise RuntimeError(f"ngspice failed at input {input_fs} FS: {errors[:2] or done.returncode}; see {folder}/run.log")
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", done.stdout)
    return folder / "dc.txt", float(cpu[-1]) if cpu else float("nan"), time.monotonic() - started


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Run the inputs one after the other, so that the bench takes one core as signoff expects
    results = {}
    for name, value in INPUTS.items():
        print(f"dc: input {value:+.2f} FS at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
        results[name] = run(name, value, folder)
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
