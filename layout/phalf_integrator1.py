#------------------------------------------------------------------------------
# phalf_integrator1.py  integrator 1 layout, capacitor array and switches
#------------------------------------------------------------------------------
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import LABEL, LAYERS, PIN  # noqa: E402

SCHEMATIC = "spice/phalf_integrator1.sp"
OUTPUT    = "build/gds/phalf_integrator1.gds"
CELL      = "phalf_integrator1"

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
# Top row first. The P rows lie below the horizontal centre line and the N
# rows are their mirror images, so P and N see the same wiring. K1 and K4
# sit in the middle column, which keeps every centroid at the centre. D is a
# dummy with both plates on VSS.
ARRAY = """
    D  D    D    D    D    D    D    D    D
    D  CN   CN   CN   K1N  CN   CN   CN   D
    D  CN   D    D    K4N  CN   CN   D    D
    D  CP   D    D    K4P  CP   CP   D    D
    D  CP   CP   CP   K1P  CP   CP   CP   D
    D  D    D    D    D    D    D    D    D
"""

# Unit kind: top plate (TopMetal1) net, bottom plate (Metal5) net
PLATES = {
    "CP":  ("SP",  "OUTP"),
    "CN":  ("SN",  "OUTN"),
    "K1P": ("BP",  "A1P"),
    "K1N": ("BN",  "A1N"),
    "K4P": ("BP",  "A4P"),
    "K4N": ("BN",  "A4N"),
    "D":   ("VSS", "VSS"),
}

# Every net has its own track in each row: TopMetal2 over the top plates,
# Metal4 under the bottom plates. Offsets are from the unit's MIM edge on the
# far side of the centre line.
TOP_TRACK    = {"SP": 4.1, "SN": 4.1, "BP": 9.1, "BN": 9.1, "VSS": 14.1}
BOTTOM_TRACK = {"OUTP": 1.6, "OUTN": 1.6, "A1P": 6.6, "A1N": 6.6,
                "A4P": 11.6, "A4N": 11.6, "VSS": 16.6}

PARTNERS = {"SP": "SN", "BP": "BN", "OUTP": "OUTN", "A1P": "A1N", "A4P": "A4N",
            "INN": "INP", "FBP": "FBN"}
PARTNERS.update({image: net for net, image in list(PARTNERS.items())})


def partner(net):
    return PARTNERS.get(net, net)


#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------
# P side only, from the centre line down. The N side is its mirror image.
# Drains land on the odd fingers' strips, sources on the even.
SWITCHES = [
    # name    drain   gate    source
    ("XP1P",  "A1P",  "P2DB", "INN"),
    ("XP4P",  "A4P",  "P2DB", "FBP"),
    ("XP4RP", "A4P",  "P1DB", "VCMO"),
    ("XN1P",  "A1P",  "P2D",  "INN"),
    ("XN4P",  "A4P",  "P2D",  "FBP"),
    ("XN4RP", "A4P",  "P1D",  "VCMO"),
    ("XMCP",  "BP",   "P1",   "VCMI"),
    ("XMSP",  "BP",   "P2",   "SP"),
]

# The reset switches join A1P to A1N and lie across the centre line
RESETS = ["XN1S", "XP1S"]

# Vertical Metal3 lines between the array and the switches, left to right. A
# P line runs below the centre line and its N partner above it, in line.
LINES = ["VSS", "SP", "BP", "OUTP", "A1P", "A4P", "VCMI", "VCMO", "INN", "FBP",
         "P1", "P1D", "P1DB", "P2", "P2D", "P2DB", "P1B", "P2B"]
LINE_PITCH = 0.8
LINE_WIDTH = 0.3

#------------------------------------------------------------------------------
# Sizes from the schematic
#------------------------------------------------------------------------------
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


def parameter(text, name):
    # In um; ng comes out as a plain count
    number, suffix = re.search(r"\b%s=([\d.eE+-]+)([a-z]?)" % name, text).groups()
    return float(number) * (1.0 if name == "ng" else SCALE[suffix])


with open(SCHEMATIC) as schematic:
    text = schematic.read()
instances = dict(re.findall(r"^(X\w+)\s+(.*)$", text, re.M))
unit_line = next(line for line in instances.values() if " cap_cmim " in line)
UNIT_W = parameter(unit_line, "w")
UNIT_L = parameter(unit_line, "l")
for name, line in instances.items():
    if " cap_cmim " in line and (parameter(line, "w"), parameter(line, "l")) != (UNIT_W, UNIT_L):
        raise ValueError("%s: %s is no unit capacitor" % (SCHEMATIC, name))

# Metal5 plates 0.6 um apart, the least that M5.f allows between wide plates
PITCH = max(UNIT_W, UNIT_L) + 1.8

sizes = {}
for name in [row[0] for row in SWITCHES] + RESETS:
    line = instances[name]
    model = re.search(r"sg13_lv_(nmos|pmos)", line).group(1)
    sizes[name] = (model, parameter(line, "w"), parameter(line, "l"), int(parameter(line, "ng")))

rows = [row.split() for row in ARRAY.strip().splitlines()][::-1]
if len(rows) % 2:
    raise ValueError("the array needs an even number of rows")
AXIS = ((len(rows) - 1) * PITCH + UNIT_L) / 2

#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)


# Lower half as drawn, and its image in the centre line
SAME   = pya.DTrans()
MIRROR = pya.DTrans(pya.DTrans.M0, 0, 2 * AXIS)


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, {None: datatype, "pin": PIN, "label": LABEL}[purpose])


def box(name, left, bottom, right, top_edge, side=SAME):
    top.shapes(layer(name)).insert(pya.DBox(left, bottom, right, top_edge).transformed(side))


def square(name, x, y, size, side=SAME):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)


def label(name, net, x, y):
    square_size = 0.1
    top.shapes(layer(name, "pin")).insert(pya.DBox(x - square_size, y - square_size, x + square_size, y + square_size))
    top.shapes(layer(name, "label")).insert(pya.DText(net, x, y))


def device(kind, **parameters):
    values = {key: str(value) for key, value in parameters.items()}
    return layout.create_cell(kind, "SG13_dev", values)


def place(cell, x, y, side=SAME, turn=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), side * pya.DTrans(turn, x, y)))


def shapes_of(cell, name):
    return sorted(pya.Region(cell.begin_shapes_rec(layer(name))).merged().each(), key=lambda polygon: polygon.bbox().left)


def flipped(y, side):
    return (side * pya.DPoint(0, y)).y


#------------------------------------------------------------------------------
# Units and their vias
#------------------------------------------------------------------------------
unit = device("cmim", w="%gu" % UNIT_W, l="%gu" % UNIT_L)
tracks = {}  # (layer, y): net


def claim(track, net):
    if tracks.setdefault(track, net) != net:
        raise ValueError("%s and %s share the track %s" % (tracks[track], net, track))


for row_index, row in enumerate(rows):
    upper = row_index >= len(rows) // 2
    for column, kind in enumerate(row):
        x, y = column * PITCH, row_index * PITCH
        place(unit, x, y)
        top_net, bottom_net = PLATES[kind]

        # Four TopVia2 from the top plate to its track
        offset = TOP_TRACK[top_net]
        track_y = y + (UNIT_L - offset if upper else offset)
        for step in range(4):
            square("TopVia2", x + 3.1 + 4.0 * step, track_y, 0.9)
        claim(("TopMetal2", track_y), top_net)

        # Eight Via4 from the bottom plate to its track
        offset = BOTTOM_TRACK[bottom_net]
        track_y = y + (UNIT_L - offset if upper else offset)
        for step in range(8):
            square("Via4", x + 1.5 + 2.2 * step, track_y, 0.19)
        claim(("Metal4", track_y), bottom_net)

#------------------------------------------------------------------------------
# Channel lines and their reach
#------------------------------------------------------------------------------
# The channel starts 6 um right of the array, which leaves room for XN1S
array_right = len(rows[0]) * PITCH
line_x = {}
for index, net in enumerate(LINES):
    line_x[net] = line_x[partner(net)] = array_right + 6.0 + LINE_PITCH * index
reach = {net: [] for net in line_x}


def stack_to_line(net, y):
    # TopMetal2 track down to the Metal3 line
    x = line_x[net]
    square("TopVia2", x, y, 0.9)
    square("TopMetal1", x, y, 2.0)
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 1.0)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            square("Via4", x + dx, y + dy, 0.19)
    square("Metal4", x, y, 1.0)
    for dy in (-0.205, 0.205):
        square("Via3", x, y + dy, 0.19)
    reach[net].append(y)


# Tracks run the whole row, so that every unit of a row has the same wires
# over and under it.
for (name, y), net in tracks.items():
    x = line_x[net]
    if name == "TopMetal2":
        box("TopMetal2", -0.6, y - 1.0, x + 1.0, y + 1.0)
        stack_to_line(net, y)
    else:
        box("Metal4", -0.6, y - 0.3, x + 0.25, y + 0.3)
        square("Via3", x, y, 0.19)
        reach[net].append(y)


def stub(net, y, end, side=SAME):
    # Metal2 from a terminal at (end, y) to its line, on either side of it
    x = line_x[net]
    box("Metal2", min(x - 0.25, end), y - 0.15, max(x + 0.25, end), y + 0.15, side)
    square("Via2", x, y, 0.19, side)
    reach[net].append(flipped(y, side))


#------------------------------------------------------------------------------
# Switch column
#------------------------------------------------------------------------------
column_right = line_x[LINES[-1]] + 6.0
tap_left = column_right + 0.6


def switch(name, drain, gate, source, y, side):
    model, width, length, fingers = sizes[name]
    cell = device(model, w="%gu" % width, l="%gu" % length, ng=fingers)
    finger_height = width / fingers
    activ = cell.dbbox_per_layer(layer("Activ"))
    x = column_right - activ.right
    place(cell, x, y, side)

    # Strips: even ones are sources, odd ones drains
    strips = [polygon.bbox().center().x * layout.dbu + x for polygon in shapes_of(cell, "Metal1")]
    for net, strip_y, own in ((drain, y + 0.4, strips[1::2]), (source, y + finger_height - 0.4, strips[0::2])):
        for strip in own:
            box("Metal1", strip - 0.13, strip_y - 0.15, strip + 0.13, strip_y + 0.15, side)
            square("Via1", strip, strip_y, 0.19, side)
        stub(net, strip_y, own[-1] + 0.2, side)

    # Gates joined by a poly bar below the active area
    gates = [polygon.bbox() for polygon in shapes_of(cell, "GatPoly")]
    first, last = gates[0].left * layout.dbu + x, gates[-1].right * layout.dbu + x
    bar_y = y - 0.62
    box("GatPoly", first - 0.1, y - 0.80, last + 0.1, y - 0.44, side)
    for gate_box in gates:
        box("GatPoly", gate_box.left * layout.dbu + x, y - 0.5, gate_box.right * layout.dbu + x, y - 0.1, side)
        square("Cont", gate_box.center().x * layout.dbu + x, bar_y, 0.16, side)
    box("Metal1", first - 0.7, bar_y - 0.15, last + 0.15, bar_y + 0.15, side)
    square("Via1", first - 0.45, bar_y, 0.19, side)
    stub(gate, bar_y, first - 0.3, side)
    return x


# From 2 um below the centre line down: the PMOS group, then the NMOS group
groups = {"pmos": [], "nmos": []}
for switch_row in SWITCHES:
    groups[sizes[switch_row[0]][0]].append(switch_row)

group_edges = {}
y = AXIS - 2.0
for model in ("pmos", "nmos"):
    upper, left_edges = y + 0.8, []
    for name, drain, gate, source in groups[model]:
        y -= sizes[name][1] / sizes[name][3]
        for side in (SAME, MIRROR):
            nets = [net if side is SAME else partner(net) for net in (drain, gate, source)]
            left = switch(name, *nets, y, side)
        left_edges.append(left)
        y -= 1.8
    group_edges[model] = (y + 0.2, upper, min(left_edges))
    y -= 3.0

#------------------------------------------------------------------------------
# Reset switches on the centre line
#------------------------------------------------------------------------------
# Each is one finger of the schematic's whole width, turned to lie along the
# centre line with its A1P strip below and its A1N strip above. XN1S sits
# left of the channel beside its own ptap, XP1S in the column's NWell. The
# gates leave along the centre line on Metal1, the strips by mirrored jogs.
def reset_switch(name, left, toward):
    model, width, length, _ = sizes[name]
    cell = device(model, w="%gu" % width, l="%gu" % length, ng=1)
    activ = cell.dbbox_per_layer(layer("Activ"))
    place(cell, left + activ.top, AXIS - activ.center().x, turn=pya.DTrans.R90)
    near = left + width if toward > 0 else left
    gate = "P1D" if model == "nmos" else "P1DB"

    # Gate contact past the channel end of the finger, Metal1 to its line
    box("GatPoly", min(near, near + 0.25 * toward), AXIS - 0.065, max(near, near + 0.25 * toward), AXIS + 0.065)
    square("GatPoly", near + 0.4 * toward, AXIS, 0.3)
    square("Cont", near + 0.4 * toward, AXIS, 0.16)
    x = line_x[gate]
    box("Metal1", min(near + 0.27 * toward, x - 0.145), AXIS - 0.13, max(near + 0.27 * toward, x + 0.145), AXIS + 0.13)
    square("Via1", x, AXIS, 0.19)
    box("Metal2", x - 0.15, AXIS - 0.25, x + 0.15, AXIS + 0.25)
    square("Via2", x, AXIS, 0.19)
    reach[gate].append(AXIS)

    # Strip to the A1 line, jogging out to 1 um from the centre line
    strip_x = near - 0.15 * toward
    for side in (SAME, MIRROR):
        box("Metal1", strip_x - 0.15, AXIS - 0.385, strip_x + 0.15, AXIS - 0.125, side)
        square("Via1", strip_x, AXIS - 0.255, 0.19, side)
        box("Metal2", strip_x - 0.15, AXIS - 1.15, strip_x + 0.15, AXIS - 0.105, side)
        stub("A1P" if side is SAME else "A1N", AXIS - 1.0, strip_x, side)


reset_left = array_right + 1.3
reset_switch("XN1S", reset_left, 1)
reset_switch("XP1S", column_right - sizes["XP1S"][1], -1)

# XN1S's ptap, tied to the VSS line at both ends
tap_length = 3.8
place(device("ptap1", w="0.78u", l="%gu" % tap_length), array_right, AXIS - tap_length / 2)
for side in (SAME, MIRROR):
    square("Via1", array_right + 0.39, AXIS - 1.6, 0.19, side)
    stub("VSS", AXIS - 1.6, array_right + 0.24, side)

#------------------------------------------------------------------------------
# Substrate ties
#------------------------------------------------------------------------------
# A ptap strip along each NMOS group, one ntap strip in the shared NWell
bottom, upper, _ = group_edges["nmos"]
for side in (SAME, MIRROR):
    place(device("ptap1", w="0.78u", l="%gu" % round(upper - bottom, 2)), tap_left, bottom, side)
    stub("VSS", bottom - 0.8, tap_left + 0.6, side)
    box("Metal1", tap_left + 0.14, bottom - 0.95, tap_left + 0.64, bottom + 0.5, side)
    square("Via1", tap_left + 0.39, bottom - 0.8, 0.19, side)

bottom, _, left = group_edges["pmos"]
left = min(left, column_right - sizes["XP1S"][1])
place(device("ntap1", w="1u", l="%gu" % round(2 * (AXIS - bottom), 2)), tap_left + 0.3, bottom)
box("NWell", left - 0.6, bottom - 0.6, tap_left + 1.6, 2 * AXIS - bottom + 0.6)
label("Metal1", "VDD", tap_left + 0.8, AXIS)

#------------------------------------------------------------------------------
# Lines and port labels
#------------------------------------------------------------------------------
for net, x in line_x.items():
    low, high = (min(reach[net]), max(reach[net])) if reach[net] else (AXIS - 2.0, AXIS + 2.0)
    box("Metal3", x - LINE_WIDTH / 2, low - 0.5, x + LINE_WIDTH / 2, high + 0.5)
    label("Metal3", net, x, high + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
