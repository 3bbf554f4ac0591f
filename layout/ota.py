# Two-stage OTA layout generator
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "Metal2.pin": (10, 2),
}
CUT = 0.19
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

# switch row order, a side's switches mirrored about the middle tap
SWITCH_ORDER = ["sapo", "sapr", "sbpo", "sbpr", "saco", "sacr", "tap", "sbcr", "sbco", "sbnr", "sbno", "sanr", "sano"]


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


def draw(name, output, devices, resistors, caps, rows, flipped, left_side, right_side, track_order, spaced,
         core_width):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)

    # drawing helpers
    def snap(value):
        return round(value / 0.005) * 0.005

    def rect(name, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[name])).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(name, x, y, width, height):
        rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(level, x, y, upper=True):
        """A cut between Metal(level) and Metal(level + 1) with square 0.29 um landings."""
        centred(f"Via{level}", x, y, CUT, CUT)
        centred(f"Metal{level}", x, y, 0.29, 0.29)
        if upper:
            centred(f"Metal{level + 1}", x, y, 0.29, 0.29)

    def riser(x, y):
        """Metal1 to Metal3 at one point, the Metal2 landing tall enough for its area rule."""
        via(1, x, y)
        via(2, x, y)
        centred("Metal2", x, y, 0.28, 0.54)

    def label(net, x, y):
        top.shapes(layout.layer(*LAYERS["Metal2.pin"])).insert(db.DText(net, snap(x), snap(y)))

    cells = {}

    def pcell(name, **params):
        key = (name, *sorted(params.items()))
        if key not in cells:
            cells[key] = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        return cells[key]

    def body(cell):
        """Extent of a PCell's drawn device, without wells and implants."""
        box = db.DBox()
        for name in ("Activ", "GatPoly", "Metal1", "Metal5"):
            for shape in cell.each_shape(layout.layer(*LAYERS[name])):
                box += shape.dbbox()
        return box

    def shapes_of(cell, name, x, y):
        """The merged shapes of a PCell on one layer, left to right, in um where the cell is placed."""
        region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
        boxes = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    # stubs: (row, net, x, y, layer) rising from a landing to the row's channel
    stubs = []
    tracks = {}
    row_tops = []
    well_boxes = {}

    def mos(name, x, y, row):
        kind, drain, gate, source, width, length, fingers = devices[name]
        cell = pcell(kind, w=width, l=length, ng=fingers)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        strips = shapes_of(cell, "Metal1", x, y)
        gates = [box for box in shapes_of(cell, "GatPoly", x, y)]
        active_top = max(box.top for box in shapes_of(cell, "Activ", x, y))
        strip_top = max(box.top for box in strips)
        active_bottom = min(box.bottom for box in strips)
        height = strip_top - active_bottom
        even, odd = (drain, source) if name in flipped else (source, drain)

        # join sources and drains on Metal2 bars
        for parity, net in ((0, even), (1, odd)):
            chosen = strips[parity::2]
            level = active_bottom + (height / 2 if fingers == 1 else height * (0.75 if parity == 0 else 0.25))
            for strip in chosen:
                via(1, strip.center().x, level)
                if fingers == 1:
                    rect("Metal1", strip.center().x - 0.145, level - 0.25, strip.center().x + 0.145, level)
            if len(chosen) > 1:
                rect("Metal2", chosen[0].center().x - 0.145, level - 0.15, chosen[-1].center().x + 0.145, level + 0.15)
            else:
                centred("Metal2", chosen[0].center().x, level, 0.28, 0.54)
            via(2, chosen[0].center().x, level, upper=False)
            stubs.append((row, net, chosen[0].center().x, level, "Metal3"))

        # join the gates with a poly and Metal1 bar over the finger ends
        contact_bottom = max(gates[0].top + 0.02, active_top + 0.14, strip_top + 0.25)
        left = min(gates[0].left, gates[0].center().x - 0.15)
        right = max(gates[-1].right, gates[-1].center().x + 0.15)
        rect("GatPoly", left, gates[0].top - 0.05, right, contact_bottom + 0.23)
        for finger in gates:
            centred("Cont", finger.center().x, contact_bottom + 0.08, 0.16, 0.16)
        bar_y = contact_bottom + 0.08
        tap_x = gates[0].center().x
        bar_right = right
        if length.startswith("0.13"):
            # Short gates sit too close to their strips for a stub of their own, so the bar runs past the drain.
            tap_x = strips[-1].center().x + 0.55
            bar_right = tap_x + 0.145
        rect("Metal1", min(left, gates[0].center().x - 0.13), bar_y - 0.145,
             max(bar_right, gates[-1].center().x + 0.13), bar_y + 0.145)
        via(1, tap_x, bar_y)
        centred("Metal2", tap_x, bar_y, 0.28, 0.54)
        via(2, tap_x, bar_y, upper=False)
        stubs.append((row, gate, tap_x, bar_y, "Metal3"))
        return bar_y + 0.3

    def tap(kind, net, x, y, row):
        cell = pcell(kind, w="1u", l="1u")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        riser(x + 0.5, y + 0.5)
        stubs.append((row, net, x + 0.5, y + 0.5, "Metal3"))
        return y + 1.3

    def resistor(name, x, y, row):
        *ends, length = resistors[name]
        cell = pcell("rppd", w="0.5u", l=length, b="0")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        terminals = shapes_of(cell, "Metal1", x, y)[:2]
        terminals.sort(key=lambda box: box.bottom)
        low, high = terminals[0].center(), terminals[-1].center()

        # jog the lower end left on Metal2 so that its stub clears the upper end
        via(1, low.x, low.y)
        rect("Metal2", low.x - 0.745, low.y - 0.15, low.x + 0.145, low.y + 0.15)
        via(2, low.x - 0.6, low.y, upper=False)
        stubs.append((row, ends[0], low.x - 0.6, low.y, "Metal3"))
        riser(high.x, high.y)
        stubs.append((row, ends[1], high.x, high.y, "Metal3"))
        return high.y + 0.5

    def capacitor(name, x, y, row):
        upper, lower, side = caps[name]
        cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        plate_top = y + side + 0.6
        middle = x + side / 2

        # raise the bottom plate on Metal5 from its left part
        stubs.append((row, lower, x + 0.4, plate_top - 0.3, "Metal5"))

        # lead the top plate out on TopMetal1 and drop it to a Metal5 landing above the bottom plate
        landing = plate_top + 0.61
        rect("TopMetal1", middle - 0.82, y + side - 1.2, middle + 0.82, landing + 0.63)
        centred("TopVia1", middle, landing, 0.42, 0.42)
        centred("Metal5", middle, landing, 0.62, 0.62)
        stubs.append((row, upper, middle, landing, "Metal5"))
        return landing + 0.7

    def extent(item):
        """Left and right edge of an item, relative to where it is placed."""
        if item in ("ptap", "ntap"):
            return 0.0, 1.0
        if item in resistors:
            return -0.75, 0.7
        if item in caps:
            side = caps[item][2]
            box = body(pcell("cmim", w=f"{side}u", l=f"{side}u"))
            return box.left, box.right
        kind, drain, gate, source, width, length, fingers = devices[item]
        box = body(pcell(kind, w=width, l=length, ng=fingers))
        return box.left, box.right + (0.69 if length.startswith("0.13") else 0.0)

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

        # stack the row's channel tracks above it, one Metal4 line per net
        nets = sorted({net for stub_row, net, *_ in stubs if stub_row == row}, key=track_order.index)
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
    trunk_nets = {net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS}
    assert trunk_nets == (set(left_side) | set(right_side)) - {SHIELD}, trunk_nets ^ (set(left_side) | set(right_side))
    core_left = min(x for *_, x, y, layer in stubs) - 1.5
    core_right = max(x for *_, x, y, layer in stubs) + 1.5
    trunk_x = {net: core_left - index * TRUNK_PITCH for index, net in enumerate(left_side) if net != SHIELD}
    trunk_x |= {net: core_right + index * TRUNK_PITCH for index, net in enumerate(right_side) if net != SHIELD}
    shield_x = [core_left - left_side.index(SHIELD) * TRUNK_PITCH,
                core_right + right_side.index(SHIELD) * TRUNK_PITCH]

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
    sides = [[net for net in side if net in PORTS or net == SHIELD] for side in (left_side, right_side)]
    pin_top = jog_base + JOG_PITCH * max(map(len, sides)) + 1.0
    for sign, ports, side, shield in zip((-1, 1), sides, (left_side, right_side), shield_x):
        for rank, net in enumerate(ports):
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
        if net not in PORTS:
            tracks_y = [track for (row, n), track in tracks.items() if n == net]
            rect("Metal3", trunk_x[net] - 0.15, min(tracks_y) - 0.15, trunk_x[net] + 0.15, max(tracks_y) + 0.15)

    # move the origin to the lower-left corner
    box = top.dbbox()
    top.transform(db.DTrans(-box.left, -box.bottom))
    layout.write(output)
    print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {output}")
