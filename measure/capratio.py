"""Capacitance of first-integrator path A against path B, from an extracted netlist."""

import os
import re
import sys
from pathlib import Path

# cap_cmim area and fringe capacitance, from the kit's model card (cmim_core: CJ, CJSW)
AREA_F_PER_M2 = 1.5e-3
EDGE_F_PER_M = 40e-12

UNITS_PER_SIDE = 4
PATHS = ("a", "b")
SIDES = ("p", "n")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


class NetlistError(ValueError):
    """The netlist is missing, has no integrator1, or holds a line that cannot be read."""


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def subcircuit(path, name="integrator1"):
    """The element lines of one subcircuit, continuations joined and comments removed."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise NetlistError(f"{path} holds {name} twice")
            inside = True
        elif words[0] == ".ends" and inside:
            inside = False
            if not body:
                raise NetlistError(f"{name} in {path} is empty")
        elif inside:
            body.append(line)
    if inside:
        raise NetlistError(f"{name} in {path} has no .ends")
    if not body:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return body


def capacitors(body):
    """(node, node, farads) for every cap_cmim instance and every capacitor of the subcircuit."""
    found = []
    for line in body:
        words = line.lower().split()
        if words[0].startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line cannot be read: {line}")
            value = words[3].split("=")[-1]
            found.append((words[1], words[2], number(value)))
        elif words[0].startswith("x") and "cap_cmim" in words:
            position = words.index("cap_cmim")
            if position != 3:
                raise NetlistError(f"cap_cmim line without exactly two nodes: {line}")
            settings = dict(word.split("=", 1) for word in words[position + 1:] if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise NetlistError(f"cap_cmim line without w and l: {line}")
            width, length = number(settings["w"]), number(settings["l"])
            count = number(settings.get("m", "1"))
            farads = AREA_F_PER_M2 * width * length + EDGE_F_PER_M * 2 * (width + length)
            found.append((words[1], words[2], farads * count, "unit"))
        elif words[0].startswith("x") and "cap_rfcmim" in words:
            raise NetlistError(f"a cap_rfcmim stands where a cap_cmim unit belongs: {line}")
    return found


def path_capacitance(body):
    """Capacitance of each path in farads: its units between top and bottom plate, both sides, with their wiring."""
    total = {path: 0.0 for path in PATHS}
    units = {(path, side): set() for path in PATHS for side in SIDES}
    plates = {}
    for path in PATHS:
        for side in SIDES:
            for index in range(UNITS_PER_SIDE):
                plates[frozenset((f"t{path}{side}", f"b{path}{side}{index}"))] = (path, side, index)
    for element in capacitors(body):
        key = frozenset(element[:2])
        if key in plates:
            path, side, index = plates[key]
            total[path] += element[2]
            if len(element) == 4:
                units[(path, side)].add(index)
    for (path, side), indices in units.items():
        if len(indices) != UNITS_PER_SIDE:
            raise NetlistError(f"path {path.upper()}, {side} side, has {len(indices)} cap_cmim units, not {UNITS_PER_SIDE}")
    return total


def error_pct(capacitance):
    """|CA - CB|/(CA + CB) in percent."""
    a, b = capacitance["a"], capacitance["b"]
    return abs(a - b) / (a + b) * 100


def main(arguments):
    source = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not source:
        raise NetlistError("no netlist given and SIGNOFF_NETLIST is not set")
    print(f"capratio: reading integrator1 from {source}", file=sys.stderr, flush=True)
    capacitance = path_capacitance(subcircuit(source))
    print(f"capratio: path A {capacitance['a'] * 1e15:.4f} fF, path B {capacitance['b'] * 1e15:.4f} fF",
          file=sys.stderr, flush=True)
    print(f"error_pct = {error_pct(capacitance):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"capratio: {error}")
