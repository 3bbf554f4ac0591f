# Drawing helpers for the analog layouts
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "Metal2.pin": (10, 2),
}
CUT = 0.19

# left and right edge of a tap and a resistor, relative to where it is placed
TAP_EXTENT = (0.0, 1.0)
RESISTOR_EXTENT = (-0.75, 0.7)


def snap(value):
    return round(value / 0.005) * 0.005


def short_gate(length):
    return length.startswith("0.13")


class Drawing:
    """One top cell of SG13_dev PCells and the wiring drawn around them; lengths in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def centred(self, name, x, y, width, height):
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y, upper=True):
        """A cut between Metal(level) and Metal(level + 1) with square 0.29 um landings."""
        self.centred(f"Via{level}", x, y, CUT, CUT)
        self.centred(f"Metal{level}", x, y, 0.29, 0.29)
        if upper:
            self.centred(f"Metal{level + 1}", x, y, 0.29, 0.29)

    def riser(self, x, y):
        """Metal1 to Metal3 at one point, the Metal2 landing tall enough for its area rule."""
        self.via(1, x, y)
        self.via(2, x, y)
        self.centred("Metal2", x, y, 0.28, 0.54)

    def label(self, net, x, y):
        self.top.shapes(self.layer("Metal2.pin")).insert(db.DText(net, snap(x), snap(y)))

    def pcell(self, name, **params):
        key = (name, *sorted(params.items()))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev",
                                                      {key: str(value) for key, value in params.items()})
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def body(self, cell):
        """Extent of a PCell's drawn device, without wells and implants."""
        box = db.DBox()
        for name in ("Activ", "GatPoly", "Metal1", "Metal5"):
            for shape in cell.each_shape(self.layer(name)):
                box += shape.dbbox()
        return box

    def shapes_of(self, cell, name, x, y):
        """The merged shapes of a PCell on one layer, left to right, in um where the cell is placed."""
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    # devices: each returns the top of what it drew and its stubs, (net, x, y, layer) landings for the channel above

    def mos(self, kind, drain, gate, source, width, length, fingers, x, y, flipped=False):
        """A transistor with its sources, drains and gates each joined; flipped puts the drain on the even strips."""
        cell = self.pcell(kind, w=width, l=length, ng=fingers)
        self.place(cell, x, y)
        strips = self.shapes_of(cell, "Metal1", x, y)
        gates = self.shapes_of(cell, "GatPoly", x, y)
        active_top = max(box.top for box in self.shapes_of(cell, "Activ", x, y))
        strip_top = max(box.top for box in strips)
        active_bottom = min(box.bottom for box in strips)
        height = strip_top - active_bottom
        even, odd = (drain, source) if flipped else (source, drain)
        stubs = []

        # join sources and drains on Metal2 bars
        for parity, net in ((0, even), (1, odd)):
            chosen = strips[parity::2]
            level = active_bottom + (height / 2 if fingers == 1 else height * (0.75 if parity == 0 else 0.25))
            for strip in chosen:
                self.via(1, strip.center().x, level)
                if fingers == 1:
                    self.rect("Metal1", strip.center().x - 0.145, level - 0.25, strip.center().x + 0.145, level)
            if len(chosen) > 1:
                self.rect("Metal2", chosen[0].center().x - 0.145, level - 0.15, chosen[-1].center().x + 0.145,
                          level + 0.15)
            else:
                self.centred("Metal2", chosen[0].center().x, level, 0.28, 0.54)
            self.via(2, chosen[0].center().x, level, upper=False)
            stubs.append((net, chosen[0].center().x, level, "Metal3"))

        # join the gates with a poly and Metal1 bar over the finger ends
        contact_bottom = max(gates[0].top + 0.02, active_top + 0.14, strip_top + 0.25)
        left = min(gates[0].left, gates[0].center().x - 0.15)
        right = max(gates[-1].right, gates[-1].center().x + 0.15)
        self.rect("GatPoly", left, gates[0].top - 0.05, right, contact_bottom + 0.23)
        for finger in gates:
            self.centred("Cont", finger.center().x, contact_bottom + 0.08, 0.16, 0.16)
        bar_y = contact_bottom + 0.08
        tap_x = gates[0].center().x
        bar_right = right
        if short_gate(length):
            # Short gates sit too close to their strips for a stub of their own, so the bar runs past the drain.
            tap_x = strips[-1].center().x + 0.55
            bar_right = tap_x + 0.145
        self.rect("Metal1", min(left, gates[0].center().x - 0.13), bar_y - 0.145,
                  max(bar_right, gates[-1].center().x + 0.13), bar_y + 0.145)
        self.via(1, tap_x, bar_y)
        self.centred("Metal2", tap_x, bar_y, 0.28, 0.54)
        self.via(2, tap_x, bar_y, upper=False)
        stubs.append((gate, tap_x, bar_y, "Metal3"))
        return bar_y + 0.3, stubs

    def mos_extent(self, kind, width, length, fingers):
        box = self.body(self.pcell(kind, w=width, l=length, ng=fingers))
        return box.left, box.right + (0.69 if short_gate(length) else 0.0)

    def tap(self, kind, net, x, y):
        self.place(self.pcell(kind, w="1u", l="1u"), x, y)
        self.riser(x + 0.5, y + 0.5)
        return y + 1.3, [(net, x + 0.5, y + 0.5, "Metal3")]

    def resistor(self, low_net, high_net, length, x, y):
        """A straight rppd, 0.5 um wide, with its ends in the order the PCell draws them from the bottom up."""
        cell = self.pcell("rppd", w="0.5u", l=length, b="0")
        self.place(cell, x, y)
        terminals = self.shapes_of(cell, "Metal1", x, y)[:2]
        terminals.sort(key=lambda box: box.bottom)
        low, high = terminals[0].center(), terminals[-1].center()

        # jog the lower end left on Metal2 so that its stub clears the upper end
        self.via(1, low.x, low.y)
        self.rect("Metal2", low.x - 0.745, low.y - 0.15, low.x + 0.145, low.y + 0.15)
        self.via(2, low.x - 0.6, low.y, upper=False)
        self.riser(high.x, high.y)
        return high.y + 0.5, [(low_net, low.x - 0.6, low.y, "Metal3"), (high_net, high.x, high.y, "Metal3")]

    def capacitor(self, upper, lower, side, x, y):
        """A square cmim, the bottom plate raised from its left part and the top plate led out above it."""
        self.place(self.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        plate_top = y + side + 0.6
        middle = x + side / 2
        stubs = [(lower, x + 0.4, plate_top - 0.3, "Metal5")]

        # lead the top plate out on TopMetal1 and drop it to a Metal5 landing above the bottom plate
        landing = plate_top + 0.61
        self.rect("TopMetal1", middle - 0.82, y + side - 1.2, middle + 0.82, landing + 0.63)
        self.centred("TopVia1", middle, landing, 0.42, 0.42)
        self.centred("Metal5", middle, landing, 0.62, 0.62)
        stubs.append((upper, middle, landing, "Metal5"))
        return landing + 0.7, stubs

    def capacitor_extent(self, side):
        box = self.body(self.pcell("cmim", w=f"{side}u", l=f"{side}u"))
        return box.left, box.right

    def write(self, output):
        """Move the origin to the lower-left corner and write the GDS."""
        box = self.top.dbbox()
        self.top.transform(db.DTrans(-box.left, -box.bottom))
        self.layout.write(output)
        return self.top.dbbox()
