# First-integrator OTA layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota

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
MOS |= ota.pair_devices(PAIR, "8u", "0.5u", 2)
MOS |= ota.switch_devices("0.3u", "0.6u", "0.13u")

# resistors and capacitors: ends and length, or top plate, bottom plate and side
RESISTORS = {"xrza": ("x1", "za", "4u"), "xrzb": ("x2", "zb", "4u")}
CAPS = {
    "xcc1": ("za", "outp", 18.2), "xcc2": ("zb", "outn", 18.2),
    "xcfa": ("outp", "cmo", 5.7), "xcfb": ("outn", "cmo", 5.7),
    "xcsap": ("sap", "sac", 4), "xcsan": ("san", "sac", 4),
    "xcsbp": ("sbp", "sbc", 4), "xcsbn": ("sbn", "sbc", 4),
}

# input pair row, above the rows that both OTAs share
units = ota.pair_units(PAIR)
PAIR_ROW = ["ntap", "dummy", *units[:6], "dummy", "ntap", "dummy", *units[6:], "dummy", "ntap"]

ota.draw("ota1", output, MOS, RESISTORS, CAPS, ota.row_plan(PAIR_ROW), core_width=56.0)
