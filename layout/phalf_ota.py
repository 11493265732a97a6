#------------------------------------------------------------------------------
# phalf_ota.py  two-stage Miller OTA layout, mirrored P and N halves
#------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import MIRROR, SAME, SIDES, Drawing, Schematic, parameter  # noqa: E402

SCHEMATIC = "spice/phalf_ota.sp"
OUTPUT    = "build/gds/phalf_ota.gds"
CELL      = "phalf_ota"

# The P half lies left of the vertical axis x = 0 and the N half is its
# mirror image with every P net exchanged for its N partner. Nets without a
# partner are shared and cross the axis.
PARTNERS = {"INP": "INN", "XP": "XN", "LP": "LN", "ZP": "ZN", "OUTP": "OUTN"}
PARTNERS.update({image: net for net, image in list(PARTNERS.items())})


def partner(net):
    return PARTNERS.get(net, net)


def shared(net):
    return net not in PARTNERS


#------------------------------------------------------------------------------
# Sizes from the schematic
#------------------------------------------------------------------------------
schematic = Schematic(SCHEMATIC)
instances = schematic.instances
mos_size, pair_size = schematic.mos_size, schematic.pair_size


def square_cap(name, image):
    line = instances[name]
    width, length = parameter(line, "w"), parameter(line, "l")
    if width != length or instances[image].split()[-2:] != line.split()[-2:]:
        raise ValueError("%s: %s and %s must be equal squares" % (SCHEMATIC, name, image))
    return width


#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
drawing = Drawing(CELL)
box, square, label = drawing.box, drawing.square, drawing.label
device, place, boxes_of = drawing.device, drawing.place, drawing.boxes_of


#------------------------------------------------------------------------------
# Channels
#------------------------------------------------------------------------------
# Vertical Metal3 lines on each side of the core, inner first. The N side's
# channel is the image of the P side's, so its lines carry the partner nets.
LINES = ["VSS", "CM1", "CASC", "LP", "LN", "XP", "XN", "INP", "INN", "TAIL", "OUTP", "CMC", "PB", "VDD"]
LINE_PITCH = 0.8
LINE_WIDTH = 0.3
CHANNEL    = 49.0
line_x = {net: -(CHANNEL + LINE_PITCH * index) for index, net in enumerate(LINES)}
reach = {net: [] for net in LINES}

# Metal2 tracks on the P side: (y, net) -> x of each Via1 on it
tracks = {}


def via1(x, y, side=SAME):
    box("Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15, side)
    square("Via1", x, y, 0.19, side)


def track(net, y, x=None):
    # A Via1 at x on the P side's track of net at height y
    vias = tracks.setdefault((round(y, 3), net), [])
    if x is not None:
        vias.append(x)


def draw_tracks():
    for (y, net), xs in tracks.items():
        for x in xs:
            via1(x, y)
            via1(x, y, MIRROR)
        right = 0.0 if shared(net) else max(xs) + 0.25
        if net in line_x:
            left = line_x[net] - 0.25
            square("Via2", line_x[net], y, 0.19)
            square("Via2", line_x[net], y, 0.19, MIRROR)
            reach[net].append(y)
        else:
            left = min(xs) - 0.25
        for side in SIDES:
            box("Metal2", left, y - 0.15, right, y + 0.15, side)


#------------------------------------------------------------------------------
# Finger rows
#------------------------------------------------------------------------------
def mos(model, finger_width, length, fingers, x, y, side=SAME):
    """A PCell with its active area's lower left corner at (x, y); strip and gate x."""
    cell = device(model, w="%gu" % round(finger_width * fingers, 3), l="%gu" % length, ng=fingers)
    place(cell, x, y, side)
    strips = [shape.center().x + x for shape in boxes_of(cell, "Metal1")]
    gates = [(shape.left + x, shape.right + x) for shape in boxes_of(cell, "GatPoly")]
    return strips, gates


def gate_bar(gates, y, below, side=SAME):
    """Poly bar joining gates (left, right) just outside the active area, contacted at each gate.

    y is the active edge; returns the bar's height."""
    sign = -1 if below else 1
    near, far = y + sign * 0.10, y + sign * 0.50
    bar_low, bar_high = sorted((y + sign * 0.44, y + sign * 0.80))
    centre = y + sign * 0.62
    for left, right in gates:
        box("GatPoly", left, min(near, far), right, max(near, far), side)
        square("Cont", (left + right) / 2, centre, 0.16, side)
    box("GatPoly", gates[0][0], bar_low, gates[-1][1], bar_high, side)
    box("Metal1", (gates[0][0] + gates[0][1]) / 2 - 0.13, centre - 0.15,
        (gates[-1][0] + gates[-1][1]) / 2 + 0.13, centre + 0.15, side)
    return centre


def stub(x, y_from, y_to, side=SAME):
    # Metal1 from a gate contact to its track
    box("Metal1", x - 0.13, min(y_from, y_to) - 0.15, x + 0.13, max(y_from, y_to) + 0.15, side)


def tie_strips(strips, gates, y, below, side=SAME):
    """A dummy's gates contacted outside the active area and joined to its strips."""
    centre = gate_bar(gates, y, below, side)
    low, high = sorted((y, centre))
    for x in strips:
        box("Metal1", x - 0.08, low - 0.15, x + 0.08, high + 0.15, side)
    box("Metal1", strips[0] - 0.08, centre - 0.15, strips[-1] + 0.08, centre + 0.15, side)
    return centre


def tie_down(x, y_from, y_to, side=SAME):
    # Metal1 from a dummy's tie to a substrate tie strip
    box("Metal1", x - 0.13, min(y_from, y_to), x + 0.13, max(y_from, y_to), side)


#------------------------------------------------------------------------------
# Via stacks, ties and crossing buses
#------------------------------------------------------------------------------
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
SIZE  = {"Metal1": 0.4, "Via1": 0.19, "Metal2": 0.5, "Via2": 0.19, "Metal3": 0.5, "Via3": 0.19,
         "Metal4": 0.5, "Via4": 0.19, "Metal5": 1.0, "TopVia1": 0.42, "TopMetal1": 2.0,
         "TopVia2": 0.9, "TopMetal2": 2.0}


def stack(x, y, low, high, side=SAME):
    for name in STACK[STACK.index(low): STACK.index(high) + 1]:
        square(name, x, y, SIZE[name], side)


def ptap(y, length):
    # Horizontal substrate tie across the core, its Metal1 centred on y
    place(device("ptap1", w="0.78u", l="%gu" % length), length / 2, y - 0.39, turn=pya.DTrans.R90)
    for x in [-length / 2 + 1.0 + 2.0 * k for k in range(int(length / 4))]:
        track("VSS", y, x)


def crossing(net, y_net, y_image):
    """Metal4 buses that join a split net's two lines, and its partner's, twisted on the axis.

    Each net runs at one height on the P side and at the other on the N
    side, so both see the same wiring but for the bridge: the net itself
    turns on the axis in Metal4, and its partner steps over it in Metal5."""
    image = partner(net)
    box("Metal4", line_x[net] - 0.25, y_net - 0.15, 0.15, y_net + 0.15)
    box("Metal4", -0.15, min(y_net, y_image) - 0.15, 0.15, max(y_net, y_image) + 0.15)
    box("Metal4", -0.15, y_image - 0.15, -line_x[image] + 0.25, y_image + 0.15)
    box("Metal4", line_x[image] - 0.25, y_image - 0.15, -0.75, y_image + 0.15)
    box("Metal4", 0.75, y_net - 0.15, -line_x[net] + 0.25, y_net + 0.15)
    for x, y_step in ((-1.0, y_image), (1.0, y_net)):
        square("Metal4", x, y_step, 0.5)
        square("Via4", x, y_step, 0.19)
    box("Metal5", -1.25, min(y_net, y_image) - 0.25, -0.75, max(y_net, y_image) + 0.25)
    box("Metal5", -1.25, y_net - 0.25, 1.25, y_net + 0.25)
    for x, y_end in ((line_x[net], y_net), (-line_x[image], y_image),
                     (line_x[image], y_image), (-line_x[net], y_net)):
        square("Via3", x, y_end, 0.19)
    reach[net].append(y_net)
    reach[image].append(y_image)


#------------------------------------------------------------------------------
# Floor plan, top down
#------------------------------------------------------------------------------
y = 0.0

#------------------------------------------------------------------------------
# PMOS sources, cascode bias and tail in the VDD well
#------------------------------------------------------------------------------
well_top = y
y -= 1.6
ntap_y = y
ntap_length = 94.0
place(device("ntap1", w="1u", l="%gu" % ntap_length), ntap_length / 2, ntap_y - 0.5, turn=pya.DTrans.R90)
for x in [-ntap_length / 2 + 1.0 + 2.0 * k for k in range(int(ntap_length / 4))]:
    track("VDD", ntap_y, x)

# XM11 (CMC) outer and XM9 (PB) inner share one diffusion, drains on the
# odd strips
length, finger, cmc_fingers = pair_size("XM11", "XM12")
pb_length, pb_finger, pb_fingers = pair_size("XM9", "XM10")
if (pb_length, pb_finger) != (length, finger):
    raise ValueError("XM9 and XM11 must share their finger size")
fingers = cmc_fingers + pb_fingers
y -= 1.4 + finger
row_y = y
span = fingers * (length + 0.38) + 0.3
for side in SIDES:
    strips, gates = mos("pmos", finger, length, fingers, -2.6 - span, row_y, side)
for index, x in enumerate(strips):
    if index % 2 == 0:
        track("VDD", row_y + 0.5, x)
    else:
        track("OUTP", row_y + finger - 0.5, x)
for group, net, drop in ((gates[:cmc_fingers], "CMC", 1.3), (gates[cmc_fingers:], "PB", 1.9)):
    for side in SIDES:
        centre = gate_bar(group, row_y, True, side)
        for left, right in group[::2]:
            stub((left + right) / 2, centre, row_y - drop, side)
    for left, right in group[::2]:
        track(net, row_y - drop, (left + right) / 2)

# XMB1 turned to lie along the axis, source below and drain above, its
# gate contacted on both sides so that it stays symmetric
length, finger, xmb1_fingers = mos_size("XMB1")
if xmb1_fingers != 1:
    raise ValueError("XMB1 is drawn as one finger along the axis")
source_y = row_y + 0.5
place(device("pmos", w="%gu" % finger, l="%gu" % length, ng=1), finger / 2, source_y - 0.15, turn=pya.DTrans.R90)
casc_top = source_y + length + 0.38
gate_y = source_y + 0.19 + length / 2
via1(0.0, source_y)
for side in SIDES:
    box("GatPoly", finger / 2 + 0.1, gate_y - 0.2, finger / 2 + 0.55, gate_y + 0.2, side)
    square("Cont", finger / 2 + 0.35, gate_y, 0.16, side)
    stub(finger / 2 + 0.35, gate_y, row_y - 1.9, side)
    square("Via1", finger / 2 + 0.35, row_y - 1.9, 0.19, side)
stack(0.0, casc_top, "Metal1", "Metal3")
y = row_y - 2.4

# Tail, one diffusion across the axis, sources on the even strips
length, finger, fingers = mos_size("XMT")
y -= 0.8 + finger
row_y = y
span = fingers * (length + 0.38) + 0.3
strips, gates = mos("pmos", finger, length, fingers, -span / 2, row_y)
for index, x in enumerate(strips):
    if x < 0.01:
        if index % 2 == 0:
            track("VDD", row_y + 0.5, x)
        else:
            track("TAIL", row_y + finger - 0.5, x)
centre = gate_bar(gates, row_y, True)
for left, right in gates:
    if (left + right) / 2 < 0:
        track("PB", centre, (left + right) / 2)

# XMB1's drain reaches a CASC track under the tail on the axis
casc_y = row_y - 1.3
track("CASC", casc_y)
box("Metal3", -0.15, casc_y - 0.25, 0.15, casc_top + 0.25)
square("Via2", 0.0, casc_y, 0.19)
y = row_y - 1.8
well_bottom = y
box("NWell", -48.5, well_bottom, 48.5, well_top)

#------------------------------------------------------------------------------
# Input pair and start-up devices in the TAIL well
#------------------------------------------------------------------------------
# Each row is one diffusion of two-finger units that share their drain
# strip, with a dummy at each end. Rows alternate ABAB and BABA, so the
# units form a checkerboard: both devices have their centroid at the centre,
# and the mirror image of an XM1 unit is an XM2 unit.
y -= 3.0
tail_top = y
crossing("INP", y + 1.0, y + 1.8)
length, finger, fingers = pair_size("XM1", "XM2")
ROWS = 4
per_row = fingers // ROWS
if fingers % ROWS or per_row % 4:
    raise ValueError("each pair row needs the same even number of units per half")
pitch = length + 0.38
span = (2 * per_row + 2) * pitch + 0.3
for row in range(ROWS):
    y -= 2.1 + finger
    row_y = y
    strips, gates = mos("pmos", finger, length, 2 * per_row + 2, -span / 2, row_y)
    for index, x in enumerate(strips):
        if x > 0.01:
            continue
        if index % 2 == 1 or index == 0:
            track("TAIL", row_y + 0.6, x)
        else:
            net = "XP" if ((index - 2) // 2 + row) % 2 == 0 else "XN"
            track(net, row_y + (2.0 if net == "XP" else finger - 0.6), x)
    for unit in range(per_row // 2):
        pair = gates[1 + 2 * unit: 3 + 2 * unit]
        net = "INP" if (unit + row) % 2 == 0 else "INN"
        height = row_y + finger + (1.35 if net == "INP" else 1.95)
        x = (pair[0][1] + pair[1][0]) / 2
        for side in SIDES:
            centre = gate_bar(pair, row_y + finger, False, side)
            stub(x, centre, height, side)
        track(net, height, x)
    for side in SIDES:
        tie_strips(strips[:2], gates[:1], row_y, True, side)
    y = row_y - 1.0

# XMS1 and XMS2, sources outside, drain between
length, finger, fingers = pair_size("XMS1", "XMS2")
y -= 1.2 + finger
row_y = y
for side in SIDES:
    strips, gates = mos("pmos", finger, length, fingers, -12.0, row_y, side)
    gate_bar(gates, row_y, True, side)
for index, x in enumerate(strips):
    if index % 2 == 0:
        track("TAIL", row_y + 0.5, x)
    else:
        track("XP", row_y + finger - 0.5, x)
for left, right in gates:
    track("CM1", row_y - 0.62, (left + right) / 2)
y = row_y - 1.4
tail_bottom = y

# Well ties on both sides, joined to every TAIL track
tap_x = span / 2 + 1.4
for side in SIDES:
    place(device("ntap1", w="1u", l="%gu" % round(tail_top - tail_bottom - 1.0, 2)),
          -tap_x - 0.5, tail_bottom + 0.5, side)
for track_y, net in list(tracks):
    if net == "TAIL" and tail_bottom < track_y < tail_top:
        track("TAIL", track_y, -tap_x)
box("NWell", -tap_x - 1.2, tail_bottom, tap_x + 1.2, tail_top)

crossing("XP", y - 0.6, y - 1.4)

#------------------------------------------------------------------------------
# NMOS loads, cascodes, drivers and cascode bias
#------------------------------------------------------------------------------
y -= 2.4
tap_length = 96.0
tap_top = y
ptap(tap_top, tap_length)

# Loads: two-finger units that share their source strips, dummies at the
# ends tied to the substrate strip above
length, finger, fingers = pair_size("XM3", "XM4")
units = fingers // 2
if fingers % 2 or units % 2 == 0:
    raise ValueError("the loads are drawn as an odd number of two-finger units each")
y -= 1.6 + finger
row_y = y
span = (4 * units + 2) * (length + 0.38) + 0.3
strips, gates = mos("nmos", finger, length, 4 * units + 2, -span / 2, row_y)
for index, x in enumerate(strips):
    if x > 0.01:
        continue
    if index % 2 == 1 or index == 0:
        track("VSS", row_y + 0.35, x)
    else:
        net = "LP" if ((index - 2) // 2) % 2 == 0 else "LN"
        track(net, row_y + (1.0 if net == "LP" else 1.65), x)
for side in SIDES:
    centre = tie_strips(strips[:2], gates[:1], row_y + finger, False, side)
    tie_down(strips[0], centre, tap_top, side)
    gate_bar(gates[1:1 + 2 * units], row_y, True, side)
for left, right in gates[1:1 + 2 * units]:
    track("CM1", row_y - 0.62, (left + right) / 2)
crossing("LP", row_y + 1.0, row_y + 1.65)
loads_y = row_y

# Cascodes: one-finger units in their own diffusions, ABAB, dummies at the
# ends tied to the substrate strip below
length, finger, fingers = pair_size("XM5", "XM6")
if fingers % 2 == 0:
    raise ValueError("the cascodes are drawn as an odd number of one-finger units each")
y = loads_y - 2.1 - 0.8 - finger
row_y = y
unit_width = length + 0.68
unit_pitch = unit_width + 0.72
cascode_gates = []
for unit in range(-1, fingers):
    x = -0.36 - unit_width - (fingers - 1 - unit) * unit_pitch
    for side in SIDES:
        strips, gates = mos("nmos", finger, length, 1, x, row_y, side)
    if unit < 0:
        dummy_strips, dummy_gates = strips, gates
        continue
    cascode_gates += gates
    outer, inner = ("LP", "XP") if unit % 2 == 0 else ("LN", "XN")
    heights = {"LP": 0.5, "XP": 1.5, "LN": 2.5, "XN": 3.5}
    track(outer, row_y + heights[outer], strips[0])
    track(inner, row_y + heights[inner], strips[1])
for side in SIDES:
    gate_bar(cascode_gates, row_y + finger, False, side)
for left, right in cascode_gates:
    track("CASC", row_y + finger + 0.62, (left + right) / 2)
casc_low = row_y + finger + 0.62
square("Via2", 0.0, casc_low, 0.19)
tap_middle = row_y - 1.6
for side in SIDES:
    centre = tie_strips(dummy_strips, dummy_gates, row_y, True, side)
    tie_down(dummy_strips[0], centre, tap_middle, side)
ptap(tap_middle, tap_length)

# Drivers either side of the axis, sources on the even strips
length, finger, fingers = pair_size("XM7", "XM8")
y = tap_middle - 1.6 - finger
row_y = y
span = fingers * (length + 0.38) + 0.3
for side in SIDES:
    strips, gates = mos("nmos", finger, length, fingers, -2.6 - span, row_y, side)
    gate_bar(gates, row_y, True, side)
for index, x in enumerate(strips):
    if index % 2 == 0:
        track("VSS", row_y + 0.5, x)
    else:
        track("OUTP", row_y + finger - 0.5, x)
for left, right in gates[::2]:
    track("XP", row_y - 0.62, (left + right) / 2)

# XMB2 turned to lie along the axis, source below and drain above, its
# gate contacted on both sides so that it stays symmetric
length, finger, xmb2_fingers = mos_size("XMB2")
if xmb2_fingers != 1:
    raise ValueError("XMB2 is drawn as one finger along the axis")
source_y = row_y + 0.5
xmb2 = device("nmos", w="%gu" % finger, l="%gu" % length, ng=1)
place(xmb2, finger / 2, source_y - 0.15, turn=pya.DTrans.R90)
drain_y = source_y + length + 0.38
gate_y = source_y + 0.19 + length / 2
via1(0.0, source_y)
for side in SIDES:
    box("GatPoly", finger / 2 + 0.1, gate_y - 0.2, finger / 2 + 0.55, gate_y + 0.2, side)
    square("Cont", finger / 2 + 0.35, gate_y, 0.16, side)
    box("Metal1", finger / 2 + 0.22, gate_y - 0.13, finger / 2 + 0.48, drain_y + 0.08, side)
box("Metal1", -finger / 2 - 0.48, drain_y - 0.08, finger / 2 + 0.48, drain_y + 0.08)
stack(0.0, drain_y, "Metal1", "Metal3")
box("Metal3", -0.15, drain_y - 0.25, 0.15, casc_low + 0.25)
tap_bottom = row_y - 1.5
ptap(tap_bottom, tap_length)
core_bottom = tap_bottom - 0.4

#------------------------------------------------------------------------------
# Sense resistors, their bypass capacitors, nulling resistors
#------------------------------------------------------------------------------
# XRC1 is one PCell folded into stripes by its bends, as the schematic's b
# and ps give. With an even stripe count both ends lie on one side: XP
# outside, CM1 next to the axis, where it meets its image.
line = instances["XRC1"]
if instances["XRC2"].split()[-5:] != line.split()[-5:]:
    raise ValueError("%s: XRC1 and XRC2 differ in size" % SCHEMATIC)
resistor_width, stripe = parameter(line, "w"), parameter(line, "l")
bends, stripe_space = int(parameter(line, "b")), parameter(line, "ps")
if bends % 2 == 0:
    raise ValueError("XRC1 needs an even number of stripes, so an odd b")
sense = device("rhigh", w="%gu" % resistor_width, l="%gu" % stripe, b=bends, ps="%gu" % stripe_space)
ends_y = core_bottom - 3.0
sense_left = -1.5 - resistor_width - bends * (resistor_width + stripe_space)
for side in SIDES:
    place(sense, sense_left, ends_y - 0.28, side, turn=pya.DTrans.M0)
outer_end = sense_left + resistor_width / 2
inner_end = -1.5 - resistor_width / 2
for side in SIDES:
    stub(outer_end, ends_y, ends_y + 1.7, side)
    stub(inner_end, ends_y, ends_y + 1.0, side)
track("XP", ends_y + 1.7, outer_end)
track("CM1", ends_y + 1.0, inner_end)
sense_bottom = ends_y - stripe - resistor_width - 1.5

# XCB1 left of the sense resistor: Metal4 under its XP plate out to the XP
# line, TopMetal2 over its CM1 plate to a stack on the CM1 line
side_cb = square_cap("XCB1", "XCB2")
cb_right = sense_left - 3.5
cb_left = cb_right - side_cb
cb_top = ends_y - 1.0
for side in SIDES:
    place(device("cmim", w="%gu" % side_cb, l="%gu" % side_cb), cb_left, cb_top - side_cb, side)
    plate_y = cb_top - 1.5
    box("Metal4", line_x["XP"] - 0.25, plate_y - 0.3, cb_right - 0.5, plate_y + 0.3, side)
    square("Via3", line_x["XP"], plate_y, 0.19, side)
    for k in range(int(side_cb) - 1):
        square("Via4", cb_left + 0.5 + k, plate_y, 0.19, side)
    strap_y = cb_top - side_cb / 2
    box("TopMetal2", line_x["CM1"] - 1.0, strap_y - 1.0, cb_right - 1.5, strap_y + 1.0, side)
    for k in range(int((side_cb - 3.0) / 3.0) + 1):
        square("TopVia2", cb_left + 1.5 + 3.0 * k, strap_y, 0.9, side)
    stack(line_x["CM1"], strap_y, "Metal3", "TopMetal2", side)
reach["XP"].append(cb_top - 1.5)
reach["CM1"].append(cb_top - side_cb / 2)

# XRZ1 under XCB1, XP at its upper end and ZP at its lower end
line = instances["XRZ1"]
if instances["XRZ2"].split()[-4:] != line.split()[-4:]:
    raise ValueError("%s: XRZ1 and XRZ2 differ in size" % SCHEMATIC)
nulling_width, nulling_length = parameter(line, "w"), parameter(line, "l")
nulling_left = cb_left + 4.0
nulling_bottom = cb_top - side_cb - 3.0 - nulling_length
for side in SIDES:
    place(device("rppd", w="%gu" % nulling_width, l="%gu" % nulling_length, b=0), nulling_left, nulling_bottom, side)
track("XP", nulling_bottom + nulling_length + 0.28, nulling_left + nulling_width / 2)
zp_x, zp_y = nulling_left + nulling_width / 2, nulling_bottom - 0.28

#------------------------------------------------------------------------------
# Miller capacitors
#------------------------------------------------------------------------------
# Metal4 under the OUTP plate out to the OUTP line, TopMetal2 over the ZP
# plate up to a stack on XRZ1's lower end
side_cc = square_cap("XCC1", "XCC2")
cc_right = -1.4
cc_left = cc_right - side_cc
cc_top = min(sense_bottom, nulling_bottom - 3.5)
for side in SIDES:
    place(device("cmim", w="%gu" % side_cc, l="%gu" % side_cc), cc_left, cc_top - side_cc, side)
    plate_y = cc_top - 1.5
    box("Metal4", min(line_x["OUTP"] - 0.25, cc_left), plate_y - 0.3, cc_right - 0.5, plate_y + 0.3, side)
    square("Via3", line_x["OUTP"], plate_y, 0.19, side)
    for k in range(int(side_cc) - 1):
        square("Via4", cc_left + 0.5 + k, plate_y, 0.19, side)
    strap_y = cc_top - 4.0
    box("TopMetal2", cc_left + 0.5, strap_y - 1.0, cc_right - 0.5, strap_y + 1.0, side)
    for k in range(int((side_cc - 3.0) / 3.0) + 1):
        square("TopVia2", cc_left + 1.5 + 3.0 * k, strap_y, 0.9, side)
    box("TopMetal2", zp_x - 1.0, strap_y, zp_x + 1.0, zp_y + 1.0, side)
    stack(zp_x, zp_y, "Metal1", "TopMetal2", side)
reach["OUTP"].append(cc_top - 1.5)

#------------------------------------------------------------------------------
# Tracks, lines and port labels
#------------------------------------------------------------------------------
draw_tracks()
for net, x in line_x.items():
    if reach[net]:
        for side in SIDES:
            box("Metal3", x - LINE_WIDTH / 2, min(reach[net]) - 0.5, x + LINE_WIDTH / 2, max(reach[net]) + 0.5, side)

PORTS = ["VDD", "VSS", "PB", "CMC", "INP", "OUTP"]
for net in PORTS:
    x, high = line_x[net], max(reach[net]) + 0.3
    label("Metal3", net, x, high)
    if not shared(net):
        label("Metal3", partner(net), -line_x[net], high)

drawing.write(OUTPUT)
