# Timing and routing figures of the routed logic

import json
import math
import sys
from pathlib import Path

BLOCKS = ("clockgen", "dac_driver", "output_logic")
CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: {text}") from None
    # OpenSTA reports an unconstrained corner as a slack near 1e30
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{where}: no constrained path ({text})")
    return value


def read_summary(text, block, where="summary"):
    """Worst setup and hold slack of each corner and the unrouted nets of one block."""
    slacks = {}
    unrouted = None
    seen_block = None
    for number_of_line, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        place = f"{where} line {number_of_line}"
        if not fields:
            continue
        if fields[0] == "block" and len(fields) == 2:
            seen_block = fields[1]
        elif fields[0] == "corner" and len(fields) == 6 and fields[2] == "setup_slack_ns" and fields[4] == "hold_slack_ns":
            if fields[1] in slacks:
                raise FlowError(f"{place}: corner {fields[1]} twice")
            slacks[fields[1]] = (number(fields[3], place), number(fields[5], place))
        elif fields[0] == "unrouted_nets" and len(fields) == 2 and fields[1].isdigit():
            unrouted = int(fields[1])
        else:
            raise FlowError(f"{place}: unparsed: {line.strip()}")
    if seen_block != block:
        raise FlowError(f"{where}: block {seen_block}, expected {block}")
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"{where}: no corner {', '.join(missing)}")
    if unrouted is None:
        raise FlowError(f"{where}: no unrouted_nets line")
    return slacks, unrouted


def read_route_metrics(text, where="route metrics"):
    """Detailed-route violations after the last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where}: garbled JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{where}: no detailedroute__route__drc_errors count")
    return value


def worst(blocks):
    """Worst setup and hold slack over every block and corner, and violations plus unrouted nets."""
    if set(blocks) != set(BLOCKS):
        raise FlowError(f"blocks {sorted(blocks)}, expected {list(BLOCKS)}")
    setup = min(slack[0] for slacks, _, _ in blocks.values() for slack in slacks.values())
    hold = min(slack[1] for slacks, _, _ in blocks.values() for slack in slacks.values())
    violations = sum(route + unrouted for _, unrouted, route in blocks.values())
    return setup, hold, violations


def read_build(root):
    blocks = {}
    for block in BLOCKS:
        base = Path(root) / block
        summary = base / "reports" / PLATFORM / block / "base" / "6_flow_summary.rpt"
        route = base / "logs" / PLATFORM / block / "base" / "5_2_route.json"
        try:
            slacks, unrouted = read_summary(summary.read_text(), block, str(summary))
            violations = read_route_metrics(route.read_text(), str(route))
        except OSError as error:
            raise FlowError(f"{block}: {error}") from None
        for corner, (setup, hold) in slacks.items():
            print(f"progress: {block} {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", file=sys.stderr)
        print(f"progress: {block}: {violations} route violations, {unrouted} unrouted nets", file=sys.stderr)
        blocks[block] = (slacks, unrouted, violations)
    return worst(blocks)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = argv[0] if argv else "build/flow"
    try:
        setup, hold, violations = read_build(root)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
