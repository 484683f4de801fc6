# First-stage Gilbert pair, drawn with the kit's npn13G2, rppd, cmim and thick-oxide MOS PCells
import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
          "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0)}
LEVELS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# Cut below each level: layer, size, space, and the metal it needs around it. A box that reaches TopMetal1 must
# be 1.64 um wide at least, and one that reaches TopMetal2 2 um.
CUT_BELOW = {"M2": ("V1", 0.19, 0.29, 0.055), "M3": ("V2", 0.19, 0.29, 0.055), "M4": ("V3", 0.19, 0.29, 0.055),
             "M5": ("V4", 0.19, 0.29, 0.055), "TM1": ("TV1", 0.42, 0.42, 0.42), "TM2": ("TV2", 0.9, 1.06, 0.5)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("first_mixer")
pcells = {}


def on_grid(value):
    return round(value / 0.005) * 0.005


def variant(name, **parameters):
    key = (name, *sorted(parameters.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        assert pcells[key] is not None, f"SG13_dev has no {name}"
    return pcells[key]


def pieces(cell, layer, rotation=0):
    """The PCell's merged shapes on a layer, turned as placed, from the bottom up and then left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    turn = db.DTrans(rotation, False, 0, 0)
    boxes = [turn * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (round(box.bottom, 3), round(box.left, 3)))


def spread(low, high, size, space):
    """Where as many cuts as fit between low and high start, centred between them."""
    count = int((high - low + space + 1e-6) // (size + space))
    first = (low + high - count * size - (count - 1) * space) / 2
    return [first + number * (size + space) for number in range(count)]


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, on_grid(x), on_grid(y)))


class Side:
    """One side of the RF axis, drawn with y measured away from the axis; the lower side is its mirror image."""

    def __init__(self, sign):
        self.sign = sign

    def box(self, layer, x0, y0, x1, y1):
        """A rectangle in this side's coordinates, which it also returns."""
        drawn = db.DBox(*(on_grid(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        top.shapes(layout.layer(*LAYERS[layer])).insert(drawn if self.sign > 0 else db.DTrans(db.DTrans.M0) * drawn)
        return drawn

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        across, up = spread(x0 + margin, x1 - margin, size, space), spread(y0 + margin, y1 - margin, size, space)
        assert across and up, f"{layer} does not fit in {x0, y0, x1, y1}"
        for x in across:
            for y in up:
                self.box(layer, x, y, x + size, y + size)

    def via(self, x0, y0, x1, y1, low, high):
        """The box on every level from low to high, with cuts between each two."""
        levels = LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]
        for level in levels:
            self.box(level, x0, y0, x1, y1)
        for level in levels[1:]:
            name, size, space, margin = CUT_BELOW[level]
            self.cuts(name, x0, y0, x1, y1, size, space, margin)

    def place(self, cell, x, y, rotation=0):
        """An instance at (x, y) on this side; its shapes are then read in this side's coordinates."""
        placement = db.DTrans(rotation, False, on_grid(x), on_grid(y))
        if self.sign < 0:
            placement = db.DTrans(db.DTrans.M0) * placement
        top.insert(db.DCellInstArray(cell.cell_index(), placement))
        shift = db.DTrans(on_grid(x), on_grid(y))
        return lambda layer: [shift * box for box in pieces(cell, layer, rotation)]

    def npn(self, x, y, emitters):
        """npn13G2 centred on x with its substrate ring contacted left and right.
        Returns the base and collector strips (Metal1), the emitter bar (Metal2) and the two ring strips."""
        origin = x - 0.925 * (emitters - 1)
        shapes = self.place(variant("npn13G2", Nx=emitters), origin, y)
        metal1 = shapes("M1")
        ring = []
        for ring_x in (origin - 2.9, origin + 1.85 * (emitters - 1) + 2.9):
            self.cuts("cont", ring_x - 0.08, y - 3.06, ring_x + 0.08, y + 3.51, 0.16, 0.2, 0)
            ring.append(self.box("M1", ring_x - 0.15, y - 3.11, ring_x + 0.15, y + 3.56))
        return metal1[0], metal1[-1], shapes("M2")[0], ring

    def resistor(self, width, length, x, y, rotation=0):
        """rppd with its body's corner at (x, y); returns its two contacts."""
        return self.place(variant("rppd", w=f"{width}u", l=f"{length}u", b=0), x, y, rotation)("M1")

    def mim(self, side, x, y):
        """cmim with its MIM's lower left corner at (x, y); returns the MIM box."""
        self.place(variant("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        return db.DBox(x, y, x + side, y + side)

    def tab(self, mim, x, y, low):
        """TopMetal1 from the MIM's top plate over the Metal5 rim to a landing at (x, y), and down to level low."""
        inside_x = min(max(x, mim.left + 1.0), mim.right - 1.0)
        inside_y = min(max(y, mim.bottom + 1.0), mim.top - 1.0)
        self.box("TM1", min(x, inside_x) - 0.85, min(y, inside_y) - 0.85, max(x, inside_x) + 0.85, max(y, inside_y) + 0.85)
        self.via(x - 0.85, y - 0.85, x + 0.85, y + 0.85, low, "TM1")

    def nmos(self, width, fingers, x, y, exit_x):
        """Thick-oxide nmos, l = 1 um, with its active area's corner at (x, y). Drains leave on Metal2 below the
        gate bar, sources on Metal1 above the active area, the gate on Metal1 to exit_x. Returns drain, gate, source."""
        shapes = self.place(variant("nmosHV", w=f"{width}u", l="1u", ng=fingers), x, y)
        height = width / fingers
        strips, gates = shapes("M1"), shapes("poly")
        for number, strip in enumerate(strips):
            middle = strip.center().x
            if number % 2:
                self.box("M1", middle - 0.15, y, middle + 0.15, y + height)
                self.box("M2", middle - 0.15, y - 1.9, middle + 0.15, y + height)
                self.cuts("V1", middle - 0.15, y + 0.1, middle + 0.15, y + height - 0.1, 0.19, 0.29, 0.055)
            else:
                self.box("M1", middle - 0.25, y, middle + 0.25, y + height + 1.4)
        for gate in gates:
            self.box("poly", gate.left, y - 0.9, gate.right, y)
        self.box("poly", gates[0].left, y - 0.9, gates[-1].right, y - 0.4)
        self.cuts("cont", gates[0].left, y - 0.9, gates[-1].right, y - 0.4, 0.16, 0.22, 0.17)
        gate = self.box("M1", gates[0].left, y - 0.85, exit_x, y - 0.45)
        drains, sources = strips[1::2], strips[0::2]
        drain = self.box("M2", drains[0].left - 0.1, y - 1.9, drains[-1].right + 0.1, y - 1.3)
        source = self.box("M1", sources[0].left, y + height + 0.9, sources[-1].right, y + height + 1.4)
        return drain, gate, source

    def stripe(self, width, x, y, exit_x):
        """Thick-oxide nmos of one finger along x, l = 1 um, its active area ending at x with its lower edge at y.
        The drain leaves on Metal2 below, the source joins a substrate tie of the same length above under one Metal2
        strap, and the gate leaves on Metal1 from the right end to exit_x. Returns drain, gate and the strap."""
        shapes = self.place(variant("nmosHV", w=f"{width}u", l="1u", ng=1), x, y, rotation=1)
        poly = shapes("poly")[0]
        _, source = shapes("M1")
        self.box("M1", x - width, y, x, y + 0.3)
        drain = self.box("M2", x - width, y - 0.9, x, y + 0.3)
        self.cuts("V1", x - width, y, x, y + 0.3, 0.19, 0.29, 0.055)
        self.box("poly", poly.right, poly.bottom, x + 0.9, poly.top)
        self.cuts("cont", x + 0.4, poly.bottom, x + 0.9, poly.top, 0.16, 0.22, 0.17)
        gate = self.box("M1", x + 0.45, poly.bottom + 0.1, exit_x, poly.top - 0.1)
        tie = self.place(variant("ptap1", w=f"{width}u", l="1u"), x - width, y + 2.26)("M1")[0]
        strap = self.box("M1", x - width, source.bottom, x, tie.top)
        self.via(strap.left, strap.bottom, strap.right, strap.top, "M1", "M2")
        return drain, gate, strap

    def ptap(self, x, y, length):
        return self.place(variant("ptap1", w="1u", l=f"{length}u"), x, y)("M1")[0]


# Every DC path carries at most half the current that the process specification allows for 11 years at 105 C
# (1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1), because
# ff_hot runs at 125 C. At ff_hot each tail sinks 1.49 mA, each load 0.75 mA and the two bias sinks 0.43 mA.

# Floor plan, in one side's coordinates (y away from the axis). The four RF-pair devices form one
# common-centroid quad across the axis: column C1 holds each side's own device (I's xq5 above, Q's xq6
# below) and column C2 the other cell's (Q's xq5 above, I's xq6 below), so each cell's pair lies on a
# diagonal. Everything else on a side belongs to that side's cell. The lower side is the upper one
# mirrored, with its RF and IF1 polarities exchanged: its cell converts with the same sign, and its
# outputs leave in the order that the second mixer takes them (if1i_p, if1i_n, gnd, if1q_p, if1q_n).
C1 = 88.0
C2 = C1 + 13.2
PAIR_Y, QUAD_Y = 5.0, 18.5
RF_LANE = (0.6, 1.4)                  # rfb on Metal2, beside the gnd line on the axis
LO_LINES = {"p": (13.1, 13.7), "n": (11.9, 12.5)}
OUT_LINES = {"n": (23.05, 23.55), "p": (24.05, 24.55)}
EMITTER_BAR = (18.1, 18.9)
TAIL_BAR = (2.1, 3.7)                 # tail node on Metal2
SPINE_X = C2 + 16.9                   # gnd on Metal3, over the tail's drain riser
VBN_X = C2 + 18.6
TAIL_X, TAIL_Y = SPINE_X - 1.0, 44.74  # right end and inner edge of the tail's one finger
LANE_X = {"n": 124.0, "p": 128.0}    # IF1 TopMetal2 verticals
LANE_Y = {"p": 8.0, "n": 4.0}
RIGHT_EDGE = 132.0
VCC_Y, VQ_Y, GND_TOP = (49.0, 51.0), (36.2, 36.8), (47.0, 48.0)
LEFT_EDGE = -49.2


def crossing(sign, column, offset):
    """x of the line that leaves this side and of the one that arrives from the other. The two sides' lines
    share the column side by side, the one place where the cells' own wiring departs from the mirror."""
    return column - offset * sign, column + offset * sign


def draw_side(sign):
    side = Side(sign)
    ends = {}

    # RF pairs: bases to the rfb lane, emitters to their degeneration resistors
    pairs = {column: side.npn(column, PAIR_Y, 2) for column in (C1, C2)}
    for column, (base, collector, emitter, ring) in pairs.items():
        side.box("M1", column - 0.4, RF_LANE[0], column + 0.4, base.top)
        side.via(column - 0.4, RF_LANE[0], column + 0.4, RF_LANE[1], "M1", "M2")
        for strip in ring:
            side.box("M1", strip.left, 0, strip.right, strip.top)
        bottom, top_contact = side.resistor(2, 0.76, column + 5.6, 4.4)
        side.box("M2", column + 1.5, 4.97, column + 7.5, 5.77)
        side.via(top_contact.left + 0.1, top_contact.bottom, top_contact.right - 0.1, top_contact.top, "M1", "M2")
        ends[column] = bottom
    side.box("M2", -1.0, RF_LANE[0], C2 + 0.4, RF_LANE[1])

    # Switching quad: q1 q2 over C1, q3 q4 over C2
    quad = [side.npn(x, QUAD_Y, 1) for x in (C1 - 3.3, C1 + 3.3, C2 - 3.3, C2 + 3.3)]
    for x in (C1, C1 + 6.6, C2):
        side.box("M1", x - 0.55, QUAD_Y - 3.11, x + 0.55, QUAD_Y + 3.56)
    for number, (base, collector, emitter, ring) in enumerate(quad):
        x = base.center().x
        lo = LO_LINES["p" if number in (0, 2) else "n"]
        out = OUT_LINES["p" if number in (0, 3) else "n"]
        side.box("M1", x - 0.4, lo[0], x + 0.4, base.top)
        side.via(x - 0.4, lo[0], x + 0.4, lo[1], "M1", "M2")
        side.box("M1", x - 0.4, collector.bottom, x + 0.4, out[1])
        side.via(x - 0.4, out[0], x + 0.4, out[1], "M1", "M2")
    for column in (C1, C2):
        side.box("M2", column - 3.3, EMITTER_BAR[0], column + 3.3, EMITTER_BAR[1])

    # Emitter pairs: this cell's xq5 straight up, the crossing lines in column C2. Each collector strip is cut up
    # to Metal2 along its whole length, as its own Metal1 is too thin to carry the current sideways.
    leaving, _ = crossing(sign, C2, 1.2)
    for column, x in ((C1, C1), (C2, leaving)):
        collector = pairs[column][1]
        side.via(collector.left, collector.bottom, collector.right, collector.top, "M1", "M2")
        side.box("M2", collector.left, collector.bottom, collector.right, collector.bottom + 1.0)
        side.via(x - 0.4, collector.bottom, x + 0.4, collector.bottom + 1.0, "M2", "M3")
    side.box("M3", C1 - 0.4, pairs[C1][1].bottom, C1 + 0.4, EMITTER_BAR[1])
    side.via(C1 - 0.4, EMITTER_BAR[0], C1 + 0.4, EMITTER_BAR[1], "M2", "M3")
    side.box("M3", leaving - 0.4, -EMITTER_BAR[1], leaving + 0.4, pairs[C2][1].bottom + 1.0)
    side.via(leaving - 0.4, -EMITTER_BAR[1], leaving + 0.4, -EMITTER_BAR[0], "M2", "M3")

    # Tail: one 150 um finger along x, as a side is only 50 um high, under the load capacitors' grounded plates.
    # Its drain comes down under the gnd spine, and the spine widens over the vbn riser, so the IF1 lines
    # cross ground alone there. The tie joins the spine and the fence left of the LO couplers. The drain strap is
    # taller over its last 40 um, which carry more than 1.2 mA.
    drain, gate, tie = side.stripe(150, TAIL_X, TAIL_Y, VBN_X + 0.4)
    side.box("M2", TAIL_X - 40.0, drain.bottom - 0.4, SPINE_X + 0.4, drain.bottom)
    side.box("M2", C2 + 5.7, TAIL_BAR[0], SPINE_X + 0.4, TAIL_BAR[1])
    side.box("M2", SPINE_X - 1.2, TAIL_BAR[0], SPINE_X + 0.4, drain.top)
    side.box("M2", drain.right, drain.bottom, SPINE_X + 0.4, drain.top)
    side.via(VBN_X - 0.4, gate.bottom, VBN_X + 0.4, gate.top, "M1", "M2")
    side.box("M2", VBN_X - 0.4, 2.9, VBN_X + 0.4, gate.top)
    side.via(VBN_X - 0.4, 2.9, VBN_X + 0.4, 3.7, "M2", "M3")
    side.box("M3", VBN_X - 0.4, 0, VBN_X + 0.4, 3.7)
    side.box("M3", SPINE_X - 0.4, 4.6, VBN_X + 0.6, 43.0)
    side.box("M2", tie.right, tie.bottom, SPINE_X + 0.4, tie.top)
    side.via(SPINE_X - 2.0, tie.bottom, SPINE_X + 0.4, tie.top, "M2", "M3")
    side.box("M3", SPINE_X - 2.0, 0, SPINE_X + 0.4, GND_TOP[1])
    side.via(SPINE_X - 0.4, GND_TOP[0], SPINE_X + 0.4, GND_TOP[1], "M3", "M5")
    side.box("M3", 30.0, 38.0, 31.7, tie.top)
    side.via(30.0, tie.bottom, 31.7, tie.top, "M2", "M3")

    # Degeneration to the tails: C1's to this side's tail on Metal4, C2's (the other cell's) across the axis
    own = ends[C1]
    side.via(own.left + 0.1, own.bottom, own.right - 0.1, own.top, "M1", "M4")
    middle = own.center().x
    side.box("M4", middle - 0.4, TAIL_BAR[0], middle + 0.4, own.top)
    side.box("M4", middle - 0.4, TAIL_BAR[0], C2 + 9.4, TAIL_BAR[0] + 0.8)
    side.via(C2 + 8.6, TAIL_BAR[0], C2 + 9.4, TAIL_BAR[0] + 0.8, "M2", "M4")
    leaving, arriving = crossing(sign, C2 + 6.6, 0.6)
    other = ends[C2]
    side.via(other.left + 0.1, other.bottom, other.right - 0.1, other.top, "M1", "M3")
    side.box("M3", leaving - 0.4, -TAIL_BAR[1], leaving + 0.4, other.top)
    side.via(leaving - 0.4, -TAIL_BAR[1], leaving + 0.4, -TAIL_BAR[0], "M2", "M3")

    # Quad rings to the gnd spine
    ring = quad[3][3][1]
    side.via(ring.left, EMITTER_BAR[0], ring.right, EMITTER_BAR[1], "M1", "M3")
    side.box("M3", ring.left, EMITTER_BAR[0], SPINE_X + 0.4, EMITTER_BAR[1])

    # Loads: resistors above the quad, vcc line, capacitors above it
    for column, polarity in ((C1, "p"), (C2, "n")):
        low, high = side.resistor(4, 7.2, column - 2.0, 26.0)
        out = OUT_LINES[polarity]
        side.box("M1", low.left, out[0], low.right, low.top)
        side.via(low.left, out[0], low.right, out[1], "M1", "M2")
        side.box("M1", high.left, high.bottom, high.right, 35.5)
        side.via(high.left, 34.7, high.right, 35.5, "M1", "M2")
        plate = side.mim(9, column - 4.5, 36.8)
        side.tab(plate, column + 3.0, 34.9, "M4")
        side.box("M4", column + 2.6, out[0], column + 3.4, 35.25)
        side.via(column + 2.6, out[0], column + 3.4, out[1], "M2", "M4")
        side.box("M5", column - 5.1, plate.top + 0.6, column + 5.1, GND_TOP[1])
    side.box("M2", 81.0, 34.7, C1 + 2.0, 36.3)
    side.box("M2", C1, 34.7, C2 + 2.2, 35.5)
    side.box("M3", 81.0, 34.7, 82.6, VCC_Y[1])
    side.via(81.0, 34.7, 82.6, 36.3, "M2", "M3")

    # Both n collectors lie left of their load, so the n line carries the whole load current from q3 on
    side.box("M2", C2 - 3.7, OUT_LINES["n"][0] - 0.3, C2, OUT_LINES["n"][1])
    side.box("M5", 78.4, GND_TOP[0], SPINE_X + 0.4, GND_TOP[1])

    # IF1 outputs: Metal4 over the tail, then TopMetal2 lanes to the right edge
    for polarity, turn in (("n", 19.0), ("p", 27.0)):
        low, high = OUT_LINES[polarity]
        x = LANE_X[polarity]
        side.box("M2", C1 - 3.7, low, C2 + 5.4, high)
        side.via(C2 + 4.6, low, C2 + 5.4, high, "M2", "M4")
        side.box("M4", C2 + 4.6, low, x + 0.4, high)
        side.box("M4", x - 0.4, min(turn, low), x + 0.4, max(turn, high))
        side.via(x - 1.0, turn - 1.0, x + 1.0, turn + 1.0, "M4", "TM2")
        side.box("TM2", x - 1.0, LANE_Y[polarity] - 1.0, x + 1.0, turn + 1.0)
        side.box("TM2", x - 1.0, LANE_Y[polarity] - 1.0, RIGHT_EDGE, LANE_Y[polarity] + 1.0)

    # LO couplers left of the quad, each with its bias resistor in the gap between them
    couplers = {"n": side.mim(18, 33.4, 15.6), "p": side.mim(18, 58.6, 15.6)}
    for polarity, tab_x, resistor_x in (("n", 50.75, 53.0), ("p", 58.95, 56.0)):
        low, high = LO_LINES[polarity]
        side.box("M5", tab_x - 0.75, low, tab_x + 0.75, couplers[polarity].bottom)
        side.via(tab_x - 0.75, low, tab_x + 0.75, high, "M2", "M5")
        end, supply = side.resistor(1, 7.5, resistor_x, 14.3)
        side.box("M1", end.left, low, end.right, end.top)
        side.via(end.left, low, end.right, high, "M1", "M2")
        side.box("M1", supply.center().x - 0.2, supply.bottom, supply.center().x + 0.2, VQ_Y[1])
        side.via(supply.center().x - 0.2, VQ_Y[0], supply.center().x + 0.2, VQ_Y[1], "M1", "M2")
    side.box("M2", 50.0, LO_LINES["n"][0], C2 + 3.7, LO_LINES["n"][1])
    side.box("M2", 56.0, LO_LINES["p"][0], C2 - 2.9, LO_LINES["p"][1])
    side.box("M2", LEFT_EDGE + 3.2, VQ_Y[0], 57.0, VQ_Y[1])

    # RF coupler on the left, its bias resistor beside it
    coupler = side.mim(26, 2.4, 2.6)
    side.box("M5", 26.0, RF_LANE[0], 27.5, coupler.bottom)
    side.via(26.0, RF_LANE[0], 27.5, RF_LANE[1], "M2", "M5")
    end, supply = side.resistor(1, 7.5, -1.0, 1.8)
    side.box("M1", end.left, RF_LANE[0], end.right, end.top)
    side.via(end.left, RF_LANE[0], end.right, RF_LANE[1], "M1", "M2")
    side.via(supply.left, supply.bottom, supply.right, supply.top, "M1", "M3")

    # gnd fences: between the RF and LO couplers, under the LO lines, and between the LO couplers and the loads
    side.via(30.0, 2.0, 31.7, 38.0, "M3", "TM1")
    side.box("M3", 30.6, 0, 31.2, 2.0)
    side.box("M2", 30.0, 6.2, C1 - 5.0, 6.8)
    side.via(30.0, 6.2, 31.7, 6.8, "M2", "M3")
    side.via(78.4, 15.0, 80.1, GND_TOP[1], "M3", "TM1")

    # vcc along the outer edge
    side.box("M3", LEFT_EDGE, VCC_Y[0], 82.6, VCC_Y[1])
    return couplers, coupler


couplers = {sign: draw_side(sign) for sign in (1, -1)}


# Bias legs on the left, vrf above the axis and vq below: each a resistor from vcc, a sink and a decoupling
# capacitor whose top plate meets the sink's drain on a Metal2 line at its left. The vrf line reaches both RF
# bias resistors on Metal3 across the axis; vq joins the LO bias lines along the outer edges.
def bias_leg(sign, length):
    side = Side(sign)
    plate = side.mim(30, -33.0, 3.0)
    drain, gate, source = side.nmos(20, 1, -42.0, 3.5, -35.2)
    side.via(-36.0, gate.bottom, -35.2, gate.top, "M1", "M4")
    side.box("M4", -36.0, 0, -35.2, gate.top)
    side.box("M2", drain.left, drain.bottom, -34.0, drain.top)
    side.box("M2", -34.7, drain.bottom, -34.0, 21.7)
    side.tab(plate, -34.8, 20.85, "M2")

    # Sink source and capacitor bottom plate to a substrate tie, and the tie to the gnd line on the axis
    tie = side.ptap(-44.0, 2.5, 21.0)
    side.box("M1", tie.left, 0, tie.right, source.top)
    side.box("M1", tie.left, source.bottom, source.right, source.top)
    side.box("M5", -43.8, 7.0, plate.left - 0.6, 8.5)
    side.via(-43.8, 7.0, -43.2, 8.5, "M1", "M5")

    # Resistor drawn along x above the capacitor, one end up to the vcc line on Metal3 over the tail
    left, right = side.resistor(2, length, -1.0, 40.5, 1)
    supply = left if sign > 0 else right
    side.via(supply.left, supply.bottom + 0.1, supply.right, supply.top - 0.1, "M1", "M3")
    side.box("M3", supply.left, supply.bottom + 0.1, supply.right, VCC_Y[1])
    return plate, right if sign > 0 else left


vrf_plate, vrf_end = bias_leg(1, 38.0)
vq_plate, vq_end = bias_leg(-1, 15.1)
upper, lower = Side(1), Side(-1)

# vrf: the resistor, the capacitor's right-hand tab and both RF bias resistors on one Metal3 line
upper.via(vrf_end.left, vrf_end.bottom + 0.1, vrf_end.right, vrf_end.top - 0.1, "M1", "M3")
upper.box("M3", -0.9, -9.73, -0.1, vrf_end.top - 0.1)
upper.tab(vrf_plate, -0.5, 14.85, "M3")

# vq: the resistor down to the vq line, the capacitor out to the left edge, and the left edge up both sides
lower.box("M1", vq_end.left - 0.5, VQ_Y[0], vq_end.right, vq_end.top)
lower.via(vq_end.left - 0.5, VQ_Y[0], vq_end.right, VQ_Y[1], "M1", "M2")
lower.box("M2", LEFT_EDGE + 3.2, 20.4, -34.7, 21.0)
lower.via(LEFT_EDGE + 3.2, 20.4, LEFT_EDGE + 4.0, 21.0, "M2", "M3")
upper.box("M3", LEFT_EDGE + 3.2, -VQ_Y[1], LEFT_EDGE + 4.0, VQ_Y[1])
for side in (upper, lower):
    side.via(LEFT_EDGE + 3.2, VQ_Y[0], LEFT_EDGE + 4.0, VQ_Y[1], "M2", "M3")

# vcc joins the two sides at the left edge
upper.box("M3", LEFT_EDGE, -VCC_Y[1], LEFT_EDGE + 2.0, VCC_Y[1])

# Axis: gnd on Metal2 and vbn on Metal4, with the cuts where the two sides' lines meet. The fences meet on Metal3
# alone, so the tails return through the spines and the axis line left of them carries only the bias sinks.
upper.box("M2", -44.0, -0.35, 123.0, 0.35)
upper.box("M4", -36.0, -0.3, VBN_X + 0.4, 0.3)
for x in (C1 - 3.825, C1 + 3.825, C2 - 3.825, C2 + 3.825):
    upper.box("V1", x - 0.095, -0.095, x + 0.095, 0.095)
upper.via(-44.0, -0.6, -43.0, 0.6, "M1", "M2")
upper.via(SPINE_X - 2.0, -1.8, SPINE_X + 0.4, 1.8, "M2", "M3")
upper.box("V3", VBN_X - 0.095, -0.095, VBN_X + 0.095, 0.095)
upper.box("M2", SPINE_X - 2.0, -1.8, 125.0, 1.8)
upper.via(121.0, -1.8, 125.0, 1.8, "M2", "TM1")
upper.via(121.0, -1.0, 123.0, 1.0, "TM1", "TM2")
upper.box("TM2", 121.0, -1.0, RIGHT_EDGE, 1.0)

# Ports. The lower side's RF and IF1 names are exchanged against the upper side's, its LO names are not.
PORTS = {1: {"rf": "rf_p", "if1": ("if1i_p", "if1i_n"), "lo": ("loi_p", "loi_n")},
         -1: {"rf": "rf_n", "if1": ("if1q_n", "if1q_p"), "lo": ("loq_p", "loq_n")}}
label("gnd", "TM2", RIGHT_EDGE - 1.0, 0)
label("vbn", "M4", VBN_X, 0)
label("vcc", "M3", 0, VCC_Y[0] + 0.4)
for sign, names in PORTS.items():
    lo_couplers, rf_coupler = couplers[sign]
    label(names["rf"], "TM1", rf_coupler.center().x, sign * rf_coupler.center().y)
    for name, polarity in zip(names["if1"], ("p", "n")):
        label(name, "TM2", RIGHT_EDGE - 1.0, sign * LANE_Y[polarity])
    for name, polarity in zip(names["lo"], ("p", "n")):
        plate = lo_couplers[polarity]
        label(name, "TM1", plate.center().x, sign * plate.center().y)

layout.write(output)
