# First integrator layout
import pya

# layers (GDS number, datatype)
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

# unit capacitor and array pitch
UNIT = 8.11
PLATE = 0.6
COLUMN_PITCH = 13.0
ROW_PITCH = 11.0
COLUMNS = 12

# strip between the two active rows, as depth from the nearer plate edge
STRIP = 34.8
ACTIVE_TOP = 2.6
BLINE = 2.2
ROW0_SHIFT = 0.45

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("integrator1")


# drawing helpers
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(level, x, y):
    square(VIA[level], x, y, 0.42 if level == 5 else 0.19)


def label(level, text, x, y):
    top.shapes(layout.layer(METAL[level][0], LABEL)).insert(pya.DText(text, x, y))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# rows 1 and 0 hold the active units above and below the strip, 2 and -1 the outer dummies
# Depth runs from a row's plate edge into the strip.
ROW_EDGE = {1: STRIP, 0: 0.0}
ROW_SIGN = {1: -1.0, 0: 1.0}


def depth_y(row, depth):
    return ROW_EDGE[row] + ROW_SIGN[row] * depth


def strip_box(layer, row, x1, depth1, x2, depth2):
    box(layer, x1, depth_y(row, depth1), x2, depth_y(row, depth2))


def mim_origin(column, row):
    if row == 1:
        return column * COLUMN_PITCH, STRIP + PLATE
    if row == 0:
        return column * COLUMN_PITCH, -PLATE - UNIT
    if row == 2:
        return column * COLUMN_PITCH, STRIP + PLATE + ROW_PITCH
    return column * COLUMN_PITCH, -PLATE - UNIT - ROW_PITCH


# buses in the strip, top to bottom; M2 carries switch nets, M4 plate nets
# Every plate bus runs between two grounded Metal4 shields. Side by side over 150 um, the plate buses
# coupled by 40 to 60 fF, and the virtual grounds then settled with a 1 mV tail at ff_cold.
PLATE_BUSES = ["tap", "tbp", "tan", "tbn", "vgn", "vgp", "outp", "outn"]
# Each input bus runs between two quiet buses, away from the phases; beside p1db and p2d it took 27 fF from one.
BUSES = [(2, "vrefp"), (2, "inp"), (2, "vdd"), (2, "p1db"), (2, "p2db"), (2, "rstb"), (2, "p2"), (2, "p1"), (4, "shield0")]
for number, name in enumerate(PLATE_BUSES):
    BUSES += [(4, name), (4, f"shield{number + 1}")]
BUSES += [(2, "rst"), (2, "p1d"), (2, "p2d"), (2, "vss"), (2, "inn"), (2, "vrefn"), (2, "vcmlo")]
BUS_TOP = STRIP - 8.1
BUS = {name: (level, BUS_TOP - 0.6 * index) for index, (level, name) in enumerate(BUSES)}
SHIELDS = [name for name in BUS if name.startswith("shield")]
TAPS = {name: [] for name in BUS}
PORT_BUSES = ["vdd", "vrefp", "inp", "p1db", "p2db", "rstb", "p1", "p2", "rst", "p1d", "p2d", "inn",
              "vcmlo", "vrefn", "vss", "outp", "outn"]


def riser(row, x, depth, net):
    """An M3 line from a via at depth into the strip, to its bus or to a labelled stub."""
    y = depth_y(row, depth)
    via(2, x, y)
    if net in BUS:
        level, bus_y = BUS[net]
        TAPS[net].append(x)
        end = bus_y + ROW_SIGN[row] * 0.145
        box(METAL[3], x - 0.1, y - ROW_SIGN[row] * 0.145, x + 0.1, end)
        via(2 if level == 2 else 3, x, bus_y)
    else:
        end = y + ROW_SIGN[row] * 1.2
        box(METAL[3], x - 0.1, y - ROW_SIGN[row] * 0.145, x + 0.1, end)
        label(3, net, x, (y + end) / 2)


def terminal(row, x, depth):
    """M1 and M2 pads with Via1 over a source or drain strip."""
    strip_box(METAL[1], row, x - 0.145, depth - 0.25, x + 0.145, depth + 0.25)
    strip_box(METAL[2], row, x - 0.145, depth - 0.25, x + 0.145, depth + 0.25)
    via(1, x, depth_y(row, depth))


def transistor(kind, row, x, width, left, right, gate):
    """One switch with its gate contact; left, right and gate name their nets, and 'b' is the unit's plate."""
    ys = depth_y(row, ACTIVE_TOP + width) if row == 1 else depth_y(row, ACTIVE_TOP)
    place(kind, {"w": f"{width}u", "l": "0.13u", "ng": "1"}, x, ys)
    end = ACTIVE_TOP + width

    # gate contact beside the device, away from the plate
    strip_box(GATPOLY, row, x + 0.34, end + 0.1, x + 0.47, end + 0.55)
    strip_box(GATPOLY, row, x + 0.34, end + 0.35, x + 1.4, end + 0.55)
    strip_box(GATPOLY, row, x + 1.1, end + 0.25, x + 1.4, end + 0.55)
    square(CONT, x + 1.25, depth_y(row, end + 0.40), 0.16)
    strip_box(METAL[1], row, x + 1.07, end + 0.22, x + 1.43, end + 0.58)
    via(1, x + 1.25, depth_y(row, end + 0.40))
    strip_box(METAL[2], row, x + 1.105, end + 0.15, x + 1.395, end + 0.65)
    riser(row, x + 1.25, end + 0.40, gate)

    # source and drain
    for offset, net in ((0.15, left), (0.66, right)):
        if net == "b":
            strip_box(METAL[1], row, x + offset - 0.145, BLINE - 0.25, x + offset + 0.145, ACTIVE_TOP + 0.3)
            via(1, x + offset, depth_y(row, BLINE))
        else:
            terminal(row, x + offset, end - 0.3)
            riser(row, x + offset, end - 0.3, net)


def ptap(row, x, depth):
    place("ptap1", {"w": "1u", "l": "1u"}, x, depth_y(row, depth + 1.0) if row == 1 else depth_y(row, depth))
    terminal(row, x + 0.5, depth + 0.5)
    riser(row, x + 0.5, depth + 0.5, "vss")


def ntap(row, x, depth):
    place("ntap1", {"w": "1u", "l": "1u"}, x, depth_y(row, depth + 1.0) if row == 1 else depth_y(row, depth))
    terminal(row, x + 0.5, depth + 0.5)
    riser(row, x + 0.5, depth + 0.5, "vdd")


def nwell(row, x1, x2, deepest):
    strip_box(NWELL, row, x1, ACTIVE_TOP - 0.45, x2, deepest + 0.31)


# unit capacitor, with its top plate brought out into the strip or tied to its bottom plate
def unit(column, row):
    x, y = mim_origin(column, row)
    place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x, y)
    return x, y


def plate_tabs(column, row, top_net, bottom_net):
    x0 = column * COLUMN_PITCH
    island = x0 + (6.82 if row == 1 else 4.82)
    if bottom_net in BUS:
        bottom = x0 + (3.0 if row == 1 else 1.3)
    else:
        bottom = x0 + 3.0 + (ROW0_SHIFT if row == 0 else 0.0)

    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 island, Metal5 down to the bus
    strip_box(METAL[6], row, island - 0.82, -0.875, island + 0.82, 1.65)
    via(5, island, depth_y(row, 0.96))
    level, bus_y = BUS[top_net]
    TAPS[top_net].append(island)
    box(METAL[5], island - 0.5, depth_y(row, 0.6), island + 0.5, bus_y + ROW_SIGN[row] * 0.3)
    via(4, island, bus_y)
    box(METAL[4], island - 0.3, bus_y - 0.15, island + 0.3, bus_y + 0.15)

    # bottom plate: Metal5 tab, then down to the switches or straight to its bus
    if bottom_net in BUS:
        level, bus_y = BUS[bottom_net]
        TAPS[bottom_net].append(bottom)
        box(METAL[5], bottom - 0.4, depth_y(row, -0.3), bottom + 0.4, bus_y + ROW_SIGN[row] * 0.3)
        via(4, bottom, bus_y)
        box(METAL[4], bottom - 0.3, bus_y - 0.15, bottom + 0.3, bus_y + 0.15)
    else:
        strip_box(METAL[5], row, bottom - 0.4, -0.3, bottom + 0.4, 1.0)
        via(4, bottom, depth_y(row, 0.6))
        strip_box(METAL[4], row, bottom - 0.145, 0.4, bottom + 0.145, BLINE + 0.2)
        via(3, bottom, depth_y(row, BLINE))
        strip_box(METAL[3], row, bottom - 0.2, BLINE - 0.2, bottom + 0.2, BLINE + 0.2)
        via(2, bottom, depth_y(row, BLINE))


def dummy(column, row, side):
    """A unit with both plates tied together through a tab on its outer side."""
    x, y = unit(column, row)
    centre = UNIT / 2
    if side in ("up", "down"):
        sign = 1.0 if side == "up" else -1.0
        edge = y + UNIT + PLATE if side == "up" else y - PLATE
        box(METAL[6], x + centre - 0.82, edge - sign * 0.875, x + centre + 0.82, edge + sign * 1.65)
        box(METAL[5], x + centre - 0.82, edge - sign * 0.3, x + centre + 0.82, edge + sign * 1.3)
        via(5, x + centre, edge + sign * 0.96)
    else:
        sign = 1.0 if side == "right" else -1.0
        edge = x + UNIT + PLATE if side == "right" else x - PLATE
        box(METAL[6], edge - sign * 0.875, y + centre - 0.82, edge + sign * 1.65, y + centre + 0.82)
        box(METAL[5], edge - sign * 0.3, y + centre - 0.82, edge + sign * 1.3, y + centre + 0.82)
        via(5, edge + sign * 0.96, y + centre)


# array pattern: row 1 as below, row 0 its point reflection, so every group has its centroid at the centre
ROW1 = ["ap", "bp", "cp", "cn", "bn", "an", "ap", "bp", "cp", "cn", "bn", "an"]
PATTERN = {1: ROW1, 0: list(reversed(ROW1))}

TOP_NET = {"ap": "tap", "an": "tan", "bp": "tbp", "bn": "tbn", "cp": "vgp", "cn": "vgn"}
CI_BOTTOM = {"cp": "outn", "cn": "outp"}
INPUT = {"p": "inp", "n": "inn"}
PHASE = {"a": ("p1d", "p1db"), "b": ("p2d", "p2db")}
REFERENCE = {"ap": ("ahib", "alo"), "an": ("alob", "ahi"), "bp": ("bhib", "blo"), "bn": ("blob", "bhi")}


def sampling_switches(column, row, group, index):
    x0 = column * COLUMN_PITCH + (ROW0_SHIFT if row == 0 else 0.0)
    pgate, ngate = REFERENCE[group]
    inner, innerb = PHASE[group[0]]
    source = INPUT[group[1]]
    ptap(row, x0, ACTIVE_TOP + 1.0)
    transistor("nmos", row, x0 + 1.6, 1, "vrefn", "b", f"{ngate}{index}")
    transistor("nmos", row, x0 + 3.6, 2, source, "b", inner)
    transistor("pmos", row, x0 + 5.6, 4, source, "b", innerb)
    transistor("pmos", row, x0 + 7.6, 2, "vrefp", "b", f"{pgate}{index}")
    ntap(row, x0 + 9.5, ACTIVE_TOP + 1.0)
    nwell(row, x0 + 5.0, x0 + 10.8, ACTIVE_TOP + 4.0)

    # bottom-plate line over the drains
    start = x0 + 2.115 if row == 1 else x0 + 1.4
    strip_box(METAL[2], row, start, BLINE - 0.15, x0 + 8.405, BLINE + 0.15)


def top_plate_switches(column, group):
    x0 = column * COLUMN_PITCH
    plate = TOP_NET[group]
    sample, transfer = ("p1", "p2") if group[0] == "a" else ("p2", "p1")
    virtual_ground = "vgn" if group[1] == "p" else "vgp"
    ptap(1, x0, ACTIVE_TOP + 1.0)
    transistor("nmos", 1, x0 + 1.6, 2, plate, "vcmlo", sample)
    transistor("nmos", 1, x0 + 3.6, 4, plate, virtual_ground, transfer)


def reset_switches(column, kind):
    x0 = column * COLUMN_PITCH + 6.0
    if kind == "n":
        ptap(0, x0, ACTIVE_TOP + 1.0)
        transistor("nmos", 0, x0 + 1.6, 1, "outp", "outn", "rst")
        transistor("nmos", 0, x0 + 3.6, 1, "vgp", "vgn", "rst")
    else:
        transistor("pmos", 0, x0 + 1.6, 2, "outp", "outn", "rstb")
        ntap(0, x0 + 3.5, ACTIVE_TOP + 1.0)
        nwell(0, x0 + 1.0, x0 + 4.8, ACTIVE_TOP + 2.0)


# active units, their tabs and switches
count = {}
for row in (1, 0):
    for column, group in enumerate(PATTERN[row]):
        unit(column, row)
        if group[0] == "c":
            plate_tabs(column, row, TOP_NET[group], CI_BOTTOM[group])
            continue
        index = count.get(group, 0)
        count[group] = index + 1
        plate_tabs(column, row, TOP_NET[group], "b")
        sampling_switches(column, row, group, index)

top_plate_switches(2, "ap")
top_plate_switches(9, "an")
top_plate_switches(3, "bp")
top_plate_switches(8, "bn")
reset_switches(2, "n")
reset_switches(3, "p")

# dummy ring, bottom plates bridged in Metal5 and tied to vss at the left end of the strip
for column in range(-1, COLUMNS + 1):
    dummy(column, 2, "up")
    dummy(column, -1, "down")
for row in (1, 0):
    dummy(-1, row, "left")
    dummy(COLUMNS, row, "right")
for row in (2, -1):
    for column in range(-1, COLUMNS):
        x, y = mim_origin(column, row)
        box(METAL[5], x + UNIT + PLATE - 0.1, y + 3.5, x + COLUMN_PITCH - PLATE + 0.1, y + 4.5)
for column in (-1, COLUMNS):
    x = column * COLUMN_PITCH
    for lower, upper in ((-1, 0), (0, 1), (1, 2)):
        y_low = mim_origin(column, lower)[1] + UNIT + PLATE - 0.1
        y_high = mim_origin(column, upper)[1] - PLATE + 0.1
        box(METAL[5], x + 3.5, y_low, x + 4.5, y_high)
tie_x, tie_y = -COLUMN_PITCH + 4.0, BUS["vss"][1]
via(4, tie_x, tie_y)
square(METAL[4], tie_x, tie_y, 0.5)
via(3, tie_x, tie_y)
square(METAL[3], tie_x, tie_y, 0.5)
via(2, tie_x, tie_y)
for name in SHIELDS:
    via(4, tie_x, BUS[name][1])

# OTA beside the strip, its top edge below the buses; its Metal2 pins are found from their labels
OTA_NET = {"inp": "vgp", "inn": "vgn", "cmo": "cm", "cmi": "cm"}
OTA_LEFT = (COLUMNS + 1) * COLUMN_PITCH + 1.0
OTA_TOP = 3.0
source = pya.Layout()
source.read(ota1)
ota = source.cell("ota1")
if ota is None:
    raise SystemExit(f"integrator1: {ota1} holds no cell ota1")
frame = ota.dbbox()
shift = pya.DTrans(OTA_LEFT - frame.left, OTA_TOP - frame.top)
ota_cell = layout.create_cell("ota1")
ota_cell.copy_tree(ota)
top.insert(pya.DCellInstArray(ota_cell.cell_index(), shift))

pins = {}
for index in source.layer_indexes():
    info = source.get_info(index)
    if info.layer != METAL[2][0]:
        continue
    shapes = pya.Region(ota.shapes(index))
    for text in ota.shapes(index).each():
        if not text.is_text():
            continue
        point = pya.Point(text.text.x, text.text.y)
        holders = [piece.bbox() for piece in shapes.each() if piece.bbox().contains(point)]
        if not holders:
            holders = [piece.bbox() for piece in pya.Region(ota.shapes(source.layer(*METAL[2]))).each()
                       if piece.bbox().contains(point)]
        if not holders:
            raise SystemExit(f"integrator1: the ota1 label {text.text_string} lies on no Metal2 shape")
        pin = holders[0].to_dtype(source.dbu)
        if abs(pin.top - frame.top) > 0.001:
            raise SystemExit(f"integrator1: the ota1 pin {text.text_string} does not touch the top edge")
        pins[text.text_string] = shift * pin
missing = {"inp", "inn", "outp", "outn", "cmo", "cmi", "vbp", "vbn", "vcm", "p1", "p1b", "p2", "p2b", "vdd", "vss"} - set(pins)
if missing:
    raise SystemExit(f"integrator1: ota1 has no label for {sorted(missing)}")

# connect each OTA pin: a riser to its bus, the common-mode pair to each other, or a labelled stub
CM_Y = OTA_TOP + 2.5
for name, pin in sorted(pins.items()):
    net = OTA_NET.get(name, name)
    x = pin.center().x
    stub = 2.0 if net not in BUS and net != "cm" else 1.0
    box(METAL[2], pin.left, OTA_TOP - 0.5, pin.right, OTA_TOP + stub)
    if net in BUS:
        level, bus_y = BUS[net]
        TAPS[net].append(x)
        via(2, x, OTA_TOP + 0.7)
        box(METAL[3], x - 0.2, OTA_TOP + 0.45, x + 0.2, bus_y + 0.2)
        via(2 if level == 2 else 3, x, bus_y)
    elif net == "cm":
        via(2, x, OTA_TOP + 0.7)
        box(METAL[3], x - 0.2, OTA_TOP + 0.45, x + 0.2, CM_Y + 0.25)
        via(3, x, CM_Y)
    else:
        label(2, net, x, OTA_TOP + 1.5)
common = sorted(pins[name].center().x for name in ("cmo", "cmi"))
box(METAL[4], common[0] - 0.25, CM_Y - 0.25, common[1] + 0.25, CM_Y + 0.25)

# buses, each as long as its taps, and their port labels at the left end
left_end = -COLUMN_PITCH - 1.5
plate_end = max(max(TAPS[name]) for name in PLATE_BUSES) + 1.0
for name, (level, y) in BUS.items():
    if name in SHIELDS:
        start, end = tie_x - 0.5, plate_end + 0.5
    elif level == 2:
        start, end = left_end, max(TAPS[name]) + 1.0
    else:
        start, end = min(TAPS[name]) - 1.0, max(TAPS[name]) + 1.0
    box(METAL[level], start, y - 0.15, end, y + 0.15)
    if name in PORT_BUSES:
        label(level, name, start + 0.3, y)

layout.write(output)
print(f"integrator1: {output} written, {top.child_instances()} instances")
