# Second-integrator and fs/2-section OTA layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota

# devices: d, g, s, then PCell sizes; flip puts the drain on the even strips
MOS = {
    "xmt": ("pmos", "tail", "vbp", "vdd", "24u", "1u", 6),
    "xm3a": ("nmos", "x1", "vbn", "vss", "4u", "2u", 1),
    "xm3b": ("nmos", "x2", "vbn", "vss", "4u", "2u", 1),
    "xm3da": ("nmos", "x1", "g", "vss", "4u", "1u", 1),
    "xm3db": ("nmos", "x2", "g", "vss", "4u", "1u", 1),
    "xmra": ("nmos", "x1", "vdd", "g", "0.15u", "20u", 1),
    "xmrb": ("nmos", "x2", "vdd", "g", "0.15u", "20u", 1),
    "xmcca": ("nmos", "x1", "x2", "vss", "0.2u", "1u", 1),
    "xmccb": ("nmos", "x2", "x1", "vss", "0.2u", "1u", 1),
    "xm6": ("nmos", "h", "cmi", "vss", "4u", "2u", 1),
    "xm7": ("pmos", "h", "h", "vdd", "16u", "1u", 4),
    "xm8a": ("pmos", "x1", "h", "vdd", "8u", "1u", 2),
    "xm8b": ("pmos", "x2", "h", "vdd", "8u", "1u", 2),
    "xm2a": ("nmos", "outp", "x1", "vss", "16u", "1u", 4),
    "xm2b": ("nmos", "outn", "x2", "vss", "16u", "1u", 4),
    "xm5a": ("pmos", "outp", "vbp", "vdd", "32u", "1u", 8),
    "xm5b": ("pmos", "outn", "vbp", "vdd", "32u", "1u", 8),
}

# input pair, three units a side in ABBA order between shorted dummy units
# Three units a side cannot share one centroid in a row, so the pair stays in one group, which leaves a third of a
# unit pitch between the centroids, less than any split of the row about a tap.
PAIR = "ABBAAB"
MOS |= ota.pair_devices(PAIR, "8u", "0.5u", 2)
MOS |= ota.switch_devices("0.3u", "0.6u", "0.13u")

# resistors and capacitors: ends and length, or top plate, bottom plate and side
RESISTORS = {"xrza": ("x1", "za", "8u"), "xrzb": ("x2", "zb", "8u")}
CAPS = {
    "xcc1": ("za", "outp", 12.9), "xcc2": ("zb", "outn", 12.9),
    "xcfa": ("outp", "cmo", 4), "xcfb": ("outn", "cmo", 4),
    "xcsap": ("sap", "sac", 2.9), "xcsan": ("san", "sac", 2.9),
    "xcsbp": ("sbp", "sbc", 2.9), "xcsbn": ("sbn", "sbc", 2.9),
}

# input pair row, above the rows that both OTAs share
units = ota.pair_units(PAIR)
PAIR_ROW = ["ntap", "dummy", *units, "dummy", "ntap"]

ota.draw("ota2", output, MOS, RESISTORS, CAPS, ota.row_plan(PAIR_ROW), core_width=56.0)
