# Three-stage RC polyphase filter, drawn with the kit's rppd and cmim PCells
import klayout.db as db

# Sizes (um), as in circuits/polyphase.sp
UNIT = {"w": 4.0, "l": 30.6}                # rppd unit, 2 kohm
STAGES = [                                  # MIM side, MIM units and rppd units per phase
    {"side": 63.8, "caps": 2, "units": 1},
    {"side": 42.0, "caps": 1, "units": 2},
    {"side": 36.35, "caps": 1, "units": 4},
]

# Drawing grid (um)
UNIT_PITCH = 5.0        # rppd units side by side
PAD = 0.43              # the PCell's Metal1 pads end this far beyond the body, 0.3 um deep
OUTLINE = 0.61          # its pSD this far
CAP_GAP = 3.4           # Metal5 to Metal5 between MIMs, with a ground fence down the middle
RIM = 0.6               # the PCell's Metal5 beyond the MIM
TAB = 4.6               # tabs and landings between a MIM row and its channel
TRACK, SHIELD, SPACE = 0.8, 0.4, 0.5
TAP_W = 1.0             # ptap strip
ROW_GAP = 1.5           # resistor row to ptap strip, ptap strip to channel
GRID = 0.005

PHASES = ["i_p", "q_p", "i_n", "q_n"]
LAYERS = {"M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
          "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("polyphase")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(*(snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))


def vias(name, x0, y0, x1, y1, size, space, inset):
    """As many cuts as fit in the box, less inset on every side, centred."""
    x0, x1, y0, y1 = min(x0, x1) + inset, max(x0, x1) - inset, min(y0, y1) + inset, max(y0, y1) - inset
    across, up = (int((span + space) // (size + space)) for span in (x1 - x0, y1 - y0))
    assert across > 0 and up > 0, f"no room for {name} in {x0, y0, x1, y1}"
    left = (x0 + x1 - across * size - (across - 1) * space) / 2
    bottom = (y0 + y1 - up * size - (up - 1) * space) / 2
    for i in range(across):
        for j in range(up):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(name, x, y, x + size, y + size)


def cut(level, x0, y0, x1, y1):
    """Vias from metal level to level + 1 in a box that both metals cover."""
    vias(f"V{level}", x0, y0, x1, y1, 0.19, 0.25, 0.1)


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    assert cell is not None, f"the kit has no PCell {name}"
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
    return cell


def label(level, text, x, y):
    number = LAYERS[f"M{level}"][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def node(family, phase):
    return f"{family}_{PHASES[phase % 4]}"


# Floor plan, from the bottom: lower MIM row, lower channel, ptap, resistor row, ptap, upper channel, upper MIM row.
# Both channels hold the same slots in the same order, three groups of four phases, and a slot is shared only by
# nets that never meet along x. A ground shield runs between every two slots, so every track has ground on both
# sides and never lies beside another ring node.
GROUPS = {"upper": [["in", "r3b"], ["s1", "out"], ["s2"]], "lower": [["in", "r2"], ["s1", "out"], ["s2"]]}
SLOT_PITCH = TRACK + SHIELD + 2 * SPACE
CHANNEL = 12 * SLOT_PITCH + SHIELD
BIG = STAGES[0]["side"] + 2 * RIM

low_channel = BIG + TAB
tap_low = low_channel + CHANNEL + ROW_GAP
row = tap_low + TAP_W + ROW_GAP + OUTLINE  # bottom of the rppd bodies
tap_high = row + UNIT["l"] + OUTLINE + ROW_GAP
high_channel = tap_high + TAP_W + ROW_GAP
high_caps = high_channel + CHANNEL + TAB   # Metal5 edge of the upper MIMs
channel_top = {"lower": low_channel + CHANNEL, "upper": high_channel + CHANNEL}


def slot(channel, family, phase):
    """Bottom and top of a signal track."""
    group = next(n for n, names in enumerate(GROUPS[channel]) if family in names)
    top_edge = channel_top[channel] - SHIELD - SPACE - (4 * group + phase) * SLOT_PITCH
    return top_edge - TRACK, top_edge


taps = []  # (channel, family, phase, x)


def stub(level, channel, family, phase, x, y):
    """A vertical wire on Metal2 or Metal4 from y across the whole channel, with its cuts onto its own track.
    Every stub crosses every slot, so no phase's stub is shorter or crosses fewer of the other nets."""
    bottom, top_edge = slot(channel, family, phase)
    far = channel_top[channel] - CHANNEL if y > bottom else channel_top[channel]
    rect(f"M{level}", x - TRACK / 2, y, x + TRACK / 2, far)
    cut(min(level, 3), x - TRACK / 2, bottom, x + TRACK / 2, top_edge)
    taps.append((channel, family, phase, x))


# MIMs, all placed as the PCell draws them (no rotation or mirror), so the four phases see the same plates.
# The bottom plate (Metal5) has several times the substrate capacitance of the top plate, so every MIM puts its
# bottom plate on the stage input, which the stage before drives (the mixer's 4.4 pF on the first stage), and its
# top plate on the stage output. That keeps the bottom-plate load off out_*, the filter's highest-impedance nodes.
INPUTS, OUTPUTS = ["in", "s1", "s2"], ["s1", "s2", "out"]

# Common centroid: stage 1 has two units a phase, one in each row in mirrored columns. Stages 2 and 3 have one,
# so each differential pair sits on a diagonal, which cancels a linear gradient in the I and the Q difference.
ORDER = [
    {"upper": [0, 1, 2, 3], "lower": [3, 2, 1, 0]},
    {"upper": [0, 1], "lower": [3, 2]},
    {"upper": [0, 1], "lower": [3, 2]},
]


def capacitor(stage, phase, x, facing):
    """One MIM from the next phase's stage input (bottom plate) to this phase's stage output (top plate)."""
    side = STAGES[stage]["side"]
    edge = high_caps if facing == "upper" else BIG
    y = edge + RIM if facing == "upper" else edge - RIM - side
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    toward = -1 if facing == "upper" else 1         # from the plate edge toward the channel
    lower_plate, upper_plate = x + 0.3 * side, x + 0.7 * side

    # bottom plate: a Metal5 tab onto Metal4
    rect("M5", lower_plate - 0.82, edge - toward * RIM, lower_plate + 0.82, edge + toward * 2.0)
    rect("M4", lower_plate - 0.82, edge + toward * 0.9, lower_plate + 0.82, edge + toward * 2.0)
    cut(4, lower_plate - 0.82, edge + toward * 0.9, lower_plate + 0.82, edge + toward * 2.0)
    stub(4, facing, INPUTS[stage], (phase + 1) % 4, lower_plate, edge + toward * 1.5)

    # top plate: TopMetal1 past the Metal5 rim, down to a Metal5 landing, then Metal4
    inside = edge - toward * (RIM + 2.0)
    rect("TM1", upper_plate - 0.82, inside, upper_plate + 0.82, edge + toward * 3.6)
    rect("M5", upper_plate - 0.82, edge + toward * 1.0, upper_plate + 0.82, edge + toward * 3.6)
    centre = edge + toward * 1.81
    rect("TV1", upper_plate - 0.21, centre - 0.21, upper_plate + 0.21, centre + 0.21)
    rect("M4", upper_plate - 0.82, edge + toward * 2.5, upper_plate + 0.82, edge + toward * 3.6)
    cut(4, upper_plate - 0.82, edge + toward * 2.5, upper_plate + 0.82, edge + toward * 3.6)
    stub(4, facing, OUTPUTS[stage], phase, upper_plate, edge + toward * 3.0)


x = 0.0
tiles, cap_edges = [], []
for stage, sizes in enumerate(STAGES):
    pitch = sizes["side"] + 2 * RIM + CAP_GAP
    for facing in ("upper", "lower"):
        for column, phase in enumerate(ORDER[stage][facing]):
            capacitor(stage, phase, x + RIM + column * pitch, facing)
    cap_edges += [x + column * pitch for column in range(len(ORDER[stage]["upper"]))]
    tiles.append(x)
    x += len(ORDER[stage]["upper"]) * pitch
width = x - CAP_GAP


# Ground fences on both sides of every MIM, on Metal5 and TopMetal1, tied to the outer shield of the channel.
# Neighbouring MIMs would otherwise couple a few fF between phases, and only along the rows, so the ring's
# last pair (q_n, i_p) would miss its share, and the end units would see more fringe to ground than the rest.
def fence(x, facing):
    toward = -1 if facing == "upper" else 1
    edge = high_caps if facing == "upper" else BIG
    far = edge - toward * BIG
    shield = edge + toward * TAB                    # outer edge of the channel's outer shield
    rect("M5", x - 0.5, far, x + 0.5, shield - toward * 0.5)
    rect("TM1", x - 0.82, far, x + 0.82, edge)
    for n in range(int(BIG // 5.0)):
        y = edge - toward * (2.5 + 5.0 * n)
        rect("TV1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("M4", x - 0.5, shield - toward * 1.5, x + 0.5, shield + toward * SHIELD)
    cut(4, x - 0.5, shield - toward * 1.5, x + 0.5, shield - toward * 0.5)
    cut(3, x - 0.5, shield, x + 0.5, shield + toward * SHIELD)


for facing in ("upper", "lower"):
    for x in [*(left - CAP_GAP / 2 for left in cap_edges), width + CAP_GAP / 2]:
        fence(x, facing)

# Resistor row. Stage 1 has one unit a phase, ordered so that each differential pair is centred. Stage 2 splits its
# two units into mirrored halves joined by an r2 track. Stage 3 folds each pair of units into a hairpin with a local
# Metal1 strap and mirrors the hairpins, joined by an r3b track. A grounded dummy closes each end of a group, so
# every active unit has a neighbour on both sides.
# Units are (top net, bottom net) as (family, phase); None is a dummy; a bottom net in STRAPPED is a local strap.
STRAPPED = {"r3a", "r3c"}
GROUP_UNITS = [
    [(("in", p), ("s1", p)) for p in (0, 1, 3, 2)],
    [(("s1", p), ("r2", p)) for p in range(4)] + [(("s2", p), ("r2", p)) for p in (3, 2, 1, 0)],
    [unit for p in range(4) for unit in ((("s2", p), ("r3a", p)), (("r3b", p), ("r3a", p)))]
    + [unit for p in (3, 2, 1, 0) for unit in ((("r3b", p), ("r3c", p)), (("out", p), ("r3c", p)))],
]
for stage, sizes in enumerate(STAGES):
    placed = ORDER[stage]["upper"] + ORDER[stage]["lower"]
    assert all(placed.count(phase) == sizes["caps"] for phase in range(4)), f"stage {stage + 1} MIMs"
    owners = [top_net[1] for top_net, _ in GROUP_UNITS[stage]]
    assert all(owners.count(phase) == sizes["units"] for phase in range(4)), f"stage {stage + 1} rppd units"
LINKED = ["in", "s1", "s2", "out"]
GROUP_START = [tiles[0] + 30.0, tiles[1] + 4.0, tiles[2] - 18.0]
LINK_START = [tiles[0] + 10.0, tiles[1] - 15.0, tiles[2] - 30.0, GROUP_START[2] + 18 * UNIT_PITCH + 2.0]
spans = sorted([(start, start + (len(units) + 1) * UNIT_PITCH + UNIT["w"]) for start, units in zip(GROUP_START, GROUP_UNITS)]
               + [(start - SLOT_PITCH, start + 4 * SLOT_PITCH) for start in LINK_START])
assert all(end < start for (_, end), (start, _) in zip(spans, spans[1:])), "resistor groups and links overlap"


def resistor(x, top_net, bottom_net):
    place("rppd", {"w": f"{UNIT['w']}u", "l": f"{UNIT['l']}u", "b": "0"}, x, row)
    middle = x + UNIT["w"] / 2
    pads = ((top_net, row + UNIT["l"] + PAD - 0.3, "upper", 1), (bottom_net, row - PAD, "lower", -1))
    for net, pad, channel, toward in pads:
        if net is None:
            # dummy: both pads on the ptap strips
            strip = tap_high if toward > 0 else tap_low + TAP_W
            rect("M1", x + 0.02, pad + 0.15, x + UNIT["w"] - 0.02, strip)
        elif net[0] not in STRAPPED:
            rect("M2", x + 0.02, pad, x + UNIT["w"] - 0.02, pad + 0.3)
            vias("V1", x + 0.02, pad, x + UNIT["w"] - 0.02, pad + 0.3, 0.19, 0.25, 0.05)
            stub(2, channel, net[0], net[1], middle, pad + 0.15)


straps = {}
for group, units in enumerate(GROUP_UNITS):
    x = GROUP_START[group]
    for top_net, bottom_net in [(None, None)] + units + [(None, None)]:
        resistor(x, top_net, bottom_net)
        if bottom_net and bottom_net[0] in STRAPPED:
            straps.setdefault(bottom_net, []).append(x)
        x += UNIT_PITCH
for (family, phase), (first, second) in straps.items():
    rect("M1", first + 0.02, row - PAD, second + UNIT["w"] - 0.02, row - PAD + 0.3)

# Upper-to-lower links on Metal2, one per ring node, with ground columns between them. Both channels hold a node at
# the same slot, so the four links of a family are equally long.
columns = []
for family, start in zip(LINKED, LINK_START):
    columns.append(start - SLOT_PITCH / 2)
    for phase in range(4):
        x = start + phase * SLOT_PITCH
        columns.append(x + SLOT_PITCH / 2)
        bottom, _ = slot("lower", family, phase)
        _, top_edge = slot("upper", family, phase)
        rect("M2", x - TRACK / 2, bottom, x + TRACK / 2, top_edge)
        for channel in ("upper", "lower"):
            low, high = slot(channel, family, phase)
            cut(2, x - TRACK / 2, low, x + TRACK / 2, high)
            taps.append((channel, family, phase, x))

# Tracks: every phase of a family spans the same x, from its first tap to its last over all four phases
spans = {}
for channel, family, phase, x in taps:
    low, high = spans.get((channel, family), (x, x))
    spans[channel, family] = (min(low, x), max(high, x))
for channel, groups in GROUPS.items():
    for names in groups:
        used = sorted(spans[channel, family] + (family,) for family in names if (channel, family) in spans)
        for (_, end, first), (start, _, second) in zip(used, used[1:]):
            assert end + 2.0 < start, f"{first} and {second} overlap in the {channel} channel"
for (channel, family), (low, high) in spans.items():
    for phase in range(4):
        bottom, top_edge = slot(channel, family, phase)
        rect("M3", low - 1.0, bottom, high + 1.0, top_edge)
        if family in ("in", "out") and channel == "upper":
            label(3, node(family, phase), (low if family == "in" else high) + 0.5, (bottom + top_edge) / 2)

# Ground: two ptap strips along the resistor row, the shields, and Metal2 columns at both ends and between links
left, right = -6.0, width + 6.0
for y in (tap_low, tap_high):
    place("ptap1", {"w": f"{TAP_W}u", "l": f"{right - left + 2.0}u"}, right + 1.0, y, rotation=1)
    rect("M1", left - 1.0, y, right + 1.0, y + TAP_W)
for channel in ("upper", "lower"):
    for n in range(13):
        y = channel_top[channel] - n * SLOT_PITCH
        rect("M3", left - 0.4, y - SHIELD, right + 0.4, y)
for x in (left, *columns, right):
    rect("M2", x - SHIELD / 2, low_channel, x + SHIELD / 2, high_channel + CHANNEL)
    for channel in ("upper", "lower"):
        for n in range(13):
            y = channel_top[channel] - n * SLOT_PITCH
            cut(2, x - 0.2, y - SHIELD - 0.1, x + 0.2, y + 0.1)
    for y in (tap_low, tap_high):
        cut(1, x - 0.2, y, x + 0.2, y + TAP_W)
label(3, "gnd", left, channel_top["upper"] - SHIELD / 2)

layout.write(output)
