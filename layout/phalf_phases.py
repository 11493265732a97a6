#------------------------------------------------------------------------------
# phalf_phases.py  phase generator layout, mirrored latch halves
#------------------------------------------------------------------------------
import os
import re
import sys
from collections import namedtuple

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import MIRROR, SAME, Drawing, Schematic, parameter  # noqa: E402

SCHEMATIC = "spice/phalf_phases.sp"
OUTPUT    = "build/gds/phalf_phases.gds"
CELL      = "phalf_phases"

# The P2 half lies right of the vertical axis x = 0 and the P1 half is its
# mirror image, drawn from the partner devices with every net exchanged for
# its partner. The input buffer is drawn once, on the axis, and PD, VDD and
# VSS are shared.
PARTNERS = {"A": "B", "AD": "BD", "DA1": "DB1", "NA": "NB", "NAD": "NBD", "NTA": "NTB", "NSA": "NSB",
            "NSPA": "NSPB", "NSQA": "NSQB", "FB1": "FB2", "CK": "CKB",
            "O1A": "O2A", "O1B": "O2B", "C1A": "C2A", "O1DA": "O2DA", "O1DB": "O2DB", "C1DA": "C2DA",
            "P1": "P2", "P1B": "P2B", "P1D": "P2D", "P1DB": "P2DB"}
PARTNERS.update({"GA%d" % k: "GB%d" % k for k in range(1, 5)})
PARTNERS.update({image: net for net, image in list(PARTNERS.items())})


def partner(net):
    return PARTNERS.get(net, net)


def partner_device(name):
    # XMNBA, XMDB1N, XMQBNA, XMO2AN ...: the side is the fourth letter
    return name[:3] + {"A": "B", "B": "A", "1": "2", "2": "1"}[name[3]] + name[4:]


#------------------------------------------------------------------------------
# Devices from the schematic
#------------------------------------------------------------------------------
Mos = namedtuple("Mos", "drain gate source model w l ng")

schematic = Schematic(SCHEMATIC)
instances = {}
for name, line in schematic.instances.items():
    if not name.startswith("XM"):
        continue
    drain, gate, source, _, model = line.split()[:5]
    kind = re.fullmatch(r"sg13_lv_(nmos|pmos)", model).group(1)
    instances[name] = Mos(drain, gate, source, kind, parameter(line, "w"), parameter(line, "l"),
                          int(parameter(line, "ng")))

#------------------------------------------------------------------------------
# Layout and layers
#------------------------------------------------------------------------------
drawing = Drawing(CELL)
box, square, label, name_net = drawing.box, drawing.square, drawing.label, drawing.name_net
device, place, boxes_of = drawing.device, drawing.place, drawing.boxes_of


def x_of(trans, x):
    return (trans * pya.DPoint(x, 0)).x


#------------------------------------------------------------------------------
# Via stacks
#------------------------------------------------------------------------------
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
PAD   = {"Metal1": (0.26, 0.30), "Metal2": (0.50, 0.30), "Metal3": (0.30, 0.50), "Metal4": (0.50, 0.50)}


def supply_stack(x, y, low, high):
    # Two by two vias on 0.9 um pads, for the supplies
    for name in STACK[STACK.index(low): STACK.index(high) + 1]:
        if name in PAD:
            square(name, x, y, 0.9)
        else:
            for dx in (-0.225, 0.225):
                for dy in (-0.225, 0.225):
                    square(name, x + dx, y + dy, 0.19)


def stack(x, y, low, high, trans=SAME):
    for name in STACK[STACK.index(low): STACK.index(high) + 1]:
        if name in PAD:
            width, height = PAD[name]
            box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2, trans)
        else:
            square(name, x, y, 0.19, trans)


#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Each row has its NMOS below a wiring channel and its PMOS above it, in the
# row's own frame: NMOS active tops at y = 0, PMOS active bottoms at y =
# CHANNEL. Each gate's poly runs straight across the channel and is
# contacted at Y_CONTACT beside its source strip, so that the drain strip
# can pass. Metal1 runs up and down the channel, Metal2 along it on tracks.
# The top row is the bottom row's image about the shared VDD tie, so both
# PMOS halves sit in one well.
CHANNEL   = 3.4
Y_CONTACT = 0.45
TRACKS    = [1.2, 1.75, 2.3, 2.85]
GAP       = 0.5
TIE_GAP_N = 0.9
TIE_GAP_P = 1.0
PTAP_W    = 0.78
NTAP_W    = 1.0

# Nets in the channel of each row: a Metal2 track, a Metal1 link between a
# drain and the next gate's contact, a pad that takes a Metal3 line at the
# contact, or a stack from the drain up to Metal3 or Metal4 at a track's
# height
BOTTOM_ROUTES = {
    "PD": ("track", 0), "CKN": ("track", 1), "CKD": ("track", 1), "B": ("track", 1),
    "SK1": ("track", 2), "NBD": ("track", 2), "NB": ("track", 2), "CK": ("track", 3), "CKB": ("track", 3),
    "DB1": ("link",), "BD": ("link",), "SK2": ("link",), "SK3": ("link",),
    "CLK": ("pad",), "FB1": ("pad",),
}
TOP_ROUTES = {
    "NBD": ("track", 0), "NB": ("track", 0),
    "GB1": ("link",), "GB2": ("link",), "GB3": ("link",), "GB4": ("link",),
    "C2DA": ("link",), "O2DA": ("link",), "O2DB": ("link",), "C2A": ("link",), "O2A": ("link",), "O2B": ("link",),
    "FB2": ("stack", 1, "Metal3"), "P2": ("stack", 1, "Metal4"), "P2B": ("stack", 1, "Metal4"),
    "P2D": ("stack", 1, "Metal4"), "P2DB": ("stack", 1, "Metal4"),
}


class Row:
    def __init__(self, routes, frame, stages):
        self.routes, self.frame = routes, frame
        self.p_max = finger_max(stages, 1)
        self.ptap_y = -finger_max(stages, 0) - TIE_GAP_N - PTAP_W / 2
        self.ntap_y = CHANNEL + self.p_max + TIE_GAP_P + NTAP_W / 2
        self.pins, self.series = {}, []
        self.end = 0.0

    def route(self, net):
        return self.routes.get(partner(net)) or self.routes[net]

    def reach(self, net):
        kind = self.route(net)
        return TRACKS[kind[1]] if len(kind) > 1 else Y_CONTACT

    def pin(self, net, x):
        self.pins.setdefault(net, []).append(x)


def column(row, n_name, p_name, x, trans):
    """One input's NMOS and PMOS fingers at x; returns the active's right edge and the strips.

    Strips alternate source and drain, the source first."""
    n, p = instances[n_name], instances[p_name]
    if n.gate != p.gate or (n.l, n.ng) != (p.l, p.ng):
        raise ValueError("%s: %s and %s do not form one column" % (SCHEMATIC, n_name, p_name))
    if n.source != "VSS":
        raise ValueError("%s: %s has its source off VSS" % (SCHEMATIC, n_name))
    n_finger, p_finger = n.w / n.ng, p.w / p.ng
    n_cell = device("nmos", w="%gu" % round(n.w, 3), l="%gu" % n.l, ng=n.ng)
    p_cell = device("pmos", w="%gu" % round(p.w, 3), l="%gu" % p.l, ng=p.ng)
    place(n_cell, x, -n_finger, trans)
    place(p_cell, x, CHANNEL, trans)
    strips = [shape.center().x + x for shape in boxes_of(n_cell, "Metal1")]
    gates = [(shape.left + x, shape.right + x) for shape in boxes_of(n_cell, "GatPoly")]
    width = boxes_of(n_cell, "Activ")[0].width()

    # Gate: poly across the channel, contact over the first source strip
    for left, right in gates:
        box("GatPoly", left, 0.0, right, CHANNEL, trans)
    contact_x = strips[0]
    box("GatPoly", contact_x - 0.15, Y_CONTACT - 0.15, gates[-1][1], Y_CONTACT + 0.15, trans)
    square("Cont", contact_x, Y_CONTACT, 0.16, trans)
    if n.gate == "VSS":
        box("Metal1", contact_x - 0.13, Y_CONTACT - 0.13, contact_x + 0.13, Y_CONTACT + 0.13, trans)
        box("Metal1", contact_x - 0.08, -0.1, contact_x + 0.08, Y_CONTACT, trans)
    else:
        channel_pin(row, n.gate, contact_x, Y_CONTACT - 0.13, trans)

    # Sources to the ties
    for x_strip in strips[::2]:
        box("Metal1", x_strip - 0.08, row.ptap_y, x_strip + 0.08, -n_finger, trans)
        if p.source == "VDD":
            box("Metal1", x_strip - 0.08, CHANNEL + p_finger, x_strip + 0.08, row.ntap_y, trans)

    # Drains into the channel; a PMOS drain that reaches no channel net is
    # the series node of a NOR
    for x_strip in strips[1::2]:
        if p.drain == n.drain:
            box("Metal1", x_strip - 0.13, 0.0, x_strip + 0.13, CHANNEL, trans)
            channel_pin(row, n.drain, x_strip, None, trans)
        else:
            channel_pin(row, n.drain, x_strip, 0.0, trans)
    return x + width, strips


def channel_pin(row, net, x, start, trans):
    """Metal1 from start (None: a drain column already drawn) to the net's place in the channel."""
    kind = row.route(net)
    y = row.reach(net)
    x_global = x_of(trans, x)
    if start is not None:
        # A pad's Metal1 is lengthened to the minimum area
        end = max(y, Y_CONTACT) + (0.25 if kind[0] == "pad" else 0.15)
        box("Metal1", x - 0.13, start, x + 0.13, end, trans)
    if kind[0] == "track":
        square("Via1", x, y, 0.19, trans)
    elif kind[0] == "pad":
        stack(x, y, "Metal1", "Metal3", trans)
    elif kind[0] == "stack":
        stack(x, y, "Metal1", kind[2], trans)
    row.pin(net, x_global)


def stage(row, columns, x, trans, flip=False):
    """A gate of several columns from x, mirrored in place when flip; returns the next free x."""
    widths = []
    for n_name, _ in columns:
        n = instances[n_name]
        widths.append(n.ng * (n.l + 0.38) + 0.3)
    span = sum(widths) + GAP * (len(columns) - 1)
    if flip:
        trans = trans * pya.DTrans(pya.DTrans.M90, 2 * x + span, 0)
    previous = None
    column_x = x
    for n_name, p_name in columns:
        end, strips = column(row, n_name, p_name, column_x, trans)
        p = instances[p_name]
        if previous and instances[previous[0]].drain == p.source:
            # A NOR's series node, over the PMOS from the last drain to this source
            last_drain, finger = previous[1][-1], p.w / p.ng
            bar_y = CHANNEL + finger + 0.35
            for x_strip in (last_drain, strips[0]):
                box("Metal1", x_strip - 0.08, CHANNEL + finger, x_strip + 0.08, bar_y + 0.1, trans)
            box("Metal1", last_drain - 0.08, bar_y - 0.1, strips[0] + 0.08, bar_y + 0.1, trans)
            row.series.append((p.source, trans * pya.DPoint((last_drain + strips[0]) / 2, bar_y)))
        previous = (p_name, strips)
        column_x = end + GAP
    return x + span + GAP


def pairs(*names):
    """Columns of NMOS and PMOS names given as N/P stems: XMIN1N/XMIN1P ..."""
    return [tuple(name.split("/")) for name in names]


#------------------------------------------------------------------------------
# Stages
#------------------------------------------------------------------------------
def inverter(stem):
    return pairs("%sN/%sP" % (stem, stem))


NOR_B  = pairs("XMNBC/XMPBC", "XMNBB/XMPBB", "XMNBA/XMPBA")
COPY_B = pairs("XMPBNB/XMPBPB", "XMPBNA/XMPBPA")
LATE_B = pairs("XMQBNB/XMQBPB", "XMQBNA/XMQBPA")
IN1    = pairs("XMIN1M/XMIN1Q", "XMIN1N/XMIN1P")
IN2    = pairs("XMIN2M/XMIN2Q", "XMIN2N/XMIN2P")

# Bottom row: the buffer on the axis, then each half's latch NOR, advance
# chain and NOR copies outward. Top row: each half's gap chain, flowing in
# to the axis, then the drivers outward.
BUFFER_LEFT  = [(inverter("XMSK1"), True), (IN1, True), (IN2, True)]
BUFFER_RIGHT = [(inverter("XMIN3"), False), (inverter("XMSK2"), False), (inverter("XMSK3"), False),
                (inverter("XMSK4"), False)]
BOTTOM_HALF  = [(NOR_B, False), (inverter("XMDB1"), False), (inverter("XMDB2"), False), (LATE_B, False),
                (COPY_B, False)]
TOP_HALF     = [(inverter("XMGB%d" % k), True) for k in (5, 4, 3, 2, 1)]
TOP_HALF    += [(inverter("XMC2DA"), False), (inverter("XMC2DB"), False), (inverter("XMO2DA"), False),
                (inverter("XMO2DB"), False), (inverter("XMO2DC"), False), (inverter("XMC2A"), False),
                (inverter("XMC2B"), False), (inverter("XMO2A"), False), (inverter("XMO2B"), False),
                (inverter("XMO2C"), False)]


def image(columns):
    """The partner devices of columns, which must have the same sizes and the partner nets."""
    mirrored = []
    for names in columns:
        images = tuple(partner_device(name) for name in names)
        for name, image_name in zip(names, images):
            device_line, image_line = instances[name], instances[image_name]
            nets = tuple(partner(net) for net in device_line[:3])
            if image_line[3:] != device_line[3:] or image_line[:3] != nets:
                raise ValueError("%s: %s is no image of %s" % (SCHEMATIC, image_name, name))
        mirrored.append(images)
    return mirrored


def finger_max(stages, kind):
    widths = [instances[names[kind]].w / instances[names[kind]].ng
              for columns, _ in stages for names in columns]
    return max(widths)


def span(stages):
    total = 0.0
    for columns, _ in stages:
        for n_name, _ in columns:
            n = instances[n_name]
            total += n.ng * (n.l + 0.38) + 0.3 + GAP
    return total


#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------
bottom = Row(BOTTOM_ROUTES, pya.DTrans(), BUFFER_LEFT + BUFFER_RIGHT + BOTTOM_HALF)
ntap_y = bottom.ntap_y
top_row_y = ntap_y + CHANNEL + finger_max(TOP_HALF, 1) + TIE_GAP_P + NTAP_W / 2
upper = Row(TOP_ROUTES, pya.DTrans(pya.DTrans.M0, 0, top_row_y), TOP_HALF)

buffer_half = max(span(BUFFER_LEFT), span(BUFFER_RIGHT))
x = -span(BUFFER_LEFT) + GAP / 2
for columns, flip in BUFFER_LEFT + BUFFER_RIGHT:
    x = stage(bottom, columns, x, bottom.frame, flip)

for row, stages, start in ((bottom, BOTTOM_HALF, buffer_half + GAP / 2), (upper, TOP_HALF, GAP)):
    for side in (SAME, MIRROR):
        x = start
        for columns, flip in stages:
            x = stage(row, columns if side == SAME else image(columns), x, side * row.frame, flip)
    row.end = x

# One pSD over each row's PMOS, so that the fingers' own implants merge
for row in (bottom, upper):
    box("pSD", -row.end, CHANNEL - 0.3, row.end, CHANNEL + row.p_max + 0.3, row.frame)

#------------------------------------------------------------------------------
# Channel wiring
#------------------------------------------------------------------------------
labelled = set()


def net_label(name, net, point):
    name_net(name, net, point.x, point.y)
    labelled.add(net)


def draw_channel(row, landings):
    """Links and tracks of one row; landings adds (net, x) where a Metal3 line takes a track."""
    for net, x in landings:
        row.pin(net, x)
    for net, xs in sorted(row.pins.items()):
        kind = row.route(net)
        if kind[0] == "link":
            if len(xs) != 2:
                raise ValueError("%s links %d places" % (net, len(xs)))
            box("Metal1", min(xs) - 0.13, Y_CONTACT - 0.13, max(xs) + 0.13, Y_CONTACT + 0.13, row.frame)
            net_label("Metal1", net, row.frame * pya.DPoint(sum(xs) / 2, Y_CONTACT))
        elif kind[0] == "track":
            y = TRACKS[kind[1]]
            left, right = min(xs) - 0.1, max(xs) + 0.1
            if right - left < 0.5:
                left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
            box("Metal2", left, y - 0.15, right, y + 0.15, row.frame)
            net_label("Metal2", net, row.frame * pya.DPoint(xs[0], y))
    for net, point in row.series:
        net_label("Metal1", net, point)


def line3(x, y_from, y_to, width=0.3):
    box("Metal3", x - width / 2, min(y_from, y_to) - 0.25, x + width / 2, max(y_from, y_to) + 0.25)


def global_y(row, y):
    return (row.frame * pya.DPoint(0, y)).y


# NA, NAD, NB and NBD rise from the bottom row to the top row on Metal3, at
# the first drain of the bottom track or 0.5 um past it, clear of the
# drivers' stacks in the top row. The top track is lengthened to meet them.
RISERS = {"NBD": min(bottom.pins["NBD"]), "NB": min(bottom.pins["NB"]) + 0.5}
landings = {id(bottom): [], id(upper): []}
for net, x in RISERS.items():
    for side in (1, -1):
        name = net if side == 1 else partner(net)
        y_low = global_y(bottom, TRACKS[bottom.route(net)[1]])
        y_high = global_y(upper, TRACKS[upper.route(net)[1]])
        line3(side * x, y_low, y_high)
        square("Via2", side * x, y_low, 0.19)
        square("Via2", side * x, y_high, 0.19)
        landings[id(bottom)].append((name, side * x))
        landings[id(upper)].append((name, side * x))

draw_channel(bottom, landings[id(bottom)])
draw_channel(upper, landings[id(upper)])

#------------------------------------------------------------------------------
# Latch feedback
#------------------------------------------------------------------------------
# FB2 leaves the P2 gap chain next to the axis and turns down to NOR A's
# pad in the P1 half; FB1 is its image. The two cross the axis in Metal4 at
# different heights, so each runs the same length of each layer.
source_x = upper.pins["FB2"][0]
target_x = -bottom.pins["FB1"][0]
start_y = global_y(upper, TRACKS[1])
end_y = global_y(bottom, Y_CONTACT)
for net, side, cross_y in (("FB2", 1, ntap_y - 1.0), ("FB1", -1, ntap_y + 1.0)):
    source, target = side * source_x, side * target_x
    line3(source, start_y, cross_y)
    line3(target, cross_y, end_y)
    box("Metal4", min(source, target) - 0.25, cross_y - 0.25, max(source, target) + 0.25, cross_y + 0.25)
    square("Via3", source, cross_y, 0.19)
    square("Via3", target, cross_y, 0.19)
    net_label("Metal3", net, pya.DPoint(source, start_y))

#------------------------------------------------------------------------------
# Ties, well and substrate ring
#------------------------------------------------------------------------------
x_rail = max(bottom.end, upper.end) + 1.0
y_ptap_bottom = global_y(bottom, bottom.ptap_y)
y_ptap_top = global_y(upper, upper.ptap_y)
for y_tie in (y_ptap_bottom, y_ptap_top):
    place(device("ptap1", w="%gu" % PTAP_W, l="%gu" % round(2 * x_rail, 3)), x_rail, y_tie - PTAP_W / 2,
          turn=pya.DTrans.R90)
place(device("ntap1", w="%gu" % NTAP_W, l="%gu" % round(2 * x_rail, 3)), x_rail, ntap_y - NTAP_W / 2,
      turn=pya.DTrans.R90)
box("NWell", -x_rail - 0.3, global_y(bottom, CHANNEL) - 0.31, x_rail + 0.3, global_y(upper, CHANNEL) + 0.31)

# The ring has its own strap to the VSS pin, apart from the rows' ties, so
# that the logic's ground current does not flow through it
RING_GAP = 1.5
x_ring = x_rail + RING_GAP
y_ring_low = y_ptap_bottom - PTAP_W / 2 - RING_GAP
y_ring_high = y_ptap_top + PTAP_W / 2 + RING_GAP
ring_length = round(2 * x_ring + 2 * PTAP_W, 3)
for y_edge in (y_ring_low - PTAP_W, y_ring_high):
    place(device("ptap1", w="%gu" % PTAP_W, l="%gu" % ring_length), x_ring + PTAP_W, y_edge, turn=pya.DTrans.R90)
side_length = round(y_ring_high - y_ring_low, 3)
for x_edge in (-x_ring - PTAP_W, x_ring):
    place(device("ptap1", w="%gu" % PTAP_W, l="%gu" % side_length), x_edge, y_ring_low)
    for y_corner in (y_ring_low, y_ring_high):
        box("Metal1", x_edge + 0.14, y_corner - 0.3, x_edge + 0.64, y_corner + 0.3)
cell_bottom = y_ring_low - PTAP_W - 0.03
cell_top = y_ring_high + PTAP_W + 0.03

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------
# Metal2 over every tie rail, so that the drivers' edge currents reach the
# straps through little Metal1
SUPPLY_WIDTH = 1.0
strap_x = x_rail - 0.5
vdd_x = strap_x - 2.0
for y_tie, height in ((y_ptap_bottom, 0.5), (y_ptap_top, 0.5), (ntap_y, 0.8)):
    box("Metal2", -x_rail + 0.2, y_tie - height / 2, x_rail - 0.2, y_tie + height / 2)
    for k in range(int(2 * strap_x - 1.5)):
        x = -strap_x + 1.0 + k
        if y_tie != ntap_y or abs(x - vdd_x) > 0.8:
            square("Via1", x, y_tie, 0.19)

# VSS: a Metal3 strap at each end joins the two rows' ties; the left one
# continues to the pin, which the ring reaches by its own stack
for side in (1, -1):
    line3(side * strap_x, y_ptap_bottom, y_ptap_top, SUPPLY_WIDTH)
    supply_stack(side * strap_x, y_ptap_bottom, "Metal1", "Metal3")
    supply_stack(side * strap_x, y_ptap_top, "Metal1", "Metal3")
pins = {}
pins["VSS"] = (-strap_x, y_ptap_bottom)
supply_stack(-strap_x, y_ptap_bottom, "Metal3", "Metal4")
supply_stack(-strap_x, y_ring_low - PTAP_W / 2, "Metal1", "Metal4")
pins["VDD"] = (vdd_x, ntap_y)
supply_stack(vdd_x, ntap_y, "Metal1", "Metal4")

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------
clk_x = bottom.pins["CLK"][0]
stack(clk_x, Y_CONTACT, "Metal3", "Metal4")
pins["CLK"] = (clk_x, Y_CONTACT)
pd_x = min(bottom.pins["PD"], key=abs)
stack(pd_x, TRACKS[0], "Metal2", "Metal4")
pins["PD"] = (pd_x, TRACKS[0])
for net, (x, y) in pins.items():
    half = SUPPLY_WIDTH / 2 if net in ("VDD", "VSS") else 0.25
    box("Metal4", x - half, cell_bottom, x + half, y + half)
    label("Metal4", net, x, cell_bottom + 0.15)

#------------------------------------------------------------------------------
# Phase lines
#------------------------------------------------------------------------------
# The eight phases leave at the top edge side by side, P1 group left and P2
# group right, each 0.5 um wide in Metal3 and Metal4. A driver's edge into
# its 0.3 pF moves 0.36 pC in about 0.3 ns, 1.2 mA at its peak and under
# 0.1 mA rms at 8 MHz, far below what a 0.5 um line carries. The width is
# set by resistance instead: at 88 mohm a square, 0.5 um keeps the 320 um
# run to each integrator near 60 ohms, 20 ps into 0.3 pF.
PHASE_WIDTH = 0.5
PHASE_PITCH = 1.5
BUS = ["P2DB", "P2D", "P2B", "P2"]
bus_y = [global_y(upper, 0.0) + 0.5 + 0.8 * k for k in range(len(BUS))]
for index, net in enumerate(BUS):
    for side in (1, -1):
        name = net if side == 1 else partner(net)
        driver_x = side * upper.pins[net][0]
        pin_x = side * (PHASE_PITCH / 2 + PHASE_PITCH * index)
        y = bus_y[index]
        half = PHASE_WIDTH / 2
        box("Metal4", driver_x - half, global_y(upper, TRACKS[1]) - half, driver_x + half, y + half)
        box("Metal3", min(driver_x, pin_x) - half, y - half, max(driver_x, pin_x) + half, y + half)
        square("Via3", driver_x, y, 0.19)
        square("Via3", pin_x, y, 0.19)
        box("Metal4", pin_x - half, y - half, pin_x + half, cell_top)
        label("Metal4", name, pin_x, cell_top - 0.15)
        labelled.add(name)

# Every schematic net carries its name in the drawing
labelled.update(pins)
nets = set()
for device_line in instances.values():
    nets.update((device_line.drain, device_line.gate, device_line.source))
unlabelled = sorted(nets - labelled)
if unlabelled:
    raise ValueError("nets without a label: %s" % " ".join(unlabelled))

drawing.write(OUTPUT)
