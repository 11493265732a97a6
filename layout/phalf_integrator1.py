#------------------------------------------------------------------------------
# phalf_integrator1.py  integrator 1 layout, capacitor array and switches
#------------------------------------------------------------------------------
import os
import re

import pya

SCHEMATIC = "spice/phalf_integrator1.sp"
OUTPUT    = "build/gds/phalf_integrator1.gds"
CELL      = "phalf_integrator1"

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
# Top row first. A half turn about the centre maps every P unit onto its N
# partner. D is a dummy with both plates on VSS.
ARRAY = """
    D  D    D    D    D    D    D    D
    D  CN   CN   CN   CN   CN   CN   D
    D  CP   K1P  CP   D    K4P  CP   D
    D  CN   K4N  D    CN   K1N  CN   D
    D  CP   CP   CP   CP   CP   CP   D
    D  D    D    D    D    D    D    D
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
# Metal4 under the bottom plates. Offsets are from the unit's MIM corner.
TOP_TRACK    = {"SP": 4.1, "SN": 4.1, "BP": 9.1, "BN": 9.1, "VSS": 14.1}
BOTTOM_TRACK = {"OUTP": 1.6, "OUTN": 1.6, "A1P": 6.6, "A1N": 6.6,
                "A4P": 11.6, "A4N": 11.6, "VSS": 16.6}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------
# Bottom to top. Drains land on the odd fingers' strips, sources on the even.
SWITCHES = [
    # name    drain   gate    source
    ("XMSP",  "BP",   "P2",   "SP"),
    ("XMCP",  "BP",   "P1",   "VCMI"),
    ("XMSN",  "BN",   "P2",   "SN"),
    ("XMCN",  "BN",   "P1",   "VCMI"),
    ("XN1P",  "A1P",  "P2D",  "INN"),
    ("XN1S",  "A1P",  "P1D",  "A1N"),
    ("XN1N",  "A1N",  "P2D",  "INP"),
    ("XN4P",  "A4P",  "P2D",  "FBP"),
    ("XN4RP", "A4P",  "P1D",  "VCMO"),
    ("XN4N",  "A4N",  "P2D",  "FBN"),
    ("XN4RN", "A4N",  "P1D",  "VCMO"),
    ("XP1P",  "A1P",  "P2DB", "INN"),
    ("XP1S",  "A1P",  "P1DB", "A1N"),
    ("XP1N",  "A1N",  "P2DB", "INP"),
    ("XP4P",  "A4P",  "P2DB", "FBP"),
    ("XP4RP", "A4P",  "P1DB", "VCMO"),
    ("XP4N",  "A4N",  "P2DB", "FBN"),
    ("XP4RN", "A4N",  "P1DB", "VCMO"),
]

# Vertical Metal3 lines between the array and the switches, left to right
LINES = ["VSS", "SP", "BP", "OUTP", "A1P", "A4P", "SN", "BN", "OUTN", "A1N",
         "A4N", "VCMI", "VCMO", "INN", "INP", "FBP", "FBN", "P1", "P1D",
         "P1DB", "P2", "P2D", "P2DB", "P1B", "P2B"]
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
for name, _, _, _ in SWITCHES:
    line = instances[name]
    model = re.search(r"sg13_lv_(nmos|pmos)", line).group(1)
    sizes[name] = (model, parameter(line, "w"), parameter(line, "l"), int(parameter(line, "ng")))

#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, {None: datatype, "pin": 2, "label": 25}[purpose])


def box(name, left, bottom, right, top_edge):
    top.shapes(layer(name)).insert(pya.DBox(left, bottom, right, top_edge))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, net, x, y):
    square_size = 0.1
    top.shapes(layer(name, "pin")).insert(pya.DBox(x - square_size, y - square_size, x + square_size, y + square_size))
    top.shapes(layer(name, "label")).insert(pya.DText(net, x, y))


def device(kind, **parameters):
    values = {key: str(value) for key, value in parameters.items()}
    return layout.create_cell(kind, "SG13_dev", values)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, name):
    return sorted(pya.Region(cell.begin_shapes_rec(layer(name))).merged().each(), key=lambda polygon: polygon.bbox().left)


#------------------------------------------------------------------------------
# Units and their vias
#------------------------------------------------------------------------------
rows = [row.split() for row in ARRAY.strip().splitlines()][::-1]
unit = device("cmim", w="%gu" % UNIT_W, l="%gu" % UNIT_L)
tracks = {}  # (layer, y): net


def claim(track, net):
    if tracks.setdefault(track, net) != net:
        raise ValueError("%s and %s share the track %s" % (tracks[track], net, track))


for row_index, row in enumerate(rows):
    for column, kind in enumerate(row):
        x, y = column * PITCH, row_index * PITCH
        place(unit, x, y)
        top_net, bottom_net = PLATES[kind]

        # Four TopVia2 from the top plate to its track
        track_y = y + TOP_TRACK[top_net]
        for step in range(4):
            square("TopVia2", x + 3.1 + 4.0 * step, track_y, 0.9)
        claim(("TopMetal2", track_y), top_net)

        # Eight Via4 from the bottom plate to its track
        track_y = y + BOTTOM_TRACK[bottom_net]
        for step in range(8):
            square("Via4", x + 1.5 + 2.2 * step, track_y, 0.19)
        claim(("Metal4", track_y), bottom_net)

#------------------------------------------------------------------------------
# Channel lines and their reach
#------------------------------------------------------------------------------
array_right = len(rows[0]) * PITCH
line_x = {net: array_right + 2.0 + LINE_PITCH * index for index, net in enumerate(LINES)}
reach = {net: [] for net in LINES}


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

#------------------------------------------------------------------------------
# Switch column
#------------------------------------------------------------------------------
column_right = line_x[LINES[-1]] + 6.0
tap_left = column_right + 0.6


def stub(net, y, right):
    # Metal2 from a terminal at (right, y) to its line
    x = line_x[net]
    box("Metal2", x - 0.25, y - 0.15, right, y + 0.15)
    square("Via2", x, y, 0.19)
    reach[net].append(y)


def switch(name, drain, gate, source, y):
    model, width, length, fingers = sizes[name]
    cell = device(model, w="%gu" % width, l="%gu" % length, ng=fingers)
    finger_height = width / fingers
    activ = cell.dbbox_per_layer(layer("Activ"))
    x = column_right - activ.right
    place(cell, x, y)

    # Strips: even ones are sources, odd ones drains
    strips = [polygon.bbox().center().x * layout.dbu + x for polygon in shapes_of(cell, "Metal1")]
    for net, strip_y, own in ((drain, y + 0.4, strips[1::2]), (source, y + finger_height - 0.4, strips[0::2])):
        for strip in own:
            box("Metal1", strip - 0.13, strip_y - 0.15, strip + 0.13, strip_y + 0.15)
            square("Via1", strip, strip_y, 0.19)
        stub(net, strip_y, own[-1] + 0.2)

    # Gates joined by a poly bar below the active area
    gates = [polygon.bbox() for polygon in shapes_of(cell, "GatPoly")]
    first, last = gates[0].left * layout.dbu + x, gates[-1].right * layout.dbu + x
    bar_y = y - 0.62
    box("GatPoly", first - 0.1, y - 0.80, last + 0.1, y - 0.44)
    for gate_box in gates:
        box("GatPoly", gate_box.left * layout.dbu + x, y - 0.5, gate_box.right * layout.dbu + x, y - 0.1)
        square("Cont", gate_box.center().x * layout.dbu + x, bar_y, 0.16)
    box("Metal1", first - 0.7, bar_y - 0.15, last + 0.15, bar_y + 0.15)
    square("Via1", first - 0.45, bar_y, 0.19)
    stub(gate, bar_y, first - 0.3)
    return finger_height, x


# NMOS group, then the PMOS group in one NWell
groups = {"nmos": [], "pmos": []}
for switch_row in SWITCHES:
    groups[sizes[switch_row[0]][0]].append(switch_row)

group_edges = {}
y = PITCH + 2.0
for model in ("nmos", "pmos"):
    start, left_edges = y - 1.6, []
    for name, drain, gate, source in groups[model]:
        finger_height, left = switch(name, drain, gate, source, y)
        left_edges.append(left)
        y += finger_height + 1.8
    group_edges[model] = (start, y - 1.0, min(left_edges))
    y += 3.0

# Substrate ties: a ptap strip along the NMOS group, an ntap strip in the NWell
bottom, upper, _ = group_edges["nmos"]
place(device("ptap1", w="0.78u", l="%gu" % round(upper - bottom, 2)), tap_left, bottom)
stub("VSS", bottom - 0.8, tap_left + 0.6)
box("Metal1", tap_left + 0.14, bottom - 0.95, tap_left + 0.64, bottom + 0.5)
square("Via1", tap_left + 0.39, bottom - 0.8, 0.19)

bottom, upper, left = group_edges["pmos"]
place(device("ntap1", w="1u", l="%gu" % round(upper - bottom, 2)), tap_left + 0.3, bottom)
box("NWell", left - 0.6, bottom - 0.6, tap_left + 1.6, upper + 0.6)
label("Metal1", "VDD", tap_left + 0.8, upper - 0.5)

#------------------------------------------------------------------------------
# Lines and port labels
#------------------------------------------------------------------------------
for net in LINES:
    x = line_x[net]
    low, high = (min(reach[net]), max(reach[net])) if reach[net] else (PITCH, PITCH + 4.0)
    box("Metal3", x - LINE_WIDTH / 2, low - 0.5, x + LINE_WIDTH / 2, high + 0.5)
    label("Metal3", net, x, high + 0.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
