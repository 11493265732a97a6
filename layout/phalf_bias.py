#------------------------------------------------------------------------------
# phalf_bias.py  bias mirror, divider string and decoupling layout
#------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, Schematic, parameter  # noqa: E402

SCHEMATIC = "spice/phalf_bias.sp"
OUTPUT    = "build/gds/phalf_bias.gds"
CELL      = "phalf_bias"

#------------------------------------------------------------------------------
# Sizes from the schematic
#------------------------------------------------------------------------------
schematic = Schematic(SCHEMATIC)
instances = schematic.instances
mos_size, pair_size = schematic.mos_size, schematic.pair_size


def cap_side(name):
    line = instances[name]
    width, length = parameter(line, "w"), parameter(line, "l")
    if width != length:
        raise ValueError("%s: %s must be a square" % (SCHEMATIC, name))
    return width


#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
drawing = Drawing(CELL)
box, square = drawing.box, drawing.square
device, place, boxes_of = drawing.device, drawing.place, drawing.boxes_of


def label(name, net, x, y):
    drawing.label(name, net, round(x, 3), round(y, 3))


def name_net(name, net, x, y):
    # Keeps the schematic's name of an inner net in the extraction
    drawing.name_net(name, net, round(x, 3), round(y, 3))


#------------------------------------------------------------------------------
# Devices, gate bars and ties
#------------------------------------------------------------------------------
def mos(model, finger_width, length, fingers, x, y):
    """A PCell with its active area's lower left corner at (x, y); strip and gate x."""
    cell = device(model, w="%gu" % round(finger_width * fingers, 3), l="%gu" % length, ng=fingers)
    place(cell, x, y)
    strips = [shape.center().x + x for shape in boxes_of(cell, "Metal1")]
    gates = [(shape.left + x, shape.right + x) for shape in boxes_of(cell, "GatPoly")]
    return strips, gates


def gate_bar(gates, y, below):
    """Poly bar joining gates (left, right) just outside the active area, contacted at each gate.

    y is the active edge; returns the bar's height. The bar overhangs the
    outer gates, so that a 0.13 um gate still encloses its contact."""
    sign = -1 if below else 1
    near, far = y + sign * 0.10, y + sign * 0.50
    bar_low, bar_high = sorted((y + sign * 0.44, y + sign * 0.80))
    centre = y + sign * 0.62
    for left, right in gates:
        box("GatPoly", left, min(near, far), right, max(near, far))
        square("Cont", (left + right) / 2, centre, 0.16)
    box("GatPoly", gates[0][0] - 0.1, bar_low, gates[-1][1] + 0.1, bar_high)
    box("Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, centre - 0.15,
        (gates[-1][0] + gates[-1][1]) / 2 + 0.13, centre + 0.15)
    return centre


def tie_strips(strips, gates, y, below):
    """A dummy's gates contacted outside the active area and joined to its strips."""
    centre = gate_bar(gates, y, below)
    low, high = sorted((y, centre))
    for x in strips:
        box("Metal1", x - 0.08, low - 0.15, x + 0.08, high + 0.15)
    box("Metal1", strips[0] - 0.08, centre - 0.15, strips[-1] + 0.08, centre + 0.15)
    return centre


def strip_to(x, y_from, y_to, width=0.16):
    # Metal1 from a strip or head out to a tie, bar or track
    box("Metal1", x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))


def stub(x, y_from, y_to):
    # Metal1 from a gate bar or head to its track, ending under the Via1
    box("Metal1", x - 0.13, min(y_from, y_to) - 0.15, x + 0.13, max(y_from, y_to) + 0.15)


def via1(x, y):
    box("Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15)
    square("Via1", x, y, 0.19)


def ptap(x_left, x_right, y):
    # Horizontal substrate tie, its Metal1 centred on y
    length = round(x_right - x_left, 2)
    place(device("ptap1", w="0.78u", l="%gu" % length), x_left + length, y - 0.39, turn=pya.DTrans.R90)
    return [x_left + 1.0 + 2.0 * k for k in range(int((length - 1.0) / 2.0) + 1)]


def ntap(x_left, x_right, y):
    # Horizontal well tie, its Metal1 centred on y
    length = round(x_right - x_left, 2)
    place(device("ntap1", w="1u", l="%gu" % length), x_left + length, y - 0.5, turn=pya.DTrans.R90)
    return [x_left + 1.0 + 2.0 * k for k in range(int((length - 1.0) / 2.0) + 1)]


#------------------------------------------------------------------------------
# Via stacks
#------------------------------------------------------------------------------
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
SIZE  = {"Metal1": 0.4, "Via1": 0.19, "Metal2": 0.5, "Via2": 0.19, "Metal3": 0.5, "Via3": 0.19,
         "Metal4": 0.5, "Via4": 0.19, "Metal5": 1.0, "TopVia1": 0.42, "TopMetal1": 2.0,
         "TopVia2": 0.9, "TopMetal2": 2.0}


def stack(x, y, low, high):
    for name in STACK[STACK.index(low): STACK.index(high) + 1]:
        square(name, x, y, SIZE[name])


#------------------------------------------------------------------------------
# Channel of vertical Metal3 lines between the divider and the mirrors
#------------------------------------------------------------------------------
# The divider's tracks come from the left and the mirrors' from the right, so
# the lines that only the divider reaches lie left, PD and VSS (reached from
# both sides) in the middle, and the mirrors' lines right. VCMO and VSS are
# three lines apart, which keeps their stacks' Metal5 clear.
LINES = ["VCMO", "VCMI", "PD", "VSS", "IBIAS", "PB", "PDB", "NS1", "NS2", "VDD"]
LINE_PITCH = 0.8
LINE_WIDTH = 0.3
CHANNEL    = 17.5
line_x = {net: CHANNEL + LINE_PITCH * index for index, net in enumerate(LINES)}
reach = {net: [] for net in LINES}

# Metal2 tracks: (y, net) -> x of each Via1 on it, and of each place that
# another layer joins it from above or below
tracks = {}
joins = {}


def track(net, y, x):
    tracks.setdefault((round(y, 3), net), []).append(x)


def join(net, y, x):
    joins.setdefault((round(y, 3), net), []).append(x)


def draw_tracks():
    for key in sorted(set(tracks) | set(joins)):
        y, net = key
        for x in tracks.get(key, []):
            via1(x, y)
        ends = tracks.get(key, []) + joins.get(key, [])
        if net in line_x:
            square("Via2", line_x[net], y, 0.19)
            reach[net].append(y)
            ends.append(line_x[net])
        box("Metal2", min(ends) - 0.25, y - 0.15, max(ends) + 0.25, y + 0.15)


def pin_down(net, y_from):
    # Metal4 from the foot of a line to the cell's lower edge
    square("Via3", line_x[net], y_from, 0.19)
    box("Metal4", line_x[net] - 0.15, 0.0, line_x[net] + 0.15, y_from + 0.25)


#------------------------------------------------------------------------------
# Decoupling capacitors
#------------------------------------------------------------------------------
# Two columns of two, VCMO's pair left under the channel and VCMI's pair
# right. The bottom plates (Metal5) are all VSS and are joined across the
# gaps. Each column's top plates take a TopMetal2 strap from a stack in the
# gap above the capacitors.
side = cap_side("XC1")
for name in ("XC2", "XC3", "XC4"):
    if cap_side(name) != side:
        raise ValueError("%s: XC1 to XC4 must be equal" % SCHEMATIC)
CAP_GAP   = 1.8                      # between Metal5 plates
PLATE     = side + 1.2               # Metal5 around the MIM
cap_pitch = PLATE + CAP_GAP
cap = device("cmim", w="%gu" % side, l="%gu" % side)
for column in range(2):
    for row in range(2):
        place(cap, 0.6 + column * cap_pitch, 0.6 + row * cap_pitch)
caps_top = cap_pitch + PLATE
for row in range(2):
    middle = row * cap_pitch + PLATE / 2
    box("Metal5", PLATE - 0.5, middle - 2.0, cap_pitch + 0.5, middle + 2.0)
for column in range(2):
    middle = column * cap_pitch + PLATE / 2
    box("Metal5", middle - 2.0, PLATE - 0.5, middle + 2.0, cap_pitch + 0.5)


def strap_down(x, y_from, y_to):
    """TopMetal2 strap from y_from down to y_to at x, with TopVia2 over both top plates of a column."""
    box("TopMetal2", x - 1.0, y_to, x + 1.0, y_from + 1.0)
    for row in range(2):
        bottom = 0.6 + row * cap_pitch + 1.5
        for k in range(int((side - 3.0) / 3.0) + 1):
            square("TopVia2", x, bottom + 3.0 * k, 0.9)


# Stacks in the gap: VCMO and VSS level, VCMI 4.5 um higher, so that the
# TopMetal2 and TopMetal1 squares keep their spacing
stack_low  = caps_top + 2.3
stack_high = stack_low + 4.5
stack(line_x["VCMO"], stack_low, "Metal3", "TopMetal2")
strap_down(line_x["VCMO"], stack_low, 1.0)
reach["VCMO"].append(stack_low)

stack(line_x["VCMI"], stack_high, "Metal3", "TopMetal2")
vcmi_x = cap_pitch + PLATE / 2
box("TopMetal2", line_x["VCMI"] - 1.0, stack_high - 1.0, vcmi_x + 1.0, stack_high + 1.0)
strap_down(vcmi_x, stack_high, 1.0)
reach["VCMI"].append(stack_high)

stack(line_x["VSS"], stack_low, "Metal3", "Metal5")
box("Metal5", line_x["VSS"] - 1.0, caps_top - 0.5, line_x["VSS"] + 1.0, stack_low + 0.5)
reach["VSS"].append(stack_low)

#------------------------------------------------------------------------------
# Floor plan above the capacitors
#------------------------------------------------------------------------------
# Everything is placed from the PMOS row's active edge y_pmos downward: the
# PMOS row in the VDD well, then the cascode row and the lower row of the
# mirror between two substrate ties, and beside them the divider.
y_pmos   = caps_top + 43.3
ntap_y   = y_pmos + 9.5
well_low = y_pmos - 1.0
tap_high = y_pmos - 2.9              # VSS track of the upper substrate tie and the divider
casc_y   = y_pmos - 6.5
lower_y  = casc_y - 3.6
tap_low  = lower_y - 1.6

#------------------------------------------------------------------------------
# Mirror legs, cascode row
#------------------------------------------------------------------------------
# Two-finger units that share their source strip, XMN1C (A) and XMN2C (B) in
# ABBA groups, so both have their centroid at the row centre. A dummy at each
# end. The gates are joined above the row, where XMN1C's drains reach the bar
# and make the diode.
length, finger, fingers = pair_size("XMN1C", "XMN2C")
if fingers % 4:
    raise ValueError("the cascodes are drawn as ABBA groups of two-finger units")
units = fingers // 2
pattern = "ABBA" * (units // 2)
unit_width = 2 * (length + 0.38) + 0.3
dummy_width = length + 0.68
UNIT_GAP = 0.6
row_width = len(pattern) * unit_width + 2 * dummy_width + (len(pattern) + 1) * UNIT_GAP
block_left = line_x["VDD"] + 2.5
centre_x = block_left + row_width / 2

x = block_left
dummies = [mos("nmos", finger, length, 1, x, casc_y)]
x += dummy_width + UNIT_GAP
cascode_gates = []
diode_strips = []
for kind in pattern:
    strips, gates = mos("nmos", finger, length, 2, x, casc_y)
    cascode_gates += gates
    if kind == "A":
        diode_strips += [strips[0], strips[2]]
        for strip in (strips[0], strips[2]):
            strip_to(strip, casc_y + finger - 0.1, casc_y + finger + 0.62)
        track("NS1", casc_y + 1.0, strips[1])
    else:
        track("PB", casc_y + 0.35, strips[0])
        track("PB", casc_y + 0.35, strips[2])
        track("NS2", casc_y + 1.65, strips[1])
    x += unit_width + UNIT_GAP
dummies.append(mos("nmos", finger, length, 1, x, casc_y))
block_right = x + dummy_width
centre = gate_bar(cascode_gates, casc_y + finger, False)
box("Metal1", diode_strips[0] - 0.08, centre - 0.15, diode_strips[-1] + 0.08, centre + 0.15)
track("IBIAS", centre, (cascode_gates[0][0] + cascode_gates[0][1]) / 2)
for strips, gates in dummies:
    bar = tie_strips(strips, gates, casc_y + finger, False)
    strip_to(strips[0], bar, tap_high, 0.26)

#------------------------------------------------------------------------------
# Mirror legs, lower row
#------------------------------------------------------------------------------
# XMN1 (A) and XMN2 (B) one finger each side of the power-down switch XPDS,
# A B S S B A, their sources on NSS between them. The switch's gates are
# contacted above the row and its VSS strips run down to the substrate tie.
length, finger, fingers = pair_size("XMN1", "XMN2")
if fingers != 2:
    raise ValueError("XMN1 and XMN2 are drawn as one finger each side of the switch")
switch_length, switch_finger, switch_fingers = mos_size("XPDS")
if switch_finger != finger:
    raise ValueError("XPDS must share the legs' finger width")
LOWER_TRACKS = {"NS1": 0.35, "NSS": 1.0, "NS2": 1.65}
pair_width = 2 * (length + 0.38) + 0.3
switch_width = switch_fingers * (switch_length + 0.38) + 0.3
dummy_width = length + 0.68
lower_width = 2 * pair_width + switch_width + 2 * dummy_width + 4 * UNIT_GAP
x = centre_x - lower_width / 2

lower_dummies = [mos("nmos", finger, length, 1, x, lower_y)]
x += dummy_width + UNIT_GAP
for order in ("AB", "S", "BA"):
    if order == "S":
        strips, gates = mos("nmos", switch_finger, switch_length, switch_fingers, x, lower_y)
        for strip in strips[0::2]:
            strip_to(strip, lower_y + 0.1, tap_low)
        for strip in strips[1::2]:
            track("NSS", lower_y + LOWER_TRACKS["NSS"], strip)
        bar = gate_bar(gates, lower_y + finger, False)
        track("PDB", bar, strips[1])
        x += switch_width + UNIT_GAP
        continue
    strips, gates = mos("nmos", finger, length, 2, x, lower_y)
    nets = ("NS1", "NSS", "NS2") if order == "AB" else ("NS2", "NSS", "NS1")
    for strip, net in zip(strips, nets):
        track(net, lower_y + LOWER_TRACKS[net], strip)
    bar = gate_bar(gates, lower_y, True)
    track("IBIAS", bar, (gates[0][0] + gates[0][1]) / 2)
    x += pair_width + UNIT_GAP
lower_dummies.append(mos("nmos", finger, length, 1, x, lower_y))
for strips, gates in lower_dummies:
    bar = tie_strips(strips, gates, lower_y, True)
    strip_to(strips[0], bar, tap_low, 0.26)
lower_right = x + dummy_width

#------------------------------------------------------------------------------
# Power-down inverter, NMOS half
#------------------------------------------------------------------------------
# XPDIN beside the lower row: its source runs down to the substrate tie, and
# its gate and drain rise in Metal3 to the PD and PDB tracks of the PMOS row.
length, finger, fingers = mos_size("XPDIN")
inverter_x = lower_right + 1.5
strips, gates = mos("nmos", finger, length, fingers, inverter_x, lower_y)
strip_to(strips[1], lower_y + 0.1, tap_low)
bar = gate_bar(gates, lower_y + finger, False)
gate_x = inverter_x + 1.6
box("Metal1", gates[0][0], bar - 0.15, gate_x + 0.2, bar + 0.15)
stack(gate_x, bar, "Metal1", "Metal3")
stack(strips[0], lower_y + finger / 2, "Metal1", "Metal3")
rise = {"PD": (gate_x, bar), "PDB": (strips[0], lower_y + finger / 2)}

#------------------------------------------------------------------------------
# Substrate ties above and below the mirror
#------------------------------------------------------------------------------
tap_left, tap_right = block_left - 0.5, max(block_right, gate_x + 0.6) + 0.5
for tap_y in (tap_high, tap_low):
    for x in ptap(tap_left, tap_right, tap_y):
        track("VSS", tap_y, x)

#------------------------------------------------------------------------------
# Divider string
#------------------------------------------------------------------------------
# Eight equal units in one row with a dummy at each end. The top four (R1 to
# R4), the middle two (R5, R6) and the bottom two (R7, R8) each have their
# centroid at the row centre. Each unit's two heads reach Metal2 tracks above
# and below the row by Metal1 stubs.
ORDER = ["XR1", "XR5", "XR7", "XR2", "XR3", "XR8", "XR6", "XR4"]
resistor = instances["XR1"].split()[4:]
for name in ORDER:
    if instances[name].split()[4:] != resistor:
        raise ValueError("%s: %s differs from XR1" % (SCHEMATIC, name))
resistor_width, resistor_length = parameter(instances["XR1"], "w"), parameter(instances["XR1"], "l")
unit = device("rppd", w="%gu" % resistor_width, l="%gu" % resistor_length, b=0)
RESISTOR_PITCH = 1.4
DIVIDER_LEFT   = 1.5
top_heights = {"NR2": tap_high - 1.65, "VCMI": tap_high - 1.1, "VCMO": tap_high - 0.55, "VSS": tap_high}
head_high = tap_high - 2.2
body_top = head_high - 0.28
body_bottom = body_top - resistor_length
head_low = body_bottom - 0.28
bottom_heights = {"NR1": head_low - 0.55, "NR3": head_low - 0.55, "NR7": head_low - 1.1, "NR5": head_low - 1.65}

resistor_x = {}
for index in range(len(ORDER) + 2):
    x = DIVIDER_LEFT + index * RESISTOR_PITCH
    place(unit, x, body_bottom)
    resistor_x[index] = x + resistor_width / 2

# Each unit's nets from the schematic, the upper one at the top head
ends = {}
for index, name in enumerate(ORDER, start=1):
    first, second = instances[name].split()[:2]
    upper, lower = (first, second) if first in top_heights or first == "NTOP" else (second, first)
    if lower not in bottom_heights:
        raise ValueError("%s: %s has no track for %s" % (SCHEMATIC, name, lower))
    ends[index] = (upper, lower)
for index, (upper, lower) in ends.items():
    x = resistor_x[index]
    if upper == "NTOP":
        ntop_x = x
    else:
        stub(x, head_high, top_heights[upper])
        track(upper, top_heights[upper], x)
    stub(x, head_low, bottom_heights[lower])
    track(lower, bottom_heights[lower], x)

# Dummies: both heads on VSS, joined by a Metal1 strip outside the row
for index, outward in ((0, -1), (len(ORDER) + 1, 1)):
    x = resistor_x[index]
    strip_x = x + outward * 0.8
    box("Metal1", strip_x - 0.13, head_low - 0.15, strip_x + 0.13, head_high + 0.15)
    for head in (head_low, head_high):
        box("Metal1", min(x, strip_x) - 0.13, head - 0.15, max(x, strip_x) + 0.13, head + 0.15)
    stub(x, head_high, tap_high)
    track("VSS", tap_high, x)

#------------------------------------------------------------------------------
# PMOS row in the VDD well
#------------------------------------------------------------------------------
# Gates are contacted below the row, sources run up to the well tie, drains
# leave on Metal2. XPDR sits over the divider's NTOP end.
def source_up(strips):
    for strip in strips:
        strip_to(strip, y_pmos + 0.1, ntap_y)


length, finger, fingers = mos_size("XPDR")
xpdr_x = ntop_x + 1.25
strips, gates = mos("pmos", finger, length, fingers, xpdr_x, y_pmos)
source_up(strips[0::2])
for strip in strips[1::2]:
    track("NTOP", y_pmos + 1.0, strip)
stub(ntop_x, head_high, y_pmos + 1.0)
track("NTOP", y_pmos + 1.0, ntop_x)
bar = gate_bar(gates, y_pmos, True)
track("PD", bar, (gates[-1][0] + gates[-1][1]) / 2)
well_left = xpdr_x - 0.6

# XMP1, the PB diode: its drain runs down to the gate bar
length, finger, fingers = mos_size("XMP1")
x = block_left
strips, gates = mos("pmos", finger, length, fingers, x, y_pmos)
source_up(strips[0::2])
bar = gate_bar(gates, y_pmos, True)
strip_to(strips[1], y_pmos + 0.1, bar)
track("PB", y_pmos + 0.25, strips[1])

# XPDPB, PB pull-up
length, finger, fingers = mos_size("XPDPB")
x = block_left + 6.0
strips, gates = mos("pmos", finger, length, fingers, x, y_pmos)
source_up(strips[:1])
track("PB", y_pmos + 0.25, strips[1])
bar = gate_bar(gates, y_pmos, True)
gate = (gates[0][0] + gates[0][1]) / 2
stub(gate, bar, y_pmos - 1.25)
track("PDB", y_pmos - 1.25, gate)

# XPDIP, PMOS half of the inverter, over XPDIN
length, finger, fingers = mos_size("XPDIP")
x = inverter_x
strips, gates = mos("pmos", finger, length, fingers, x, y_pmos)
source_up(strips[:1])
drain = strips[1]
square("Metal1", drain, y_pmos + finger / 2, 0.3)
square("Via1", drain, y_pmos + finger / 2, 0.19)
box("Metal2", drain - 0.15, y_pmos - 1.4, drain + 0.15, y_pmos + finger / 2 + 0.15)
join("PDB", y_pmos - 1.25, drain)
bar = gate_bar(gates, y_pmos, True)
gate = (gates[0][0] + gates[0][1]) / 2
stub(gate, bar, y_pmos - 1.85)
track("PD", y_pmos - 1.85, gate)
well_right = max(x + 2.0, gate_x + 1.0)

# XPDIN's gate and drain rise to the PD and PDB tracks
for net, (x, y) in rise.items():
    height = y_pmos - (1.85 if net == "PD" else 1.25)
    box("Metal3", x - 0.15, y - 0.25, x + 0.15, height + 0.25)
    square("Via2", x, height, 0.19)
    join(net, height, x)

# Well and its tie, reached by every source
box("NWell", well_left, well_low, well_right, ntap_y + 0.74)
for x in ntap(well_left + 0.3, well_right - 0.3, ntap_y):
    track("VDD", ntap_y, x)

#------------------------------------------------------------------------------
# PB decoupling capacitor under the mirror
#------------------------------------------------------------------------------
# XC5's top plate (PB) by a TopMetal2 strap from a stack on the PB line, its
# bottom plate (VDD) by Metal4 under it from the VDD line
side = cap_side("XC5")
c5_left = line_x["VDD"] + 3.1
c5_bottom = stack_high + 2.5
place(device("cmim", w="%gu" % side, l="%gu" % side), c5_left, c5_bottom)
pb_y = c5_bottom + side / 2
stack(line_x["PB"], pb_y, "Metal3", "TopMetal2")
box("TopMetal2", line_x["PB"] - 1.0, pb_y - 1.0, c5_left + side - 0.5, pb_y + 1.0)
for k in range(int((side - 3.0) / 3.0) + 1):
    square("TopVia2", c5_left + 1.5 + 3.0 * k, pb_y, 0.9)
reach["PB"].append(pb_y)
vdd_y = c5_bottom + 4.0
square("Via3", line_x["VDD"], vdd_y, 0.19)
box("Metal4", line_x["VDD"] - 0.25, vdd_y - 0.25, c5_left + side - 0.5, vdd_y + 0.25)
for k in range(int((side - 1.0) / 0.5)):
    square("Via4", c5_left + 0.75 + 0.5 * k, vdd_y, 0.19)
reach["VDD"].append(vdd_y)

#------------------------------------------------------------------------------
# Tracks, lines, pins and net names
#------------------------------------------------------------------------------
draw_tracks()
for net, x in line_x.items():
    box("Metal3", x - LINE_WIDTH / 2, min(reach[net]) - 0.25, x + LINE_WIDTH / 2, max(reach[net]) + 0.25)

# Inputs and supplies leave on Metal4 through the lower edge, the outputs
# through the upper edge
cell_top = ntap_y + 0.74
for net in ("IBIAS", "PD", "VSS", "VDD"):
    low = min(reach[net])
    if net != "VSS":
        pin_down(net, low)
    else:
        box("Metal4", line_x[net] - 0.15, 0.0, line_x[net] + 0.15, low + 0.25)
    label("Metal4", net, line_x[net], 0.1)
for net in ("PB", "VCMO", "VCMI"):
    high = max(reach[net])
    square("Via3", line_x[net], high, 0.19)
    box("Metal4", line_x[net] - 0.15, high - 0.25, line_x[net] + 0.15, cell_top)
    label("Metal4", net, line_x[net], cell_top - 0.1)

PORTS = ["VDD", "VSS", "IBIAS", "PB", "VCMO", "VCMI", "PD"]
for (y, net), xs in sorted(tracks.items()):
    if net not in PORTS:
        name_net("Metal2", net, min(xs), y)

drawing.write(OUTPUT)
