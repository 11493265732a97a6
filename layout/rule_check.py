#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rule_check.py  project check of latch-up and wide-line spacing
#------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from collections import Counter, defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

from layers import LAYERS


class RuleCheckError(Exception):
    pass


#------------------------------------------------------------------------------
# Layers (layer, datatype)
#------------------------------------------------------------------------------
ACTIV       = LAYERS["Activ"]
GATPOLY     = LAYERS["GatPoly"]
NSD         = LAYERS["nSD"]
NSD_BLOCK   = LAYERS["nSD.block"]
METAL1      = LAYERS["Metal1"]
METAL2      = LAYERS["Metal2"]
PSD         = LAYERS["pSD"]
IND         = LAYERS["IND"]
METAL3      = LAYERS["Metal3"]
NWELL       = LAYERS["NWell"]
PWELL       = LAYERS["PWell"]
PWELL_BLOCK = LAYERS["PWell.block"]
METAL4      = LAYERS["Metal4"]
METAL5      = LAYERS["Metal5"]
MIM         = LAYERS["MIM"]
TOPMETAL2   = LAYERS["TopMetal2"]


#------------------------------------------------------------------------------
# Rules, in um
#------------------------------------------------------------------------------
LATCHUP_NAME  = "lu_b_violations"
LATCHUP_REACH = 20.0
CIRCLE_POINTS = 360

WideRule = namedtuple("WideRule", "name layers width run space excluded")

# A gap narrower than space is an error where one of its lines is wider than
# width over a parallel run longer than run.
WIDE_RULES = [
    #        name                               layers                                    width  run    space  excluded     kit rules
    WideRule("metal1_wide_space_violations",    [METAL1],                                 0.30,  1.0,   0.22,  None),      # M1.e
    WideRule("metal2_5_wide_space_violations",  [METAL2, METAL3, METAL4, METAL5],         0.39,  1.0,   0.24,  None),      # M2.e to M5.e
    WideRule("metal_10um_space_violations",     [METAL1, METAL2, METAL3, METAL4, METAL5], 10.0,  10.0,  0.60,  None),      # M1.f, M2.f to M5.f
    WideRule("topmetal2_wide_space_violations", [TOPMETAL2],                              5.00,  50.0,  5.00,  IND),       # TM2.bR
]

RULE_NAMES = [LATCHUP_NAME] + [rule.name for rule in WIDE_RULES]


#------------------------------------------------------------------------------
# Layout reading
#------------------------------------------------------------------------------
def read_top(path, cell_name=None):
    """Layout of PATH and its top cell, or CELL_NAME."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise RuleCheckError(f"{path}: holds no cell")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuleCheckError(f"{path}: no cell '{cell_name}'")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops)
            raise RuleCheckError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]

    if top.bbox().empty():
        raise RuleCheckError(f"{path}: cell '{top.name}' is empty")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, value, even=False):
    """VALUE in um as database units. It must be exact, and EVEN for a width that is halved."""
    steps = value / layout.dbu
    count = int(round(steps))
    if abs(steps - count) > 1e-6 or (even and count % 2):
        raise RuleCheckError(f"{value} um is not {'an even' if even else 'a whole'} number of {layout.dbu} um grid steps")
    return count


#------------------------------------------------------------------------------
# LU.b: N+ active in PWell within reach of a substrate tie
#------------------------------------------------------------------------------
def in_pwell(region, nwell, pwell_block, pwell):
    return (region - (nwell + pwell_block)) + (region & pwell)


def circle(radius):
    # Vertices lie outside the radius so that the edges touch it; the error
    # at a vertex is below 1 nm for 20 um and 360 points.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def latchup_places(layout, top):
    """Parts of N+ active in PWell that lie farther than the reach from every substrate tie."""
    activ       = flat(layout, top, ACTIV)
    nsd         = flat(layout, top, NSD)
    nsd_block   = flat(layout, top, NSD_BLOCK)
    psd         = flat(layout, top, PSD)
    nwell       = flat(layout, top, NWELL)
    pwell       = flat(layout, top, PWELL)
    pwell_block = flat(layout, top, PWELL_BLOCK)

    # The derived layers of the layout rules: nSD is everything outside pSD
    # and nSD:block plus drawn nSD, so Activ with no implant drawn is N+.
    # PWell is everything outside NWell and PWell:block plus drawn PWell.
    n_active = (activ - (psd + nsd_block)) + (activ & nsd)
    n_active = in_pwell(n_active, nwell, pwell_block, pwell).merged()
    if n_active.is_empty():
        return db.Region()
    ties = in_pwell(activ & psd, nwell, pwell_block, pwell).merged()
    if ties.is_empty():
        return n_active

    # Every part of the N+ area must be within reach, so what the grown ties
    # leave uncovered is the error, not the whole area.
    reach = ties.minkowski_sum(circle(to_dbu(layout, LATCHUP_REACH))).merged()
    return (n_active - reach).merged()


#------------------------------------------------------------------------------
# Wide-line spacing
#------------------------------------------------------------------------------
def line_key(edge):
    """The line that EDGE lies on, as a reduced direction and an offset."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    if divisor == 0:
        return None
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return (dx, dy, dy * edge.p1.x - dx * edge.p1.y)


def position(x, y, key):
    return x * key[0] + y * key[1]


def outline_index(edges):
    """Coalesced intervals of EDGES by the line they lie on."""
    lines = defaultdict(list)
    for edge in edges.each():
        key = line_key(edge)
        if key is None:
            continue
        lines[key].append(sorted((position(edge.p1.x, edge.p1.y, key), position(edge.p2.x, edge.p2.y, key))))

    index = {}
    for key, intervals in lines.items():
        intervals.sort()
        joined = [intervals[0]]
        for low, high in intervals[1:]:
            if low <= joined[-1][1]:
                joined[-1][1] = max(joined[-1][1], high)
            else:
                joined.append([low, high])
        index[key] = joined
    return index


def projected_overlap(x1, y1, x2, y2, other):
    """Length of the segment's projection onto OTHER that falls within OTHER."""
    length = other.length()
    if length == 0:
        return 0.0
    ux, uy = other.dx() / length, other.dy() / length
    ends = sorted(((x - other.p1.x) * ux + (y - other.p1.y) * uy) for x, y in ((x1, y1), (x2, y2)))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_run(edge, other, wide_outline):
    """Longest run of EDGE along a wide line's outline that faces OTHER."""
    key = line_key(edge)
    if key is None:
        return 0.0
    start = position(edge.p1.x, edge.p1.y, key)
    end   = position(edge.p2.x, edge.p2.y, key)
    longest = 0.0
    for low, high in wide_outline.get(key, ()):
        first, last = max(low, min(start, end)), min(high, max(start, end))
        if last <= first:
            continue
        ends = [((point - start) / (end - start)) for point in (first, last)]
        x1, x2 = (edge.p1.x + fraction * edge.dx() for fraction in ends)
        y1, y2 = (edge.p1.y + fraction * edge.dy() for fraction in ends)
        longest = max(longest, projected_overlap(x1, y1, x2, y2, other))
    return longest


def wide_space_places(metal, width, run, space):
    """Gaps under SPACE beside a line wider than WIDTH over a run longer than RUN (database units)."""
    metal = metal.merged()
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()

    # The wide parts' outer edges alone, not their cuts through a narrower
    # branch, so a gap is judged against the edges that really face it.
    wide_outline = outline_index(metal.edges() & wide.edges())

    # Projection metric: each pair holds just the parallel overlap of its two
    # edges, and a notch inside one polygon is a gap as well.
    pairs = metal.space_check(space, metrics=db.Region.Projection, min_projection=run + 1)

    places = db.Region()
    for pair in pairs.each():
        longest = max(wide_run(pair.first, pair.second, wide_outline), wide_run(pair.second, pair.first, wide_outline))
        if longest > run:
            places.insert(pair.polygon(0))
    return places.merged()


def rule_places(layout, top, rule):
    """Merged offending places of RULE, one list a layer."""
    width = to_dbu(layout, rule.width, even=True)
    run   = to_dbu(layout, rule.run)
    space = to_dbu(layout, rule.space)
    found = []
    for layer in rule.layers:
        places = wide_space_places(flat(layout, top, layer), width, run, space)
        if rule.excluded:
            places = (places - flat(layout, top, rule.excluded)).merged()
        found.extend((layer, polygon) for polygon in places.each())
    return found


#------------------------------------------------------------------------------
# Whole check
#------------------------------------------------------------------------------
def find_places(path, cell_name=None):
    """Offending places by rule name, each a list of (layer, polygon in database units), and the layout."""
    layout, top = read_top(path, cell_name)
    found = {LATCHUP_NAME: [(ACTIV, polygon) for polygon in latchup_places(layout, top).each()]}
    for rule in WIDE_RULES:
        found[rule.name] = rule_places(layout, top, rule)
    return found, layout


def check(path, cell_name=None):
    """Number of offending places by rule name."""
    found, _ = find_places(path, cell_name)
    return {name: len(found[name]) for name in RULE_NAMES}


#------------------------------------------------------------------------------
# Tie to the simulated netlist
#------------------------------------------------------------------------------
# An extraction holds every drawn MOS finger and MIM plate, dummies included,
# and the wiring capacitors, where a drawn block's schematic has no dummies and
# no capacitor elements. Matching the drawn devices one to one and requiring
# wiring ties the check to the extraction that the benches simulate. Merged
# parallel fingers count as ng fingers of w/ng each.
SPICE_SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
MOS_MODELS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def size(value):
    return round(value, 3)


def drawn_devices(layout, top):
    """Counter of (kind, w, l) in um of every MOS finger and MIM plate drawn in TOP."""
    activ = flat(layout, top, ACTIV)
    nwell = flat(layout, top, NWELL)
    devices = Counter()
    for gate in (flat(layout, top, GATPOLY) & activ).merged().each():
        # The gate's two ends lie on the active edge and are as long as the channel
        ends = [edge for edge in (db.Edges(gate) & activ.edges()).each()]
        if len(ends) != 2 or ends[0].length() != ends[1].length():
            box = gate.bbox().to_dtype(layout.dbu)
            raise RuleCheckError(f"the gate at ({box.left:.3f}, {box.bottom:.3f}) um is no plain finger")
        length = ends[0].length() * layout.dbu
        width = gate.area() * layout.dbu ** 2 / length
        kind = "pmos" if not (db.Region(gate) & nwell).is_empty() else "nmos"
        devices[(kind, size(width), size(length))] += 1
    for plate in flat(layout, top, MIM).each():
        box = plate.bbox().to_dtype(layout.dbu)
        devices[("cap_cmim",) + tuple(sorted((size(box.width()), size(box.height()))))] += 1
    return devices


def spice_value(text):
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)([a-z]?)", text.lower())
    if not match or match.group(2) not in SPICE_SCALE:
        raise RuleCheckError(f"cannot read the size {text}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def netlist_devices(netlist, name):
    """Counter of (kind, w, l) in um of the MOS fingers and MIM plates of subcircuit NAME in NETLIST."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RuleCheckError(f"cannot read {netlist}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b", text, re.M | re.I | re.S)
    if not body:
        raise RuleCheckError(f"{netlist}: no subcircuit {name}, so the layout checked is not the one simulated")

    lines = body.group(0).splitlines()[1:-1]
    if not any(line.split() and line.split()[0].lower().startswith("c") for line in lines):
        raise RuleCheckError(f"{netlist}: {name} has no wiring capacitors, so it is no extraction")

    devices = Counter()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if "=" not in word]
        model = models[-1].lower()
        kind = MOS_MODELS.get(model, model if model == "cap_cmim" else None)
        if kind is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        fingers = 1 if kind == "cap_cmim" else values.get("ng", "1")
        try:
            fingers = int(fingers)
            width, length = spice_value(values["w"]) / fingers, size(spice_value(values["l"]))
        except KeyError:
            raise RuleCheckError(f"{netlist}: {words[0]} in {name} has no w or l")
        except ValueError:
            raise RuleCheckError(f"{netlist}: {words[0]} in {name} has ng={fingers}")
        # A MIM plate turned by 90 degrees is the same device
        width = size(width)
        devices[(kind,) + ((width, length) if kind != "cap_cmim" else tuple(sorted((width, length))))] += fingers
    return devices


def tie_to_netlist(layout, top, netlist):
    """Fail unless NETLIST's subcircuit of TOP holds exactly the drawn MOS fingers and MIM plates."""
    drawn = drawn_devices(layout, top)
    simulated = netlist_devices(netlist, top.name)
    if not drawn:
        raise RuleCheckError(f"{top.name}: no MOS finger or MIM plate drawn to tie to the netlist")
    if drawn != simulated:
        missing = sorted((drawn - simulated).items())[:3]
        extra = sorted((simulated - drawn).items())[:3]
        raise RuleCheckError(f"{netlist}: {top.name} does not hold the drawn devices "
                             f"(drawn only: {missing}, netlist only: {extra})")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="Project check of LU.b and the wide-line spacing rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="simulated netlist whose top-cell subcircuit must hold the drawn devices")
    parser.add_argument("--places", action="store_true", help="list each offending place after the counts")
    arguments = parser.parse_args(argv)

    try:
        found, layout = find_places(arguments.gds, arguments.cell)
        if arguments.netlist:
            top = layout.cell(arguments.cell) if arguments.cell else layout.top_cells()[0]
            devices = tie_to_netlist(layout, top, arguments.netlist)
    except RuleCheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    for name in RULE_NAMES:
        print(f"{name} = {len(found[name])}")
    if arguments.netlist:
        print(f"tied_devices = {sum(devices.values())}")

    if arguments.places:
        for name in RULE_NAMES:
            for layer, polygon in found[name]:
                box = polygon.bbox().to_dtype(layout.dbu)
                print(f"place {name} layer {layer[0]}/{layer[1]} from ({box.left:.3f}, {box.bottom:.3f}) "
                      f"to ({box.right:.3f}, {box.top:.3f}) um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
