#------------------------------------------------------------------------------
# capacitor_array.py  common-centroid capacitor arrays of both integrators
#------------------------------------------------------------------------------
import re
import sys
from collections import namedtuple

PITCH = 20.0     # 18.2 um unit and a 1.8 um gap
UNIT  = 18.2

#------------------------------------------------------------------------------
# Maps, top row first
#------------------------------------------------------------------------------
# Each piece sits centred in its cell. Every N piece is the image of a P piece
# of its coefficient under a half turn about the array centre, and each
# coefficient's P pieces sum to zero about that centre, so P and N share one
# centroid and see the same linear and quadratic gradient. A mirror cannot do
# this: a net with pieces on both sides of a mirror axis would cross the axis
# where its partner's image lies. Two pieces per side cannot either, because
# two pieces centred on the centre are each other's image, so one-unit
# coefficients are split in three.
#
# C_A (C_B and K2) keeps one side to a row: its P pieces fill the row above
# the middle one and three places of the lowest inner row, so that no track
# of a P plate runs under or over an N piece of the same kind. The small
# coefficients take the rest of the outer rows and the middle row. D is a
# dummy with both plates on VSS.
MAPS = {
    "phalf_integrator1": """
        D   D    D    D    D    D    D    D    D
        D   CAN  K4P  K4N  K1P  CAN  K1N  CAN  D
        D   CAP  CAP  D    CAP  CAP  CAP  CAP  D
        D   D    K1N  K4N  D    K4P  K1P  D    D
        D   CAN  CAN  CAN  CAN  D    CAN  CAN  D
        D   CAP  K1P  CAP  K1N  K4P  K4N  CAP  D
        D   D    D    D    D    D    D    D    D
    """,
    "phalf_integrator2": """
        D   D    D    D    D    D    D    D    D
        D   CBN  K6P  K6N  K5P  K2N  K5N  CBN  D
        D   CBP  K2P  D    CBP  CBP  CBP  K2P  D
        D   D    K5N  K6N  D    K6P  K5P  D    D
        D   K2N  CBN  CBN  CBN  D    K2N  CBN  D
        D   CBP  K5P  K2P  K5N  K6P  K6N  CBP  D
        D   D    D    D    D    D    D    D    D
    """,
}

# Plates of each coefficient's P pieces: top (TopMetal1), bottom (Metal5)
PLATES = {
    "ca": ("SP", "OUTP"), "k1": ("BP", "A1P"), "k4": ("BP", "A4P"),
    "cb": ("SP", "OUTP"), "k5": ("BP", "A5P"), "k6": ("BP", "A6P"), "k2": ("SP", "INN"),
    "dummy": ("VSS", "VSS"),
}

PARTNERS = {"SP": "SN", "BP": "BN", "OUTP": "OUTN", "A1P": "A1N", "A4P": "A4N", "A5P": "A5N",
            "A6P": "A6N", "INN": "INP", "FBP": "FBN", "V1N": "V1P"}
PARTNERS.update({image: net for net, image in list(PARTNERS.items())})


def partner(net):
    return PARTNERS.get(net, net)


#------------------------------------------------------------------------------
# Tracks
#------------------------------------------------------------------------------
# Offsets from the bottom edge of a row's 18.2 um cell. A P net and its
# partner lie at the same distance either side of the cell's centre line,
# and VSS on it, so the half turn maps every row's tracks onto its image
# row's. TopMetal2 tracks run over the top plates, Metal4 tracks under the
# bottom plates.
TOP_TRACK    = {"VSS": 9.1, "BP": 5.1, "SP": 1.1}
BOTTOM_TRACK = {"VSS": 9.1, "INN": 8.1, "A1P": 7.1, "A5P": 6.1, "A4P": 5.1, "A6P": 4.1, "OUTP": 2.1}
P_NETS = {net for net, _ in PLATES.values()} | {net for _, net in PLATES.values()}
P_NETS.discard("VSS")
for _table in (TOP_TRACK, BOTTOM_TRACK):
    _table.update({partner(net): UNIT - offset for net, offset in list(_table.items())})

#------------------------------------------------------------------------------
# Pieces and centroids, plain Python
#------------------------------------------------------------------------------
Piece = namedtuple("Piece", "group side column row x y")


def grid(cell):
    """Tokens of CELL's map, bottom row first."""
    if cell not in MAPS:
        raise ValueError("no capacitor array for %s" % cell)
    rows = [line.split() for line in MAPS[cell].strip().splitlines()][::-1]
    if len({len(row) for row in rows}) != 1:
        raise ValueError("%s: rows of unequal length" % cell)
    for row in rows:
        for token in row:
            if token != "D" and not re.fullmatch(r"(%s)[PN]" % "|".join(g.upper() for g in PLATES), token):
                raise ValueError("%s: unknown piece %s" % (cell, token))
    return rows


def pieces(cell):
    """Every piece of CELL's array: group, side (P, N or None for a dummy), cell and centre in um."""
    found = []
    for row, tokens in enumerate(grid(cell)):
        for column, token in enumerate(tokens):
            group, side = ("dummy", None) if token == "D" else (token[:-1].lower(), token[-1])
            found.append(Piece(group, side, column, row, column * PITCH + UNIT / 2, row * PITCH + UNIT / 2))
    return found


def centre(cell):
    rows = grid(cell)
    return ((len(rows[0]) - 1) * PITCH + UNIT) / 2, ((len(rows) - 1) * PITCH + UNIT) / 2


def centroids(cell):
    """Centroid (x, y) in um of each (group, side)."""
    sums = {}
    for piece in pieces(cell):
        if piece.side:
            total = sums.setdefault((piece.group, piece.side), [0.0, 0.0, 0])
            total[0] += piece.x
            total[1] += piece.y
            total[2] += 1
    return {key: (x / count, y / count) for key, (x, y, count) in sums.items()}


def nets(piece):
    top, bottom = PLATES[piece.group]
    return (top, bottom) if piece.side != "N" else (partner(top), partner(bottom))


def piece_sizes(cell, text):
    """Width (um) of each coefficient's square pieces, from CELL's schematic TEXT."""
    owners = {}
    for group in {piece.group for piece in pieces(cell)}:
        top, bottom = PLATES[group]
        owners[(top, bottom)] = owners[(partner(top), partner(bottom))] = group
    sizes = {"dummy": UNIT}
    for line in re.findall(r"^X\w+\s.*\bcap_cmim\b.*$", text, re.M):
        fields = line.split()
        size = re.search(r"\bw=([\d.]+)u", line)
        if tuple(fields[1:3]) not in owners or not size or not re.search(r"\bl=%su\b" % size.group(1), line):
            raise ValueError("%s: %s is no square piece of a coefficient" % (cell, fields[0]))
        group = owners[tuple(fields[1:3])]
        if sizes.setdefault(group, float(size.group(1))) != float(size.group(1)):
            raise ValueError("%s: %s differs from the other pieces of %s" % (cell, fields[0], group))
    return sizes


#------------------------------------------------------------------------------
# Drawing, in KLayout
#------------------------------------------------------------------------------
def draw(cell, layout, top, layer, sizes, line_x, reach):
    """Pieces, their vias and the row tracks of CELL's array into TOP.

    SIZES gives each group's piece width (um). LINE_X holds the channel lines
    right of the array; the lines left of it are their images, with partner
    nets. REACH collects the heights where each right line is met.
    """
    import pya

    centre_x, centre_y = centre(cell)
    rows = grid(cell)

    def box(name, left, bottom, right, top_edge):
        top.shapes(layer(name)).insert(pya.DBox(left, bottom, right, top_edge))

    def square(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(x, y):
        # TopMetal2 down to a Metal3 line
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

    # Pieces, the upper half turned so that the drawing is exactly symmetric
    masters = {}
    for piece in pieces(cell):
        width = sizes[piece.group]
        if width not in masters:
            masters[width] = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % width})
        upper = (piece.y, piece.x) > (centre_y, centre_x)
        half = width / 2
        origin = (piece.x + half, piece.y + half) if upper else (piece.x - half, piece.y - half)
        turn = pya.DTrans.R180 if upper else pya.DTrans.R0
        top.insert(pya.DCellInstArray(masters[width].cell_index(), pya.DTrans(turn, *origin)))

        top_net, bottom_net = nets(piece)
        row_bottom = piece.y - UNIT / 2
        track_y = row_bottom + TOP_TRACK[top_net]
        if half > 2.0:
            # Three TopVia2 on the top plate, each in its own TopMetal1 patch,
            # which reaches past the PCell's plate on the outer tracks
            for dx in (-4.0, 0.0, 4.0):
                square("TopVia2", piece.x + dx, track_y, 0.9)
                square("TopMetal1", piece.x + dx, track_y, 1.9)
        else:
            # A K2 piece is too small for a TopVia2: a TopMetal1 strap takes
            # its top plate to the track
            low, high = sorted((track_y, piece.y))
            box("TopMetal1", piece.x - 1.0, low - 0.95, piece.x + 1.0, high + 0.95)
            square("TopVia2", piece.x, track_y, 0.9)

        track_y = row_bottom + BOTTOM_TRACK[bottom_net]
        steps = [-0.205, 0.205] if half < 2.0 else [sign * (1.1 + 2.2 * k) for k in range(int((half - 0.2) // 2.2))
                                                    for sign in (-1, 1)]
        for dx in steps:
            square("Via4", piece.x + dx, track_y, 0.19)

    # Tracks of every net in each row, from its farthest piece to its line
    # on the right or its image on the left. A net with lines on both sides
    # reaches the far one in the middle row only.
    extents = {}
    for piece in pieces(cell):
        for name, net in zip(("TopMetal2", "Metal4"), nets(piece)):
            extents.setdefault((piece.row, name, net), []).append(piece.x)
    for (row_index, name, net), places in sorted(extents.items()):
        offset = (TOP_TRACK if name == "TopMetal2" else BOTTOM_TRACK)[net]
        y = row_index * PITCH + offset
        middle = 2 * row_index == len(rows) - 1
        low, high, ends = min(places) - PITCH / 2, max(places) + PITCH / 2, []
        if net in line_x and (net in P_NETS or partner(net) == net or middle):
            high = line_x[net] + (1.0 if name == "TopMetal2" else 0.25)
            ends.append(line_x[net])
            reach[net].append(y)
        if partner(net) in line_x and (partner(net) in P_NETS or partner(net) == net or middle):
            low = 2 * centre_x - line_x[partner(net)] - (1.0 if name == "TopMetal2" else 0.25)
            ends.append(2 * centre_x - line_x[partner(net)])
            reach[partner(net)].append(2 * centre_y - y)
        if name == "TopMetal2":
            box("TopMetal2", low, y - 1.0, high, y + 1.0)
            for x in ends:
                stack(x, y)
        else:
            box("Metal4", low, y - 0.15, high, y + 0.15)
            # VSS meets its line through the stack of its TopMetal2 track
            if TOP_TRACK.get(net) != offset:
                for x in ends:
                    square("Via3", x, y, 0.19)


#------------------------------------------------------------------------------
# Table of pieces
#------------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        print("usage: capacitor_array.py CELL", file=sys.stderr)
        return 2
    try:
        found = pieces(argv[1])
    except ValueError as error:
        print("capacitor_array: %s" % error, file=sys.stderr)
        return 1
    print("group,side,x_um,y_um")
    for piece in found:
        print("%s,%s,%.3f,%.3f" % (piece.group, piece.side or "", piece.x, piece.y))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
