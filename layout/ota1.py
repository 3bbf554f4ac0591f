# First-integrator OTA layout
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CUT, RESISTOR_EXTENT, TAP_EXTENT, Drawing  # noqa: E402

TRACK_PITCH = 0.6
JOG_PITCH = 1.0
TRUNK_PITCH = 1.0
PIN_PITCH = 2.0

sheet = Drawing("ota1")
rect, centred, label = sheet.rect, sheet.centred, sheet.label


# devices: d, g, s, then PCell sizes; flip puts the drain on the even strips
MOS = {
    "xmt": ("pmos", "tail", "vbp", "vdd", "48u", "1u", 12),
    "xm3a": ("nmos", "x1", "vbn", "vss", "8u", "2u", 2),
    "xm3b": ("nmos", "x2", "vbn", "vss", "8u", "2u", 2),
    "xm3da": ("nmos", "x1", "g", "vss", "8u", "1u", 2),
    "xm3db": ("nmos", "x2", "g", "vss", "8u", "1u", 2),
    "xmra": ("nmos", "x1", "vdd", "g", "0.15u", "20u", 1),
    "xmrb": ("nmos", "x2", "vdd", "g", "0.15u", "20u", 1),
    "xmcca": ("nmos", "x1", "x2", "vss", "0.4u", "1u", 1),
    "xmccb": ("nmos", "x2", "x1", "vss", "0.4u", "1u", 1),
    "xm6": ("nmos", "h", "cmi", "vss", "4u", "2u", 1),
    "xm7": ("pmos", "h", "h", "vdd", "8u", "1u", 2),
    "xm8a": ("pmos", "x1", "h", "vdd", "8u", "1u", 2),
    "xm8b": ("pmos", "x2", "h", "vdd", "8u", "1u", 2),
    "xm2a": ("nmos", "outp", "x1", "vss", "32u", "1u", 8),
    "xm2b": ("nmos", "outn", "x2", "vss", "32u", "1u", 8),
    "xm5a": ("pmos", "outp", "vbp", "vdd", "64u", "1u", 16),
    "xm5b": ("pmos", "outn", "vbp", "vdd", "64u", "1u", 16),
}

# input pair, six units a side in ABBA order, and shorted dummy units beside the taps that split the row
PAIR = "ABBAABBAABBA"
for index, side in enumerate(PAIR):
    MOS[f"xm1{side.lower()}{index}"] = ("pmos", "x1" if side == "A" else "x2", "inp" if side == "A" else "inn",
                                        "tail", "8u", "0.5u", 2)
MOS["dummy"] = ("pmos", "tail", "tail", "tail", "8u", "0.5u", 2)

# CMFB switches: name, capacitor side, far end and the NMOS and PMOS gates
SWITCHES = [
    ("sapo", "sap", "outp", "p1", "p1b"), ("sano", "san", "outn", "p1", "p1b"), ("saco", "sac", "cmo", "p1", "p1b"),
    ("sapr", "sap", "vcm", "p2", "p2b"), ("sanr", "san", "vcm", "p2", "p2b"), ("sacr", "sac", "vbn", "p2", "p2b"),
    ("sbpo", "sbp", "outp", "p2", "p2b"), ("sbno", "sbn", "outn", "p2", "p2b"), ("sbco", "sbc", "cmo", "p2", "p2b"),
    ("sbpr", "sbp", "vcm", "p1", "p1b"), ("sbnr", "sbn", "vcm", "p1", "p1b"), ("sbcr", "sbc", "vbn", "p1", "p1b"),
]
for name, inner, outer, gate_n, gate_p in SWITCHES:
    MOS[f"x{name}n"] = ("nmos", outer, gate_n, inner, "0.3u", "0.13u", 1)
    MOS[f"x{name}p"] = ("pmos", outer, gate_p, inner, "0.6u", "0.13u", 1)

# resistors and capacitors: ends, or top plate then bottom plate
RESISTORS = {"xrza": ("x1", "za"), "xrzb": ("x2", "zb")}
CAPS = {
    "xcc1": ("za", "outp", 18.2), "xcc2": ("zb", "outn", 18.2),
    "xcfa": ("outp", "cmo", 5.7), "xcfb": ("outn", "cmo", 5.7),
    "xcsap": ("sap", "sac", 4), "xcsan": ("san", "sac", 4),
    "xcsbp": ("sbp", "sbc", 4), "xcsbn": ("sbn", "sbc", 4),
}

# rows from the bottom up, a side's switches mirrored about the middle
switches_n = {name: f"x{name}n" for name, *_ in SWITCHES}
switches_p = {name: f"x{name}p" for name, *_ in SWITCHES}
pair_units = [f"xm1{side.lower()}{index}" for index, side in enumerate(PAIR)]
SWITCH_ORDER = ["sapo", "sapr", "sbpo", "sbpr", "saco", "sacr", "tap", "sbcr", "sbco", "sbnr", "sbno", "sanr", "sano"]
ROWS = [
    ("caps", ["xcc1", "xcc2"]),
    ("caps", ["xcsap", "xcsbp", "xcfa", "xcfb", "xcsbn", "xcsan"]),
    ("sub", ["ptap", *[switches_n.get(name, "ptap") for name in SWITCH_ORDER], "ptap"]),
    ("sub", ["ptap", "xrza", "xmra", "xmcca", "ptap", "xmccb", "xmrb", "xrzb", "ptap"]),
    ("sub", ["ptap", "xm2a", "xm3a", "xm3da", "ptap", "xm6", "ptap", "xm3db", "xm3b", "xm2b", "ptap"]),
    ("vdd", ["ntap", *[switches_p.get(name, "ntap") for name in SWITCH_ORDER], "ntap"]),
    ("vdd", ["ntap", "xm5a", "ntap", "xm7", "ntap", "xm5b", "ntap"]),
    ("vdd", ["ntap", "xm8a", "xmt", "xm8b", "ntap"]),
    ("tail", ["ntap", "dummy", *pair_units[:6], "dummy", "ntap", "dummy", *pair_units[6:], "dummy", "ntap"]),
]
FLIPPED = {"xmrb", "xmccb"}
PORTS = "inp inn outp outn cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd vss".split()

# trunk columns from the core outward, the halves of each pair at the same distance and the clocks outermost; the
# port order also sets the jogs to the pins, where a supply runs between each input and its output to keep positive
# feedback out
# A shield tied to vss runs between the CMFB nets and the clocks, as a trunk and as a jog. Unshielded, p1 and p2
# coupled 2.8 and 3.3 fF onto sac and sbc, and the charge they left there each cycle moved the output common mode
# down by 44 mV.
SHIELD = "shield"
LEFT = ["x1", "inp", "vss", "outp", "za", "vbn", "cmi", "tail", "g", "sap", "sbp", "sac", SHIELD, "p1", "p1b"]
RIGHT = ["x2", "inn", "vdd", "outn", "zb", "vbp", "cmo", "h", "vcm", "san", "sbn", "sbc", SHIELD, "p2", "p2b"]

# channel tracks from the bottom up: first-stage outputs and inputs apart, clocks last above a supply
TRACK_ORDER = ["x1", "x2", "inp", "tail", "inn", "cmo", "cmi", "vbn", "vbp", "vcm", "outp", "outn", "za", "zb", "h", "g",
               "sap", "san", "sac", "sbp", "sbn", "sbc", "vss", "vdd", "p1", "p1b", "p2", "p2b"]
SPACED = {"x2"}
ITEM_GAP = 1.0
CORE_WIDTH = 56.0

# stubs: (row, net, x, y, layer) rising from a landing to the row's channel
stubs = []
tracks = {}
row_tops = []
well_boxes = {}


def mos(name, x, y, row):
    kind, drain, gate, source, width, length, fingers = MOS[name]
    row_top, landings = sheet.mos(kind, drain, gate, source, width, length, fingers, x, y, flipped=name in FLIPPED)
    stubs.extend((row, *landing) for landing in landings)
    return row_top


def tap(kind, net, x, y, row):
    row_top, landings = sheet.tap(kind, net, x, y)
    stubs.extend((row, *landing) for landing in landings)
    return row_top


def resistor(name, x, y, row):
    row_top, landings = sheet.resistor(*RESISTORS[name], "4u", x, y)
    stubs.extend((row, *landing) for landing in landings)
    return row_top


def capacitor(name, x, y, row):
    row_top, landings = sheet.capacitor(*CAPS[name], x, y)
    stubs.extend((row, *landing) for landing in landings)
    return row_top


def extent(item):
    """Left and right edge of an item, relative to where it is placed."""
    if item in ("ptap", "ntap"):
        return TAP_EXTENT
    if item in RESISTORS:
        return RESISTOR_EXTENT
    if item in CAPS:
        return sheet.capacitor_extent(CAPS[item][2])
    kind, drain, gate, source, width, length, fingers = MOS[item]
    return sheet.mos_extent(kind, width, length, fingers)


# place the rows from the bottom up
y = 0.6
for row, (well, items) in enumerate(ROWS):
    spans = [extent(item) for item in items]
    width = sum(right - left for left, right in spans) + ITEM_GAP * (len(items) - 1)
    x = (CORE_WIDTH - width) / 2
    row_top = y
    for item, (left, right) in zip(items, spans):
        at = x - left
        if item == "ptap":
            row_top = max(row_top, tap("ptap1", "vss", at, y, row))
        elif item == "ntap":
            row_top = max(row_top, tap("ntap1", "tail" if well == "tail" else "vdd", at, y, row))
        elif item in RESISTORS:
            row_top = max(row_top, resistor(item, at, y, row))
        elif item in CAPS:
            row_top = max(row_top, capacitor(item, at, y, row))
        else:
            row_top = max(row_top, mos(item, at, y, row))
        x += right - left + ITEM_GAP
    if well in ("tail", "vdd"):
        box = db.DBox((CORE_WIDTH - width) / 2 - 1.0, y - 1.0, (CORE_WIDTH + width) / 2 + 1.0, row_top + 0.2)
        well_boxes.setdefault(well, []).append(box)

    # stack the row's channel tracks above it, one Metal4 line per net
    nets = sorted({net for stub_row, net, *_ in stubs if stub_row == row}, key=TRACK_ORDER.index)
    track = row_top + 0.8
    for net in nets:
        tracks[(row, net)] = track
        track += TRACK_PITCH * (2 if net in SPACED and net != nets[-1] else 1)
    row_tops.append(track)
    y = track + (2.7 if well != (ROWS[row + 1][0] if row + 1 < len(ROWS) else well) else 1.3)
    if row + 1 < len(ROWS) and ROWS[row + 1][0] == "caps":
        y += 0.6

# draw the n-wells, one for the pair and one for everything at vdd
for boxes in well_boxes.values():
    merged = boxes[0]
    for box in boxes[1:]:
        merged += box
    rect("NWell", merged.left, merged.bottom, merged.right, merged.top)

# run the stubs up to their tracks
for row, net, x, y, layer in stubs:
    track = tracks[(row, net)]
    rect(layer, x - 0.1 if layer == "Metal3" else x - 0.15, y - 0.145, x + 0.1 if layer == "Metal3" else x + 0.15,
         track + 0.145)
    centred("Via3" if layer == "Metal3" else "Via4", x, track, CUT, CUT)

# give a Metal3 trunk to every net that spans rows or is a port
rows_of = {}
for row, net, x, y, layer in stubs:
    rows_of.setdefault(net, set()).add(row)
trunk_nets = {net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS}
assert trunk_nets == (set(LEFT) | set(RIGHT)) - {SHIELD}, trunk_nets ^ (set(LEFT) | set(RIGHT))
core_left = min(x for *_, x, y, layer in stubs) - 1.5
core_right = max(x for *_, x, y, layer in stubs) + 1.5
trunk_x = {net: core_left - index * TRUNK_PITCH for index, net in enumerate(LEFT) if net != SHIELD}
trunk_x |= {net: core_right + index * TRUNK_PITCH for index, net in enumerate(RIGHT) if net != SHIELD}
shield_x = [core_left - LEFT.index(SHIELD) * TRUNK_PITCH, core_right + RIGHT.index(SHIELD) * TRUNK_PITCH]

# draw the tracks from their stubs to the trunk, the vss tracks on to both shields
for (row, net), track in tracks.items():
    xs = [x for stub_row, n, x, *_ in stubs if stub_row == row and n == net]
    if net in trunk_x:
        xs.append(trunk_x[net])
        centred("Via3", trunk_x[net], track, CUT, CUT)
    if net == "vss":
        xs += shield_x
        for x in shield_x:
            centred("Via3", x, track, CUT, CUT)
    rect("Metal4", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)

# pin every port on the top edge, through a Metal4 jog from its trunk, with mirrored pairs level with each other
jog_base = row_tops[-1] + 1.5
sides = [[net for net in side if net in PORTS or net == SHIELD] for side in (LEFT, RIGHT)]
pin_top = jog_base + JOG_PITCH * max(map(len, sides)) + 1.0
for sign, ports, side, shield in zip((-1, 1), sides, (LEFT, RIGHT), shield_x):
    for rank, net in enumerate(ports):
        jog = jog_base + rank * JOG_PITCH
        pin_x = CORE_WIDTH / 2 + sign * PIN_PITCH * (rank + 0.5)

        # carry the shield from below the lowest track of its neighbours up to a jog of its own, with no pin
        if net == SHIELD:
            neighbours = side[side.index(SHIELD) - 1:side.index(SHIELD) + 2]
            low = min(track for (row, n), track in tracks.items() if n in neighbours)
            rect("Metal3", shield - 0.15, low - 0.6, shield + 0.15, jog + 0.15)
            centred("Via3", shield, jog, CUT, CUT)
            rect("Metal4", min(pin_x, shield) - 0.2, jog - 0.15, max(pin_x, shield) + 0.2, jog + 0.15)
            continue
        tracks_y = [track for (row, n), track in tracks.items() if n == net]
        rect("Metal3", trunk_x[net] - 0.15, min(tracks_y) - 0.15, trunk_x[net] + 0.15, jog + 0.15)
        centred("Via3", trunk_x[net], jog, CUT, CUT)
        rect("Metal4", min(pin_x, trunk_x[net]) - 0.2, jog - 0.15, max(pin_x, trunk_x[net]) + 0.2, jog + 0.15)
        centred("Via3", pin_x, jog, CUT, CUT)
        centred("Metal3", pin_x, jog, 0.4, 0.4)
        centred("Via2", pin_x, jog, CUT, CUT)
        rect("Metal2", pin_x - 0.5, jog - 0.3, pin_x + 0.5, pin_top)
        rect("Metal2.pin", pin_x - 0.5, jog - 0.3, pin_x + 0.5, pin_top)
        label(net, pin_x, (jog + pin_top) / 2)

# span the inner trunks over their own tracks
for net in trunk_nets:
    if net not in PORTS:
        tracks_y = [track for (row, n), track in tracks.items() if n == net]
        rect("Metal3", trunk_x[net] - 0.15, min(tracks_y) - 0.15, trunk_x[net] + 0.15, max(tracks_y) + 0.15)

# move the origin to the lower-left corner and write
box = sheet.write(output)
print(f"ota1: {box.width():.2f} x {box.height():.2f} um written to {output}")
