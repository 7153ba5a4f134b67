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
LICON = RULES["licon.1"]
LICON_PITCH = RULES["licon.1"] + RULES["licon.2"]
MCON = RULES["ct.1"]
MCON_PITCH = RULES["ct.1"] + RULES["ct.2"]
CUT_MARGIN = RULES["licon.7"]


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def region(box):
    return kdb.Region(kdb.DBox(*box).to_itype(DBU))


def spread(low, high, size, pitch, bare=0.0):
    """Cut positions from low to high, centred, or leaving `bare` um empty at the middle."""
    if not bare:
        count = int((high - low - size) / pitch + 1e-6) + 1
        start = low + (high - low - size - (count - 1) * pitch) / 2
        return [start + k * pitch for k in range(count)]
    middle = (low + high) / 2
    above = middle + bare / 2
    below = middle - bare / 2 - size
    count_above = int((high - size - above) / pitch + 1e-6) + 1
    count_below = int((below - low) / pitch + 1e-6) + 1
    return [below - k * pitch for k in range(count_below)] + [above + k * pitch for k in range(count_above)]


def bands(tap):
    """Boxes in um that tile a tap region, for contacting a ring of any outline."""
    boxes = []
    for polygon in tap.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return boxes


class Sketch:
    def __init__(self, name="TOP"):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def draw(self, layer, shapes, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(*LAYERS[layer])).insert(shapes)

    def label(self, layer, net, x, y, cell=None):
        target = cell or self.cell
        target.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DText(net, x, y))

    def cuts(self, layer, box, size, pitch, bare=0.0):
        """Square cuts along the middle of a band, keeping licon.7 from its ends."""
        x1, y1, x2, y2 = box
        if x2 - x1 >= y2 - y1:
            middle = (y1 + y2) / 2
            for x in spread(x1 + CUT_MARGIN, x2 - CUT_MARGIN, size, pitch, bare):
                self.draw(layer, region((x, middle - size / 2, x + size, middle + size / 2)))
        else:
            middle = (x1 + x2) / 2
            for y in spread(y1 + CUT_MARGIN, y2 - CUT_MARGIN, size, pitch, bare):
                self.draw(layer, region((middle - size / 2, y, middle + size / 2, y + size)))

    def strap(self, boxes, net="B", contacts=True, li=True, mcon=True, metal=True, bare=0.0):
        """Licon, li, mcon and met1 over tap bands, with `bare` um left uncontacted in the last."""
        for index, box in enumerate(boxes):
            if contacts:
                self.cuts("licon", box, LICON, LICON_PITCH, bare if index == len(boxes) - 1 else 0.0)
            if li:
                self.draw("li", region(box))
            if mcon:
                self.cuts("mcon", box, MCON, MCON_PITCH)
            if metal:
                self.draw("met1", region(box))

        # Port label on the first band
        x1, y1, x2, y2 = boxes[0]
        if net and metal:
            self.label("met1.label", net, (x1 + x2) / 2, (y1 + y2) / 2)
        elif net and li:
            self.label("li.label", net, (x1 + x2) / 2, (y1 + y2) / 2)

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

    def ring(self, kind, around=DEVICE, gap=0.0, overlap=None, corners=True, well="full", **strap_options):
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

        # Contacts and metal, right side last
        sides = [
            (outer[0], outer[1], outer[2], hole[1]),
            (outer[0], hole[3], outer[2], outer[3]),
            (outer[0], hole[1], hole[0], hole[3]),
            (hole[2], hole[1], outer[2], hole[3]),
        ]
        self.strap(sides, **strap_options)
        return outer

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
