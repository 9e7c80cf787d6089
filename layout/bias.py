# ==============================================================================
# bias.py  layout of the bias block
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TOP, Block  # noqa: E402

block = Block("bias")

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
VSS_Y  = 0.0
NMOS_Y = 1.5
PMOS_Y = 12.4
VDD_Y  = 17.5
GAP    = 1.2

# PMOS nets on top, NMOS nets at the bottom, shared nets between them
nets = ["TSRC", "FSRC", "KSRC", "PD", "TAIL", "VBIAS",
        "PBIAS", "IBIAS", "NLEG", "SENSE", "LIFT", "NBIAS", "KICK"]
for index, net in enumerate(nets):
    block.track(net, 11.3 - 0.6 * index)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# name, w, l, left strip, right strip, gate
pmos = [
    ("XK9", 1.0, 1.0, "VDD",  "VBIAS", "LIFT"),
    ("XK8", 1.0, 1.0, "VDD",  "LIFT",  "LIFT"),
    ("XK2", 0.5, 0.4, "SENSE", "KSRC", "PD"),
    ("XK1", 0.5, 8.0, "KSRC", "VDD",   "VBIAS"),
    ("XT1", 4.0, 2.0, "VDD",  "TSRC",  "VBIAS"),
    ("XT2", 2.0, 0.4, "TSRC", "TAIL",  "PD"),
    ("XF2", 1.0, 0.4, "TAIL", "FSRC",  "PD"),
    ("XF1", 2.4, 8.0, "FSRC", "VDD",   "PBIAS"),
    ("XR1", 2.0, 8.0, "VDD",  "IBIAS", "PBIAS"),
    ("XR2", 1.0, 8.0, "VDD",  "NLEG",  "PBIAS"),
]

# The NBIAS diode sits between its three copies.
nmos = [
    ("XK3", 2.0, 10.0, "VSS", "SENSE", "NBIAS"),
    ("XK4", 2.0, 10.0, "VSS", "SENSE", "NBIAS"),
    ("XR3", 2.0, 10.0, "VSS", "NLEG",  "NLEG"),
    ("XK5", 2.0, 10.0, "VSS", "SENSE", "NBIAS"),
    ("XK6", 1.0, 1.0,  "VSS", "SENSE", "SENSE"),
    ("XK7", 1.0, 1.0,  "VSS", "LIFT",  "SENSE"),
    ("XSD", 1.0, 2.0,  "VSS", "KICK",  "KICK"),
    ("XSP", 3.0, 2.0,  "VSS", "PBIAS", "KICK"),
]

pmos_placed, pmos_end = block.row(pmos, "pmosHV", 0.0, PMOS_Y, "below", "VDD", VDD_Y, GAP)
nmos_placed, nmos_end = block.row(nmos, "nmosHV", 0.0, NMOS_Y, "above", "VSS", VSS_Y, GAP)
right = max(pmos_end, nmos_end)

# ------------------------------------------------------------------------------
# Filter resistors
# ------------------------------------------------------------------------------
# Both stand beside the rows, and the upper contact returns along the body.
for offset, (low, high) in enumerate([("IBIAS", "PBIAS"), ("NBIAS", "NLEG")]):
    x = right + 2.0 + 3.0 * offset
    y0 = block.tracks["NBIAS"][0] - 0.6
    bottom, top = block.resistor(0.5, 30.0, x, y0, upright=True)
    block.rect("Metal1", bottom.left, bottom.bottom, bottom.right, bottom.top, low)
    block.drop(low, x, bottom.top)
    block.rect("Metal1", top.left, top.bottom, x + 1.2, top.top, high)
    block.drop(high, x + 1.05, top.bottom)

# ------------------------------------------------------------------------------
# Compensation capacitors
# ------------------------------------------------------------------------------
# Both sit above the PMOS row. XCT's bottom plate and XCB's top plate reach the
# VBIAS track straight down, XCT's top plate lands on the VDD rail and XCB's
# bottom plate on the VSS rail. XCB is centred on a gap between the PMOS
# row's stubs, where its VBIAS island lands, and its strap to VSS passes just
# right of it.
vbias_y = block.tracks["VBIAS"][0]
cap_y = VDD_Y + 3.0
xt1 = pmos_placed["XT1"]

top_x = 1.0
top_mim = block.cmim(34.3, 34.3, top_x, cap_y)
block.top_plate("VDD", top_mim, top_mim.center().x, VDD_Y)
strap = pmos_placed["XK1"].box.left + 2.0
block.rect("Metal5", strap - 0.5, vbias_y - 0.5, strap + 0.5, cap_y)
block.bottom_plate("VBIAS", strap, vbias_y)

middle = top_x + 34.3 + 6.0
bottom_mim = block.cmim(3.6, 3.6, middle - 3.6 / 2, cap_y)
block.top_plate("VBIAS", bottom_mim, middle, vbias_y)

# The strap runs on to the MIM's far edge and covers XCB's whole top plate,
# because the kit draws that plate inside the MIM, and on a MIM of a few um it
# is narrower than TopMetal1's 1.64 um minimum (TM1.a).
block.rect("TopMetal1", middle - TOP / 2, bottom_mim.center().y, middle + TOP / 2, bottom_mim.top)

sink = bottom_mim.right + 0.3
block.rect("Metal5", sink - 0.5, VSS_Y, sink + 0.5, cap_y)
block.bottom_plate("VSS", sink, VSS_Y)

# ------------------------------------------------------------------------------
# Start-up capacitor
# ------------------------------------------------------------------------------
# XSC sits above its mirror and left of the filter resistors, and its bottom
# plate drops straight down to the KICK track beside XSP.
kick_y = block.tracks["KICK"][0]
kick = nmos_placed["XSP"].strips[-1].center().x + 1.5
kick_mim = block.cmim(5.8, 5.8, kick - 4.8, cap_y)
block.top_plate("VDD", kick_mim, kick_mim.center().x, VDD_Y)
block.rect("Metal5", kick - 0.5, kick_y - 0.5, kick + 0.5, cap_y)
block.bottom_plate("KICK", kick, kick_y)

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
block.rail("VSS", VSS_Y, -1.0, max(right, sink + 0.5))
block.rail("VDD", VDD_Y, -1.0, max(pmos_end, kick_mim.center().x + 1.0))
taps = [-0.6] + [mos.box.right + 0.8 for mos in pmos_placed.values()]
for x in taps:
    block.tap("ntap1", x, VDD_Y)
ptaps = [-0.6] + [mos.box.right + 0.8 for mos in nmos_placed.values()]
for x in ptaps:
    block.tap("ptap1", x, VSS_Y)
block.well(-0.6, PMOS_Y - 0.9, max(taps), VDD_Y)
block.rect("ThickGateOx", -2.4, VSS_Y - 0.9, max(taps + ptaps) + 1.8, VDD_Y + 1.8)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in ["IBIAS", "PBIAS", "NBIAS", "TAIL", "VBIAS", "PD"]:
    y, x1, x2 = block.tracks[net]
    block.label(net, x1, y)
block.label("VDD", -0.5, VDD_Y, "Metal1")
block.label("VSS", -0.5, VSS_Y, "Metal1")

block.write(out)  # noqa: F821
