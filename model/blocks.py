"""Parameters of the model from short block simulations at one corner."""

import fcntl
import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import impulse, loop as loop_measure, settle as settle_measure, wave

from . import circuit, loop

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAILED = re.compile(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", re.I)
PROGRESS = re.compile(r"\s*progress:")
INCLUDE = re.compile(r"\s*\.include\s+(\S+)", re.I)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STORE = ROOT / "build" / "blocks"
REUSED = "* reused from "
NOISE_START_HZ, NOISE_STOP_HZ = 1e3, 10e9
UNIT_FARAD = 0.1e-12

# integration phases that each loop bench holds in turn, as its post script reads them
LOOP_PHASES = {1: ("p1", "p2"), 2: (), 3: ()}
IMPULSE_PULSE = 0.2
THRESHOLD_DRAWS = 20
MISMATCH_PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class BlockError(RuntimeError):
    """A block simulation failed or gave no usable figure."""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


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


def corner_deck(body, header, netlist, extra=()):
    """A deck with the corner's header and netlist after its title line."""
    return [body[0], f".include {header}", f".include {netlist}", *body[1:], *extra, ".end"]


def failures(text, may_fail=()):
    """Error lines of an ngspice log, less the failed measurements that the deck allows by name."""
    allowed = re.compile(rf"\s*Error:\s*measure\s+({'|'.join(map(re.escape, may_fail))})\s", re.I)
    return [line.strip() for line in text if FAILED.match(line) and not (may_fail and allowed.match(line))]


def expanded(lines, parent=None):
    """The deck's lines with the project files that it includes read in and their comments dropped.

    The kit's files are read-only and stay as their include lines.
    """
    flat = []
    for line in lines:
        match = INCLUDE.match(line)
        path = Path(parent or ".", match[1]) if match and not match[1].startswith("$") else None
        if path and not path.is_relative_to(KIT):
            flat += expanded(path.read_text(errors="replace").splitlines(), path.parent)
        elif not line.startswith("*"):
            flat.append(line)
    return flat


@functools.cache
def ngspice_version():
    return subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout


def run_key(name, deck, may_fail=()):
    """Digest of all that sets a run's result: its name, ngspice and its start-up file, and the deck with the
    project files that it includes.

    Project files enter by their contents less comments, so the same header and netlist in two run folders give the
    same key. The kit's files are read-only and enter by their paths.
    """
    digest = hashlib.sha256(f"{name}\n{sorted(may_fail)}\n{ngspice_version()}\n".encode())
    spiceinit = Path.home() / ".spiceinit"
    if spiceinit.is_file():
        digest.update(spiceinit.read_bytes())
    for line in expanded(deck):
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:32]


def reuse(folder, name, deck, may_fail=()):
    """Run a block deck, or take its files from the store where the same deck and files ran before.

    The model bench and both dc runs at a corner simulate the same blocks. A lock on the key makes a later run wait
    for the first one and then copy its files, so each block is simulated once a corner. A planted fault that
    changes a deck or a file that it includes changes the key, so that block is simulated again. A run that fails
    stores nothing. The log returned for a copied run starts with a line that keeps its CPU out of this run's count.
    """
    key = run_key(name, deck, may_fail)
    entry = STORE / key
    STORE.mkdir(parents=True, exist_ok=True)
    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (entry / f"{name}.log").is_file():
            text = simulate(folder, name, deck, may_fail=may_fail)
            partial = STORE / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            shutil.copytree(folder, partial)
            partial.rename(entry)
            return text
    shutil.copytree(entry, folder, dirs_exist_ok=True)
    log(f"{name}: the same deck and files ran before, its results are taken from {entry}")
    return f"{REUSED}{entry}\n" + (entry / f"{name}.log").read_text()


def simulate(folder, name, deck, nice=0, may_fail=()):
    """Run one deck in its own folder and return its log; progress lines are echoed.

    may_fail names measurements that may fail, as a search's delay probe does when no code line toggles.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    command = ["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"]
    if nice:
        command = ["nice", "-n", str(nice), *command]
    text = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            text.append(line)
            if PROGRESS.match(line):
                print(f"{name}: {line.strip()}", file=sys.stderr, flush=True)
    (folder / f"{name}.log").write_text("".join(text))
    errors = failures(text, may_fail)
    if process.returncode and not errors:
        errors = [f"exit code {process.returncode}"]
    if errors:
        raise BlockError(f"{name} failed: {errors[:2]}; see {folder}/{name}.log")
    return "".join(text)


def cpu_seconds(text):
    if text.startswith(REUSED):
        return 0.0
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    return float(found[-1]) if found else 0.0


def noise_deck(loop_body):
    """The loop bench's network, closed, with a noise analysis in place of the loop-gain sweeps.

    The 100 MOhm DC paths are made noiseless, because their noise would swamp the OTA's below 100 kHz and they
    are no part of the circuit.
    """
    lines = []
    for line in loop_body:
        if re.match(r"\s*\.control", line, re.I):
            break
        if re.match(r"\s*rdc", line, re.I):
            line += " noisy=0"
        lines.append(line)
    return lines + [
        ".control",
        f"noise v(ap,an) vinjp dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ]


def onoise_total(text):
    found = re.findall(r"onoise_total\s*=\s*(\S+)", text)
    if not found:
        raise BlockError("the noise run printed no onoise_total")
    value = float(found[-1]) ** 2
    if not value > 0:
        raise BlockError(f"onoise_total {found[-1]} is not positive")
    return value


def unit_capacitor_deck():
    return [
        "unit capacitor at the corner",
        "iunit 0 top dc 0 ac 1",
        "xunit top 0 cap_cmim w=8.11u l=8.11u",
        ".control",
        "ac lin 1 1meg 1meg",
        "let farad = 1/(2*pi*1e6*abs(imag(v(top))))",
        "print farad",
        ".endc",
    ]


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BlockError(f"no {name} in the log")
    return float(found[-1])


def crossing_time(time, error, level):
    """First instant at which the falling error passes under level, interpolated."""
    below = np.nonzero(error < level)[0]
    if below.size == 0 or below[0] == 0:
        raise BlockError(f"the error never passes under {level:.3g} V after the start")
    index = below[0]
    share = (error[index - 1] - level) / (error[index - 1] - error[index])
    return time[index - 1] + share * (time[index] - time[index - 1])


def time_constant(settle_s, slew, step, tolerance=1e-3):
    """Time constant of linear settling that, after slewing at slew, reaches tolerance of step at settle_s."""
    def excess(tau):
        slewing = max(step / slew - tau, 0.0)
        linear = tau * math.log(min(slew * tau, step) / (tolerance * step))
        return slewing + linear - settle_s

    low, high = 1e-15, settle_s / math.log(1 / tolerance)
    if excess(low) >= 0:
        return low
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def settling(time, output, windows, step=settle_measure.FULL_SCALE_STEP):
    """Slew rate and time constant of the slowest full-scale step of the settle1 bench.

    The slew rate is the mean slope while the error falls from 90% to 10% of the step. The time constant is the
    one with which slewing at that rate, then settling linearly, reaches 0.1% of the step at the measured
    settling time. The response also carries switch kick and a small ring, which this fit folds into the two.
    """
    times, slews = [], []
    for start, end in windows:
        before, after = np.interp([start, end], time, output)
        if abs(abs(after - before) - step) >= 0.1 * step:
            continue
        try:
            times.append(settle_measure.settle_ns(time, output, start, end, np.sign(after - before) * step) * 1e-9)
        except wave.WaveError as error:
            raise BlockError(f"settle1: {error}") from error
        inside = (time >= start) & (time <= end)
        error = np.abs(output[inside] - output[inside][-1])
        late = crossing_time(time[inside], error, 0.1 * step)
        early = crossing_time(time[inside], error, 0.9 * step)
        if late <= early:
            raise BlockError("the settling error does not fall")
        slews.append(0.8 * step / (late - early))
    if len(times) < 4:
        raise BlockError(f"only {len(times)} full-scale steps found, the bench makes four")
    slew = min(slews)
    return time_constant(max(times), slew, step), slew


def section_branch(terms):
    """Gain of the fs/2 section's path B and the summer's reading in each set, from the impulse terms.

    terms are the summer outputs at the impulse bench's read instants, in units of the pulse times the summer
    gain. Path A's gain is the unit, so the readings carry the section's gain. Returns branch_b, read_a, read_b.
    """
    terms = np.asarray(terms, dtype=float)
    if terms.size != impulse.EXPECTED.size or not np.all(np.isfinite(terms)):
        raise BlockError(f"{terms.size} impulse terms, expected {impulse.EXPECTED.size}")
    terms = terms - terms[0]
    index = np.arange(terms.size)
    after_a, after_b = index >= 3, index >= 10
    even = index % 2 == 0

    # Fit read_a, read_b and their products with path B's gain by least squares
    design = np.stack([after_a & even, after_a & ~even, after_b & even, after_b & ~even], axis=1).astype(float)
    (read_a, read_b, product_a, product_b), *_ = np.linalg.lstsq(design, terms, rcond=None)
    shares = [product / read for product, read in ((product_a, read_a), (product_b, read_b)) if abs(read) > 0.05]
    branch_b = float(np.mean(shares)) if shares else 0.0
    return branch_b, float(read_a), float(read_b)


def mismatch_header(text, process, seed):
    """The corner's header with the kit's MOS mismatch section of the same process and a seed of its own.

    signoff gives the mismatch models only to rows with samples, so a command bench that draws comparator offsets
    writes this header itself.
    """
    pattern = re.compile(rf"^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_(\w+)\s*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BlockError(f"the header has {len(found)} lines of the kit's low-voltage MOS section, expected one")
    if found[0][1].lower() != process.lower():
        raise BlockError(f"the header holds process {found[0][1]}, the corner says {process}")
    if process.lower() not in MISMATCH_PROCESSES:
        raise BlockError(f"the kit has no mismatch section for process {process}")
    text = pattern.sub(lambda match: f"{match[1]}mos_{match[2]}_mismatch", text)
    if not isinstance(seed, int) or seed < 1:
        raise BlockError(f"seed {seed!r} must be a positive whole number")
    options = re.compile(r"^\.option\s.*\bseed=\d+", re.I | re.M)
    if options.search(text):
        return re.sub(r"\bseed=\d+", f"seed={seed}", text, count=1)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def threshold_table(text, name="threshold"):
    """Threshold errors of the four comparators in summer sets A and B, in volts referred to V.

    The decks print each as NAME{comparator}_{set}_mv = value. A missing or unreadable figure fails.
    """
    table = np.full((2, circuit.UNITS), np.nan)
    for row, side in enumerate("ab"):
        for column in range(circuit.UNITS):
            key = f"{name}{column}_{side}_mv"
            found = re.findall(rf"^{key}\s*=\s*(\S+)\s*$", text, re.M)
            if not found:
                raise BlockError(f"no {key} in the log")
            try:
                table[row, column] = float(found[-1]) * 1e-3
            except ValueError as error:
                raise BlockError(f"{key} = {found[-1]} is no number") from error
    if not np.all(np.isfinite(table)):
        raise BlockError(f"a threshold is not finite: {table.tolist()}")
    return table


def held_gain(text):
    """The summer's held gain from V to the comparators' input, as the quantizer bench prints it."""
    gain = printed(text, "gain")
    if not 0.05 < gain < 2:
        raise BlockError(f"held gain {gain:.4g} is no summer's")
    return gain


def process_of(corner):
    """The kit's process of a corner name such as ss_cold or ff_hot_low."""
    process = corner.split("_")[0].lower()
    if process not in MISMATCH_PROCESSES:
        raise BlockError(f"corner {corner!r} names no process of the kit")
    return process


def threshold_draws(folder, header, netlist, corner, gain, draws=THRESHOLD_DRAWS):
    """Random part of every comparator's threshold referred to V, one 2 x 4 table a draw, and the runs' CPU.

    The offset deck runs once on the corner's plain models and once a draw on the kit's mismatch section of the
    same process, with the draw's number as its seed. The random part is the difference, so the deck's own
    systematic error drops out.
    """
    body = inline(BENCHES / "comparator_offsets.sp")
    extra = [f".param held_gain={gain:.6g}"]
    text = reuse(folder / "nominal", "offsets", corner_deck(body, header, netlist, extra))
    nominal, cpu = threshold_table(text), cpu_seconds(text)
    plain = Path(header).read_text()
    tables = []
    for seed in range(1, draws + 1):
        run_folder = folder / f"draw{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "header.spice").write_text(mismatch_header(plain, process_of(corner), seed))
        text = reuse(run_folder, "offsets", corner_deck(body, str(run_folder / "header.spice"), netlist, extra))
        tables.append(threshold_table(text) - nominal)
        cpu += cpu_seconds(text)
        log(f"comparator offsets: draw {seed} of {draws}, largest {np.abs(tables[-1]).max() * 1e3:.1f} mV")
    return np.array(tables), cpu


def corner_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    return {name: os.environ[name] for name in names}


def parameters(folder, draws=THRESHOLD_DRAWS, header=None):
    """Run the block simulations in folder at the corner that signoff gives and return the model's Circuit.

    draws is the number of comparator offset runs; with none the circuit carries the systematic thresholds only.
    header replaces the corner's header that signoff gives.
    """
    environment = corner_environment()
    header, netlist = header or environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    temperature, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    folder = Path(folder)
    notes, cpu = {}, 0.0

    # Measure the unit capacitor for kT/C
    text = reuse(folder / "unitcap", "unitcap", corner_deck(unit_capacitor_deck(), header, netlist))
    unit = printed(text, "farad")
    if not 0.05e-12 < unit < 0.2e-12:
        raise BlockError(f"unit capacitor {unit:.3g} F is far from 0.1 pF")
    notes["unit_ff"] = unit * 1e15

    # Take each OTA's gain from its loop bench, and its noise from the same network closed
    gains, noises = [], []
    for index in (1, 2, 3):
        body = inline(BENCHES / f"loop{index}.sp")
        run_folder = folder / f"loop{index}"
        text = reuse(run_folder, f"loop{index}", corner_deck(body, header, netlist))
        cpu += cpu_seconds(text)
        try:
            figures = dict(loop_measure.analyse(str(run_folder), LOOP_PHASES[index]))
        except loop_measure.LoopError as error:
            raise BlockError(f"loop{index}: {error}") from error
        gains.append(10 ** (figures["gain_db"] / 20))
        text = reuse(folder / f"noise{index}", f"noise{index}", corner_deck(noise_deck(body), header, netlist))
        noises.append(onoise_total(text))
        notes[f"gain{index}_db"] = figures["gain_db"]
        notes[f"ota{index}_noise_v2"] = noises[-1]
        log(f"ota{index}: gain {figures['gain_db']:.2f} dB, closed-loop output noise {math.sqrt(noises[-1]) * 1e6:.1f} uV rms")

    # Fit the first integrator's settling
    run_folder = folder / "settle1"
    text = reuse(run_folder, "settle1", corner_deck(inline(BENCHES / "settle1.sp"), header, netlist))
    cpu += cpu_seconds(text)
    columns = wave.read(run_folder / "settle.txt", ["time", "v(p1)", "v(p2)", "v(x1p)", "v(x1n)"])
    output = columns["v(x1p)"] - columns["v(x1n)"]
    windows = (settle_measure.phases(columns["time"], columns["v(p1)"], vdd)
               + settle_measure.phases(columns["time"], columns["v(p2)"], vdd))
    tau, slew = settling(columns["time"], output, windows)
    notes["tau_ns"], notes["slew_v_per_us"] = tau * 1e9, slew * 1e-6
    log(f"integrator1: settling time constant {tau * 1e9:.2f} ns, slew rate {slew * 1e-6:.0f} V/us")

    # Search each comparator's threshold through the quantizer, then draw the random parts
    run_folder = folder / "quantizer"
    text = reuse(run_folder, "quantizer", corner_deck(inline(BENCHES / "quantizer.sp"), header, netlist),
                 may_fail=("crossing",))
    cpu += cpu_seconds(text)
    gain = held_gain(text)
    thresholds = circuit.quantizer_thresholds(loop.THRESHOLDS + threshold_table(text))
    notes["held_gain"] = gain
    for row, side in enumerate("ab"):
        for column in range(circuit.UNITS):
            notes[f"threshold{column}_{side}_mv"] = thresholds[row, column] * 1e3
    log(f"quantizer: held gain {gain:.4f}, thresholds {np.round(thresholds * 1e3, 1).tolist()} mV")
    offsets = None
    if draws:
        offsets, offset_cpu = threshold_draws(folder / "offsets", header, netlist, environment["SIGNOFF_CORNER"],
                                              gain, draws)
        cpu += offset_cpu
        notes["threshold_sigma_mv"] = float(np.std(offsets)) * 1e3
        log(f"quantizer: random part {notes['threshold_sigma_mv']:.2f} mV sigma over {draws} draws")

    # Read the fs/2 branch's sign and gain from the impulse bench
    run_folder = folder / "impulse"
    text = reuse(run_folder, "impulse", corner_deck(inline(BENCHES / "impulse.sp"), header, netlist))
    cpu += cpu_seconds(text)
    columns = wave.read(run_folder / "impulse.txt", ["time", "v(sp)", "v(sn)"])
    terms = wave.at(columns["time"], columns["v(sp)"] - columns["v(sn)"], impulse.read_times())
    branch_b, read_a, read_b = section_branch(terms / (IMPULSE_PULSE * gain))
    notes.update(branch_b=branch_b, read_a=read_a, read_b=read_b, cpu_s=cpu)
    log(f"fs/2 section: path B {branch_b:+.3f} of path A, read {read_a:+.3f} in set A and {read_b:+.3f} in set B")

    # Refer the noise to each integrator's input: kT/C of four units a side, and the OTA's output noise
    sampling = circuit.UNITS * unit
    noise1 = circuit.kt_over_c(temperature, sampling) + noises[0]
    noise2 = circuit.kt_over_c(temperature, unit) + noises[1]
    noise3 = circuit.kt_over_c(temperature, unit) + noises[2]
    return circuit.Circuit(gain1=gains[0], gain2=gains[1], gain3=gains[2], tau=tau, slew=slew,
                           noise1=noise1, noise2=noise2, noise3=noise3, branch_a=1.0, branch_b=branch_b,
                           read_a=read_a, read_b=read_b, limit1=circuit.STATE_LIMIT,
                           limit2=circuit.STATE_LIMIT, thresholds=thresholds, offsets=offsets, notes=notes)
