# OTA bias and vcmlo layout
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CUT, RESISTOR_EXTENT, TAP_EXTENT, Drawing  # noqa: E402

TRACK_PITCH = 0.6
JOG_PITCH = 1.0
TRUNK_PITCH = 1.0
PIN_PITCH = 2.0
ITEM_GAP = 1.0
CORE_WIDTH = 40.0

sheet = Drawing("bias")
rect, centred, label = sheet.rect, sheet.centred, sheet.label


# devices: d, g, s, then PCell sizes
NMOS_UNIT = ("4u", "2u", 1)
PMOS_UNIT = ("8u", "1u", 2)
MOS = {
    "xmn0": ("nmos", "ibias", "ibias", "vss", *NMOS_UNIT),
    "xmn1": ("nmos", "vbp", "ibias", "vss", *NMOS_UNIT),
    "xmn2": ("nmos", "vbn", "vbn", "vss", *NMOS_UNIT),
    "xmrs": ("nmos", "tap", "vbn", "vss", *NMOS_UNIT),
    "xmfs": ("nmos", "vcmlo", "vbn", "vss", "16u", "2u", 4),
    "xmp0": ("pmos", "vbp", "vbp", "vdd", *PMOS_UNIT),
    "xmp1": ("pmos", "vbn", "vbp", "vdd", *PMOS_UNIT),
    "xmp2": ("pmos", "rep", "vbp", "vdd", *PMOS_UNIT),
    "xmr": ("nmos", "rep", "rep", "tap", "4u", "1u", 1),
    "xmf": ("nmos", "vdd", "rep", "vcmlo", "16u", "1u", 4),
}

# divider segments from vdd down, and the decoupling capacitor (top plate, bottom plate, side)
RESISTORS = {
    "xrt1": ("vdd", "t1", "57.5u"), "xrt2": ("t1", "t2", "57.5u"),
    "xrt3": ("t2", "tap", "57.5u"), "xrb": ("tap", "vss", "52u"),
}
CAPS = {"xcd": ("vcmlo", "vss", 36.5)}

# rows from the bottom up, the mirror units of one kind side by side in one orientation
ROWS = [
    ("sub", ["ptap", "xmn0", "xmn1", "xmn2", "xmrs", "xmfs", "ptap"]),
    ("sub", ["ptap", "xmr", "ptap", "xmf", "ptap"]),
    ("vdd", ["ntap", "xmp0", "xmp1", "xmp2", "ntap"]),
    ("sub", ["ptap", "xrt1", "xrt2", "xrt3", "xrb", "ptap"]),
    ("caps", ["xcd"]),
]
PORTS = "ibias vbp vbn vcmlo vdd vss".split()

# trunk columns from the core outward; the ports among them are pinned in the same order
LEFT = ["tap", "vss", "ibias", "vbn"]
RIGHT = ["rep", "vdd", "vbp", "vcmlo"]
TRACK_ORDER = ["vss", "ibias", "vbn", "vbp", "rep", "tap", "vcmlo", "t1", "t2", "vdd"]

# stubs: (row, net, x, y, layer) rising from a landing to the row's channel
stubs = []
tracks = {}
row_tops = []
well_boxes = []


def place_item(item, x, y, row):
    """Draw one item of a row and return its top, its landings joining the row's stubs."""
    if item == "ptap":
        row_top, landings = sheet.tap("ptap1", "vss", x, y)
    elif item == "ntap":
        row_top, landings = sheet.tap("ntap1", "vdd", x, y)
    elif item in RESISTORS:
        row_top, landings = sheet.resistor(*RESISTORS[item], x, y)
    elif item in CAPS:
        row_top, landings = sheet.capacitor(*CAPS[item], x, y)
    else:
        row_top, landings = sheet.mos(*MOS[item], x, y)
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
print("bias: placing rows")
y = 0.6
for row, (well, items) in enumerate(ROWS):
    spans = [extent(item) for item in items]
    width = sum(right - left for left, right in spans) + ITEM_GAP * (len(items) - 1)
    x = (CORE_WIDTH - width) / 2
    row_top = y
    for item, (left, right) in zip(items, spans):
        row_top = max(row_top, place_item(item, x - left, y, row))
        x += right - left + ITEM_GAP
    if well == "vdd":
        well_boxes.append(db.DBox((CORE_WIDTH - width) / 2 - 1.0, y - 1.0, (CORE_WIDTH + width) / 2 + 1.0,
                                  row_top + 0.2))

    # stack the row's channel tracks above it, one Metal4 line per net
    nets = sorted({net for stub_row, net, *_ in stubs if stub_row == row}, key=TRACK_ORDER.index)
    track = row_top + 0.8
    for net in nets:
        tracks[(row, net)] = track
        track += TRACK_PITCH
    row_tops.append(track)
    next_well = ROWS[row + 1][0] if row + 1 < len(ROWS) else well
    y = track + (2.7 if well != next_well else 1.3)
    if next_well == "caps":
        y += 0.6

# draw the n-well of the PMOS row
for box in well_boxes:
    rect("NWell", box.left, box.bottom, box.right, box.top)

# run the stubs up to their tracks
print("bias: routing")
for row, net, x, y, layer in stubs:
    track = tracks[(row, net)]
    half = 0.1 if layer == "Metal3" else 0.15
    rect(layer, x - half, y - 0.145, x + half, track + 0.145)
    centred("Via3" if layer == "Metal3" else "Via4", x, track, CUT, CUT)

# give a Metal3 trunk to every net that spans rows or is a port
rows_of = {}
for row, net, *_ in stubs:
    rows_of.setdefault(net, set()).add(row)
trunk_nets = {net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS}
assert trunk_nets == set(LEFT) | set(RIGHT), trunk_nets ^ (set(LEFT) | set(RIGHT))
core_left = min(x for *_, x, y, layer in stubs) - 1.5
core_right = max(x for *_, x, y, layer in stubs) + 1.5
trunk_x = {net: core_left - index * TRUNK_PITCH for index, net in enumerate(LEFT)}
trunk_x |= {net: core_right + index * TRUNK_PITCH for index, net in enumerate(RIGHT)}

# draw the tracks from their stubs to the trunk
for (row, net), track in tracks.items():
    xs = [x for stub_row, n, x, *_ in stubs if stub_row == row and n == net]
    if net in trunk_x:
        xs.append(trunk_x[net])
        centred("Via3", trunk_x[net], track, CUT, CUT)
    rect("Metal4", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)

# pin every port on the top edge through a Metal4 jog from its trunk
jog_base = row_tops[-1] + 1.5
sides = [[net for net in side if net in PORTS] for side in (LEFT, RIGHT)]
pin_top = jog_base + JOG_PITCH * max(map(len, sides)) + 1.0
for sign, ports in zip((-1, 1), sides):
    for rank, net in enumerate(ports):
        jog = jog_base + rank * JOG_PITCH
        pin_x = CORE_WIDTH / 2 + sign * PIN_PITCH * (rank + 0.5)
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
for net in trunk_nets - set(PORTS):
    tracks_y = [track for (row, n), track in tracks.items() if n == net]
    rect("Metal3", trunk_x[net] - 0.15, min(tracks_y) - 0.15, trunk_x[net] + 0.15, max(tracks_y) + 0.15)

# move the origin to the lower-left corner and write
box = sheet.write(output)
print(f"bias: {box.width():.2f} x {box.height():.2f} um written to {output}")
