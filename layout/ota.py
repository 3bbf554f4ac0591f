# Row layout generator of the OTAs and bias
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUT, RESISTOR_EXTENT, TAP_EXTENT, Drawing  # noqa: E402

TRACK_PITCH = 0.6
JOG_PITCH = 1.0
TRUNK_PITCH = 1.0
PIN_PITCH = 2.0
ITEM_GAP = 1.0

PORTS = "inp inn outp outn cmo cmi vbp vbn vcm p1 p1b p2 p2b vdd vss".split()

# A shield tied to vss runs between the CMFB nets and the clocks, as a trunk and as a jog. Unshielded, p1 and p2
# coupled 2.8 and 3.3 fF onto sac and sbc of ota1, and the charge they left there each cycle moved the output common
# mode down by 44 mV.
SHIELD = "shield"

# CMFB switches: name, capacitor side, far end and the NMOS and PMOS gates
SWITCHES = [
    ("sapo", "sap", "outp", "p1", "p1b"), ("sano", "san", "outn", "p1", "p1b"), ("saco", "sac", "cmo", "p1", "p1b"),
    ("sapr", "sap", "vcm", "p2", "p2b"), ("sanr", "san", "vcm", "p2", "p2b"), ("sacr", "sac", "vbn", "p2", "p2b"),
    ("sbpo", "sbp", "outp", "p2", "p2b"), ("sbno", "sbn", "outn", "p2", "p2b"), ("sbco", "sbc", "cmo", "p2", "p2b"),
    ("sbpr", "sbp", "vcm", "p1", "p1b"), ("sbnr", "sbn", "vcm", "p1", "p1b"), ("sbcr", "sbc", "vbn", "p1", "p1b"),
]

# switch row order, set A left of the middle tap and set B mirrored to its right, the shared plates' switches
# outermost, next to their trunks
SWITCH_ORDER = ["saco", "sacr", "sapo", "sapr", "sano", "sanr", "tap", "sbnr", "sbno", "sbpr", "sbpo", "sbcr", "sbco"]


def switch_devices(width_n, width_p, length):
    devices = {}
    for name, inner, outer, gate_n, gate_p in SWITCHES:
        devices[f"x{name}n"] = ("nmos", outer, gate_n, inner, width_n, length, 1)
        devices[f"x{name}p"] = ("pmos", outer, gate_p, inner, width_p, length, 1)
    return devices


def switch_row(kind):
    """A row of the NMOS or PMOS switch halves between taps."""
    fill = "ptap" if kind == "n" else "ntap"
    return [fill, *[f"x{name}{kind}" if name != "tap" else fill for name in SWITCH_ORDER], fill]


def pair_devices(pattern, width, length, fingers):
    """Input pair units in the order of a pattern of A and B, and a shorted dummy unit of the same size."""
    devices = {}
    for index, side in enumerate(pattern):
        devices[f"xm1{side.lower()}{index}"] = ("pmos", "x1" if side == "A" else "x2", "inp" if side == "A" else "inn",
                                                "tail", width, length, fingers)
    devices["dummy"] = ("pmos", "tail", "tail", "tail", width, length, fingers)
    return devices


def pair_units(pattern):
    return [f"xm1{side.lower()}{index}" for index, side in enumerate(pattern)]


# rows from the bottom up, the input pair's row last
def row_plan(pair_row):
    return [
        ("caps", ["xcc1", "xcc2"]),
        ("caps", ["xcsap", "xcsan", "xcfa", "xcfb", "xcsbn", "xcsbp"]),
        ("sub", switch_row("n")),
        ("sub", ["ptap", "xrza", "xmra", "xmcca", "ptap", "xmccb", "xmrb", "xrzb", "ptap"]),
        ("sub", ["ptap", "xm2a", "xm3a", "xm3da", "ptap", "xm6", "ptap", "xm3db", "xm3b", "xm2b", "ptap"]),
        ("vdd", switch_row("p")),
        ("vdd", ["ntap", "xm5a", "ntap", "xm7", "ntap", "xm5b", "ntap"]),
        ("vdd", ["ntap", "xm8a", "xmt", "xm8b", "ntap"]),
        ("tail", pair_row),
    ]


FLIPPED = {"xmrb", "xmccb"}

# trunk columns from the core outward, the halves of each pair at the same distance and the clocks outermost; the
# port order also sets the jogs to the pins, where a supply runs between each input and its output to keep positive
# feedback out
# Each CMFB set keeps to one side. Its shared plate (sac, sbc) runs beside bias lines and cmi or cmo, never beside an
# output plate, because 20 fF from sbc to sbn alone unbalanced the common-mode sense while set B was in use.
LEFT = ["x1", "inp", "vss", "outp", "za", "vbn", "sac", "cmi", "g", "tail", "sap", "san", SHIELD, "p1", "p1b"]
RIGHT = ["x2", "inn", "vdd", "outn", "zb", "vbp", "sbc", "cmo", "h", "vcm", "sbp", "sbn", SHIELD, "p2", "p2b"]

# channel tracks from the bottom up: first-stage outputs and inputs apart, clocks last above a supply
# The CMFB rows add a vss track over vbn, into which the outputs coupled. Set A's tracks end left of the middle and set
# B's start right of it, so the tracks next to sac and sbc belong to the other set, to vcm or to cmo.
TRACK_ORDER = ["x1", "x2", "inp", "tail", "inn", "cmi", "vbn", SHIELD, "vbp", "outp", "outn", "za", "zb", "h", "g",
               "sap", "san", "sbp", "sbn", "vcm", "sac", "cmo", "sbc", "vss", "vdd", "p1", "p1b", "p2", "p2b"]
SHIELDED = {"sac", "sbc"}
SPACED = {"x2", "sbn"}


def draw(name, output, devices, resistors, caps, rows, core_width, flipped=FLIPPED, left_side=LEFT,
         right_side=RIGHT, track_order=TRACK_ORDER, spaced=SPACED, ports=PORTS):
    sheet = Drawing(name)
    rect, centred, label = sheet.rect, sheet.centred, sheet.label

    # stubs: (row, net, x, y, layer) rising from a landing to the row's channel
    stubs = []
    tracks = {}
    row_tops = []
    well_boxes = {}

    def mos(item, x, y, row):
        kind, drain, gate, source, width, length, fingers = devices[item]
        row_top, landings = sheet.mos(kind, drain, gate, source, width, length, fingers, x, y,
                                      flipped=item in flipped)
        stubs.extend((row, *landing) for landing in landings)
        return row_top

    def tap(kind, net, x, y, row):
        row_top, landings = sheet.tap(kind, net, x, y)
        stubs.extend((row, *landing) for landing in landings)
        return row_top

    def resistor(item, x, y, row):
        *ends, length = resistors[item]
        row_top, landings = sheet.resistor(*ends, length, x, y)
        stubs.extend((row, *landing) for landing in landings)
        return row_top

    def capacitor(item, x, y, row):
        row_top, landings = sheet.capacitor(*caps[item], x, y)
        stubs.extend((row, *landing) for landing in landings)
        return row_top

    def extent(item):
        """Left and right edge of an item, relative to where it is placed."""
        if item in ("ptap", "ntap"):
            return TAP_EXTENT
        if item in resistors:
            return RESISTOR_EXTENT
        if item in caps:
            return sheet.capacitor_extent(caps[item][2])
        kind, drain, gate, source, width, length, fingers = devices[item]
        return sheet.mos_extent(kind, width, length, fingers)


    # place the rows from the bottom up
    y = 0.6
    for row, (well, items) in enumerate(rows):
        spans = [extent(item) for item in items]
        width = sum(right - left for left, right in spans) + ITEM_GAP * (len(items) - 1)
        x = (core_width - width) / 2
        row_top = y
        for item, (left, right) in zip(items, spans):
            at = x - left
            if item == "ptap":
                row_top = max(row_top, tap("ptap1", "vss", at, y, row))
            elif item == "ntap":
                row_top = max(row_top, tap("ntap1", "tail" if well == "tail" else "vdd", at, y, row))
            elif item in resistors:
                row_top = max(row_top, resistor(item, at, y, row))
            elif item in caps:
                row_top = max(row_top, capacitor(item, at, y, row))
            else:
                row_top = max(row_top, mos(item, at, y, row))
            x += right - left + ITEM_GAP
        if well in ("tail", "vdd"):
            box = db.DBox((core_width - width) / 2 - 1.0, y - 1.0, (core_width + width) / 2 + 1.0, row_top + 0.2)
            well_boxes.setdefault(well, []).append(box)

        # stack the row's channel tracks above it, one Metal4 line per net and a shield track in the CMFB rows
        nets = {net for stub_row, net, *_ in stubs if stub_row == row}
        if nets & SHIELDED and SHIELD in track_order:
            nets.add(SHIELD)
        nets = sorted(nets, key=track_order.index)
        track = row_top + 0.8
        for net in nets:
            tracks[(row, net)] = track
            track += TRACK_PITCH * (2 if net in spaced and net != nets[-1] else 1)
        row_tops.append(track)
        y = track + (2.7 if well != (rows[row + 1][0] if row + 1 < len(rows) else well) else 1.3)
        if row + 1 < len(rows) and rows[row + 1][0] == "caps":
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
    trunk_nets = {net for net in rows_of if len(rows_of[net]) > 1 or net in ports}
    assert trunk_nets == (set(left_side) | set(right_side)) - {SHIELD}, trunk_nets ^ (set(left_side) | set(right_side))
    core_left = min(x for *_, x, y, layer in stubs) - 1.5
    core_right = max(x for *_, x, y, layer in stubs) + 1.5
    trunk_x = {net: core_left - index * TRUNK_PITCH for index, net in enumerate(left_side) if net != SHIELD}
    trunk_x |= {net: core_right + index * TRUNK_PITCH for index, net in enumerate(right_side) if net != SHIELD}
    shield_x = [None, None]
    if SHIELD in left_side:
        shield_x = [core_left - left_side.index(SHIELD) * TRUNK_PITCH,
                    core_right + right_side.index(SHIELD) * TRUNK_PITCH]

    # draw the tracks from their stubs to the trunk, the vss and shield tracks on to both shields
    for (row, net), track in tracks.items():
        xs = [x for stub_row, n, x, *_ in stubs if stub_row == row and n == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            centred("Via3", trunk_x[net], track, CUT, CUT)
        if net in ("vss", SHIELD) and SHIELD in left_side:
            xs += shield_x
            for x in shield_x:
                centred("Via3", x, track, CUT, CUT)
        rect("Metal4", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)

    # pin every port on the top edge, through a Metal4 jog from its trunk, with mirrored pairs level with each other
    jog_base = row_tops[-1] + 1.5
    sides = [[net for net in side if net in ports or net == SHIELD] for side in (left_side, right_side)]
    pin_top = jog_base + JOG_PITCH * max(map(len, sides)) + 1.0
    for sign, pinned, side, shield in zip((-1, 1), sides, (left_side, right_side), shield_x):
        for rank, net in enumerate(pinned):
            jog = jog_base + rank * JOG_PITCH
            pin_x = core_width / 2 + sign * PIN_PITCH * (rank + 0.5)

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
        if net not in ports:
            tracks_y = [track for (row, n), track in tracks.items() if n == net]
            rect("Metal3", trunk_x[net] - 0.15, min(tracks_y) - 0.15, trunk_x[net] + 0.15, max(tracks_y) + 0.15)

    # move the origin to the lower-left corner
    box = sheet.write(output)
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um written to {output}")
