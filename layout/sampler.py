# ==============================================================================
# sampler.py  layout of the error sampler
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("sampler")

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
VSS_Y  = 0.0
NMOS_Y = 1.5
PMOS_Y = 8.4
VDD_Y  = 11.6
PITCH  = 3.2

# PMOS gate nets sit above the NMOS gate nets of the same switch. SAMP runs
# between VIN and HOLD, and the switch gates are contacted on the side away
# from SAMP, because every coupling from the drive onto SAMP or HOLD that does
# not cancel between rising and falling nets adds to the pedestal (about
# 15 mV of input-referred error a femtofarad).
for index, net in enumerate(["TRIP2", "TRIPB1", "TRIP", "VIN", "SAMP", "HOLD",
                             "TRIPB2", "TRIP1"]):
    block.track(net, 7.2 - 0.6 * index)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One column a stage, PMOS above NMOS. Inverters have their drains on the right
# strip and their gates contacted beside it. The switches have SAMP on the
# right strip and their gates contacted on the left.
columns = [
    # gate P,  gate N,   left,   right,    PMOS w, NMOS w
    ("TRIP",   "TRIP",   None,   "TRIPB1", 0.6,    0.3),
    ("TRIPB1", "TRIPB1", None,   "TRIP1",  0.6,    0.3),
    ("TRIP1",  "TRIP1",  None,   "TRIPB2", 0.6,    0.3),
    ("TRIPB2", "TRIPB2", None,   "TRIP2",  0.6,    0.3),
    ("TRIP2",  "TRIPB2", "VIN",  "SAMP",   1.2,    0.6),
    ("TRIPB1", "TRIP1",  "HOLD", "SAMP",   1.8,    0.6),
]

for index, (gate_p, gate_n, left, right, width_p, width_n) in enumerate(columns):
    x = index * PITCH
    pmos = block.mos("P%d" % index, "pmosHV", width_p, 0.4, x, PMOS_Y)
    nmos = block.mos("N%d" % index, "nmosHV", width_n, 0.45, x, NMOS_Y)
    if left is None:
        block.strip(pmos, 0, "VDD", VDD_Y)
        block.strip(nmos, 0, "VSS", VSS_Y)
        block.gate(pmos, gate_p, "below")
        block.gate(nmos, gate_n, "above")
    else:
        block.strip(pmos, 0, left, None)
        block.strip(nmos, 0, left, None)
        block.gate(pmos, gate_p, "below", at=pmos.x(0) - 0.62)
        block.gate(nmos, gate_n, "above", at=nmos.x(0) - 0.62)
    block.strip(pmos, 1, right, None)
    block.strip(nmos, 1, right, None)

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# Csamp sits beside the switches, so SAMP has one short track to its top plate.
cap_x = len(columns) * PITCH + 2.5
mim = block.cmim(16.3, 16.3, cap_x, VSS_Y - 0.3)
block.bottom_plate("VSS", cap_x - 0.3, VSS_Y)
samp_y = block.tracks["SAMP"][0]
block.top_plate("SAMP", mim, cap_x - 2.5, samp_y)
block.reach("SAMP", cap_x - 2.5)

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
right = len(columns) * PITCH
block.rail("VSS", VSS_Y, -1.0, cap_x - 0.1)
block.rail("VDD", VDD_Y, -1.0, right)
for index in range(len(columns) + 1):
    block.tap("ptap1", index * PITCH - 0.6, VSS_Y)
    block.tap("ntap1", index * PITCH - 0.6, VDD_Y)
block.well(-0.6, PMOS_Y - 0.9, right - 0.6, VDD_Y)
block.rect("ThickGateOx", -2.4, VSS_Y - 0.9, right + 1.2, VDD_Y + 1.8)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in ["VIN", "HOLD", "TRIP"]:
    y, x1, x2 = block.tracks[net]
    block.label(net, x1, y)
block.label("VDD", -0.5, VDD_Y, "Metal1")
block.label("VSS", -0.5, VSS_Y, "Metal1")

block.write(out)  # noqa: F821
