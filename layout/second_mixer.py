# Second-stage Gilbert quad, drawn with the kit's npn13G2, rppd, cmim and thick-oxide MOS PCells
import klayout.db as db

# Device sizes (um), as in circuits/second_mixer.sp
SIZES = {
    "load": ("rppd", 4.0, 5.3),             # load resistors, vcc to if2
    "load_cap": ("cmim", 54.0, 54.0),       # if2 to gnd, drawn as two halves
    "degeneration": ("rppd", 2.0, 1.28),
    "tail": ("nmosHV", 110.0, 1.0, 1),      # w, l, ng
    "input_bias": ("rppd", 1.0, 38.0),      # vlb to the core inputs
    "input_cap": ("cmim", 36.0, 36.0),      # IF1 coupling
    "lo_bias": ("rppd", 1.0, 19.0),         # vq to the quad bases
    "lo_cap": ("cmim", 36.0, 36.0),         # LO2 coupling
    "vlb_resistor": ("rppd", 2.0, 38.0),
    "vq_resistor": ("rppd", 2.0, 15.1),
    "bias_sink": ("nmosHV", 20.0, 1.0, 1),  # mb1, mb2
    "vlb_cap": ("cmim", 40.0, 40.0),        # vlb to gnd
    "vq_cap": ("cmim", 40.0, 40.0),         # vq to gnd
    "inverter_p": ("pmosHV", 2.0, 0.45, 1),
    "inverter_n": ("nmosHV", 1.0, 0.45, 1),
    "switch": ("nmosHV", 4.0, 0.45, 1),     # ms1, ms2
    "switch_cap": ("cmim", 20.0, 20.0),
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "M1": (8, 0), "V1": (19, 0),
    "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# Cut below each metal: size, space, enclosure. Metal pads enclose a cut by the endcap rule on every side.
CUTS = {"M2": ("V1", 0.19, 0.29, 0.05), "M3": ("V2", 0.19, 0.29, 0.05), "M4": ("V3", 0.19, 0.29, 0.05),
        "M5": ("V4", 0.19, 0.29, 0.05), "TM1": ("TV1", 0.42, 0.42, 0.42), "TM2": ("TV2", 0.9, 1.06, 0.5)}
GRID = 0.005
# Every DC path carries at most half the current that the kit's density table allows (11 years at 105 C) at its
# ff_hot current, because ff_hot runs at 125 C.

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layers[name]).insert(box)
    return box


def cuts(cell, name, box, size, space, inset):
    """As many cuts as fit in the box less the inset, centred."""
    left, bottom, right, top = box.left + inset, box.bottom + inset, box.right - inset, box.top - inset
    across, up = (max(0, int((span + space + 1e-6) // (size + space))) for span in (right - left, top - bottom))
    assert across and up, f"no room for {name} in {box}"
    x0 = (left + right - across * size - (across - 1) * space) / 2
    y0 = (bottom + top - up * size - (up - 1) * space) / 2
    for i in range(across):
        for j in range(up):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, box, low, high):
    """Metal on every level from low to high over the box, with cuts between them."""
    box = box if isinstance(box, db.DBox) else db.DBox(*box)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        rect(cell, level, box.left, box.bottom, box.right, box.top)
    for level in levels[1:]:
        name, size, space, inset = CUTS[level]
        cuts(cell, name, box, size, space, inset)


def device(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        assert variants[key] is not None, f"the kit has no PCell {name}"
    return variants[key]


class Placed:
    """A PCell instance and its shapes in the parent's coordinates."""

    def __init__(self, parent, cell, x, y):
        self.transform = db.DTrans(snap(x), snap(y))
        self.cell = cell
        parent.insert(db.DCellInstArray(cell.cell_index(), self.transform))

    def boxes(self, name):
        """Merged shapes on a layer, ordered by the PCell's own y, then x."""
        region = db.Region(self.cell.begin_shapes_rec(layers[name])).merged()
        found = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                       key=lambda box: (round(box.center().y, 3), round(box.center().x, 3)))
        return [self.transform * box for box in found]


def npn(parent, x, y):
    """An npn13G2 with its substrate ring contacted on both sides. Returns base, emitter (Metal2) and collector."""
    placed = Placed(parent, device("npn13G2", Nx=1), x, y)
    base, _, collector = placed.boxes("M1")
    emitter = placed.boxes("M2")[0]
    for side in (-1, 1):
        cuts(parent, "cont", db.DBox(x + side * 2.9 - 0.08, y - 3.06, x + side * 2.9 + 0.08, y + 3.51), 0.16, 0.2, 0)
        rect(parent, "M1", x + side * 2.9 - 0.15, y - 3.11, x + side * 2.9 + 0.15, y + 3.56)
    return base, emitter, collector


def riser(cell, terminal, y, level="M2", width=0.8):
    """Metal1 from a device's terminal strip to y, with a stack up to level there."""
    x = terminal.center().x
    rect(cell, "M1", x - width / 2, min(terminal.bottom, y - 0.25), x + width / 2, max(terminal.top, y + 0.25))
    stack(cell, (x - width / 2, y - 0.25, x + width / 2, y + 0.25), "M1", level)


def resistor(parent, kind, x, y):
    """An rppd from SIZES with its body's lower left corner at (x, y). Returns its bottom and top contacts."""
    _, width, length = SIZES[kind]
    return Placed(parent, device("rppd", w=f"{width}u", l=f"{length}u", b=0), x, y).boxes("M1")


def capacitor(parent, kind, x, y):
    """A cmim from SIZES with its MIM's lower left corner at (x, y). Returns its bottom (Metal5) and top (TopMetal1) plates."""
    _, width, length = SIZES[kind]
    placed = Placed(parent, device("cmim", w=f"{width}u", l=f"{length}u"), x, y)
    return placed.boxes("M5")[0], placed.boxes("TM1")[0]


def tap(parent, x, y, length=1.0):
    """A 1 um wide substrate tie, length um high, with its lower left corner at (x, y); returns its Metal1."""
    return Placed(parent, device("ptap1", w="1u", l=f"{length}u"), x, y).boxes("M1")[0]


def mos(parent, kind, x, y):
    """A thick-oxide MOS from SIZES. Even strips are the source, joined on Metal1 below the active area; odd strips
    the drain, joined on Metal2 just below it; the gates meet on a poly bar above it. Returns the three Metal boxes."""
    model, width, length, fingers = SIZES[kind]
    placed = Placed(parent, device(model, w=f"{width}u", l=f"{length}u", ng=fingers), x, y)
    active = placed.boxes("activ")[0]
    strips = placed.boxes("M1")
    gates = placed.boxes("poly")
    low = active.bottom
    for k, strip in enumerate(strips):
        middle = strip.center().x
        if k % 2:
            rect(parent, "M1", middle - 0.15, low, middle + 0.15, active.top)
            rect(parent, "M2", middle - 0.15, low - 0.85, middle + 0.15, active.top - 0.05)
            cuts(parent, "V1", db.DBox(middle - 0.15, low + 0.05, middle + 0.15, active.top - 0.05), 0.19, 0.29, 0.05)
        else:
            rect(parent, "M1", middle - 0.15, low - 1.8, middle + 0.15, active.top)
    drains, sources = strips[1::2], strips[0::2]
    drain = rect(parent, "M2", drains[0].center().x - 0.15, low - 0.85, drains[-1].center().x + 0.15, low - 0.25)
    source = rect(parent, "M1", sources[0].center().x - 0.15, low - 1.8, sources[-1].center().x + 0.15, low - 1.2)

    bar = db.DBox(gates[0].left, active.top + 0.4, gates[-1].right, active.top + 0.9)
    for gate in gates:
        rect(parent, "poly", gate.left, gate.top - 0.1, gate.right, bar.top)
    rect(parent, "poly", bar.left, bar.bottom, bar.right, bar.top)
    cuts(parent, "cont", db.DBox(bar.left + 0.07, bar.bottom + 0.17, bar.right - 0.07, bar.top - 0.17), 0.16, 0.2, 0)
    gate = rect(parent, "M1", bar.left, bar.bottom + 0.12, bar.right, bar.top - 0.12)
    return source, drain, gate


def stripe(parent, kind, x, y, head):
    """A one-finger thick-oxide MOS from SIZES with its active area's lower left corner at (x, y), its gate
    contacted on a poly head above the active area (head 1) or below it (head -1). Returns the Metal1 of the left
    strip, the right strip and the head."""
    model, width, length, _ = SIZES[kind]
    placed = Placed(parent, device(model, w=f"{width}u", l=f"{length}u", ng=1), x, y)
    active, gate = placed.boxes("activ")[0], placed.boxes("poly")[0]
    left, right = (rect(parent, "M1", strip.center().x - 0.15, active.bottom, strip.center().x + 0.15, active.top)
                   for strip in placed.boxes("M1"))
    edge = active.top if head > 0 else active.bottom
    rect(parent, "poly", gate.left, edge, gate.right, edge + head * 0.9)
    pad = rect(parent, "M1", gate.left, edge + head * 0.4, gate.right, edge + head * 0.9)
    cuts(parent, "cont", db.DBox(pad.left + 0.07, pad.bottom + 0.17, pad.right - 0.07, pad.top - 0.17), 0.16, 0.2, 0)
    return left, right, pad


# One Gilbert core: quad above the degenerated pair. Inputs leave at the bottom, outputs at the top, the quad
# bases on the left, the tail line and gnd on the right. The tail device itself stands beside the core.
PITCH = 6.6
QUAD_Y, PAIR_Y = 16.3, 7.0
CORE_RIGHT = 27.5
CORE_TOP = 30.5
core = layout.create_cell("second_mixer_core")
CORE = {}  # exits: name -> box


def draw_core():
    c = core
    quad = [npn(c, PITCH / 2 + k * PITCH, QUAD_Y) for k in range(4)]
    pair = [npn(c, PITCH * (1 + 2 * k), PAIR_Y) for k in range(2)]
    for k in (1, 2, 3):
        rect(c, "M1", k * PITCH - 0.55, QUAD_Y - 3.11, k * PITCH + 0.55, QUAD_Y + 3.56)  # ring ties of neighbours

    # Collectors: Q1 and Q4 to out_p, Q2 and Q3 to out_n
    out_n_y, out_p_y = QUAD_Y + 4.4, QUAD_Y + 5.2
    for k, (_, _, collector) in enumerate(quad):
        riser(c, collector, out_p_y if k in (0, 3) else out_n_y)
    rect(c, "M2", quad[0][2].center().x - 0.4, out_p_y - 0.25, quad[3][2].center().x + 0.4, out_p_y + 0.25)
    rect(c, "M2", quad[1][2].center().x - 0.4, out_n_y - 0.25, quad[2][2].center().x + 0.4, out_n_y + 0.25)
    for name, x, y in (("out_n", 11.0, out_n_y), ("out_p", 15.4, out_p_y)):
        stack(c, (x - 0.7, y - 0.25, x + 0.7, y + 0.25), "M2", "M3")
        CORE[name] = rect(c, "M3", x - 0.4, y - 0.25, x + 0.4, CORE_TOP)

    # Bases: Q1 and Q3 to lo_p, Q2 and Q4 to lo_n, both lines leave on the left
    lo_p_y, lo_n_y = QUAD_Y - 4.0, QUAD_Y - 4.8
    for k, (base, _, _) in enumerate(quad):
        riser(c, base, lo_p_y if k in (0, 2) else lo_n_y)
    CORE["lo_p"] = rect(c, "M2", 0, lo_p_y - 0.25, quad[2][0].center().x + 0.4, lo_p_y + 0.25)
    CORE["lo_n"] = rect(c, "M2", 0, lo_n_y - 0.25, quad[3][0].center().x + 0.4, lo_n_y + 0.25)

    # Quad emitters down to the pair collectors on Metal3
    for side, (left, right) in enumerate(((0, 1), (2, 3))):
        x = pair[side][2].center().x
        rect(c, "M2", quad[left][1].center().x, QUAD_Y - 0.4, quad[right][1].center().x, QUAD_Y + 0.4)
        stack(c, (x - 0.4, QUAD_Y - 0.4, x + 0.4, QUAD_Y + 0.4), "M2", "M3")
        riser(c, pair[side][2], PAIR_Y + 2.2, "M3", pair[side][2].width())
        rect(c, "M3", x - 0.4, PAIR_Y + 1.95, x + 0.4, QUAD_Y + 0.4)

    # Pair bases leave at the bottom edge
    for side, name in enumerate(("in_p", "in_n")):
        base = pair[side][0]
        x = base.center().x
        rect(c, "M1", x - 0.4, -0.5, x + 0.4, base.top)
        CORE[name] = db.DBox(x - 0.4, -0.5, x + 0.4, 0)

    # Degeneration resistors below the pair, between the two base lines
    for side, x in enumerate((10.0, 14.4)):
        bottom, top = resistor(c, "degeneration", x, PAIR_Y - 5.6)
        emitter = pair[side][1]
        middle = top.center().x
        rect(c, "M2", min(emitter.center().x, middle - 0.4), PAIR_Y - 0.4, max(emitter.center().x, middle + 0.4), PAIR_Y + 0.4)
        rect(c, "M2", middle - 0.4, top.bottom, middle + 0.4, PAIR_Y + 0.4)
        stack(c, (top.left + 0.2, top.bottom, top.right - 0.2, top.top), "M1", "M2")
        stack(c, (bottom.left + 0.2, bottom.bottom, bottom.right - 0.2, bottom.top), "M1", "M2")

    # Tail line from the resistors' lower ends
    CORE["tail"] = rect(c, "M2", 10.2, 0.65, CORE_RIGHT, 1.85)

    # gnd: the substrate rings of Q4, Q5 and Q6 on one Metal2 strap along the bottom
    strap = db.DBox(pair[0][0].center().x - 3.05, -0.3, CORE_RIGHT, 0.3)
    ties = [(quad[3][0].center().x + 2.9, QUAD_Y)] + [(pair[k][0].center().x + side * 2.9, PAIR_Y)
                                                      for k in (0, 1) for side in (-1, 1)]
    for x, y in ties:
        rect(c, "M1", x - 0.15, strap.bottom, x + 0.15, y)
        stack(c, (x - 0.15, strap.bottom, x + 0.15, strap.top), "M1", "M2")
    CORE["gnd"] = rect(c, "M2", strap.left, strap.bottom, strap.right, strap.top)


draw_core()

# Quadrant: one core with its two IF1 couplers below it, its LO2 coupler beside it and its tail along the centre
# lines, drawn as the top left quarter of the block (the block's centre is the origin). The other three are its
# mirror images, so the eight core inputs, the four cores and the four LO2 couplers see the same wiring.
RIM = 0.6                                   # the cmim's Metal5 beyond its MIM
CHANNEL = 9.7                               # half height of the IF1 port channel, sized for TM1.b at the outer lanes
CENTRE_GAP = 6.0                            # block centre to the inner coupler's Metal5
VBN_X, GND_X = -3.0, 0.0                    # centre lines on Metal3
OUTER = {"L1": -89.0, "L2": -91.0, "vq": -93.0, "vlb": -95.0}  # outer lines on Metal3
CROSSING = 2.0                              # the LO2 lines stop this far from the axis and cross there
CORE_X, CORE_Y = -40.0, 54.5
TAIL_BOTTOM = 1.3                           # the tails' active areas start this far from the axis
quadrant = layout.create_cell("second_mixer_quadrant")
QUADRANT = {}


def draw_quadrant():
    q = quadrant
    side = SIZES["input_cap"][1] + 2 * RIM
    row_top = CHANNEL + side
    inner_right = -CENTRE_GAP
    inner_left = inner_right - side
    outer_right = inner_left - 4.0
    outer_left = outer_right - side
    q.insert(db.DCellInstArray(core.cell_index(), db.DTrans(0, False, CORE_X, CORE_Y)))
    exits = {name: box.moved(CORE_X, CORE_Y) for name, box in CORE.items()}

    # IF1 couplers, each with its bias resistor on its outer side
    plates, ends = {}, {}
    for name, right in (("outer", outer_right), ("inner", inner_right)):
        plates[name] = capacitor(q, "input_cap", right - side + RIM, CHANNEL + RIM)
        ends[name] = resistor(q, "input_bias", right - side - 2.4, CHANNEL)
        QUADRANT[f"{name}_plate"] = plates[name][1]

    # Core inputs: the outer coupler and its resistor to in_p, the inner ones to in_n, on Metal4
    for name, line_y, tab_x in (("outer", CORE_Y - 4.5, (outer_left + outer_right) / 2),
                                ("inner", CORE_Y - 6.3, exits["in_n"].center().x - 5.0)):
        pin = exits["in_p" if name == "outer" else "in_n"]
        top_end = ends[name][1]
        line = rect(q, "M4", top_end.left + 0.1, line_y - 0.4, pin.right, line_y + 0.4)
        rect(q, "M1", pin.left, line.bottom, pin.right, pin.top)
        stack(q, (pin.left, line.bottom, pin.right, line.top), "M1", "M4")
        stack(q, (top_end.left + 0.1, top_end.bottom, top_end.right - 0.1, top_end.top), "M1", "M4")
        rect(q, "M4", top_end.left + 0.1, top_end.bottom, top_end.right - 0.1, line.top)
        rect(q, "M5", tab_x - 1.0, row_top - RIM, tab_x + 1.0, line.top)
        stack(q, (tab_x - 1.0, line.bottom, tab_x + 1.0, line.top), "M4", "M5")

    # vlb along the channel edge, to the resistors' lower ends and the outer vlb line
    vlb = rect(q, "M4", OUTER["vlb"] - 0.5, CHANNEL - 1.6, GND_X, CHANNEL - 0.8)
    for name in ("outer", "inner"):
        low_end = ends[name][0]
        stack(q, (low_end.left + 0.1, low_end.bottom, low_end.right - 0.1, low_end.top), "M1", "M4")
        rect(q, "M4", low_end.left + 0.1, vlb.bottom, low_end.right - 0.1, low_end.top)
    stack(q, (OUTER["vlb"] - 0.5, vlb.bottom, OUTER["vlb"] + 0.5, vlb.top), "M3", "M4")

    # LO2 coupler above the outer IF1 coupler, its bias resistor on the outer side
    lo_bottom = CORE_Y - 1.5
    lo_plate, lo_top = capacitor(q, "lo_cap", outer_left + RIM, lo_bottom + RIM)
    QUADRANT["lo_plate"] = lo_top
    lo_end, vq_end = resistor(q, "lo_bias", outer_left - 2.4, lo_plate.top - SIZES["lo_bias"][2] - 1.2)

    # lo_p: the coupler's own bottom plate, to the core on its right and to L1 on its left
    lo_p = exits["lo_p"]
    rect(q, "M2", lo_plate.right + 1.2, lo_p.bottom, lo_p.left, lo_p.top)
    rect(q, "M5", lo_plate.right - 1.0, lo_p.center().y - 0.5, lo_plate.right + 2.2, lo_p.center().y + 0.5)
    stack(q, (lo_plate.right + 1.2, lo_p.center().y - 0.5, lo_plate.right + 2.0, lo_p.center().y + 0.5), "M2", "M5")
    link = db.DBox(OUTER["L1"] - 0.5, lo_end.center().y - 0.6, lo_plate.left + 1.0, lo_end.center().y + 0.6)
    rect(q, "M5", link.left, link.bottom, link.right, link.top)
    stack(q, (OUTER["L1"] - 0.5, link.bottom, OUTER["L1"] + 0.5, link.top), "M3", "M5")
    stack(q, (lo_end.left + 0.1, lo_end.bottom, lo_end.right - 0.1, lo_end.top), "M1", "M5")
    rect(q, "M3", OUTER["L1"] - 0.5, CROSSING, OUTER["L1"] + 0.5, link.top)

    # lo_n: from L2 below the coupler and up the gap beside the core
    lo_n = exits["lo_n"]
    turn_x = lo_n.left - 2.5
    low = rect(q, "M2", OUTER["L2"] - 0.5, lo_bottom - 1.9, turn_x + 0.8, lo_bottom - 1.1)
    rect(q, "M2", turn_x, lo_n.bottom, lo_n.left, lo_n.top)
    rect(q, "M3", turn_x, low.bottom, turn_x + 0.8, lo_n.top)
    stack(q, (turn_x, low.bottom, turn_x + 0.8, low.top), "M2", "M3")
    stack(q, (turn_x, lo_n.bottom, turn_x + 0.8, lo_n.top), "M2", "M3")
    stack(q, (OUTER["L2"] - 0.5, low.bottom, OUTER["L2"] + 0.5, low.top), "M2", "M3")
    rect(q, "M3", OUTER["L2"] - 0.5, CROSSING, OUTER["L2"] + 0.5, low.top)

    # vq to the LO2 bias resistor's upper end
    rect(q, "M3", OUTER["vq"] - 0.5, 0, OUTER["vq"] + 0.5, vq_end.top + 0.2)
    stack(q, (vq_end.left + 0.1, vq_end.bottom, vq_end.right - 0.1, vq_end.top), "M1", "M2")
    rect(q, "M2", OUTER["vq"] - 0.5, vq_end.bottom - 0.2, vq_end.right - 0.1, vq_end.top + 0.2)
    stack(q, (OUTER["vq"] - 0.5, vq_end.bottom - 0.2, OUTER["vq"] + 0.5, vq_end.top + 0.2), "M2", "M3")
    QUADRANT["top"] = lo_plate.top
    rect(q, "M3", OUTER["vlb"] - 0.5, 0, OUTER["vlb"] + 0.5, lo_plate.top)

    # Tail: one 110 um stripe from the channel up past the core, its gate under the vbn line and contacted at the
    # channel end. Between the IF1 channel and the output lines both strips carry Metal2, and the source a wide
    # Metal2 strap to the gnd line, since Metal1 alone would drop some 20 mV of the 1.1 mA and shift the tail
    # current. The ends keep to Metal1, away from the IF1 and IF2 lines. The drain carries over 0.3 mA within 23 um of
    # its middle, where its Metal2 is widened over the gate, and the upper ends' Metal1 is widened away from it.
    drain, source, gate = stripe(q, "tail", VBN_X - 0.84, TAIL_BOTTOM, -1)
    low, high = CHANNEL, lo_plate.top - 2.0
    for strip in (drain, source):
        rect(q, "M2", strip.left, low, strip.right, high)
        cuts(q, "V1", db.DBox(strip.left, low, strip.right, high), 0.19, 0.29, 0.05)
    middle = drain.center().y
    rect(q, "M2", drain.left, middle - 23.0, drain.right + 0.6, middle + 23.0)
    rect(q, "M1", drain.left - 0.3, high, drain.right, drain.top)
    rect(q, "M1", source.left, high, source.right + 0.3, source.top)
    QUADRANT["source_strap"] = rect(q, "M2", source.left, low, GND_X, high)
    rect(q, "M3", GND_X - 1.25, 0, GND_X, lo_plate.top)
    cuts(q, "V2", db.DBox(GND_X - 0.5, low, GND_X, high), 0.19, 0.29, 0.05)
    stack(q, gate, "M1", "M3")
    rect(q, "M3", VBN_X - 0.5, 0, VBN_X + 0.5, gate.top)
    tail = exits["tail"]
    rect(q, "M2", tail.right, tail.bottom, drain.left, tail.top)

    # Core gnd over the tail's drain on Metal4
    ground = exits["gnd"]
    stack(q, (ground.right - 0.8, ground.bottom, ground.right, ground.top), "M2", "M4")
    rect(q, "M4", ground.right - 0.8, ground.bottom, GND_X, ground.top)
    stack(q, (GND_X - 0.5, ground.bottom, GND_X, ground.top), "M3", "M4")
    QUADRANT["out_p"], QUADRANT["out_n"] = exits["out_p"], exits["out_n"]
    QUADRANT["tail_gate"] = gate


draw_quadrant()

# Block: four quadrants around the IF1 port channel, loads and bias above and below.
# II and QI (LO2 I) form the left column and QQ and IQ (LO2 Q) the right one, each pair mirror images, so each
# LO2 phase drives two cores alike. The IF1 I cores (II, IQ) and the IF1 Q cores (QQ, QI) then lie on the
# diagonals, where D cancels a linear gradient. A left-right gradient lands in the LO2 I/Q pattern, which
# neither image sees, and only a top-bottom one reaches B; with the LO2 nets on the diagonals a gradient
# either way would reach B or D. QI and IQ are mirrored copies, so both their LO2 and their IF1 pins land on
# the other polarity (lo_p on li_n, in_p on qi_n). Swapping both leaves the core's output as it was.
top = layout.create_cell("second_mixer")
MIRRORS = {"II": db.DTrans(), "QQ": db.DTrans(db.DTrans.M90), "QI": db.DTrans(db.DTrans.M0), "IQ": db.DTrans(db.DTrans.R180)}
for transform in MIRRORS.values():
    top.insert(db.DCellInstArray(quadrant.cell_index(), transform))


def at(core_name, key):
    return MIRRORS[core_name] * QUADRANT[key]


def label(name, level, box):
    number = LAYERS[level][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, box.center().x, box.center().y))


def line(level, x0, x1, y, width=0.8):
    return rect(top, level, x0, y - width / 2, x1, y + width / 2)


# IF1 port channel: five TopMetal2 lanes, with the I pair above a gnd lane and the Q pair below it on the left,
# and the other way round on the right, so every lane passes couplers of its own pair only. The pairs change
# sides at the centre, where the I pair steps down on TopMetal2 and the Q pair passes under it on Metal5, below
# a gnd TopMetal1 shield. A port is tabbed onto one coupler on each side.
ROUTES = {"if1i_p": (("II", "outer_plate", 8.0), ("IQ", "inner_plate", -4.0)),
          "if1i_n": (("II", "inner_plate", 4.0), ("IQ", "outer_plate", -8.0)),
          "if1q_p": (("QI", "inner_plate", -4.0), ("QQ", "outer_plate", 8.0)),
          "if1q_n": (("QI", "outer_plate", -8.0), ("QQ", "inner_plate", 4.0))}
STEP = {"if1i_p": 2.0, "if1i_n": -2.0}     # I pair down on TopMetal2
RISE = {"if1q_p": -5.0, "if1q_n": 5.0}     # Q pair up on Metal5
SHIELD = (10.3, 9.0)                       # half width and height
HANDOVER = 13.0                            # the Q pair's stacks to Metal5
RUN = 6.0                                  # Metal5 stays this near the axis, off the vlb lines
# The inner tabs of the upper row sit outward and those of the lower row inward, so the tabs that leave the
# lanes next to the gnd lane never face each other across it.
SPREAD = 5.0


def tab(core_name, key, y):
    plate = at(core_name, key)
    x = plate.center().x
    if key == "inner_plate":
        x += SPREAD if (x > 0) == (plate.bottom > 0) else -SPREAD
    edge = plate.bottom + 1.0 if plate.bottom > 0 else plate.top - 1.0
    rect(top, "TM1", x - 1.0, y - 1.0, x + 1.0, edge)
    stack(top, (x - 1.0, y - 1.0, x + 1.0, y + 1.0), "TM1", "TM2")
    return x


for port, ((left_core, left_key, left_y), (right_core, right_key, right_y)) in ROUTES.items():
    left_x, right_x = tab(left_core, left_key, left_y), tab(right_core, right_key, right_y)
    if port in STEP:
        x = STEP[port]
        low, high = sorted((left_y, right_y))
        lane = line("TM2", left_x - 1.0, x + 1.0, left_y, 2.0)
        rect(top, "TM2", x - 1.0, low - 1.0, x + 1.0, high + 1.0)
        line("TM2", x - 1.0, right_x + 1.0, right_y, 2.0)
    else:
        x = RISE[port]
        lane = line("TM2", left_x - 1.0, 1.0 - HANDOVER, left_y, 2.0)
        runs = [max(-RUN, min(RUN, y)) for y in (left_y, right_y)]
        for end, y, run in ((-HANDOVER, left_y, runs[0]), (HANDOVER, right_y, runs[1])):
            stack(top, (end - 1.0, y - 1.0, end + 1.0, y + 1.0), "M5", "TM2")
            rect(top, "M5", end - 0.25, min(y, run) - 0.25, end + 0.25, max(y, run) + 0.25)
        line("M5", -HANDOVER, x + 0.25, runs[0], 0.5)
        rect(top, "M5", x - 0.25, min(runs) - 0.25, x + 0.25, max(runs) + 0.25)
        line("M5", x - 0.25, HANDOVER, runs[1], 0.5)
        line("TM2", HANDOVER - 1.0, right_x + 1.0, right_y, 2.0)
    label(port, "TM2", lane)

# Substrate ties on the axis between the tails' sources, along the tails above the IF1 channel. The cores' rings
# reach only the middle of each tail, and LU.b wants every part of its N+ active within 20 um of a tie.
low, high = CHANNEL, TAIL_BOTTOM + SIZES["tail"][1]
strap = QUADRANT["source_strap"]
for sign in (1, -1):
    tie = tap(top, -0.5, low if sign > 0 else -high, high - low)
    cuts(top, "V1", db.DBox(tie.left, min(sign * strap.bottom, sign * strap.top), tie.right,
                            max(sign * strap.bottom, sign * strap.top)), 0.19, 0.29, 0.05)

# Shield and gnd lane, down to the gnd centre line. The centre stack's height was set from the extracted block, so
# that the Q pair's Metal5 runs past it keep the capacitance they had.
rect(top, "TM1", -SHIELD[0], -SHIELD[1], SHIELD[0], SHIELD[1])
stack(top, (GND_X - 1.25, -3.75, GND_X + 1.25, 3.75), "M3", "TM1")
clear = max(abs(x) for x in STEP.values()) + 3.0
reach = -at("II", "inner_plate").left
for sign in (-1, 1):
    line("TM2", sign * clear, sign * reach, 0.0, 2.0)
    stack(top, (sign * clear, -1.0, sign * SHIELD[0], 1.0), "TM1", "TM2")

for core_name, port in (("II", "lo2i_p"), ("QI", "lo2i_n"), ("QQ", "lo2q_p"), ("IQ", "lo2q_n")):
    label(port, "TM1", at(core_name, "lo_plate"))


# LO2 lines cross at the axis: L1 of a top quadrant meets L2 of the one below, on both sides
for sign in (-1, 1):
    l1, l2 = sign * OUTER["L1"], sign * OUTER["L2"]
    rect(top, "M4", min(l1, l2) - 0.5, CROSSING - 0.8, max(l1, l2) + 0.5, CROSSING)
    rect(top, "M4", l2 - 0.5, -CROSSING, l2 + 0.5, CROSSING)
    stack(top, (l1 - 0.5, CROSSING - 0.8, l1 + 0.5, CROSSING), "M3", "M4")
    stack(top, (l2 - 0.5, -CROSSING, l2 + 0.5, -CROSSING + 0.8), "M3", "M4")
    rect(top, "M3", l2 - 0.5, -0.4, l2 + 0.5, CROSSING)
    rect(top, "M3", min(l1, l2) - 0.5, -0.4, max(l1, l2) + 0.5, 0.4)
    rect(top, "M3", l1 - 0.5, -CROSSING, l1 + 0.5, 0.4)


# Outputs and loads, above the top cores (if2i) and below the bottom cores (if2q). Each load capacitor is drawn
# as two halves, one above and one below, in the columns I Q Q I above and Q I I Q below, so the I and Q loads
# share a centroid. Every if2 net then runs the same way: its output line or a tab line on each side, joined by
# one edge line, and all four carry nearly the same wiring.
LINES = {"tab": 91.0, "lower": 92.5, "upper": 94.5, "side": 96.4}  # Metal4, mirrored below
# The side lines, and the upper lines from their last core on, carry the far side's load current to the edge lines,
# so they and the edge lines are 1.2 um wide. The upper lines grow away from the side lines, which keeps the gap
# between the I and Q lines, and the lower lines grow the same way from their last core out to the edge. The edge
# positions were then set from the extracted block so that the four outputs keep their balance to gnd.
EDGE = {"if2i_p": -98.1, "if2q_p": -100.3, "if2i_n": 100.3, "if2q_n": 102.5}
SIDES = {1: {"lower": "if2i_p", "tab": "if2q_p", "side": "if2q_n", "upper": "if2i_n",
             "lower_pins": [("II", "out_p"), ("QQ", "out_n")], "upper_pins": [("II", "out_n"), ("QQ", "out_p")]},
         -1: {"lower": "if2q_p", "tab": "if2i_p", "side": "if2i_n", "upper": "if2q_n",
              "lower_pins": [("QI", "out_p"), ("IQ", "out_p")], "upper_pins": [("QI", "out_n"), ("IQ", "out_n")]}}
COLUMNS = ["lower", "tab", "side", "upper"]   # the line that each column's half joins, left to right
_, LOAD_WIDTH, LOAD_LENGTH = SIZES["load_cap"]
HALF = LOAD_WIDTH / 2
COLUMN_GAP = 1.4
LOAD_LEFT = -2 * (HALF + 2 * RIM) - 1.5 * COLUMN_GAP  # Metal5 edge of the leftmost half
VCC_Y = 106.8
LOAD_BOTTOM = 108.2                                  # MIM edge of the load capacitors
VCC_X = LOAD_LEFT - COLUMN_GAP - max(SIZES[kind][1] for kind in ("vlb_cap", "vq_cap")) - 2 * RIM - 3.0 \
    - max(SIZES[kind][1] for kind in ("vlb_resistor", "vq_resistor"))


def widen(ends, name, low, high):
    old = ends.get(name, (low, high))
    ends[name] = (min(old[0], low), max(old[1], high))


def draw_side(sign):
    side = SIDES[sign]
    ends, starts = {}, {}

    # Output lines and their stubs from the cores
    for name in ("lower", "upper"):
        y = LINES[name]
        xs = []
        for core_name, key in side[f"{name}_pins"]:
            pin = at(core_name, key)
            rect(top, "M3", pin.left, pin.top if sign > 0 else pin.bottom, pin.right, sign * (y + 0.4))
            stack(top, (pin.left, sign * y - 0.4, pin.right, sign * y + 0.4), "M3", "M4")
            xs += [pin.left, pin.right]
        widen(ends, name, min(xs), max(xs))
        starts[name] = min(xs) if name == "lower" else max(xs)

    # Load resistors beside the tails: the left one on the lower line, the right one on the side line. Their
    # risers stay 6 um off the axis, which is where the side lines end.
    _, width, length = SIZES["load"]
    supply = line("M4", VCC_X - 0.5, 76.0 if sign > 0 else 10.0, sign * VCC_Y)
    rect(top, "M4", VCC_X - 0.5, sign * (VCC_Y + 0.4), -LOAD_LEFT, sign * (VCC_Y - 2.0))
    for x, middle, target in ((-8.6, -6.0, "lower"), (4.6, 6.0, "side")):
        low, high = resistor(top, "load", x, 100.0 if sign > 0 else -100.0 - length)
        output, supply_end = (low, high) if sign > 0 else (high, low)
        y = sign * LINES[target]
        stack(top, (output.left + 0.2, output.bottom, output.right - 0.2, output.top), "M1", "M3")
        rect(top, "M3", output.left + 0.2, output.center().y, output.right - 0.2, output.center().y - sign * 1.2)
        rect(top, "M3", middle - 0.7, output.center().y, middle + 0.7, y)
        half = 0.6 if target == "side" else 0.4
        stack(top, (middle - 0.7, y - half, middle + 0.7, y + half), "M3", "M4")
        stack(top, (supply_end.left + 0.2, supply_end.bottom, supply_end.right - 0.2, supply_end.top), "M1", "M4")
        rect(top, "M4", supply_end.left + 0.2, supply_end.center().y, supply_end.right - 0.2, supply.center().y)
        widen(ends, target, middle - 0.7, middle + 0.7)

    # Load capacitor halves, their gnd plates bridged and joined to the gnd centre line
    plates = []
    y = LOAD_BOTTOM if sign > 0 else -LOAD_BOTTOM - LOAD_LENGTH
    for k, name in enumerate(COLUMNS):
        x = LOAD_LEFT + RIM + k * (HALF + 2 * RIM + COLUMN_GAP)
        placed = Placed(top, device("cmim", w=f"{HALF}u", l=f"{LOAD_LENGTH}u"), x, y)
        plate, top_plate = placed.boxes("M5")[0], placed.boxes("TM1")[0]
        plates.append(plate)
        if k:
            rect(top, "M5", plates[k - 1].right, plate.bottom + 5.0, plate.left, plate.top - 5.0)
        middle = top_plate.center().x
        line_y = sign * LINES[name]
        edge = top_plate.bottom + 1.0 if sign > 0 else top_plate.top - 1.0
        rect(top, "TM1", middle - 1.0, edge, middle + 1.0, line_y - sign * 0.7)
        stack(top, (middle - 1.0, line_y - 0.7, middle + 1.0, line_y + 0.7), "M4", "TM1")
        widen(ends, name, middle - 1.0, middle + 1.0)
    bridge_y = sign * (LOAD_BOTTOM + LOAD_LENGTH / 2)
    stack(top, (GND_X - 0.5, bridge_y - 1.0, GND_X + 0.5, bridge_y + 1.0), "M3", "M5")
    rect(top, "M3", GND_X - 0.5, sign * (QUADRANT["top"] - 2.0), GND_X + 0.5, bridge_y + sign)

    # Lines out to the edge lines, and the output labels
    for name, (low, high) in ends.items():
        net = side[name]
        edge = EDGE[net]
        width = 1.2 if name == "side" else 0.8
        drawn = line("M4", min(low, edge - 0.7), max(high, edge + 0.7), sign * LINES[name], width)
        low_y, high_y = LINES[name] - width / 2, LINES[name] + width / 2
        if name in starts:
            low_y, high_y = (low_y, high_y + 0.4) if name == "lower" else (low_y - 0.4, high_y)
            rect(top, "M4", starts[name], sign * low_y, edge, sign * high_y)
        stack(top, (edge - 0.7, sign * low_y, edge + 0.7, sign * high_y), "M3", "M4")
        if name in ("lower", "upper"):
            label(net, "M4", drawn)
    return plates


plates = {sign: draw_side(sign) for sign in (1, -1)}
for net, x in EDGE.items():
    ys = [sign * LINES[name] for sign in (1, -1) for name, other in SIDES[sign].items() if other == net]
    rect(top, "M3", x - 0.6, min(ys) - 0.35, x + 0.6, max(ys) + 0.35)


# Bias legs on the left: vlb above (rb1, mb1, cb1), vq below (rb2, mb2, cb2). The decoupling capacitors'
# bottom plates join the load capacitors' gnd plates; the resistors hang from the vcc line on the left edge.
VBN_Y = {1: 98.2, -1: -96.65}


def bias_leg(sign, cap_kind, resistor_kind, net_x):
    _, side, _ = SIZES[cap_kind]
    load_plate = plates[sign][0]
    cap_x = load_plate.left - 1.4 - RIM - side
    cap_y = LOAD_BOTTOM if sign > 0 else -LOAD_BOTTOM - side
    bottom_plate, top_plate = capacitor(top, cap_kind, cap_x, cap_y)
    rect(top, "M5", bottom_plate.right, bottom_plate.bottom + 1.0, load_plate.left, bottom_plate.top - 1.0)

    # Top plate to the net's line
    edge = top_plate.bottom + 2.0 if sign > 0 else top_plate.top - 2.0
    pad_y = sign * (VBN_Y[1] + 1.1)
    rect(top, "TM1", min(net_x - 1.0, top_plate.left), edge, max(net_x + 1.0, top_plate.left + 2.0), pad_y + sign * 0.7)
    stack(top, (net_x - 1.0, pad_y - 0.7, net_x + 1.0, pad_y + 0.7), "M3", "TM1")
    rect(top, "M3", net_x - 0.5, sign * (QUADRANT["top"] - 2.0), net_x + 0.5, sign * (LOAD_BOTTOM + 0.3))

    # Resistor from vcc to the net, beside the vcc line
    _, width, length = SIZES[resistor_kind]
    low, high = resistor(top, resistor_kind, VCC_X + 1.5, LOAD_BOTTOM if sign > 0 else -LOAD_BOTTOM - length)
    net_end, supply_end = (low, high) if sign > 0 else (high, low)
    stack(top, (net_end.left + 0.2, net_end.bottom, net_end.right - 0.2, net_end.top), "M1", "M4")
    link_y = sign * (LOAD_BOTTOM - 0.3)
    rect(top, "M4", net_end.left + 0.2, net_end.center().y, net_end.right - 0.2, link_y)
    line("M4", net_end.left + 0.2, net_x + 0.5, link_y, 0.6)
    stack(top, (net_x - 0.5, link_y - 0.3, net_x + 0.5, link_y + 0.3), "M3", "M4")
    stack(top, (supply_end.left + 0.2, supply_end.bottom, supply_end.right - 0.2, supply_end.top), "M1", "M2")
    line("M2", VCC_X - 0.5, supply_end.right - 0.2, supply_end.center().y, 0.6)
    stack(top, (VCC_X - 0.5, supply_end.center().y - 0.3, VCC_X + 0.5, supply_end.center().y + 0.3), "M2", "M3")
    return bottom_plate, supply_end


legs = {sign: bias_leg(sign, f"{net}_cap", f"{net}_resistor", OUTER[net]) for sign, net in ((1, "vlb"), (-1, "vq"))}
supply_ends = [supply_end.center().y for _, supply_end in legs.values()]
vcc = rect(top, "M3", VCC_X - 0.5, min(supply_ends) - 0.3, VCC_X + 0.5, max(supply_ends) + 0.3)
label("vcc", "M3", vcc)
rect(top, "M3", VCC_X - 2.0, -VCC_Y - 0.4, VCC_X + 0.5, VCC_Y + 0.4)
for sign in (1, -1):
    stack(top, (VCC_X - 2.0, sign * (VCC_Y + 0.4), VCC_X + 0.5, sign * (VCC_Y - 2.0)), "M3", "M4")


SINK_Y, SINK_RISER, VBN_START = 90.0, VCC_X + 5.1, -78.3  # sink centres, gnd riser, start of the vbn lines


def sink(sign, net_x):
    """A bias sink (mb1, mb2) as one stripe at the left edge, under the vcc line: drain to its net's outer line,
    gate to the vbn line, source and a substrate tie to the decoupling capacitor's gnd plate. Returns where the vbn
    line starts."""
    _, width, _, _ = SIZES["bias_sink"]
    drain, source, gate = stripe(top, "bias_sink", VCC_X + 0.1, sign * SINK_Y - width / 2, sign)
    end = source.top if sign > 0 else source.bottom
    rect(top, "M1", drain.left - 0.3, drain.bottom, drain.right, drain.top)
    rect(top, "M1", source.left, source.bottom, source.right + 0.3, source.top)

    # Drain across to the outer line, beyond the ends of the output and edge lines
    y = end - sign * 0.6
    stack(top, (drain.left, y - 0.5, drain.right, y + 0.5), "M1", "M2")
    line("M2", drain.left, net_x + 0.5, y, 0.6)
    stack(top, (net_x - 0.5, y - 0.3, net_x + 0.5, y + 0.3), "M2", "M3")

    # Gate out beyond the drain, then over to the vbn line
    gate_y = end + sign * 1.5
    rect(top, "M1", gate.left, gate.center().y, gate.right, gate_y + sign * 0.35)
    stack(top, (gate.left, gate_y - 0.35, gate.right, gate_y + 0.35), "M1", "M2")
    line("M2", gate.left, VBN_START, gate_y, 0.7)
    rect(top, "M2", VBN_START - 0.8, gate_y, VBN_START, VBN_Y[sign])
    stack(top, (VBN_START - 0.8, VBN_Y[sign] - 0.35, VBN_START, VBN_Y[sign] + 0.35), "M2", "M4")

    # Source and tie up to the gnd plate
    plate_y = sign * (LOAD_BOTTOM + 1.0)
    rect(top, "M1", source.left, end - sign, SINK_RISER + 0.8, end)
    rect(top, "M1", SINK_RISER, end - sign, SINK_RISER + 0.8, plate_y + sign * 0.5)
    stack(top, (SINK_RISER, plate_y - 0.5, SINK_RISER + 0.8, plate_y + 0.5), "M1", "M5")
    tie = tap(top, SINK_RISER + 1.1, end + (0 if sign > 0 else -1.0))
    rect(top, "M1", SINK_RISER, tie.bottom, tie.right, tie.top)
    return VBN_START - 0.8


vbn_ends = [sink(1, OUTER["vlb"]), sink(-1, OUTER["vq"])]

# vq reaches the right side's LO2 bias resistors along the bottom
vq_y = -98.2
line("M4", OUTER["vq"] - 0.5, -OUTER["vq"] + 0.5, vq_y)
rect(top, "M3", -OUTER["vq"] - 0.5, 2.0 - QUADRANT["top"], -OUTER["vq"] + 0.5, vq_y - 0.4)
stack(top, (-OUTER["vq"] - 0.5, vq_y - 0.4, -OUTER["vq"] + 0.5, vq_y + 0.4), "M3", "M4")


# Test-mode switch above the right half: an inverter makes test_n from test_hv, ms1 passes vbn to vbn_sw, ms2
# pulls vbn_sw to gnd, and cs1 holds vbn_sw against LO2 kickback.
SWITCH_TOP = 105.0
switch = {}
for name, kind, x in (("ms1", "switch", 62.0), ("ms2", "switch", 66.0), ("mi2", "inverter_n", 71.0), ("mi1", "inverter_p", 77.0)):
    switch[name] = mos(top, kind, x, SWITCH_TOP - SIZES[kind][1])
    if name != "ms1":
        stack(top, (switch[name][2].left - 0.04, SWITCH_TOP + 0.4, switch[name][2].right + 0.04, SWITCH_TOP + 0.9), "M1", "M4")
label("test_hv", "M4", line("M4", switch["ms2"][2].left - 0.04, switch["mi1"][2].right + 0.04, SWITCH_TOP + 0.65, 0.5))

# vbn_sw from the centre line under the load capacitor, to ms1's source, ms2's drain and cs1
vbn_sw_y, test_n_y = LOAD_BOTTOM + 0.9, 107.9
rect(top, "M3", -VBN_X - 0.5, QUADRANT["tail_gate"].bottom, -VBN_X + 0.5, vbn_sw_y + 0.4)
stack(top, (-VBN_X - 0.5, vbn_sw_y - 0.4, -VBN_X + 0.5, vbn_sw_y + 0.4), "M2", "M3")
line("M2", -VBN_X - 0.5, 68.0, vbn_sw_y)
source, drain, gate = switch["ms1"]
rect(top, "M1", 60.7, source.bottom, source.right, source.top)
rect(top, "M1", 60.7, source.bottom, 61.3, vbn_sw_y)
rect(top, "M4", drain.left, VBN_Y[1] - 0.4, drain.right, drain.top)
stack(top, (drain.left, drain.bottom, drain.right, drain.top), "M2", "M4")
rect(top, "M1", gate.left, gate.bottom, gate.right, test_n_y + 0.4)
stack(top, (gate.left - 0.04, test_n_y - 0.4, gate.right + 0.04, test_n_y + 0.4), "M1", "M3")
drain = switch["ms2"][1]
rect(top, "M2", drain.left, drain.bottom, 68.0, drain.top)
rect(top, "M2", 67.4, drain.bottom, 68.0, vbn_sw_y + 0.4)
hold, hold_top = capacitor(top, "switch_cap", 63.5, vbn_sw_y + 1.3)
rect(top, "M5", plates[1][-1].right, hold.bottom + 5.0, hold.left, hold.top - 5.0)
stack(top, (59.3, vbn_sw_y - 0.7, 61.3, vbn_sw_y + 0.7), "M1", "TM1")
rect(top, "TM1", 59.3, vbn_sw_y - 0.7, hold_top.left + 2.0, hold_top.bottom + 2.0)

# test_n from the inverter drains to ms1's gate
line("M3", 62.3, 78.9, test_n_y)
for name in ("mi2", "mi1"):
    drain = switch[name][1]
    rect(top, "M2", drain.left, drain.bottom, drain.right + 0.9, drain.top)
    x = drain.right + 0.6
    rect(top, "M2", x - 0.3, drain.bottom, x + 0.3, test_n_y + 0.4)
    stack(top, (x - 0.3, test_n_y - 0.4, x + 0.3, test_n_y + 0.4), "M2", "M3")

# Sources: ms2 and mi2 to gnd through substrate ties under cs1, mi1 to vcc with its n-well tie
for name, tie_x in (("ms2", 64.0), ("mi2", 68.6)):
    source = switch[name][0]
    tie = tap(top, tie_x, 101.5)
    middle = tie.center().x
    rect(top, "M1", middle, source.bottom, source.right, source.top)
    rect(top, "M1", middle - 0.3, source.bottom, middle + 0.3, hold.bottom + 1.8)
    stack(top, (middle - 0.5, hold.bottom + 0.8, middle + 0.5, hold.bottom + 1.8), "M1", "M5")
source = switch["mi1"][0]
well_tie = Placed(top, device("ntap1", w="1u", l="1u"), 74.6, 102.5).boxes("M1")[0]
rect(top, "nwell", 74.36, 102.38, 76.5, 103.74)
rect(top, "M1", well_tie.left, source.bottom, source.right, source.top)
rect(top, "M1", well_tie.left, source.bottom, well_tie.right, VCC_Y + 0.4)
stack(top, (well_tie.left, VCC_Y - 0.4, well_tie.right, VCC_Y + 0.4), "M1", "M4")

# vbn: the left cores' tails, the bias sinks and ms1
gate_y = QUADRANT["tail_gate"].bottom
line("M4", vbn_ends[0], switch["ms1"][1].right, VBN_Y[1])
line("M4", vbn_ends[1], VBN_X + 0.5, VBN_Y[-1], 0.7)
for sign in (1, -1):
    rect(top, "M3", VBN_X - 0.5, sign * gate_y, VBN_X + 0.5, VBN_Y[sign] + sign * 0.4)
    stack(top, (VBN_X - 0.5, VBN_Y[sign] - 0.35, VBN_X + 0.5, VBN_Y[sign] + 0.35), "M3", "M4")
label("vbn", "M3", db.DBox(VBN_X - 0.5, -1.0, VBN_X + 0.5, 1.0))
label("gnd", "M3", db.DBox(GND_X - 0.5, -1.0, GND_X + 0.5, 1.0))

layout.write(output)
