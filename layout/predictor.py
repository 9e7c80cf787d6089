# ==============================================================================
# predictor.py  layout of the predictor
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

block = Block("predictor")

# ------------------------------------------------------------------------------
# Rows and tracks
# ------------------------------------------------------------------------------
VSS_Y  = 0.0
NMOS_Y = 1.5
GAP    = 1.2

# PMOS nets on top, NMOS nets at the bottom, shared nets between them. The
# sense node has an empty slot on either side. PBIAS runs beside the static PD
# and STANDING, because beside VPRED its 10 fF kicked PBIAS by 5 mV at every
# ramp.
nets = ["PD", "PBIAS", "STANDING", "CANCEL", "VPRED", None, "SENSE", None,
        "CLAMP", "REPLICA", "RESET", "VREF", "VIN", "PDB", "COPYS"]
first = NMOS_Y + 2.5 + 0.45 + 0.75
for index, net in enumerate(reversed(nets)):
    if net is not None:
        block.track(net, first + 0.6 * index)
top_track = first + 0.6 * (len(nets) - 1)
PMOS_Y = top_track + 1.1
VDD_Y  = PMOS_Y + 2.0 + 1.5

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def row(devices, kind, x, y, side, rail, rail_y, ng=1):
    """Place devices left to right. Their left and right nets alternate over
    the strips of a multi-finger device."""
    placed = {}
    for name, w, l, left, right, gate in devices:
        fingers = ng if w > 4.0 else 1
        mos = block.mos(name, kind, w, l, x, y, ng=fingers)
        for index in range(len(mos.strips)):
            net = left if index % 2 == 0 else right
            if net is not None:
                block.strip(mos, index, net, rail_y if net == rail else None)
        contact = block.gate(mos, gate, side) if gate else None
        placed[name] = mos
        end = contact.x + 0.15 if contact else mos.box.right
        x = end + GAP
    return placed, x

# Cancel units on both sides of the standing unit, the stacked replica
# source after them. The stack's inner nodes are joined above the row.
pmos = [
    ("XMcan1",   2.0, 8.0, "CANCEL",   "VPRED",   "PBIAS"),
    ("XMcan2",   2.0, 8.0, "CANCEL",   "VPRED",   "PBIAS"),
    ("XMstd",    2.0, 8.0, "SENSE",    "STANDING", "PBIAS"),
    ("XMcan3",   2.0, 8.0, "CANCEL",   "VPRED",   "PBIAS"),
    ("XMcan4",   2.0, 8.0, "CANCEL",   "VPRED",   "PBIAS"),
    ("XMcan5",   2.0, 8.0, "CANCEL",   "VPRED",   "PBIAS"),
    ("XMstdsw",  1.0, 0.4, "VDD",      "STANDING", "PD"),
    ("XMcansw",  2.0, 0.4, "VDD",      "CANCEL",  "PD"),
]
stack = [("XMrep%d" % index, 2.0, 8.0, None, None, "PBIAS") for index in range(1, 9)]
pmos_placed, pmos_end = row(pmos + stack, "pmosHV", 0.0, PMOS_Y, "below", "VDD", VDD_Y)

reps = [pmos_placed[name] for name, *_ in stack]
block.strip(reps[0], 0, "VDD", VDD_Y)
for index in range(7):
    block.jumper("STACK%d" % (index + 1), (reps[index], 1), (reps[index + 1], 0),
                 PMOS_Y + 2.0 + 0.4)
block.strip(reps[7], 1, "CLAMP", None)

# The diode sits between its five copies, with a shorted dummy at each end.
# The 10 um devices are drawn as four fingers of 2.5 um, the clamp with the
# sense node on its two inner strips.
clamp, x = row([("XMclamp", 10.0, 1.0, "RESET", "SENSE", "CLAMP")],
               "nmosHV", 0.0, NMOS_Y, "above", "VSS", VSS_Y, ng=4)

# Diode and copies are 1 um fingers, two to a device around a shared drain,
# with the diode's pair in the middle. The copies' sources are on COPYS and the
# diode's on VSS, so the diode has its own active between those of the copies,
# and every active has a shorted dummy finger at each end. Each active has its
# own poly bar on the sense node.
def dummy(mos, finger, net):
    """Shorted dummy finger, its gate contacted below and tied to net."""
    point = mos.gate("below", [finger], at=mos.gates[finger].center().x)
    block.rect("Metal1", point.x - 0.13, point.y - 0.08, point.x + 0.13, point.y + 0.08, net)
    return point

pieces = []
for name, drains in [("XMcopyleft", ["VPRED", "VPRED"]),
                     ("XMdiode", ["SENSE"]),
                     ("XMcopyright", ["VPRED", "VPRED", "VPRED"])]:
    source = "VSS" if name == "XMdiode" else "COPYS"
    strips = [source, source]
    for drain in drains:
        strips += [drain, source]
    strips += [source]
    fingers = len(strips) - 1
    mos = block.mos(name, "nmosHV", float(fingers), 2.0, x, NMOS_Y, ng=fingers)
    for index, net in enumerate(strips[1:-1], start=1):
        block.strip(mos, index, net, VSS_Y if net == "VSS" else None)
    middle = mos.gates[fingers // 2].center().x
    block.gate(mos, "SENSE", "above", fingers=range(1, fingers - 1), at=middle)
    for finger, outer, inner in [(0, 0, 1), (fingers - 1, fingers, fingers - 1)]:
        point = dummy(mos, finger, source)
        if source == "VSS":
            block.strip(mos, outer, "VSS", VSS_Y)
            block.stub("VSS", point.x, VSS_Y, point.y)
        else:
            block.jumper("COPYS", (mos, outer), (mos, inner), point.y)
    pieces.append(mos)
    x = mos.box.right + GAP

# Power-down switch of the copies, two fingers around COPYS
switch = block.mos("XMcopysw", "nmosHV", 4.0, 0.45, x, NMOS_Y, ng=2)
for index, net in enumerate(["VSS", "COPYS", "VSS"]):
    block.strip(switch, index, net, VSS_Y if net == "VSS" else None)
contact = block.gate(switch, "PDB", "above")
x = contact.x + 0.15 + GAP

# ------------------------------------------------------------------------------
# Resistor
# ------------------------------------------------------------------------------
# Eight legs with both contacts up at the channel. The body hangs below the
# row beside the mirror, and the VSS rail crosses it in Metal1.
res_x = x + 0.5
left_pad, right_pad = block.resistor(0.5, 18.7, res_x, first - 0.6, bends=7, rotation=2)
for pad, net in [(left_pad, "VPRED"), (right_pad, "VREF")]:
    block.rect("Metal1", pad.left, pad.bottom, pad.right, pad.top, net)
    block.drop(net, pad.center().x, pad.top)
x = right_pad.right + 2.0

rest, x = row([("XMreptop", 10.0, 1.0, "REPLICA", "CLAMP",   "CLAMP"),
               ("XMrepdio", 1.0,  2.0, "VSS",     "REPLICA", "REPLICA")],
              "nmosHV", x, NMOS_Y, "above", "VSS", VSS_Y, ng=4)
nmos_end = x

# ------------------------------------------------------------------------------
# Coupling capacitor
# ------------------------------------------------------------------------------
# Cpred sits left of the clamp, so SENSE reaches its top plate directly.
mim = block.cmim(11.5, 11.5, -15.5, first - 3.0)
block.bottom_plate("VIN", -4.3, block.tracks["VIN"][0])
block.top_plate("SENSE", mim, -1.6, block.tracks["SENSE"][0])

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
right = max(pmos_end, nmos_end)
block.rail("VSS", VSS_Y, -1.0, nmos_end)
block.rail("VDD", VDD_Y, -1.0, pmos_end)
taps = [-0.6] + [mos.box.right + 0.8 for mos in pmos_placed.values()]
for x in taps:
    block.tap("ntap1", x, VDD_Y)
ptaps = [-0.6] + [mos.box.right + 0.6 for mos in list(clamp.values()) +
                  pieces + [switch] + list(rest.values())]
for x in ptaps:
    if abs(x - res_x - 2.5) > 5.0:
        block.tap("ptap1", x, VSS_Y)
block.well(-0.6, PMOS_Y - 0.9, max(taps), VDD_Y)
block.rect("ThickGateOx", -2.4, VSS_Y - 0.9, max(taps) + 1.8, VDD_Y + 1.8)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
for net in ["VIN", "VREF", "VPRED", "PBIAS", "RESET", "PD", "PDB"]:
    y, x1, x2 = block.tracks[net]
    block.label(net, x1, y)
block.label("VDD", -0.5, VDD_Y, "Metal1")
block.label("VSS", -0.5, VSS_Y, "Metal1")

block.write(out)  # noqa: F821
