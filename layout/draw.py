# ==============================================================================
# draw.py  device placement and strap helpers for the block scripts
# ==============================================================================

import pya

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Metal1":      (8, 0),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.text": (10, 25),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
}

# Spacing that the strap check holds between different nets
SPACING = {"Metal1": 0.18, "Metal2": 0.21}

STRAP  = 0.30    # width of every Metal1 stub and Metal2 track
TOP    = 1.70    # width of a TopMetal1 strap, above the 1.64 um minimum
RAIL   = 1.00    # height of the Metal1 supply rails


class Mos:
    """A placed sg13_hv MOS PCell and its terminals in block coordinates."""

    def __init__(self, block, name, strips, gates, box):
        self.block = block
        self.name = name
        self.strips = strips      # Metal1 source/drain strips, left to right
        self.gates = gates        # GatPoly fingers, left to right
        self.box = box            # Activ outline

    def x(self, strip):
        return self.strips[strip].center().x

    def gate(self, side, fingers=None, at=None):
        """Join fingers with a poly bar on one side and contact it beyond the
        last strip (or at x = at). Returns the contact centre."""
        fingers = range(len(self.gates)) if fingers is None else fingers
        poly = [self.gates[i] for i in fingers]
        if side == "below":
            y = self.box.bottom - 0.45
            for g in poly:
                self.block.rect("GatPoly", g.left, y - 0.15, g.right, g.bottom)
        else:
            y = self.box.top + 0.45
            for g in poly:
                self.block.rect("GatPoly", g.left, g.top, g.right, y + 0.15)
        if at is None:
            at = self.strips[-1].center().x + 0.62
        left = min(at - 0.15, poly[0].left)
        right = max(at + 0.15, poly[-1].right)
        self.block.rect("GatPoly", left, y - 0.15, right, y + 0.15)
        self.block.pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                                        "vn_columns": 1, "vn_rows": 1}, at, y)
        return pya.DPoint(at, y)


class Block:
    """One layout cell: PCells, Metal1 stubs, Metal2 tracks and labels."""

    def __init__(self, name):
        self.library = pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.nets = {}            # (layer, net) -> region of straps
        self.tracks = {}          # net -> [y, xmin, xmax]
        self.vias = {}            # net -> x of its track vias
        self.errors = []

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer[layer]).insert(box)
        if net is not None:
            key = (layer, net)
            self.nets.setdefault(key, pya.Region())
            self.nets[key].insert(box.to_itype(self.layout.dbu))
        return box

    def label(self, net, x, y, layer="Metal2"):
        text = pya.DText(net, pya.DTrans(x, y))
        self.top.shapes(self.layer[layer + ".text"]).insert(text)

    def variant(self, name, params):
        cid = self.layout.add_pcell_variant(
            self.library, self.library.layout().pcell_id(name), params)
        if cid is None:
            raise RuntimeError("PCell %s was refused: %s" % (name, params))
        return self.layout.cell(cid)

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params, x, y):
        self.place(self.variant(name, params), pya.DTrans(x, y))

    def shapes(self, cell, layer, trans=pya.DTrans()):
        found = []
        it = cell.begin_shapes_rec(self.layer[layer])
        while not it.at_end():
            if it.shape().is_box() or it.shape().is_polygon():
                found.append(trans * (it.dtrans() * it.shape().dbbox()))
            it.next()
        return found

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    def mos(self, name, kind, w, l, x, y, ng=1):
        """Place an sg13_hv MOS with its active's lower left corner at (x, y)."""
        cell = self.variant(kind, {"w": "%gu" % w, "ws": "%gu" % (w / ng),
                                   "l": "%gu" % l, "ng": ng})
        active = max(self.shapes(cell, "Activ"), key=lambda b: b.area())
        trans = pya.DTrans(x - active.left, y - active.bottom)
        self.place(cell, trans)
        strips = sorted(self.shapes(cell, "Metal1", trans), key=lambda b: b.left)
        gates = sorted(self.shapes(cell, "GatPoly", trans), key=lambda b: b.left)
        return Mos(self, name, strips, gates, trans * active)

    def resistor(self, w, l, x, y, upright=False, bends=0, rotation=None):
        """Place an rhigh lying along x (or standing along y) with its left
        (lower) contact centred at (x, y). Returns both contact pads in that
        order. A bent one has both contacts at one end, which rotation 2 turns
        to the top."""
        cell = self.variant("rhigh", {"w": "%gu" % w, "l": "%gu" % l, "b": bends})
        if rotation is None:
            rotation = 0 if upright else 1
        order = (lambda b: b.bottom) if upright else (lambda b: b.left)
        turn = pya.DTrans(rotation, False, 0, 0)
        pads = sorted(self.shapes(cell, "Metal1", turn), key=order)
        trans = pya.DTrans(rotation, False, x - pads[0].center().x, y - pads[0].center().y)
        self.place(cell, trans)
        return sorted(self.shapes(cell, "Metal1", trans), key=order)

    def tap(self, kind, x, y):
        """Place a 1 um ntap1 or ptap1 centred at (x, y)."""
        cell = self.variant(kind, {"w": "1u", "l": "1u"})
        active = self.shapes(cell, "Activ")[0]
        self.place(cell, pya.DTrans(x - active.center().x, y - active.center().y))

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------
    def track(self, net, y):
        self.tracks[net] = [y, None, None]
        self.vias.setdefault(net, [])

    def via(self, net, x, y):
        """Metal1 to Metal2 via at (x, y) on the net's track. A stub that lands
        next to a via of its own net is joined to it in Metal1 instead, because
        two overlapping vias make one that is too wide."""
        for other in self.vias[net]:
            if abs(other - x) < 0.5:
                self.rect("Metal1", min(x, other) - STRAP / 2, y - STRAP / 2,
                          max(x, other) + STRAP / 2, y + STRAP / 2, net)
                return
        self.vias[net].append(x)
        self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                                 "vn_columns": 1, "vn_rows": 1}, x, y)
        self.rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105, net)
        self.reach(net, x)

    def reach(self, net, x):
        entry = self.tracks[net]
        entry[1] = x if entry[1] is None else min(entry[1], x)
        entry[2] = x if entry[2] is None else max(entry[2], x)

    def stub(self, net, x, y1, y2):
        """Vertical Metal1 strap of the standard width."""
        return self.rect("Metal1", x - STRAP / 2, y1, x + STRAP / 2, y2, net)

    def drop(self, net, x, y):
        """Stub from (x, y) to the net's track, with its via."""
        level = self.tracks[net][0]
        self.stub(net, x, y, level)
        self.via(net, x, level)

    def strip(self, mos, index, net, to):
        """Tie a source/drain strip to a track (to = None) or to a rail at y = to."""
        strip = mos.strips[index]
        self.rect("Metal1", strip.left, strip.bottom, strip.right, strip.top, net)
        x = strip.center().x
        if to is None:
            level = self.tracks[net][0]
            start = strip.bottom if level < strip.bottom else strip.top
            self.drop(net, x, start)
        else:
            start = strip.bottom if to < strip.bottom else strip.top
            self.stub(net, x, start, to)

    def jumper(self, net, first, second, y):
        """Tie strip first[1] of device first[0] to strip second[1] of
        second[0] by a Metal1 bar at y, outside both actives."""
        xs = []
        for mos, index in (first, second):
            strip = mos.strips[index]
            self.rect("Metal1", strip.left, strip.bottom, strip.right, strip.top, net)
            start = strip.top if y > strip.top else strip.bottom
            self.stub(net, strip.center().x, start, y)
            xs.append(strip.center().x)
        self.rect("Metal1", min(xs) - STRAP / 2, y - STRAP / 2,
                  max(xs) + STRAP / 2, y + STRAP / 2, net)

    def gate(self, mos, net, side, fingers=None, at=None):
        point = mos.gate(side, fingers, at)
        self.rect("Metal1", point.x - 0.13, point.y - 0.08, point.x + 0.13, point.y + 0.08, net)
        self.drop(net, point.x, point.y)
        return point

    def row(self, devices, kind, x, y, side, rail, rail_y, gap):
        """Place single-finger devices left to right. A device may carry a
        seventh field, its x, to line it up under or over another."""
        placed = {}
        for name, w, l, left, right, gate, *at in devices:
            x = at[0] if at and at[0] is not None else x
            mos = self.mos(name, kind, w, l, x, y)
            for index, net in enumerate([left, right]):
                self.strip(mos, index, net, rail_y if net == rail else None)
            contact = self.gate(mos, gate, side)
            placed[name] = mos
            x = contact.x + 0.15 + gap
        return placed, x

    def rail(self, net, y, x1, x2):
        return self.rect("Metal1", x1, y - RAIL / 2, x2, y + RAIL / 2, net)

    def well(self, x1, y1, x2, y2):
        """NWell over a PMOS row whose ntap1 taps sit on a rail at y2 between
        x1 and x2 (tap centres). The well reaches 1.74 um past the taps, so
        the buried layer that the DRC deck grows 1 um inside the well lines up
        with the taps' own and leaves no narrow notch (NBL.a)."""
        edge = 0.5 + 0.24 + 1.0
        self.rect("NWell", x1 - edge, y1, x2 + edge, y2 + edge)

    # --------------------------------------------------------------------------
    # MIM capacitor
    # --------------------------------------------------------------------------
    def cmim(self, w, l, x, y):
        """Place a cap_cmim with its MIM's lower left corner at (x, y)."""
        self.pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l}, x, y)
        return pya.DBox(x, y, x + w, y + l)

    def stack(self, net, x, y):
        """Stack from Metal1 up to Metal5 at (x, y)."""
        if net in self.tracks and abs(self.tracks[net][0] - y) < 1e-6:
            if any(abs(other - x) < 0.5 for other in self.vias[net]):
                self.errors.append("stack on %s at %g lands on a via" % (net, x))
            self.vias[net].append(x)
            self.reach(net, x)
        self.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                 "vn_columns": 1, "vn_rows": 1}, x, y)
        # pads of the minimum area on every level of the stack
        for layer in ["Metal1", "Metal2", "Metal3", "Metal4"]:
            self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2,
                      net if layer in SPACING else None)

    def bottom_plate(self, net, x, y):
        """Stack from Metal1 to a MIM's bottom plate (or its Metal5 strap)."""
        self.stack(net, x, y)

    def island(self, net, x, y):
        """Metal5 island with a TopVia1, stacked down to Metal1."""
        self.pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1",
                                 "vn_columns": 1, "vn_rows": 1,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y)
        self.stack(net, x, y)

    def top_plate(self, net, mim, x, y):
        """TopMetal1 strap from a MIM's top plate to an island at (x, y), so
        that the TopVia1 is off the MIM."""
        self.island(net, x, y)
        centre = mim.center()
        half = TOP / 2
        if abs(x - centre.x) > abs(y - centre.y):
            self.rect("TopMetal1", x, y - half, centre.x, y + half)
        else:
            self.rect("TopMetal1", x - half, y, x + half, centre.y)

    # --------------------------------------------------------------------------
    # Finish
    # --------------------------------------------------------------------------
    def finish(self):
        for net, (y, x1, x2) in self.tracks.items():
            if x1 is None:
                self.errors.append("track %s has no via" % net)
                continue
            self.rect("Metal2", x1 - 0.25, y - STRAP / 2, x2 + 0.25, y + STRAP / 2, net)
        self.check()

    def check(self):
        """Shorts and spacing between the straps of different nets."""
        dbu = self.layout.dbu
        for layer, space in SPACING.items():
            keys = [key for key in self.nets if key[0] == layer]
            for i, first in enumerate(keys):
                for second in keys[i + 1:]:
                    a = self.nets[first].merged()
                    b = self.nets[second].merged()
                    if not (a & b).is_empty():
                        self.errors.append("%s short %s / %s at %s" % (
                            layer, first[1], second[1], (a & b).bbox().to_dtype(dbu)))
                        continue
                    pairs = a.separation_check(b, int(round(space / dbu)))
                    for pair in pairs.each():
                        self.errors.append("%s space %s / %s at %s" % (
                            layer, first[1], second[1], pair.to_dtype(dbu).bbox()))

    def write(self, path):
        self.finish()
        if self.errors:
            for error in self.errors:
                print("error: " + error)
            raise RuntimeError("%d strap errors, no GDS written" % len(self.errors))
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)
        print("wrote %s" % path)
