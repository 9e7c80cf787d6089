# ==============================================================================
# comparator.py  layout of the comparator
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("comparator")

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
VSS_Y  = 0.0
NMOS_Y = 1.5
GAP    = 1.2

# PMOS nets on top, NMOS nets at the bottom, shared nets between them. OUT
# runs between static nets, EDGE between PDN and an empty slot, and STAGE
# beside HSRC, which falls with it at the trip, so that no track couples a
# node to its own inverse.
nets = ["RSA", "RSB", "LOAD", "RESET", "PBIAS", "VIN", "VPRED", "TAIL",
        "PD", "OUT", "PDN", "EDGE", None, "DIODE", "STAGE", "HSRC"]
first = NMOS_Y + 2.0 + 0.45 + 0.75
for index, net in enumerate(reversed(nets)):
    if net is not None:
        block.track(net, first + 0.6 * index)
top_track = first + 0.6 * (len(nets) - 1)
PMOS_Y = top_track + 1.1 + 0.6
VDD_Y  = PMOS_Y + 4.0 + 1.1

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Eight 1 um fingers in the order A A B B B B A A (A is XM1 on VIN, B is XM2
# on VPRED). Strips S D1 S D2 S D2 S D1 S give each drain two inner strips.
# A's fingers are contacted at both ends of the device, B's on a lower bar in
# the middle, kept clear of A's bars.
pair = block.mos("XM12", "pmosHV", 8.0, 1.0, 0.0, PMOS_Y, ng=8)
for index, net in enumerate(["TAIL", "DIODE", "TAIL", "OUT", "TAIL", "OUT",
                             "TAIL", "DIODE", "TAIL"]):
    block.strip(pair, index, net, None)
block.gate(pair, "VIN", "below", fingers=[0, 1], at=pair.x(0) - 0.62)
block.gate(pair, "VIN", "below", fingers=[6, 7], at=pair.x(8) + 0.62)
for finger in [2, 3, 4, 5]:
    gate = pair.gates[finger]
    block.rect("GatPoly", gate.left, gate.bottom - 0.9, gate.right, gate.bottom)
low = pair.box.bottom - 1.05
block.rect("GatPoly", pair.gates[2].left, low - 0.15, pair.gates[5].right, low + 0.15)
middle = pair.gates[3].center().x
block.pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                          "vn_columns": 1, "vn_rows": 1}, middle, low)
block.rect("Metal1", middle - 0.13, low - 0.08, middle + 0.13, low + 0.08, "VPRED")
block.drop("VPRED", middle, low)

# own well on TAIL, its tap tied down the left side
tail_tap = (pair.box.left - 1.6, PMOS_Y + 2.5)
block.tap("ntap1", *tail_tap)
block.rect("Metal1", tail_tap[0] - 0.4, tail_tap[1] - 0.4, tail_tap[0] + 0.4, tail_tap[1] + 0.4, "TAIL")
block.drop("TAIL", tail_tap[0], tail_tap[1])
edge = 0.5 + 0.24 + 1.0
block.rect("NWell", tail_tap[0] - edge, PMOS_Y - 1.2, pair.box.right + 1.2, tail_tap[1] + edge)
pair_end = pair.box.right + 1.2 + 2.0 + 1.0

# ------------------------------------------------------------------------------
# Other devices
# ------------------------------------------------------------------------------
# name, w, l, left strip, right strip, gate, x (None: next in the row)
pmos_devices = [
    ("XRD",  2.0, 1.0,  "VDD",   "RESET", "RESET", pair_end + 2.0),
    ("XSA",  1.0, 0.4,  "VDD",   "RSA",   "PD",    None),
    ("XRA",  1.0, 1.0,  "RSA",   "DIODE", "RESET", None),
    ("XSB",  1.0, 0.4,  "VDD",   "RSB",   "PD",    None),
    ("XRB",  1.0, 1.0,  "RSB",   "STAGE", "RESET", None),
    ("XL",   1.0, 1.2,  "VDD",   "LOAD",  "PBIAS", None),
    ("XS1",  1.0, 0.5,  "LOAD",  "STAGE", "PD",    None),
    ("XS3",  0.5, 0.4,  "VDD",   "STAGE", "PDN",   None),
]
nmos_devices = [
    ("XM3",  1.0, 2.0,  "VSS",   "DIODE", "DIODE", 0.0),
    ("XM4",  1.0, 2.0,  "VSS",   "OUT",   "DIODE", None),
    ("XM5",  1.0, 1.0,  "VSS",   "STAGE", "OUT",   None),
    ("XM6",  2.0, 1.0,  "HSRC",  "STAGE", "OUT",   None),
    ("XM7",  0.5, 0.45, "VSS",   "HSRC",  "EDGE",  None),
    ("XS2",  0.5, 0.45, "VSS",   "OUT",   "PD",    None),
]
pmos_placed, pmos_x = block.row(pmos_devices, "pmosHV", 0, PMOS_Y, "below", "VDD", VDD_Y, GAP)
nmos_placed, nmos_x = block.row(nmos_devices, "nmosHV", 0, NMOS_Y, "above", "VSS", VSS_Y, GAP)

# Inverter columns, PMOS over NMOS: gate, output, PMOS w, l, NMOS w, l
columns = [
    ("PD",    "PDN",  0.5, 0.4, 0.5, 0.45),
    ("STAGE", "EDGE", 0.5, 4.0, 0.5, 1.0),
]
x = max(pmos_x, nmos_x)
for index, (gate, output, pw, pl, nw, nl) in enumerate(columns):
    p = block.mos("P%d" % index, "pmosHV", pw, pl, x, PMOS_Y)
    n = block.mos("N%d" % index, "nmosHV", nw, nl, x, NMOS_Y)
    block.strip(p, 0, "VDD", VDD_Y)
    block.strip(n, 0, "VSS", VSS_Y)
    block.strip(p, 1, output, None)
    block.strip(n, 1, output, None)
    contact = block.gate(p, gate, "below")
    block.gate(n, gate, "above")
    pmos_placed["P%d" % index] = p
    nmos_placed["N%d" % index] = n
    x = contact.x + 0.2 + 2.0
right = x

# ------------------------------------------------------------------------------
# Switching capacitor
# ------------------------------------------------------------------------------
# XCQ sits left of the pair at the height of the OUT track, so OUT stays short,
# its bottom plate strapped down to VSS in Metal5.
out_y = block.tracks["OUT"][0]
cap_x = tail_tap[0] - 1.74 - 2.5 - 4.8
mim = block.cmim(4.8, 4.8, cap_x, out_y - 2.4)
block.top_plate("OUT", mim, cap_x + 4.8 + 1.6, out_y)
sink = cap_x - 0.1
block.rect("Metal5", sink - 0.5, VSS_Y, sink + 0.5, out_y)
block.bottom_plate("VSS", sink, VSS_Y)

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
block.rail("VSS", VSS_Y, sink - 0.5, right)
block.rail("VDD", VDD_Y, pair_end, right)
taps = [mos.box.right + 0.8 for mos in pmos_placed.values()]
for tap in taps:
    block.tap("ntap1", tap, VDD_Y)
for mos in nmos_placed.values():
    block.tap("ptap1", mos.box.right + 0.6, VSS_Y)
block.tap("ptap1", -0.6, VSS_Y)
block.well(pair_end + 2.2, PMOS_Y - 0.9, max(taps), VDD_Y)
block.rect("ThickGateOx", tail_tap[0] - 2.4, VSS_Y - 0.9, max(taps) + 1.8, VDD_Y + 1.8)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in ["VIN", "VPRED", "TAIL", "PBIAS", "RESET", "EDGE", "PD", "OUT",
            "STAGE"]:
    y, x1, x2 = block.tracks[net]
    block.label(net, x1, y)
block.label("VDD", right - 0.5, VDD_Y, "Metal1")
block.label("VSS", -0.5, VSS_Y, "Metal1")

block.write(out)  # noqa: F821
