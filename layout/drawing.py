#------------------------------------------------------------------------------
# drawing.py  schematic reader and drawing primitives of the block scripts
#------------------------------------------------------------------------------
import os
import re

import pya

from layers import LABEL, LAYERS, PIN

#------------------------------------------------------------------------------
# Schematic
#------------------------------------------------------------------------------
SCALE  = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}
COUNTS = ("ng", "b")


def parameter(text, name):
    # In um; ng and b come out as plain counts
    number, suffix = re.search(r"\b%s=([\d.eE+-]+)([a-z]?)" % name, text).groups()
    return float(number) * (1.0 if name in COUNTS else SCALE[suffix])


class Schematic:
    def __init__(self, path):
        self.path = path
        with open(path) as schematic:
            self.text = schematic.read()
        self.instances = dict(re.findall(r"^(X\w+)\s+(.*)$", self.text, re.M))

    def mos_size(self, name):
        # Length, finger width and finger count
        line = self.instances[name]
        width, fingers = parameter(line, "w"), int(parameter(line, "ng"))
        return parameter(line, "l"), width / fingers, fingers

    def pair_size(self, name, image):
        if self.instances[name].split()[-4:] != self.instances[image].split()[-4:]:
            raise ValueError("%s: %s and %s differ in size" % (self.path, name, image))
        return self.mos_size(name)


#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------
SAME   = pya.DTrans()
MIRROR = pya.DTrans(pya.DTrans.M90, 0, 0)
SIDES  = (SAME, MIRROR)


class Drawing:
    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, {None: datatype, "pin": PIN, "label": LABEL}[purpose])

    def box(self, name, left, bottom, right, top_edge, side=SAME):
        self.top.shapes(self.layer(name)).insert(pya.DBox(left, bottom, right, top_edge).transformed(side))

    def square(self, name, x, y, size, side=SAME):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)

    def label(self, name, net, x, y, side=SAME):
        point, size = side * pya.DPoint(x, y), 0.1
        self.top.shapes(self.layer(name, "pin")).insert(
            pya.DBox(point.x - size, point.y - size, point.x + size, point.y + size))
        self.top.shapes(self.layer(name, "label")).insert(pya.DText(net, point.x, point.y))

    def name_net(self, name, net, x, y):
        # Text alone, so that the net keeps its name without becoming a port
        self.top.shapes(self.layer(name, "label")).insert(pya.DText(net, x, y))

    # Kit PCells
    def device(self, kind, **parameters):
        values = {key: str(value) for key, value in parameters.items()}
        return self.layout.create_cell(kind, "SG13_dev", values)

    def place(self, cell, x, y, side=SAME, turn=pya.DTrans.R0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), side * pya.DTrans(turn, x, y)))

    def boxes_of(self, cell, name):
        shapes = pya.Region(cell.begin_shapes_rec(self.layer(name))).merged().each()
        return sorted(polygon.bbox().to_dtype(self.layout.dbu) for polygon in shapes)

    def shapes_of(self, cell, name):
        shapes = pya.Region(cell.begin_shapes_rec(self.layer(name))).merged().each()
        return sorted(shapes, key=lambda polygon: polygon.bbox().left)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
