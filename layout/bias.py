# OTA bias and vcmlo layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota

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

ota.draw("bias", output, MOS, RESISTORS, CAPS, ROWS, core_width=40.0, flipped=set(), left_side=LEFT, right_side=RIGHT,
         track_order=TRACK_ORDER, spaced=set(), ports=PORTS)
