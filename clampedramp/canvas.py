"""Thin drawing layer over klayout.db, in um."""

import klayout.db as kdb

from .tech import DBU, LAYERS, snap


class Canvas:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = DBU
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ties = []
        self.straps = []

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {x0}, {y0}, {x1}, {y1}")
        shape = kdb.DBox(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return (left, bottom, right, top)

    def square(self, layer, cx, cy, size):
        half = size / 2
        return self.box(layer, cx - half, cy - half, cx + half, cy + half)

    def pin(self, metal, net, box):
        """Label a drawn metal box as a port: pin shape and text."""
        x0, y0, x1, y1 = box
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        text = kdb.DText(net, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.shapes(self.layer(f"{metal}.label")).insert(text)

    def place(self, other, dx=0.0, dy=0.0):
        trans = kdb.DCplxTrans(1.0, 0, False, snap(dx), snap(dy))
        self.cell.insert(kdb.DCellInstArray(other.cell.cell_index(), trans))
        for mine, theirs in ((self.ties, other.ties), (self.straps, other.straps)):
            for item in theirs:
                x0, y0, x1, y1 = item["box"]
                mine.append(dict(item, box=(x0 + dx, y0 + dy, x1 + dx, y1 + dy)))

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def bbox_of(self, names):
        region = kdb.Region()
        for name in names:
            region += kdb.Region(self.cell.begin_shapes_rec(self.layer(name)))
        box = region.bbox()
        if box.empty():
            return None
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    def write(self, path, flat=True):
        """Write this cell as the only top cell; a flat copy puts every label in it."""
        if flat:
            self.cell.flatten(True)
        options = kdb.SaveLayoutOptions()
        options.add_cell(self.cell.cell_index())
        options.format = "GDS2"
        self.layout.write(str(path), options)
