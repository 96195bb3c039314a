import math
import sys

import pya

from kit import Drawing, snap
from devices import WELL_RING, microns, transistor, well_tap

# switch channel, bottom to top. Tracks that move against each other are kept apart: p1b rising
# would pull p1 below ground, and guard would lift groundlate above vdd and pull groundgate and
# pgate past the rails, so guard lies between vdd and p1b.
TRACKS = [
    ("vin", 2.0), ("p1", 0.5), ("vss", 1.0), ("groundlate", 0.5), ("vdd", 1.0), ("guard", 0.5),
    ("p1b", 0.5), ("holdfast", 0.5), ("groundgate", 0.5), ("pgate", 0.5), ("top", 0.5),
    ("gate", 0.5), ("bottom", 0.5),
]
TRACK_SPACE = 0.5
SHARED = ["vss", "vdd", "p1", "p1b"]

# row a below the channel, row b above it
ROW_A_TOP = -2.0
ROW_B_GAP = 3.0

# side of Cb
BOOST = 22.5

# sampling capacitor array
UNIT = 9.08
PITCH = 12.5
BAR = 2.5
GAP = 3 * BAR + 2.0


class Switch:
    """One bootstrapped switch of spice/bootswitch.sp, drawn in its own cell."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell("bootswitch")
        drawing.cell = self.cell
        self.stubs = []
        self.drops = []
        self.tracks = {}
        y = 0.0
        for net, width in TRACKS:
            self.tracks[net] = (y, y + width)
            y += width + TRACK_SPACE
        self.channel_top = y - TRACK_SPACE
        self.reach = {}
        self.bar = None
        self.straps = []
        self.row_b = self.channel_top + ROW_B_GAP
        self.right = 0.0

    def track_y(self, net):
        bottom, top = self.tracks[net]
        return (bottom + top) / 2

    def stub(self, net, x, y, row):
        """A via on Metal1 at (x, y), or on a Metal2 bar for row "bar", and a line to the net's track.

        Row a comes up on Metal2 and row b comes down on Metal4, because a line from each row
        could otherwise share an x with the other and cross it inside the channel.
        """
        self.stubs.append((net, snap(x), snap(y), row))

    def drop(self, net, low, high, y):
        """Via4 on Metal5 somewhere from x = low to high at y, and a Metal4 line down to the net's track."""
        self.drops.append((net, low, high, snap(y)))

    def mos(self, kind, x, row, w, l, ng, drain, gate, source, joined=None):
        """A transistor whose terminals go to the channel one strip at a time, or joined on bars.

        joined="drain" puts the drains on a Metal2 bar above the device with one line to the track.
        joined="plate" does that for the plate and leaves the bar for the level above, and joins the
        sources on a Metal2 bar across the device with a wide Metal4 strap down to their track.
        """
        finger = w / ng
        y = ROW_A_TOP - finger if row == "a" else self.row_b
        device = transistor(self.drawing, kind, x, y, w, l, ng)
        active = device["active"]
        drawing = self.drawing
        if finger < 0.6:
            pad_y = active.center().y
        else:
            pad_y = active.top - 0.2 if row == "a" else active.bottom + 0.2
        strips = sorted(device["source"] + device["drain"], key=lambda box: box.left)
        for index, strip in enumerate(strips):
            middle = strip.center().x
            if index % 2 == 0 and joined == "plate":
                drawing.rect("metal1", middle - 0.125, active.bottom + 0.1, middle + 0.125, active.bottom + 1.0)
                for via_y in (active.bottom + 0.3, active.bottom + 0.8):
                    drawing.rect("via1", middle - 0.095, via_y - 0.095, middle + 0.095, via_y + 0.095)
            elif index % 2 == 0:
                self.stub(source, middle, pad_y, row)
            elif joined:
                drawing.rect("metal1", middle - 0.125, active.top - 0.9, middle + 0.125, active.top + 0.3)
                for via_y in (active.top - 0.6, active.top):
                    drawing.rect("via1", middle - 0.095, via_y - 0.095, middle + 0.095, via_y + 0.095)
                drawing.rect("metal2", middle - 0.15, active.top - 0.75, middle + 0.15, active.top + 0.4)
            else:
                self.stub(drain, middle, pad_y, row)
        self.stub(gate, device["gate_x"], device["gate_y"], row)
        if joined:
            drawing.rect("metal2", active.left, active.top + 0.4, active.right + 0.6, active.top + 2.4)
        if joined == "drain":
            self.stub(drain, active.right + 0.45, active.top + 0.9, "bar")
        if joined == "plate":
            self.bar = (active.left, active.top + 0.4, active.top + 2.4)
            drawing.rect("metal2", active.left, active.bottom + 0.05, active.right, active.bottom + 1.05)
            left, right = active.left + 0.5, active.right - 0.5
            drawing.rect("metal3", left, active.bottom + 0.05, right, active.bottom + 1.05)
            drawing.via_array("via2", left, active.bottom + 0.1, right, active.bottom + 1.0)
            drawing.via_array("via3", left, active.bottom + 0.1, right, active.bottom + 1.0)
            self.straps.append((source, left, right, active.bottom + 1.05))
        return active

    def substrate_tap(self, x, row):
        y = ROW_A_TOP - 1.0 if row == "a" else self.row_b
        tap = self.drawing.pcell("ptap1", {"w": "0.6u", "l": "1u"}, x, y)
        box = self.drawing.box(tap, "activ")
        self.stub("vss", box.center().x, box.top - 0.25 if row == "a" else box.bottom + 0.25, row)
        return box

    def n_tap(self, x, y1, y2, net, row):
        box = well_tap(self.drawing, x, y1, x + 0.6, y2, ptype=False)
        self.stub(net, box.center().x, box.top - 0.2 if row == "a" else box.bottom + 0.2, row)
        return box

    def pmos_group(self, x, row, devices, bulk):
        """PMOS devices side by side in one n-well with a tap on the bulk net."""
        start = x
        boxes = []
        for w, l, ng, drain, gate, source in devices:
            active = self.mos("pmos", x + 0.55, row, w, l, ng, drain, gate, source)
            boxes.append(active)
            x = active.right + 0.9
        bottom = min(box.bottom for box in boxes)
        top = max(box.top for box in boxes)
        tap = self.n_tap(x + 0.2, top - 1.0, top, bulk, row) if row == "a" else \
            self.n_tap(x + 0.2, bottom, bottom + 1.0, bulk, row)
        self.drawing.rect("nwell", start - 0.6, bottom - 1.0, tap.right + 0.6, top + 0.4)
        return tap.right + 0.6

    def isolated(self, x, devices, bulk, joined=None):
        """NMOS devices in one isolated p-well, with a tap on the bulk net and the ring on vdd."""
        hole_x = x + WELL_RING
        hole_y = self.row_b - 1.2
        cursor = hole_x + 0.6 + 0.55
        tops = []
        for w, l, ng, drain, gate, source in devices:
            active = self.mos("nmos", cursor, "b", w, l, ng, drain, gate, source, joined)
            tops.append(active.top)
            cursor = active.right + 1.2
        tap = well_tap(self.drawing, cursor - 0.4, self.row_b, cursor + 0.2, self.row_b + 1.0)
        self.stub(bulk, tap.center().x, tap.bottom + 0.2, "b")
        # whole box on a 0.1 um grid, so that the schematic's isolbox reads as drawn
        length = math.ceil((cursor + 0.2 + 0.6 - hole_x + 2 * WELL_RING) * 10 - 1e-6) / 10
        width = math.ceil((max(tops) + 0.6 - hole_y + 2 * WELL_RING) * 10 - 1e-6) / 10
        self.drawing.pcell("isolbox", {"l": microns(length), "w": microns(width), "cont_ring": "O"},
                           hole_x, hole_y)
        self.stub("vdd", x + 0.51, hole_y - WELL_RING + 0.51, "b")
        return x + length, (length, width)

    def resistor_chain(self, x, segments, length, first, last):
        """rppd segments in series, folded so that both ends sit at the channel side."""
        heads = []
        for index in range(segments):
            resistor = self.drawing.pcell("rppd", {"w": "0.5u", "l": microns(length), "b": 0},
                                          x + 1.5 * index, self.row_b + 0.43)
            heads.append(self.drawing.shapes(resistor, "metal1"))
        for index in range(segments - 1):
            low, high = heads[index], heads[index + 1]
            end = 1 if index % 2 == 0 else 0
            self.drawing.rect("metal1", low[end].left, low[end].bottom, high[end].right, low[end].top)
        self.stub(first, heads[0][0].center().x, heads[0][0].center().y, "b")
        self.stub(last, heads[-1][0].center().x, heads[-1][0].center().y, "b")
        return x + 1.5 * segments

    def capacitor(self, x, y, size, top_net, bottom_net):
        """A cap_cmim with a Metal5 tab for its bottom plate and a TopMetal1 tab to a Metal5 island."""
        self.drawing.pcell("cmim", {"w": microns(size), "l": microns(size)}, x, y)
        self.drawing.rect("metal5", x - 0.6, y - 2.0, x + size + 0.6, y - 0.6)
        self.drop(bottom_net, x - 0.3, x + size + 0.3, y - 1.3)
        tab_top = y + 0.13 + 1.64
        self.drawing.rect("topmetal1", x + size - 0.13 - 1.64, y + 0.13, x + size + 4.5, tab_top)
        self.drawing.rect("metal5", x + size + 1.3, y + 0.13, x + size + 4.5, tab_top)
        middle = y + 0.13 + 0.82
        self.drawing.rect("topvia1", x + size + 3.66, middle - 0.21, x + size + 4.08, middle + 0.21)
        self.drop(top_net, x + size + 1.6, x + size + 3.3, middle)
        return x + size + 4.5

    def route(self, right):
        """Tracks span their own connections only. The supplies and clocks run on to the right edge."""
        drawing = self.drawing
        reach = {}
        points = [(net, x) for net, x, *_ in self.stubs]
        points += [(net, (low + high) / 2) for net, low, high, _ in self.drops]
        points += [(net, x) for net, left, right, _ in self.straps for x in (left, right)]
        for net, x in points:
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        for net, (bottom, top) in self.tracks.items():
            low, high = reach[net]
            if net in SHARED:
                high = right
            drawing.rect("metal3", low - 0.5, bottom, high + 0.5, top)
            self.reach[net] = (low - 0.5, high + 0.5)
        taken = []
        for net, left, right, y in self.straps:
            bottom, top = self.tracks[net]
            drawing.rect("metal4", left, bottom, right, y)
            drawing.via_array("via3", left, bottom + 0.05, right, top - 0.05)
            taken.append((left, right))
        for net, x, y, row in self.stubs:
            track = self.track_y(net)
            if row != "bar":
                drawing.rect("metal1", x - 0.125, y - 0.18, x + 0.125, y + 0.18)
                drawing.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if row == "a":
                drawing.rect("metal2", x - 0.13, min(y, track) - 0.16, x + 0.13, max(y, track) + 0.16)
                drawing.rect("via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
                continue
            drawing.rect("metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
            drawing.rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            drawing.rect("metal3", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
            drawing.rect("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.line(x, y, track)
            taken.append((x, x))
        for net, low, high, y in self.drops:
            x = free(low, high, taken)
            taken.append((x, x))
            drawing.rect("via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.line(x, y, self.track_y(net))

    def line(self, x, y, track):
        """Metal4 from (x, y) down to a via3 on the track."""
        drawing = self.drawing
        drawing.rect("metal4", x - 0.14, min(y, track) - 0.16, x + 0.14, max(y, track) + 0.16)
        drawing.rect("via3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def free(low, high, taken, clearance=0.6):
    """The x nearest the middle of low..high that keeps clear of every Metal4 line and strap already placed."""
    middle = (low + high) / 2
    candidates = sorted((snap(low + 0.05 * step) for step in range(int((high - low) / 0.05) + 1)),
                        key=lambda x: abs(x - middle))
    for x in candidates:
        if all(max(left - x, x - right) >= clearance for left, right in taken):
            return x
    raise ValueError(f"no free x for a Metal4 line between {low:.2f} and {high:.2f}")


def draw_switch(drawing):
    switch = Switch(drawing)

    # row a: the PMOS on vdd, then the substrate NMOS, with those on the bottom plate nearest xmain
    x = 42.0
    switch.substrate_tap(x, "a")
    x += 2.6
    x = switch.pmos_group(x, "a", [
        (0.3, 0.13, 1, "pgate", "gate", "vdd"),  # xpark
        (1.0, 0.13, 1, "pgate", "p1", "vdd"),  # xopen
        (1.0, 0.13, 1, "guard", "p1b", "vdd"),  # xguard
        (2.0, 0.13, 1, "groundgate", "guard", "vdd"),  # xreleasep
        (2.0, 0.2, 1, "holdfast", "guard", "vdd"),  # xsensep
    ], "vdd")
    x += 1.0
    switch.substrate_tap(x, "a")
    x += 1.6
    for w, l, ng, drain, gate, source in [
        (5.0, 0.13, 1, "guard", "p1b", "vss"),  # xdischarge
        (1.0, 0.13, 1, "groundgate", "guard", "vss"),  # xreleasen
        (1.0, 0.13, 1, "holdfast", "guard", "vss"),  # xsensen
        (1.0, 0.13, 1, "pgate", "p1", "bottom"),  # xstart
    ]:
        active = switch.mos("nmos", x + 0.55, "a", w, l, ng, drain, gate, source)
        x = active.right + 0.9
    switch.substrate_tap(x, "a")
    x += 1.6
    for w, l, ng, drain, gate, source in [
        (4.0, 1.0, 1, "bottom", "holdfast", "vss"),  # xgroundearly
        (3.0, 0.13, 1, "bottom", "groundgate", "vss"),  # xground
        (12.0, 0.13, 2, "bottom", "groundlate", "vss"),  # xgroundlate
    ]:
        active = switch.mos("nmos", x + 0.55, "a", w, l, ng, drain, gate, source)
        x = active.right + 0.9
    switch.substrate_tap(x, "a")

    # row b: resistors, isolated wells, the PMOS on top
    x = 0.0
    x = switch.resistor_chain(x, 2, 12.0, "groundgate", "groundlate")  # xlatedelay
    x = switch.resistor_chain(x + 0.5, 16, 24.0, "vdd", "bottom")  # xbleedhigh
    x = switch.resistor_chain(x + 0.5, 16, 24.0, "bottom", "vss")  # xbleedlow
    switch.substrate_tap(x + 0.5, "b")
    x += 3.0
    x, tie_well = switch.isolated(x, [
        (3.0, 0.13, 1, "vin", "gate", "bottom"),  # xtie
        (0.5, 0.13, 1, "pgate", "gate", "bottom"),  # xfollow
    ], "bottom")
    switch.substrate_tap(x + 1.5, "b")
    x += 4.0
    # drains of xprotect join above it, so no gate line runs beside a guard line
    x, guard_well = switch.isolated(x, [(40.0, 0.2, 8, "gate", "vdd", "guard")], "guard", joined="drain")
    x += 2.5
    x = switch.pmos_group(x, "b", [
        (8.0, 0.13, 2, "top", "gate", "vdd"),  # xcharge
        (3.0, 0.13, 1, "gate", "pgate", "top"),  # xconnect
    ], "top")
    switch.substrate_tap(x + 1.0, "b")
    x += 3.5
    x, main_well = switch.isolated(x, [(48.0, 0.13, 12, "vout", "gate", "vin")], "bottom", joined="plate")
    switch.right = x + 1.0

    # the plate leaves on metal2 above xmain, clear of its source lines
    left, low, high = switch.bar
    drawing.rect("metal2", left, low, switch.right, high)
    drawing.stack("metal2", "metal4", switch.right - 3.0, low, switch.right, high)

    # capacitors over row b
    y = switch.row_b + 12.0
    cx = 2.0
    cx = switch.capacitor(cx, y, 3.0, "pgate", "vss") + 1.5
    cx = switch.capacitor(cx, y, 3.2, "guard", "vss") + 1.5
    cx = switch.capacitor(cx, y, 4.5, "groundgate", "vss") + 1.5
    cx = switch.capacitor(cx, y, 4.5, "groundlate", "vss") + 1.5
    cx = switch.capacitor(cx, y, 3.6, "holdfast", "vss") + 1.5
    # Cb beside xmain, with its top plate's drop left of the source strap
    switch.capacitor(switch.straps[0][1] - 5.2 - BOOST, y, BOOST, "top", "bottom")

    switch.route(switch.right)
    drawing.cell = drawing.top
    return switch, {"main": main_well, "tie": tie_well, "guard": guard_well}


class Array:
    """Eight units a side in four columns (p n n p), in a ring of dummies tied to vss."""

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        self.x = x
        self.y = y
        self.core_bottom = y + PITCH + GAP
        self.core_top = self.core_bottom + 4 * PITCH - (PITCH - UNIT)
        self.width = 6 * PITCH

    def column_x(self, column):
        return self.x + (column + 1) * PITCH

    def row_y(self, row):
        if row == 0:
            return self.y
        if row == 5:
            return self.core_top + GAP
        return self.core_bottom + (row - 1) * PITCH

    def bars(self):
        """y ranges of the plate bars below the core and the summing bars above it."""
        low = self.y + UNIT + 0.6
        high = self.core_top + 0.6
        return {
            "xn": (low + 1.2, low + 1.2 + BAR),
            "xp": (low + 2.2 + BAR, low + 2.2 + 2 * BAR),
            "sp": (high + 1.0, high + 1.0 + BAR),
            "sn": (high + 2.0 + BAR, high + 2.0 + 2 * BAR),
        }

    def draw(self, xp_x, xn_x):
        drawing = self.drawing
        bars = self.bars()
        nets = ["p", "n", "n", "p"]

        # core columns, bottom plates down to the bars below, top plates up to the bars above
        for column, side in enumerate(nets):
            left = self.column_x(column)
            for row in range(1, 5):
                drawing.pcell("cmim", {"w": microns(UNIT), "l": microns(UNIT)}, left, self.row_y(row))
            plate, summing = ("xp", "sp") if side == "p" else ("xn", "sn")
            low, high = bars[plate]
            drawing.rect("metal5", left - 0.6, low, left + 3.0, self.core_top)
            drawing.via_array("via4", left - 0.5, low + 0.1, left + 2.9, high - 0.1)
            low, high = bars[summing]
            strap = left + UNIT - 0.13
            drawing.rect("topmetal1", strap - 3.0, self.core_bottom + 0.13, strap, high)
            drawing.rect("metal5", strap - 2.8, low, strap - 0.2, high)
            drawing.via_array("topvia1", strap - 2.55, low + 0.45, strap - 0.45, high - 0.45)
            drawing.rect("metal4", strap - 2.8, low, strap - 0.2, high)
            drawing.via_array("via4", strap - 2.75, low + 0.05, strap - 0.25, high - 0.05)
            drawing.via_array("via3", strap - 2.75, low + 0.05, strap - 0.25, high - 0.05)

        # bars, the p side out to the left and the n side out to the right
        drawing.rect("metal4", xp_x - 1.0, bars["xp"][0], self.column_x(3) + 3.0, bars["xp"][1])
        drawing.rect("metal4", self.column_x(1) - 0.6, bars["xn"][0], xn_x + 1.0, bars["xn"][1])
        drawing.rect("metal3", self.x - 2.0, bars["sp"][0], self.column_x(3) + UNIT, bars["sp"][1])
        drawing.rect("metal3", self.column_x(1), bars["sn"][0], self.x + self.width + 2.0, bars["sn"][1])

        # dummy ring on one metal5 frame, each top plate shorted to it outside the unit
        first, last = self.x, self.x + 5 * PITCH
        bottom, top = self.row_y(0), self.row_y(5)
        drawing.rect("metal5", first - 3.0, bottom - 3.0, last + UNIT + 3.0, bottom + UNIT + 0.6)
        drawing.rect("metal5", first - 3.0, top - 0.6, last + UNIT + 3.0, top + UNIT + 3.0)
        drawing.rect("metal5", first - 3.0, bottom - 3.0, first + UNIT + 0.6, top + UNIT + 3.0)
        drawing.rect("metal5", last - 0.6, bottom - 3.0, last + UNIT + 3.0, top + UNIT + 3.0)
        middle = UNIT / 2
        for row in range(6):
            for column in range(6):
                if 0 < row < 5 and 0 < column < 5:
                    continue
                left, base = self.x + column * PITCH, self.row_y(row)
                drawing.pcell("cmim", {"w": microns(UNIT), "l": microns(UNIT)}, left, base)
                if row == 0:
                    tab, via = (left + middle - 0.82, base - 2.2, left + middle + 0.82, base + 0.63), \
                        (left + middle, base - 1.48)
                elif row == 5:
                    tab, via = (left + middle - 0.82, base + UNIT - 0.63, left + middle + 0.82, base + UNIT + 2.2), \
                        (left + middle, base + UNIT + 1.48)
                elif column == 0:
                    tab, via = (left - 2.2, base + middle - 0.82, left + 0.63, base + middle + 0.82), \
                        (left - 1.48, base + middle)
                else:
                    tab, via = (left + UNIT - 0.63, base + middle - 0.82, left + UNIT + 2.2, base + middle + 0.82), \
                        (left + UNIT + 1.48, base + middle)
                drawing.rect("topmetal1", *tab)
                drawing.rect("topvia1", via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)


def draw(path):
    drawing = Drawing("sampler")
    switch, wells = draw_switch(drawing)
    top = drawing.top
    width = switch.right

    array_x = width + 8.0
    array = Array(drawing, array_x, switch.channel_top + 6.0)
    axis = array_x + (5 * PITCH + UNIT) / 2
    xp_x = array_x - 5.0
    xn_x = 2 * axis - xp_x
    array.draw(xp_x, xn_x)

    top.insert(pya.DCellInstArray(switch.cell.cell_index(), pya.DTrans()))
    mirror = pya.DTrans(pya.DVector(2 * axis, 0)) * pya.DTrans(pya.DTrans.M90)
    top.insert(pya.DCellInstArray(switch.cell.cell_index(), mirror))

    # supplies and clocks cross below the array
    for net in SHARED:
        bottom, high = switch.tracks[net]
        drawing.rect("metal3", width - 1.0, bottom, 2 * axis - width + 1.0, high)

    # plates up to the array's bars
    bars = array.bars()
    _, low, high = switch.bar
    drawing.rect("metal4", width - 1.0, low, xp_x + 1.0, high)
    drawing.rect("metal4", xn_x - 1.0, low, 2 * axis - width + 1.0, high)
    for x, bar in ((xp_x, "xp"), (xn_x, "xn")):
        drawing.rect("metal4", x - 1.0, low, x + 1.0, bars[bar][1])

    # dummies to vss
    vss = switch.track_y("vss")
    drawing.rect("metal4", axis - 1.0, vss - 0.5, axis + 1.0, array.y - 1.0)
    drawing.via_array("via3", axis - 0.9, vss - 0.4, axis + 0.9, vss + 0.4)
    drawing.via_array("via4", axis - 0.9, array.y - 2.9, axis + 0.9, array.y - 1.1)
    drawing.rect("metal4", axis - 1.0, array.y - 3.0, axis + 1.0, array.y - 1.0)

    # ports
    # the input pins sit where the source strap of xmain meets the input track
    _, left, right, _ = switch.straps[0]
    drawing.label("metal3", "inp", (left + right) / 2, switch.track_y("vin"))
    drawing.label("metal3", "inn", 2 * axis - (left + right) / 2, switch.track_y("vin"))
    drawing.label("metal4", "xp", xp_x, sum(bars["xp"]) / 2)
    drawing.label("metal4", "xn", xn_x, sum(bars["xn"]) / 2)
    drawing.label("metal3", "sp", array_x - 1.0, sum(bars["sp"]) / 2)
    drawing.label("metal3", "sn", array_x + array.width + 1.0, sum(bars["sn"]) / 2)
    for net in SHARED:
        drawing.label("metal3", net, axis, switch.track_y(net))
    drawing.write(path)
    return wells


if __name__ == "__main__":
    for name, (length, width) in draw(sys.argv[1]).items():
        print(f"{name} well: l={length:.2f}u w={width:.2f}u")
