# Routed netlist with wire loads as a SPICE subcircuit

import argparse
import re
import sys
from pathlib import Path

# Kit output pins, which a clock tree may leave open
OUTPUT_PINS = {"Y", "X", "Q", "Q_N", "L_HI", "L_LO"}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class FlowError(Exception):
    pass


def node(name):
    """SPICE node of a Verilog or SPEF name, bus bits as Yosys write_spice spells them (y.0)."""
    name = name.replace("\\", "").strip()
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = f"{match.group(1)}.{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_.]", "_", name)


def read_spef(text):
    """Total capacitance of each net in farads, coupling lumped to ground."""
    unit = None
    names = {}
    loads = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise FlowError(f"SPEF line {number}: unknown capacitance unit: {line.strip()}")
            unit = float(fields[1]) * UNITS[fields[2].upper()]
        elif len(fields) == 2 and re.fullmatch(r"\*\d+", fields[0]) and not loads:
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            if unit is None:
                raise FlowError(f"SPEF line {number}: *D_NET before *C_UNIT")
            if len(fields) != 3:
                raise FlowError(f"SPEF line {number}: garbled *D_NET: {line.strip()}")
            name = names.get(fields[1], fields[1])
            if name.startswith("*"):
                raise FlowError(f"SPEF line {number}: {fields[1]} is not in the name map")
            try:
                value = float(fields[2])
            except ValueError:
                raise FlowError(f"SPEF line {number}: garbled capacitance: {line.strip()}") from None
            if value < 0:
                raise FlowError(f"SPEF line {number}: negative capacitance: {line.strip()}")
            loads[node(name)] = value * unit
    if not loads:
        raise FlowError("SPEF holds no *D_NET")
    return loads


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def identifiers(text):
    return re.findall(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", text)


def read_ports(text):
    """Port bits of the first module in its declared order."""
    text = strip_comments(text)
    header = re.search(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;", text, flags=re.S)
    if not header:
        raise FlowError("no module header")
    widths = {}
    for direction, msb, lsb, names in re.findall(
        r"\b(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text
    ):
        for name in identifiers(names):
            widths[name] = (int(msb), int(lsb)) if msb else None
    bits = []
    for name in identifiers(header.group(2)):
        if name not in widths:
            raise FlowError(f"port {name} has no direction")
        if widths[name] is None:
            bits.append(node(name))
        else:
            msb, lsb = widths[name]
            bits += [node(f"{name}[{index}]") for index in range(min(msb, lsb), max(msb, lsb) + 1)]
    return header.group(1), bits


def read_instances(text, masters):
    """Cells of a gate-level netlist: instance name, master and its pin to net map."""
    text = strip_comments(text)
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, flags=re.S)
    if not body:
        raise FlowError("no module body")
    cells = {}
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match or match.group(1) not in masters:
            raise FlowError(f"not a kit cell instance: {statement[:80]}")
        master, name, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            if net:
                pins[pin] = node(net)
        cells[node(name)] = (master, pins)
    if not cells:
        raise FlowError("netlist holds no cells")
    return cells


def read_cells(text):
    """Pin order and MOS count of each kit subcircuit."""
    masters = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            masters[current] = [fields[2:], 0]
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and any(re.search(r"[np]mos", field) for field in fields):
            masters[current][1] += 1
    return {name: (pins, count) for name, (pins, count) in masters.items()}


def mos_count(cells, masters):
    return sum(masters[master][1] for master, _ in cells.values())


def compare(routed, reference):
    """Differences between two cell lists: added, removed, changed master or net."""
    problems = []
    for name in sorted(set(reference) - set(routed)):
        problems.append(f"{name} ({reference[name][0]}) removed")
    for name in sorted(set(routed) - set(reference)):
        problems.append(f"{name} ({routed[name][0]}) added")
    for name in sorted(set(routed) & set(reference)):
        if routed[name][0] != reference[name][0]:
            problems.append(f"{name} changed from {reference[name][0]} to {routed[name][0]}")
        elif routed[name][1] != reference[name][1]:
            problems.append(f"{name} reconnected")
    return problems


def subcircuit(name, ports, cells, masters, loads, source):
    lines = [f"* Generated by flow/routed_spice.py from {source}; do not edit",
             f"* {len(cells)} cells, {mos_count(cells, masters)} MOS, {len(loads)} wire loads from extraction",
             "", f".SUBCKT {name} {' '.join(ports)} vdd vss"]
    for instance, (master, pins) in sorted(cells.items()):
        order, _ = masters[master]
        nets = []
        for pin in order:
            if pin == "VDD":
                nets.append("vdd")
            elif pin == "VSS":
                nets.append("vss")
            elif pin in pins:
                nets.append(pins[pin])
            elif pin in OUTPUT_PINS:
                nets.append(f"open_{instance}_{pin}")
            else:
                raise FlowError(f"{instance} ({master}) pin {pin} is open")
        lines.append(f"X{instance} {' '.join(nets)} {master}")
    used = {net for _, pins in cells.values() for net in pins.values()} | set(ports)
    for net in sorted(loads):
        if net not in used:
            raise FlowError(f"wire load on {net}, which no cell or port uses")
        if loads[net] > 0:
            lines.append(f"Cwire_{net} {net} vss {loads[net]:.4e}")
    lines += [f".ENDS {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--spef", required=True, help="extracted parasitics (6_final.spef)")
    parser.add_argument("--ports", required=True, help="synthesised netlist: port order and reference cells")
    parser.add_argument("--cells", required=True, help="kit SPICE library")
    parser.add_argument("--same-cells", action="store_true", help="fail unless the cells are exactly the synthesised ones")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        masters = read_cells(Path(args.cells).read_text())
        name, ports = read_ports(Path(args.ports).read_text())
        reference = read_instances(Path(args.ports).read_text(), masters)
        routed = read_instances(Path(args.verilog).read_text(), masters)
        loads = read_spef(Path(args.spef).read_text())
        routed_name, routed_ports = read_ports(Path(args.verilog).read_text())
        if routed_name != name or sorted(routed_ports) != sorted(ports):
            raise FlowError(f"routed {routed_name} has other ports than synthesised {name}")
        problems = compare(routed, reference)
        if args.same_cells and problems:
            raise FlowError("cells changed by the flow: " + ", ".join(problems))
        text = subcircuit(name, ports, routed, masters, loads, f"{args.verilog} and {args.spef}")
    except (FlowError, OSError) as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"routed_spice: {name}: {len(reference)} cells and {mos_count(reference, masters)} MOS synthesised, "
          f"{len(routed)} cells and {mos_count(routed, masters)} MOS routed, "
          f"{sum(loads.values()) * 1e15:.1f} fF of wiring on {len(loads)} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
