"""Synthetic device and guard-ring layouts for the ring check tests."""

import klayout.db as kdb

from clampedramp.tech import DBU, LAYERS, RULES

DEVICE = (0.0, 0.0, 1.0, 0.5)
GATE_LENGTH = RULES["poly.1a"]
POLY_EXTENSION = RULES["poly.8"]
IMPLANT_ENCLOSURE = RULES["nsd.5a"]
WELL_ENCLOSURE = RULES["difftap.10"]
DEVICE_WELL_ENCLOSURE = 0.3
TAP_WIDTH = 0.41
CLEARANCE = 0.7


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def region(box):
    return kdb.Region(kdb.DBox(*box).to_itype(DBU))


class Sketch:
    def __init__(self, name="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def draw(self, layer, shapes, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(*LAYERS[layer])).insert(shapes)

    def mos(self, kind, x=0.0, y=0.0, well=False, cell=None):
        width = DEVICE[2] - DEVICE[0]
        height = DEVICE[3] - DEVICE[1]
        diff = (x, y, x + width, y + height)
        gate_left = x + (width - GATE_LENGTH) / 2
        poly = (gate_left, y - POLY_EXTENSION, gate_left + GATE_LENGTH, y + height + POLY_EXTENSION)
        implant = "nsdm" if kind == "nfet" else "psdm"

        self.draw("diff", region(diff), cell)
        self.draw("poly", region(poly), cell)
        self.draw(implant, region(grow(diff, IMPLANT_ENCLOSURE)), cell)
        if well:
            self.draw("nwell", region(grow(diff, DEVICE_WELL_ENCLOSURE)), cell)

    def ring(self, kind, around=DEVICE, gap=0.0, overlap=None, corners=True, well="full"):
        hole = grow(around, CLEARANCE)
        outer = grow(hole, TAP_WIDTH)
        annulus = region(outer) - region(hole)

        # Sides meeting at corners only
        if not corners:
            for x, y in ((outer[0], outer[1]), (outer[0], hole[3]), (hole[2], outer[1]), (hole[2], hole[3])):
                annulus -= region((x, y, x + TAP_WIDTH, y + TAP_WIDTH))

        # Two halves
        if overlap is None:
            pieces = [annulus]
        else:
            middle = (outer[0] + outer[2]) / 2
            left = (outer[0], outer[1], middle + overlap / 2, outer[3])
            right = (middle - overlap / 2, outer[1], outer[2], outer[3])
            pieces = [annulus & region(left), annulus & region(right)]

        # Gap through the right side
        if gap:
            middle = (outer[1] + outer[3]) / 2
            cut = region((hole[2] - 0.1, middle - gap / 2, outer[2] + 0.1, middle + gap / 2))
            pieces = [piece - cut for piece in pieces]

        for piece in pieces:
            self.draw("tap", piece)
        implant_ring = region(grow(outer, IMPLANT_ENCLOSURE)) - region(grow(hole, -IMPLANT_ENCLOSURE))
        self.draw("psdm" if kind == "p" else "nsdm", implant_ring)

        # Nwell under n-tap rings
        if kind == "n" and well == "full":
            self.draw("nwell", region(grow(outer, WELL_ENCLOSURE)))
        elif kind == "n" and well == "ring":
            self.draw("nwell", region(grow(outer, WELL_ENCLOSURE)) - region(grow(hole, -WELL_ENCLOSURE)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def nmos_in_ring(path, **ring_options):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", **ring_options)
    return sketch.write(path)


def pmos_in_ring(path, **ring_options):
    sketch = Sketch()
    sketch.mos("pfet")
    sketch.ring("n", **ring_options)
    return sketch.write(path)
