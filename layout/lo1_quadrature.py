# LO1 quadrature network and limiters, drawn with the kit's rsil, rppd, cmim, npn13G2 and thick-oxide MOS PCells
import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
          "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TV1": (125, 0), "TM1": (126, 0)}
STACK = ["M1", "M2", "M3", "M4", "M5", "TM1"]
# The cut above each metal: name, size, pitch and its inset from the box that both metals cover
VIAS = {"M1": ("V1", 0.19, 0.5, 0.05), "M2": ("V2", 0.19, 0.5, 0.05), "M3": ("V3", 0.19, 0.5, 0.05),
        "M4": ("V4", 0.19, 0.5, 0.05), "M5": ("TV1", 0.42, 0.84, 0.42)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
made, index = {}, {}
for name, pair in LAYERS.items():
    index[name] = layout.layer(*pair)


def grid(value):
    """Nearest point of the 5 nm drawing grid."""
    return 0.005 * round(value * 200)


def shape(cell, name, x0, y0, x1, y1):
    box = db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
    cell.shapes(index[name]).insert(box)
    return box


def holes(cell, name, box, size, pitch, inset=0.0):
    """An array of square cuts, centred in the box less the inset."""
    inner = (box if isinstance(box, db.DBox) else db.DBox(*box)).enlarged(-inset, -inset)
    counts = [int((span - size) / pitch + 1e-6) + 1 if span >= size - 1e-6 else 0 for span in (inner.width(), inner.height())]
    assert all(counts), f"{name} does not fit in {box}"
    start = [grid(low + (span - size - (count - 1) * pitch) / 2)
             for low, span, count in ((inner.left, inner.width(), counts[0]), (inner.bottom, inner.height(), counts[1]))]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = start[0] + i * pitch, start[1] + j * pitch
            cell.shapes(index[name]).insert(db.DBox(x, y, x + size, y + size))


def tower(cell, box, low, high):
    """Every metal from low to high over the box, joined by cuts."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    box = box if isinstance(box, db.DBox) else db.DBox(*box)
    for level in levels:
        shape(cell, level, box.left, box.bottom, box.right, box.top)
    for level in levels[:-1]:
        name, size, pitch, inset = VIAS[level]
        holes(cell, name, box, size, pitch, inset)


def join(cell, box, level):
    """Cuts from level to the metal above, in a box that both already cover."""
    name, size, pitch, inset = VIAS[level]
    holes(cell, name, box, size, pitch, inset)


def place(cell, device, x, y, **parameters):
    """A kit PCell in cell, its origin at (x, y) and turned by 180 degrees with turn=True. Returns a function
    giving the instance's merged shapes on a layer, lowest first, in cell's coordinates."""
    turn = parameters.pop("turn", False)
    key = (device, *sorted(parameters.items()))
    if key not in made:
        made[key] = layout.create_cell(device, "SG13_dev", {name: str(value) for name, value in parameters.items()})
        assert made[key] is not None, f"no PCell {device} in SG13_dev"
    where = db.DTrans(2 if turn else 0, False, grid(x), grid(y))
    cell.insert(db.DCellInstArray(made[key].cell_index(), where))

    def boxes(name):
        region = db.Region(made[key].begin_shapes_rec(index[name])).merged()
        found = [where * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: (round(box.center().y, 3), round(box.center().x, 3)))

    return boxes


def label(cell, name, level, x, y):
    cell.shapes(layout.layer(LAYERS[level][0], 25)).insert(db.DText(name, grid(x), grid(y)))


def transistor(cell, width, x, y, strap=0.3):
    """A two-finger sg13_hv_nmos, l = 1 um, its active area's lower left at (x, y). The middle drain strip runs up
    into a Metal2 pad just above the active area, the outer source strips into a Metal1 bar 0.3 um above that, and
    the gates meet on a poly bar below it. Returns the drain pad, the source bar and the gate's Metal1."""
    pins = place(cell, "nmosHV", x, y, w=f"{width}u", l="1u", ng=2)
    active = pins("activ")[0]
    left, middle, right = sorted(pins("M1"), key=lambda box: box.left)
    gates = sorted(pins("poly"), key=lambda box: box.left)
    top = active.top

    # The drain strap carries the whole current and each source strip half of it, so the Metal2 strap over the gates
    # and the Metal1 strips out beyond the active area are both drawn strap wide.
    centre = middle.center().x
    lane = shape(cell, "M1", centre - 0.15, active.bottom, centre + 0.15, top)
    shape(cell, "M2", centre - strap / 2, active.bottom, centre + strap / 2, top + 1.3)
    join(cell, lane, "M1")
    drain = db.DBox(centre - strap / 2, top + 0.2, centre + strap / 2, top + 1.3)
    shape(cell, "M1", left.right - strap, active.bottom, left.right, top + 2.2)
    shape(cell, "M1", right.left, active.bottom, right.left + strap, top + 2.2)
    source = shape(cell, "M1", left.right - strap, top + 1.6, right.left + strap, top + 2.2)

    for gate in gates:
        shape(cell, "poly", gate.left, y - 0.9, gate.right, gate.bottom + 0.05)
    bar = shape(cell, "poly", gates[0].left, y - 0.9, gates[-1].right, y - 0.4)
    holes(cell, "cont", bar, 0.16, 0.36, 0.17)
    gate = shape(cell, "M1", bar.left, y - 0.78, bar.right, y - 0.52)
    return drain, source, gate


def bipolar(cell, x, y):
    """An npn13G2 turned so that its base strip is on top, with its substrate ring contacted down both sides.
    Returns the base and collector strips (Metal1), the emitter (Metal2) and the x of the two ring contacts."""
    pins = place(cell, "npn13G2", x, y, Nx=1, turn=True)
    collector, _, base = pins("M1")
    ring = max(pins("activ"), key=lambda box: box.area())
    columns = (ring.left + 0.25, ring.right - 0.25)
    for column in columns:
        holes(cell, "cont", db.DBox(column - 0.08, ring.bottom + 0.07, column + 0.08, ring.top - 0.07), 0.16, 0.36)
    return {"base": base, "collector": collector, "emitter": pins("M2")[0], "ties": columns, "ring": ring}


# Ring slice: one phase k of both RC-CR rings, drawn once and placed four times side by side. The first ring's
# resistor runs up from mid_k to in_k and the second ring's down from mid_k to ph_k. Beside them sit the first
# ring's capacitor (in_k+1 over mid_k) and the second ring's capacitor of the phase before (mid_k over ph_k-1),
# so that mid_k is wired inside the slice and only the in and ph nodes leave it, each on its own stub.
CAP_X = 4.6                                 # left MIM edge of both capacitors
TAB_X = 14.2                                # the capacitors' stubs
ring = layout.create_cell("lo1_ring_slice")
STUBS = {"up": [(1.0, 28.9, 0), (TAB_X, 15.2, 1)], "down": [(1.0, -57.8, 0), (TAB_X, -15.9, -1)]}  # x, y, phase offset


def draw_slice(cell):
    first = place(cell, "rsil", 0, 1.0, w="2u", l="27.3u")("M1")
    second = place(cell, "rsil", 0, -57.0, w="2u", l="56u")("M1")
    upper_cap = place(cell, "cmim", CAP_X, 2.0, w="11.8u", l="11.8u")
    lower_cap = place(cell, "cmim", CAP_X, -14.7, w="11.7u", l="11.7u")

    # mid_k: both resistor ends, the upper capacitor's bottom plate and the lower one's top plate
    shape(cell, "M1", first[0].left, second[1].bottom, first[0].right, first[0].top)
    tower(cell, (0.1, -0.55, 1.9, 0.55), "M1", "M5")
    pad = shape(cell, "M5", 0.1, -1.2, CAP_X + 3.0, upper_cap("M5")[0].bottom + 0.2)
    shape(cell, "TM1", CAP_X + 0.6, lower_cap("TM1")[0].top - 0.5, CAP_X + 2.6, 0.4)
    join(cell, db.DBox(CAP_X + 0.6, pad.bottom, CAP_X + 2.6, 0.4), "M5")

    # in_k at the first resistor's top, in_k+1 from the upper capacitor's top plate
    shape(cell, "M1", first[1].left, first[1].bottom, first[1].right, 29.7)
    tower(cell, (0.2, 28.9, 1.8, 29.7), "M1", "M4")
    shape(cell, "TM1", TAB_X - 1.0, upper_cap("TM1")[0].top - 0.5, TAB_X + 1.0, 17.6)
    tower(cell, (TAB_X - 1.0, 15.2, TAB_X + 1.0, 17.6), "M5", "TM1")
    shape(cell, "M4", TAB_X - 0.4, 15.2, TAB_X + 0.4, 17.6)
    join(cell, db.DBox(TAB_X - 0.4, 15.2, TAB_X + 0.4, 17.6), "M4")

    # ph_k at the second resistor's foot, ph_k-1 from the lower capacitor's bottom plate
    shape(cell, "M1", second[0].left, -58.6, second[0].right, second[0].top)
    tower(cell, (0.2, -58.6, 1.8, -57.8), "M1", "M4")
    shape(cell, "M5", TAB_X - 0.6, -17.2, TAB_X + 0.6, lower_cap("M5")[0].bottom + 0.2)
    shape(cell, "M4", TAB_X - 0.4, -17.2, TAB_X + 0.4, -15.9)
    join(cell, db.DBox(TAB_X - 0.4, -17.2, TAB_X + 0.4, -15.9), "M4")


draw_slice(ring)


# Limiter, in its own frame: the axis at x = 0, the top at y = 0. Each half holds one input's pair transistor,
# the load and follower of the collector it drives, and the output's sink; the half with in_p gives out_n.
# The follower supply capacitor lies over the tail and the sinks.
limiter = layout.create_cell("lo1_limiter")
PAIR = (4.0, -6.6)                          # x and y of the pair; the followers sit below them at FOLLOWER_Y
FOLLOWER_Y = -17.0
LANE = 17.0
MOS_TOP = -31.9
BOTTOM = MOS_TOP - 69.7

# Every DC path carries at most half the current that the process specification allows (2 mA per um of Metal2 to
# Metal5, 1 mA per um of Metal1, 0.4 mA a Via1 to Via4 cut) at its ff_hot current, because those limits hold for
# 11 years at 105 C and ff_hot runs at 125 C. At ff_hot the tail sinks 1.34 mA, each sink 1.04 mA and the follower
# supply 2.08 mA, so gnd takes 3.42 mA to its rail, vcc2 2.08 mA and vcc the loads' 1.34 mA. Straps: y and height.
STRAPS = {"vcc": (-3.5, 1.4), "follower": (-22.0, 1.2), "vcc2": (-25.4, 2.2), "gnd": (-28.55, 3.5),
          "vbn": (MOS_TOP - 66.7, 0.8)}
RAILS = {"vbn": ("M5", 47.0, 48.2), "vcc": ("M4", 49.0, 52.8), "gnd": ("M3", 53.6, 57.4)}  # |x| in the block
FEEDS = {"vcc": "vcc", "vcc2": "vcc", "gnd": "gnd", "vbn": "vbn"}


def strap(cell, name, left, right):
    y, height = STRAPS[name]
    return shape(cell, "M2", left, y - height / 2, right, y + height / 2)


def draw_limiter(cell, centre_x):
    # Straps, from the axis out to their rails on the outer side (the block's x is the frame's x less centre_x)
    lines = {}
    for name, rail in FEEDS.items():
        level, inner, outer = RAILS[rail]
        lines[name] = strap(cell, name, centre_x - outer, centre_x)
        tower(cell, (centre_x - outer, lines[name].bottom, centre_x - inner, lines[name].top), "M2", level)
    ground, vbn = lines["gnd"], STRAPS["vbn"][0]
    follower_strap = strap(cell, "follower", -5.3, 5.3)

    # Follower supply resistor from the second vcc strap
    supply_low, supply_high = place(cell, "rppd", -4.0, -25.1, w="8u", l="2.8u", b=0)("M1")
    join(cell, supply_low, "M1")
    join(cell, supply_high, "M1")

    # Pair emitters join as the tail, which runs down the axis on Metal3
    emitters = shape(cell, "M2", -PAIR[0], PAIR[1] - 0.8, PAIR[0], PAIR[1] + 0.8)
    join(cell, db.DBox(-0.7, emitters.bottom, 0.7, emitters.top), "M2")
    ties = []
    for side in (-1, 1):
        x = side * PAIR[0]
        pair, follower = bipolar(cell, x, PAIR[1]), bipolar(cell, x, FOLLOWER_Y)
        ties += [(column, follower["ring"].bottom + 0.02, pair["ring"].top - 0.02) for column in pair["ties"]]

        # Input from the ph channel down to the base
        shape(cell, "M1", x - 0.4, pair["base"].bottom, x + 0.4, -1.2)
        tower(cell, (x - 0.4, -2.0, x + 0.4, -1.2), "M1", "M4")

        # Collector to the follower's base, and the load from vcc
        column = shape(cell, "M1", x - 0.975, follower["base"].bottom, x + 0.975, pair["collector"].top)
        low, high = place(cell, "rppd", side * 11.0 - 2.0, -10.0, w="4u", l="6.3u", b=0)("M1")
        join(cell, high, "M1")
        jumper = shape(cell, "M2", x - side * 0.975, low.center().y - 0.5, low.right if side > 0 else low.left,
                       low.center().y + 0.5)
        join(cell, low, "M1")
        join(cell, db.DBox(column.left, jumper.bottom, column.right, jumper.top), "M1")

        # Follower: collector up from the follower supply through a Metal2 pad, emitter out to its lane
        shape(cell, "M1", x - 1.3, supply_high.bottom, x + 1.3, follower["collector"].top)
        pad = shape(cell, "M2", x - 1.3, follower_strap.bottom, x + 1.3, FOLLOWER_Y - 1.35)
        join(cell, db.DBox(pad.left, follower_strap.top + 0.1, pad.right, pad.top), "M1")
        output = shape(cell, "M2", x, FOLLOWER_Y - 0.78, side * (LANE + 0.55), FOLLOWER_Y + 0.78)
        join(cell, db.DBox(side * LANE - 0.55, output.bottom, side * LANE + 0.55, output.top), "M2")

        # Sink, its drain to the lane, and a substrate tie strip between it and the tail
        drain, source, gate = transistor(cell, 100, side * 11.41 - 1.53, MOS_TOP - 50.0, 1.1)
        shape(cell, "M2", min(drain.left, side * LANE - 0.55), drain.bottom, max(drain.right, side * LANE + 0.55), drain.top)
        landing = shape(cell, "M2", side * LANE - 0.55, drain.bottom - 1.4, side * LANE + 0.55, drain.top)
        join(cell, landing, "M2")
        join(cell, shape(cell, "M1", source.left, source.bottom, source.right, ground.top - 0.3), "M1")
        middle = side * 11.41
        shape(cell, "M1", middle - 0.4, vbn - 0.4, middle + 0.4, gate.top)
        join(cell, db.DBox(middle - 0.4, vbn - 0.4, middle + 0.4, vbn + 0.4), "M1")
        tie = place(cell, "ptap1", side * 5.7 - 0.5, MOS_TOP - 50.2, w="1u", l="49u")("M1")[0]
        riser = shape(cell, "M1", tie.left, tie.top - 0.5, tie.right, ground.top)
        join(cell, db.DBox(riser.left, ground.bottom, riser.right, ground.top), "M1")

        # Lane down to the block's edge between two grounded shields
        shape(cell, "M3", side * LANE - 0.55, BOTTOM, side * LANE + 0.55, output.top)
        for offset in (-1.65, 1.65):
            shield = shape(cell, "M3", side * (LANE + offset) - 0.3, BOTTOM, side * (LANE + offset) + 0.3, FOLLOWER_Y + 2.0)
            join(cell, db.DBox(shield.left, ground.bottom, shield.right, ground.top), "M2")

        # Supply capacitor: top plate up to the follower supply, bottom plate to gnd
        tower(cell, (side * 1.6, follower_strap.bottom, side * 3.4, follower_strap.top), "M2", "M5")
        tower(cell, (side * 1.6, -23.2, side * 3.4, -21.4), "M5", "TM1")
        shape(cell, "TM1", side * 1.6, -33.0, side * 3.4, -21.4)
        shape(cell, "M5", side * 9.4, -32.0, side * 10.6, ground.top)
        tower(cell, (side * 9.4, ground.bottom, side * 10.6, ground.top), "M2", "M5")

    # Substrate ring contacts, tied across between the pair and the followers, and down to gnd on the outside
    for column, low, high in ties:
        shape(cell, "M1", column - 0.15, low if abs(column) < PAIR[0] else ground.bottom, column + 0.15, high)
        shape(cell, "M2", column - 0.15, -12.3, column + 0.15, -11.7)
        join(cell, db.DBox(column - 0.15, -12.3, column + 0.15, -11.7), "M1")
        if abs(column) > PAIR[0]:
            join(cell, db.DBox(column - 0.15, ground.bottom, column + 0.15, ground.top), "M1")
    shape(cell, "M2", min(column for column, _, _ in ties) - 0.15, -12.3, max(column for column, _, _ in ties) + 0.15, -11.7)

    # Tail transistor on the axis, its Metal3 line reaching 3 um down the drain strap for its Via2 cuts
    drain, source, gate = transistor(cell, 130, -1.53, MOS_TOP - 65.0, 1.4)
    shape(cell, "M3", -0.7, drain.bottom - 3.0, 0.7, emitters.top)
    join(cell, db.DBox(-0.7, drain.bottom - 3.0, 0.7, drain.top), "M2")
    join(cell, shape(cell, "M1", source.left, source.bottom, source.right, ground.top - 0.3), "M1")
    shape(cell, "M1", -0.4, vbn - 0.4, 0.4, gate.top)
    join(cell, db.DBox(-0.4, vbn - 0.4, 0.4, vbn + 0.4), "M1")
    place(cell, "cmim", -13.0, -58.0, w="26u", l="26u")


LIMITER_X, LIMITER_TOP = 25.0, 66.0
draw_limiter(limiter, LIMITER_X)


# Block: limiters at the bottom, the ph channel, the ring slices, the in channel and the input couplers on top.
top = layout.create_cell("lo1_quadrature")
SLICES = [-40.0 + 21.0 * k for k in range(4)]
JUNCTION = 140.0
SLOT, TRACK, SHIELD = 3.0, 0.8, 0.6
CHANNELS = {"ph": (67.0, ["ph270", "ph180", "ph90", "ph0"]), "in": (171.0, ["vring", "in180", "in0"])}
PHASES = ["0", "90", "180", "270"]
INPUTS = ["in0", "vring", "in180", "vring"]

top.insert(db.DCellInstArray(limiter.cell_index(), db.DTrans(-LIMITER_X, LIMITER_TOP)))
top.insert(db.DCellInstArray(limiter.cell_index(), db.DTrans(db.DVector(LIMITER_X, LIMITER_TOP)) * db.DTrans.M90))
for x in SLICES:
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(x, JUNCTION)))


def channel_top(name):
    bottom, nets = CHANNELS[name]
    return bottom + SLOT * len(nets) + SHIELD


def track(name, net):
    bottom, nets = CHANNELS[name]
    low = bottom + SHIELD + (SLOT - SHIELD - TRACK) / 2 + SLOT * nets.index(net)
    return low, low + TRACK


# Stubs: every one crosses its whole channel, so each node's stubs pass the same tracks whichever slot it owns
taps = []


def stub(name, net, x, y):
    bottom, top_edge = CHANNELS[name][0], channel_top(name)
    shape(top, "M4", x - 0.4, y, x + 0.4, bottom if y > top_edge else top_edge)
    low, high = track(name, net)
    join(top, db.DBox(x - 0.4, low, x + 0.4, high), "M3")
    taps.append((name, x))


for k, x in enumerate(SLICES):
    for dx, y, offset in STUBS["up"]:
        stub("in", INPUTS[(k + offset) % 4], x + dx, JUNCTION + y)
    for dx, y, offset in STUBS["down"]:
        stub("ph", "ph" + PHASES[(k + offset) % 4], x + dx, JUNCTION + y)
for sign, phases in ((-1, ("ph0", "ph180")), (1, ("ph90", "ph270"))):
    for offset, net in zip((-PAIR[0], PAIR[0]), phases):
        stub("ph", net, sign * (LIMITER_X - offset), LIMITER_TOP - 2.0)

# Input couplers and ring bias
ROW_B, ROW_A = 182.0, 201.0
couplers = {}
for sign, net in ((-1, "in0"), (1, "in180")):
    plate = place(top, "cmim", sign * 37.2 - 18.0, ROW_A + 0.6, w="36u", l="36u")("TM1")[0]
    couplers[net] = plate
    x = sign * 30.0
    low, high = place(top, "rppd", x - 0.5, ROW_B + 1.0, w="1u", l="7.5u", b=0)("M1")
    shape(top, "M1", low.left, ROW_B - 0.2, low.right, low.top)
    join(top, db.DBox(low.left, ROW_B - 0.2, low.right, ROW_B + 0.6), "M1")
    shape(top, "M1", high.left, high.bottom, high.right, ROW_B + 9.9)
    tower(top, (x - 0.6, ROW_B + 9.2, x + 0.6, ROW_B + 9.9), "M1", "M5")
    shape(top, "M5", x - 0.6, ROW_B + 9.2, x + 0.6, ROW_A + 0.2)
    stub("in", net, x, ROW_B + 9.2)
label(top, "lo_p", "TM1", couplers["in0"].center().x, couplers["in0"].center().y)
label(top, "lo_n", "TM1", couplers["in180"].center().x, couplers["in180"].center().y)

# vring: the strap along the bottom of the row, the decoupling capacitor's top plate, and its stub
vring = shape(top, "M2", -31.0, ROW_B - 0.2, 31.0, ROW_B + 0.6)
decoupling = place(top, "cmim", -15.0, ROW_A + 0.6, w="30u", l="30u")
shape(top, "TM1", -2.0, ROW_B + 12.0, 0.0, decoupling("TM1")[0].bottom + 0.5)
tower(top, (-2.0, ROW_B + 12.0, 0.0, ROW_B + 14.0), "M4", "TM1")
tower(top, (-1.4, vring.bottom, -0.6, vring.top), "M2", "M4")
shape(top, "M4", -1.4, ROW_B + 0.6, -0.6, ROW_B + 12.0)
stub("in", "vring", -1.0, ROW_B - 0.2)

# Bias sink (vring, vbn, gnd) with its substrate tie, and the resistor from vcc
ground_b = shape(top, "M2", -RAILS["gnd"][2], ROW_B + 15.4, RAILS["gnd"][2], ROW_B + 16.0)
drain, source, gate = transistor(top, 20, -10.0, ROW_B + 3.5)
shape(top, "M1", source.left, source.top, source.right, ground_b.top)
join(top, db.DBox(source.left, ground_b.bottom, source.right, ground_b.top), "M1")
shape(top, "M2", -11.4, drain.bottom, drain.right, drain.top)
shape(top, "M3", -11.4, vring.bottom, -10.6, drain.top)
join(top, db.DBox(-11.4, drain.bottom, -10.6, drain.top), "M2")
join(top, db.DBox(-11.4, vring.bottom, -10.6, vring.top), "M2")
vbn_b = shape(top, "M2", -RAILS["vbn"][2], ROW_B + 1.3, -6.7, ROW_B + 1.9)
shape(top, "M1", -7.5, vbn_b.bottom, -6.7, gate.top)
join(top, db.DBox(-7.5, vbn_b.bottom, -6.7, vbn_b.top), "M1")
tie = place(top, "ptap1", -13.0, ROW_B + 3.5, w="1u", l="10u")("M1")[0]
shape(top, "M1", tie.left, tie.top - 0.5, tie.right, ground_b.top)
join(top, db.DBox(tie.left, ground_b.bottom, tie.right, ground_b.top), "M1")
low, high = place(top, "rppd", 4.0, ROW_B + 1.5, w="2u", l="15.1u", b=0)("M1")
shape(top, "M1", low.left, vring.bottom, low.right, low.top)
join(top, db.DBox(low.left + 0.1, vring.bottom, low.right - 0.1, vring.top), "M1")
vcc_b = shape(top, "M2", -RAILS["vcc"][2], high.bottom - 0.1, high.right, high.top + 0.1)
join(top, high, "M1")
shape(top, "M5", 8.4, ground_b.bottom, 9.6, ROW_A + 0.2)
tower(top, (8.4, ground_b.bottom, 9.6, ground_b.top), "M2", "M5")
for name, line in (("vbn", vbn_b), ("vcc", vcc_b), ("gnd", ground_b)):
    level, inner, outer = RAILS[name]
    for sign in ((-1, 1) if name == "gnd" else (-1,)):
        tower(top, (sign * inner, line.bottom, sign * outer, line.top), "M2", level)

# Channels: grounded shields between and around the tracks, out to the gnd rails
for name, (bottom, nets) in CHANNELS.items():
    xs = [x for channel, x in taps if channel == name]
    for net in nets:
        low, high = track(name, net)
        shape(top, "M3", min(xs) - 1.4, low, max(xs) + 1.4, high)
    for n in range(len(nets) + 1):
        shape(top, "M3", -RAILS["gnd"][2], bottom + SLOT * n, RAILS["gnd"][2], bottom + SLOT * n + SHIELD)

    # Grounded Metal4 guards beside every stub. The stubs' spacing follows the slices and the limiters, which
    # are not placed alike, and without guards the nearer pairs coupled up to 0.5 fF more than the others.
    guards = db.Region()
    for x in xs:
        for offset in (-1.6, 1.6):
            guards.insert(db.DBox(x + offset - 0.3, bottom, x + offset + 0.3, channel_top(name)).to_itype(layout.dbu))
    guards = guards.merged().sized(150).sized(-150)
    top.shapes(index["M4"]).insert(guards)
    for guard in guards.each():
        edge = guard.bbox().to_dtype(layout.dbu)
        for n in range(len(nets) + 1):
            join(top, db.DBox(edge.left, bottom + SLOT * n, edge.right, bottom + SLOT * n + SHIELD), "M3")

# Fences between the slices and beyond the outer ones, from shield to shield, so every slice sees the same
for x in [*(x - 2.0 for x in SLICES), SLICES[-1] + 19.0]:
    low, high = channel_top("ph") - SHIELD, CHANNELS["in"][0] + SHIELD
    shape(top, "M3", x - 0.5, low, x + 0.5, high)
    tower(top, (x - 0.5, low + 2.0, x + 0.5, high - 2.0), "M3", "M5")

# Rails, each on both sides. Each side's vcc and gnd rail carries its limiter's 3.42 mA and up to the ring bias's
# 0.22 mA at ff_hot, so the level above must feed the rails on both sides.
rail_top = ROW_B + 17.4
for name, (level, inner, outer) in RAILS.items():
    for sign in (-1, 1):
        shape(top, level, sign * inner, LIMITER_TOP + BOTTOM + 1.0, sign * outer, rail_top)
    label(top, name, level, -(inner + outer) / 2, rail_top - 1.0)

# Output pins at the bottom edge: limi's in_p half gives i_n, limq's mirror image gives q_n on the far right
for net, x in (("i_n", -LIMITER_X - LANE), ("i_p", -LIMITER_X + LANE), ("q_p", LIMITER_X - LANE), ("q_n", LIMITER_X + LANE)):
    label(top, net, "M3", x, LIMITER_TOP + BOTTOM + 0.5)

layout.write(output)
