#------------------------------------------------------------------------------
# phalf_cmfb.py  switched-capacitor CMFB layout, mirrored P and N halves
#------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import MIRROR, SAME, SIDES, Drawing, Schematic, parameter  # noqa: E402

SCHEMATIC = "spice/phalf_cmfb.sp"
OUTPUT    = "build/gds/phalf_cmfb.gds"
CELL      = "phalf_cmfb"

# The P half lies left of the vertical axis x = 0 and the N half is its
# mirror image with every P net exchanged for its N partner. The capacitors
# sit along the top edge, which faces the OTA, with OUTP, CMC and OUTN pins
# there. The shared nets run across the cell as Metal2 buses and reach the
# side edges as Metal3 pins on both sides.
PARTNERS = {"OUTP": "OUTN", "AP": "AN", "BP": "BN"}
PARTNERS.update({image: net for net, image in list(PARTNERS.items())})


def partner(net):
    return PARTNERS.get(net, net)


#------------------------------------------------------------------------------
# Sizes from the schematic
#------------------------------------------------------------------------------
schematic = Schematic(SCHEMATIC)
instances = schematic.instances


def mos_size(name):
    line = instances[name]
    if int(parameter(line, "ng")) != 1:
        raise ValueError("%s: %s is drawn as one finger" % (SCHEMATIC, name))
    return parameter(line, "w"), parameter(line, "l")


def common_size(names):
    sizes = {mos_size(name) for name in names}
    if len(sizes) != 1:
        raise ValueError("%s: %s differ in size" % (SCHEMATIC, " ".join(names)))
    return sizes.pop()


def square_cap(names):
    sides = set()
    for name in names:
        line = instances[name]
        sides.add((parameter(line, "w"), parameter(line, "l")))
    if len(sides) != 1 or len({side for pair in sides for side in pair}) != 1:
        raise ValueError("%s: %s must be equal squares" % (SCHEMATIC, " ".join(names)))
    return sides.pop()[0]


CAP = square_cap(["XCS1", "XCS2", "XCR1", "XCR2"])
N_WIDTH, N_LENGTH = common_size(["XNR1", "XNR2", "XNR3", "XNR4", "XNT1", "XNT2", "XNT3", "XNT4"])
P_WIDTH, P_LENGTH = common_size(["XPR1", "XPR2", "XPR3", "XPR4", "XPT1", "XPT2", "XPT3", "XPT4"])
if N_LENGTH != P_LENGTH:
    raise ValueError("%s: the switches' NMOS and PMOS rows need one channel length" % SCHEMATIC)

#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
drawing = Drawing(CELL)
box, square, label, name_net = drawing.box, drawing.square, drawing.label, drawing.name_net
device, place, boxes_of = drawing.device, drawing.place, drawing.boxes_of


#------------------------------------------------------------------------------
# Vias and stacks
#------------------------------------------------------------------------------
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
SIZE  = {"Metal1": 0.4, "Via1": 0.19, "Metal2": 0.5, "Via2": 0.19, "Metal3": 0.5, "Via3": 0.19,
         "Metal4": 0.5, "Via4": 0.19, "Metal5": 1.0, "TopVia1": 0.42, "TopMetal1": 2.0,
         "TopVia2": 0.9, "TopMetal2": 2.0}


def stack(x, y, low, high, side=SAME):
    for name in STACK[STACK.index(low): STACK.index(high) + 1]:
        square(name, x, y, SIZE[name], side)


def via1(x, y, side=SAME):
    box("Metal1", x - 0.13, y - 0.15, x + 0.13, y + 0.15, side)
    square("Via1", x, y, 0.19, side)


def via12(x, y, side=SAME):
    # Metal1 to Metal3 through a flat Metal2 pad, for a terminal beside a bus
    via1(x, y, side)
    box("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15, side)
    square("Via2", x, y, 0.19, side)


#------------------------------------------------------------------------------
# Tracks and lines
#------------------------------------------------------------------------------
# Vertical Metal3 lines on the P side carry the P nets from the capacitors
# down to their Metal2 tracks; CMC has its line on the axis. A track of a
# shared net runs from edge to edge and ends in Metal3 pins on both sides,
# but CMC's stops at the last strip on each side.
line_x = {}
reach = {}
tracks = {}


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
        if net in line_x:
            left, right = min(xs + [line_x[net]]) - 0.25, max(xs + [line_x[net]]) + 0.25
            for side in SIDES:
                box("Metal2", left, y - 0.15, right, y + 0.15, side)
                square("Via2", line_x[net], y, 0.19, side)
            reach[net].append(y)
        elif net == "CMC":
            box("Metal2", min(xs) - 0.25, y - 0.15, -min(xs) + 0.25, y + 0.15)
            square("Via2", 0.0, y, 0.19)
        else:
            box("Metal2", -EDGE, y - 0.15, EDGE, y + 0.15)
            for side in SIDES:
                square("Via2", -EDGE + 0.25, y, 0.19, side)
                box("Metal3", -EDGE, y - 0.15, -EDGE + 0.5, y + 0.15, side)
            label("Metal3", net, -EDGE + 0.1, y)
            label("Metal3", net, EDGE - 0.1, y)


#------------------------------------------------------------------------------
# Gate contacts
#------------------------------------------------------------------------------
def gate_contact(left, right, y, below, side=SAME):
    """A poly pad on one gate just outside the active edge y; returns the contact's height."""
    sign = -1 if below else 1
    centre = (left + right) / 2
    contact_y = y + sign * 0.62
    box("GatPoly", left, min(y + sign * 0.10, y + sign * 0.50), right, max(y + sign * 0.10, y + sign * 0.50), side)
    box("GatPoly", centre - 0.15, min(y + sign * 0.44, y + sign * 0.80), centre + 0.15,
        max(y + sign * 0.44, y + sign * 0.80), side)
    square("Cont", centre, contact_y, 0.16, side)
    box("Metal1", centre - 0.13, contact_y - 0.15, centre + 0.13, contact_y + 0.15, side)
    return contact_y


def stub(x, y_from, y_to, side=SAME):
    # Metal1 from a gate contact to its track
    box("Metal1", x - 0.13, min(y_from, y_to) - 0.15, x + 0.13, max(y_from, y_to) + 0.15, side)


def turned_gate(finger, gate_y, length, side=SAME):
    """Contacts on both ends of a turned device's gate; returns their distance from the axis."""
    x = finger / 2 + 0.35
    for end in (SAME, MIRROR):
        box("GatPoly", finger / 2 + 0.1, gate_y - max(0.2, length / 2), finger / 2 + 0.55,
            gate_y + max(0.2, length / 2), end * side)
        square("Cont", x, gate_y, 0.16, end * side)
        box("Metal1", x - 0.15, gate_y - 0.17, x + 0.15, gate_y + 0.17, end * side)
    return x


def turned(model, finger, length, source_y):
    """One finger turned to lie along the axis, strips at source_y and above; the upper strip and gate heights."""
    cell = device(model, w="%gu" % finger, l="%gu" % length, ng=1)
    place(cell, finger / 2, source_y - 0.15, turn=pya.DTrans.R90)
    return source_y + length + 0.38, source_y + 0.19 + length / 2


#------------------------------------------------------------------------------
# Floor plan, top down
#------------------------------------------------------------------------------
# Capacitors: sensing pair either side of the axis, refresh pair outside.
# The Metal5 plates reach 0.6 um past each MIM, so the 1.6 um gap leaves
# 0.4 um between plates. The stacks of the top plates sit 2.4 um under the
# MIMs, which keeps their TopMetal1 1.64 um from the plates' own.
CAP_GAP   = 1.6
cap_top   = -1.0
cap_low   = cap_top - CAP
sense_x   = -CAP_GAP / 2 - CAP
refresh_x = sense_x - CAP_GAP - CAP
stack_y   = cap_low - 2.4
EDGE      = -refresh_x + 0.6

# Switch region: the PMOS row under the ntap and its gate buses, the
# middle tracks, the NMOS row over its gate buses and the ptap
TRACK_PITCH = 0.6
MIDDLE      = ["CMC", "BP", "PB", "OUTP", "AP", "VCMO", "PD"]
ntap_y      = stack_y - 1.6
rb_y        = ntap_y - 0.9
tb_y        = rb_y - TRACK_PITCH
pmos_top    = tb_y - 1.7
pmos_bottom = pmos_top - P_WIDTH
middle_y    = {net: pmos_bottom - 0.7 - TRACK_PITCH * index for index, net in enumerate(MIDDLE)}
nmos_top    = middle_y[MIDDLE[-1]] - TRACK_PITCH
nmos_bottom = nmos_top - N_WIDTH
t_y         = nmos_bottom - 1.3
r_y         = t_y - TRACK_PITCH
ptap_y      = r_y - 0.8

# Switch pairs on the P side: two fingers sharing the AP or BP strip, the
# refresh gate left and the transfer gate right
PAIRS = [
    # left   strips
    (-9.5,   ("VCMO", "AP", "OUTP")),
    (-5.5,   ("PB", "BP", "CMC")),
]

line_x.update({"AP": refresh_x + 1.2, "BP": refresh_x + CAP / 2, "OUTP": sense_x + CAP / 2})
reach.update({net: [] for net in line_x})

#------------------------------------------------------------------------------
# Sensing and refresh capacitors
#------------------------------------------------------------------------------
# Bottom plates (Metal5) reach Metal4 strips through Via4 rows, top plates
# (TopMetal1) reach TopMetal2 through TopVia2
cap_cell = device("cmim", w="%gu" % CAP, l="%gu" % CAP)
for side in SIDES:
    place(cap_cell, sense_x, cap_low, side)
    place(cap_cell, refresh_x, cap_low, side)

via_rows = [cap_low + 0.5 + k for k in range(int(CAP))]
for net, top_end in (("OUTP", 0.0), ("AP", cap_top)):
    x = line_x[net]
    for side in SIDES:
        box("Metal4", x - 0.15, cap_low - 1.45, x + 0.15, top_end, side)
        for y in via_rows:
            square("Via4", x, y, 0.19, side)
        square("Via3", x, cap_low - 1.2, 0.19, side)
    reach[net].append(cap_low - 1.2)

plate_y = cap_low + CAP / 2 - 0.5
box("TopMetal2", -CAP_GAP / 2 - CAP + 0.2, plate_y - 1.0, CAP_GAP / 2 + CAP - 0.2, plate_y + 1.0)
for side in SIDES:
    box("TopMetal2", refresh_x + 0.5, plate_y - 1.0, refresh_x + CAP - 0.5, plate_y + 1.0, side)
    box("TopMetal2", line_x["BP"] - 1.0, stack_y - 1.0, line_x["BP"] + 1.0, plate_y, side)
    for k in range(3):
        square("TopVia2", sense_x + 1.5 + 2.0 * k, plate_y, 0.9, side)
        square("TopVia2", refresh_x + 1.5 + 2.0 * k, plate_y, 0.9, side)
    stack(line_x["BP"], stack_y, "Metal3", "TopMetal2", side)
reach["BP"].append(stack_y)

# CMC: TopMetal2 strap down the axis to a stack, Metal4 up to its pin and a
# Metal3 line down to the switches and the pull-up
box("TopMetal2", -1.0, stack_y - 1.0, 1.0, plate_y)
stack(0.0, stack_y, "Metal3", "TopMetal2")
box("Metal4", -0.15, stack_y, 0.15, 0.0)
label("Metal4", "CMC", 0.0, -0.1)
label("Metal4", "OUTP", line_x["OUTP"], -0.1)
label("Metal4", "OUTN", -line_x["OUTP"], -0.1)

#------------------------------------------------------------------------------
# Substrate ties
#------------------------------------------------------------------------------
tie_length = 2 * EDGE - 6.0
place(device("ntap1", w="1u", l="%gu" % tie_length), tie_length / 2, ntap_y - 0.5, turn=pya.DTrans.R90)
place(device("ptap1", w="0.78u", l="%gu" % tie_length), tie_length / 2, ptap_y - 0.39, turn=pya.DTrans.R90)
for x in [-tie_length / 2 + 1.0 + 2.0 * k for k in range(int(tie_length / 4))]:
    track("VDD", ntap_y, x)
    track("VSS", ptap_y, x)
box("NWell", -tie_length / 2 - 0.5, pmos_bottom - 0.4, tie_length / 2 + 0.5, ntap_y + 0.75)

#------------------------------------------------------------------------------
# Transmission gates
#------------------------------------------------------------------------------
# Each pair of fingers is drawn once as NMOS and once as PMOS right above,
# so that a Metal1 strip joins each terminal of the two through the middle
# tracks.
gate_nets = {"pmos": ("RB", "TB"), "nmos": ("R", "T")}
bus_y = {"R": r_y, "T": t_y, "RB": rb_y, "TB": tb_y}
for left, nets in PAIRS:
    for model, finger, bottom in (("nmos", N_WIDTH, nmos_bottom), ("pmos", P_WIDTH, pmos_bottom)):
        cell = device(model, w="%gu" % round(2 * finger, 3), l="%gu" % N_LENGTH, ng=2)
        for side in SIDES:
            place(cell, left, bottom, side)
        strips = [shape.center().x + left for shape in boxes_of(cell, "Metal1")]
        gates = [(shape.left + left, shape.right + left) for shape in boxes_of(cell, "GatPoly")]
        below = model == "nmos"
        edge = bottom if below else bottom + finger
        for (gate_left, gate_right), net in zip(gates, gate_nets[model]):
            centre = (gate_left + gate_right) / 2
            for side in SIDES:
                contact_y = gate_contact(gate_left, gate_right, edge, below, side)
                stub(centre, contact_y, bus_y[net], side)
            track(net, bus_y[net], centre)
    for x, net in zip(strips, nets):
        for side in SIDES:
            box("Metal1", x - 0.08, nmos_top, x + 0.08, pmos_bottom, side)
        track(net, middle_y[net], x)

#------------------------------------------------------------------------------
# Power-down inverter and CMC pull-up on the axis
#------------------------------------------------------------------------------
# Each device is one finger turned to lie along the axis, its gate contacted
# at both ends, so that it loads both halves alike. XPDIP has PDB below and
# VDD above, XPDC VDD below and CMC above, XPDIN PDB above and VSS below.
inverter_p = mos_size("XPDIP")
inverter_n = mos_size("XPDIN")
pull_up    = mos_size("XPDC")

pdb_y = pmos_bottom + 0.15
vdd_low, inverter_p_gate = turned("pmos", *inverter_p, pdb_y)
vdd_high = vdd_low + 0.6
cmc_y, pull_up_gate = turned("pmos", *pull_up, vdd_high)
if cmc_y + 0.15 + 0.21 > tb_y - 0.15:
    raise ValueError("XPDC reaches the TB bus")

# VDD: both sources, joined and taken up to the ntap at both sides
via_y = (vdd_low + vdd_high) / 2
box("Metal1", -inverter_p[0] / 2, vdd_low - 0.08, inverter_p[0] / 2, vdd_high + 0.08)
box("Metal1", -1.93, via_y - 0.15, 1.93, via_y + 0.15)
for side in SIDES:
    box("Metal1", -1.93, via_y - 0.15, -1.67, ntap_y, side)

# CMC: the axis line lands on XPDC's drain
via12(0.0, cmc_y)

# PDB: XPDC's gate ends down to XPDIP's drain on Metal2, then down the axis
# on Metal1 to XPDIN's drain
contact_x = turned_gate(pull_up[0], pull_up_gate, pull_up[1])
for side in SIDES:
    square("Via1", contact_x, pull_up_gate, 0.19, side)
    box("Metal2", contact_x - 0.15, pdb_y - 0.15, contact_x + 0.15, pull_up_gate + 0.15, side)
box("Metal2", -contact_x - 0.15, pdb_y - 0.15, contact_x + 0.15, pdb_y + 0.15)
via1(0.0, pdb_y)
name_net("Metal2", "PDB", 0.0, pdb_y)

vss_y = nmos_top - 0.15 - inverter_n[1] - 0.38
pdb_low, inverter_n_gate = turned("nmos", *inverter_n, vss_y)
box("Metal1", -0.13, pdb_low, 0.13, pdb_y)
box("Metal1", -0.13, ptap_y, 0.13, vss_y)

# PD: both inverter gates to the PD track
pd_y = middle_y["PD"]
contact_p = turned_gate(inverter_p[0], inverter_p_gate, inverter_p[1])
contact_n = turned_gate(inverter_n[0], inverter_n_gate, inverter_n[1])
for side in SIDES:
    stub(contact_p, inverter_p_gate, pd_y, side)
    stub(contact_n, inverter_n_gate, pd_y, side)
    box("Metal1", contact_n - 0.13, pd_y - 0.15, contact_p + 0.13, pd_y + 0.15, side)
track("PD", pd_y, contact_p)

#------------------------------------------------------------------------------
# Tracks, lines and net names
#------------------------------------------------------------------------------
draw_tracks()
for net, x in line_x.items():
    for side in SIDES:
        box("Metal3", x - 0.15, min(reach[net]) - 0.25, x + 0.15, max(reach[net]) + 0.25, side)
box("Metal3", -0.15, middle_y["CMC"] - 0.25, 0.15, stack_y + 0.25)

for net in ("AP", "BP"):
    y = (min(reach[net]) + max(reach[net])) / 2
    name_net("Metal3", net, line_x[net], y)
    name_net("Metal3", partner(net), -line_x[net], y)

drawing.write(OUTPUT)
