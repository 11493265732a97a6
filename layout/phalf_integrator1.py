#------------------------------------------------------------------------------
# phalf_integrator1.py  integrator 1 layout, capacitor array and switches
#------------------------------------------------------------------------------
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capacitor_array as array  # noqa: E402
from drawing import SAME, Drawing, Schematic, parameter  # noqa: E402

SCHEMATIC = "spice/phalf_integrator1.sp"
OUTPUT    = "build/gds/phalf_integrator1.gds"
CELL      = "phalf_integrator1"

#------------------------------------------------------------------------------
# Switches and lines of the P side
#------------------------------------------------------------------------------
# The P side lies right of the array. The N side left of it is its image
# under a half turn about the array centre, with partner nets, so that every
# P net and its partner see the same wiring. Drains land on the odd fingers'
# strips, sources on the even.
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

# The reset switches join A1P to A1N and have no partner. Each side gets one
# half of each, in parallel, which the A1N line on this side reaches.
RESETS = ["XN1S", "XP1S"]

# Vertical Metal3 lines between the array and the switch column, left to
# right. Lines met by Metal4 tracks come first, then VSS, then the TopMetal2
# nets, with a free place between groups for the stacks' Metal4. The nets
# that both sides share follow at a wider pitch, because they run the whole
# height and join under the dummy rows.
LINES  = ["OUTP", "A4P", "A1P", "A1N", None, "VSS", None, "SP", "BP", "INN", "FBP"]
SHARED = ["VCMI", "VCMO", "VDD", "P1", "P1D", "P1DB", "P2", "P2D", "P2DB"]
LINE_PITCH   = 0.8
SHARED_PITCH = 1.2
STRAP_PITCH  = 1.6
LINE_WIDTH   = 0.3

# P1B and P2B reach no device. Each is a labelled pad at the array centre,
# the one place that is its own image.
UNUSED = {"P1B": "Metal2", "P2B": "Metal3"}

#------------------------------------------------------------------------------
# Sizes from the schematic
#------------------------------------------------------------------------------
schematic = Schematic(SCHEMATIC)
instances = schematic.instances

piece_sizes = array.piece_sizes(CELL, schematic.text)

sizes = {}
for name in [row[0] for row in SWITCHES] + RESETS:
    line = instances[name]
    model = re.search(r"sg13_lv_(nmos|pmos)", line).group(1)
    sizes[name] = (model, parameter(line, "w"), parameter(line, "l"), int(parameter(line, "ng")))

CENTRE_X, CENTRE_Y = array.centre(CELL)

#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
drawing = Drawing(CELL)
layout, top, layer = drawing.layout, drawing.top, drawing.layer
box, square, label = drawing.box, drawing.square, drawing.label
device, place, shapes_of = drawing.device, drawing.place, drawing.shapes_of

# The P side's image under the half turn. FLIP mirrors about the horizontal
# centre line, inside one side's reset switches.
TURN = pya.DTrans(pya.DTrans.R180, 2 * CENTRE_X, 2 * CENTRE_Y)
FLIP = pya.DTrans(pya.DTrans.M0, 0, 2 * CENTRE_Y)


#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
# The channel starts 6 um right of the array, which leaves room for XN1S
array_right = 2 * CENTRE_X
line_x = {net: array_right + 6.0 + LINE_PITCH * index for index, net in enumerate(LINES) if net}
line_x.update({net: array_right + 6.0 + LINE_PITCH * len(LINES) + SHARED_PITCH * index
               for index, net in enumerate(SHARED)})
reach = {net: [] for net in line_x}
array.draw(CELL, layout, top, layer, piece_sizes, line_x, reach)


def stub(net, y, end, side=SAME):
    # Metal2 from a terminal at (end, y) to its line, on either side of it
    x = line_x[net]
    box("Metal2", min(x - 0.25, end), y - 0.15, max(x + 0.25, end), y + 0.15, side)
    square("Via2", x, y, 0.19, side)
    reach[net].append(y)


#------------------------------------------------------------------------------
# Switch column
#------------------------------------------------------------------------------
column_right = line_x[SHARED[-1]] + 6.0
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


# The PMOS group upward from 2 um above the centre line, the NMOS group
# downward from 3.5 um below it, which keeps the ptap clear of the NWell
groups = {"pmos": [], "nmos": []}
for switch_row in SWITCHES:
    groups[sizes[switch_row[0]][0]].append(switch_row)

group_edges = {}
for model, start, step in (("pmos", CENTRE_Y + 2.0, 1), ("nmos", CENTRE_Y - 3.5, -1)):
    y, left_edges = start, []
    for name, drain, gate, source in groups[model]:
        height = sizes[name][1] / sizes[name][3]
        bottom = y + 1.0 if step > 0 else y - height
        for side in (SAME, TURN):
            left = switch(name, drain, gate, source, bottom, side)
        left_edges.append(left)
        y = bottom + height + 0.8 if step > 0 else bottom - 1.8
    group_edges[model] = (min(start, y) + (0.2 if step < 0 else 0.0), max(start, y) + (0.8 if step < 0 else 0.0),
                          min(left_edges))


#------------------------------------------------------------------------------
# Reset switch halves on the centre line
#------------------------------------------------------------------------------
# Each half is one finger of half the schematic's width, turned to lie along
# the centre line with its A1P strip below and its A1N strip above. LVS
# merges each half with its image on the N side. The XN1S half sits left of
# the channel beside its own ptap, the XP1S half in the column's NWell. The
# gates leave along the centre line on Metal1, the strips by jogs.
def reset_switch(name, left, toward, side):
    model, width, length, _ = sizes[name]
    width /= 2
    cell = device(model, w="%gu" % width, l="%gu" % length, ng=1)
    activ = cell.dbbox_per_layer(layer("Activ"))
    place(cell, left + activ.top, CENTRE_Y - activ.center().x, side, pya.DTrans.R90)
    near = left + width if toward > 0 else left
    gate = "P1D" if model == "nmos" else "P1DB"
    axis = CENTRE_Y

    # Gate contact past the channel end of the finger, Metal1 to its line
    box("GatPoly", min(near, near + 0.25 * toward), axis - 0.065, max(near, near + 0.25 * toward), axis + 0.065, side)
    square("GatPoly", near + 0.4 * toward, axis, 0.3, side)
    square("Cont", near + 0.4 * toward, axis, 0.16, side)
    x = line_x[gate]
    box("Metal1", min(near + 0.27 * toward, x - 0.145), axis - 0.13, max(near + 0.27 * toward, x + 0.145), axis + 0.13,
        side)
    square("Via1", x, axis, 0.19, side)
    box("Metal2", x - 0.15, axis - 0.25, x + 0.15, axis + 0.25, side)
    square("Via2", x, axis, 0.19, side)
    reach[gate].append(axis)

    # Strips to the A1P and A1N lines, jogging out to 1 um from the centre line
    strip_x = near - 0.15 * toward
    for inner, net in ((SAME, "A1P"), (FLIP, "A1N")):
        box("Metal1", strip_x - 0.15, axis - 0.385, strip_x + 0.15, axis - 0.125, side * inner)
        square("Via1", strip_x, axis - 0.255, 0.19, side * inner)
        box("Metal2", strip_x - 0.15, axis - 1.15, strip_x + 0.15, axis - 0.105, side * inner)
        stub(net, (inner * pya.DPoint(0, axis - 1.0)).y, strip_x, side)


for side in (SAME, TURN):
    reset_switch("XN1S", array_right + 1.3, 1, side)
    reset_switch("XP1S", column_right - sizes["XP1S"][1] / 2, -1, side)

    # XN1S's ptap, tied to the VSS line at both ends
    tap_length = 3.8
    place(device("ptap1", w="0.78u", l="%gu" % tap_length), array_right, CENTRE_Y - tap_length / 2, side)
    for inner in (SAME, FLIP):
        square("Via1", array_right + 0.39, CENTRE_Y - 1.6, 0.19, side * inner)
        stub("VSS", (inner * pya.DPoint(0, CENTRE_Y - 1.6)).y, array_right + 0.24, side)

#------------------------------------------------------------------------------
# Substrate ties
#------------------------------------------------------------------------------
# A ptap strip along the NMOS group, an ntap strip along the PMOS group and
# the XP1S half, tied to the VSS and VDD lines beyond the groups' ends
bottom, upper, _ = group_edges["nmos"]
well_bottom = CENTRE_Y - 1.6
_, well_top, left = group_edges["pmos"]
left = min(left, column_right - sizes["XP1S"][1] / 2)
for side in (SAME, TURN):
    place(device("ptap1", w="0.78u", l="%gu" % round(upper - bottom, 2)), tap_left, bottom, side)
    stub("VSS", bottom - 0.8, tap_left + 0.6, side)
    box("Metal1", tap_left + 0.14, bottom - 0.95, tap_left + 0.64, bottom + 0.5, side)
    square("Via1", tap_left + 0.39, bottom - 0.8, 0.19, side)

    place(device("ntap1", w="1u", l="%gu" % round(well_top - well_bottom - 0.6, 2)), tap_left + 0.3,
          well_bottom + 0.6, side)
    box("NWell", left - 0.6, well_bottom, tap_left + 1.6, well_top + 0.6, side)
    stub("VDD", well_top + 0.8, tap_left + 1.1, side)
    box("Metal1", tap_left + 0.55, well_top - 0.5, tap_left + 1.05, well_top + 0.95, side)
    square("Via1", tap_left + 0.8, well_top + 0.8, 0.19, side)

#------------------------------------------------------------------------------
# Shared nets across the bottom dummy row
#------------------------------------------------------------------------------
# Each net shared by both sides joins its two lines by a Metal2 strap under
# the bottom row of dummies, and by its image under the top row.
strap_y = {net: 2.7 + STRAP_PITCH * index for index, net in enumerate(SHARED)}
for net, y in strap_y.items():
    x = line_x[net]
    for side in (SAME, TURN):
        box("Metal2", 2 * CENTRE_X - x - 0.25, y - 0.15, x + 0.25, y + 0.15, side)
        for end in (x, 2 * CENTRE_X - x):
            square("Via2", end, y, 0.19, side)
    reach[net] += [y, 2 * CENTRE_Y - y]

#------------------------------------------------------------------------------
# Lines and port labels
#------------------------------------------------------------------------------
for net, x in line_x.items():
    low, high = min(reach[net]), max(reach[net])
    for side in (SAME, TURN):
        box("Metal3", x - LINE_WIDTH / 2, low - 0.5, x + LINE_WIDTH / 2, high + 0.5, side)
    label("Metal3", net, x, high + 0.3)
    if array.partner(net) != net:
        label("Metal3", array.partner(net), x, high + 0.3, TURN)

for net, name in UNUSED.items():
    square(name, CENTRE_X, CENTRE_Y, 0.6)
    label(name, net, CENTRE_X, CENTRE_Y)

drawing.write(OUTPUT)
