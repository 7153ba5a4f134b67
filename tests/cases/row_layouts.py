"""Row cells for the row tap check tests: the ramp's logic cells, edited copies and gate and tap sketches."""

import klayout.db as kdb

from clampedramp.ramp import logic
from clampedramp.ramp.cells import read_sizes
from clampedramp.tech import LAYERS
from tests.cases.ring_layouts import (DEVICE, DEVICE_WELL_ENCLOSURE, IMPLANT_ENCLOSURE, TAP_WIDTH, Sketch, grow,
                                      region)

STRIP_OVERHANG = 1.0
WELL_CUT = 0.05


def build_logic(out):
    """Every logic cell as clampedramp.ramp.logic draws it, {name: gds path}."""
    sizes = read_sizes()
    paths = {}
    for name in logic.cell_names(sizes):
        paths[name] = out / f"{name}.gds"
        logic.draw(name, sizes).write(paths[name])
    return paths


class Copy:
    """A GDS copy read with klayout.db, edited shape by shape and written elsewhere."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cells()[0]

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def lower(self, shape):
        """Whether a shape lies in the lower half of the cell, the VSS side."""
        return shape.bbox().center().y < self.cell.bbox().center().y

    def n_tap(self):
        return [shape.bbox() for shape in self.shapes("tap").each() if not self.lower(shape)]

    def delete(self, name, keep=lambda shape: False):
        shapes = self.shapes(name)
        for shape in [shape for shape in shapes.each() if not keep(shape)]:
            shapes.erase(shape)

    def write(self, path):
        self.layout.write(str(path))
        return path


def without_p_tap(path, out):
    copy = Copy(path)
    copy.delete("tap", keep=lambda shape: not copy.lower(shape))
    return copy.write(out)


def without_n_tap(path, out):
    copy = Copy(path)
    copy.delete("tap", keep=copy.lower)
    return copy.write(out)


def without_n_tap_licons(path, out):
    copy = Copy(path)
    strips = copy.n_tap()
    copy.delete("licon", keep=lambda shape: not any(strip.contains(shape.bbox().center()) for strip in strips))
    return copy.write(out)


def without_label(path, out, net):
    copy = Copy(path)
    copy.delete("met1.label", keep=lambda shape: shape.text_string != net)
    return copy.write(out)


def nwell_cut_below_n_tap(path, out):
    """The nwell split between the p row and the n-tap, one piece holding the gates and one the tap."""
    copy = Copy(path)
    poly_top = kdb.Region(copy.shapes("poly")).bbox().top
    n_tap_bottom = min(strip.bottom for strip in copy.n_tap())
    middle = (poly_top + n_tap_bottom) // 2
    half = round(WELL_CUT / 2 / copy.layout.dbu)
    well = kdb.Region(copy.shapes("nwell"))
    cut = kdb.Region(kdb.Box(well.bbox().left, middle - half, well.bbox().right, middle + half))
    assert poly_top < middle - half and middle + half < n_tap_bottom
    copy.delete("nwell")
    copy.shapes("nwell").insert(well - cut)
    return copy.write(out)


def gate_and_tap(path, kind, distance):
    """A gate and a contacted tap strip on a port, the strip `distance` um above the gate's far edge."""
    sketch = Sketch()
    sketch.mos("nfet" if kind == "n" else "pfet")
    x1, y1, x2, y2 = DEVICE
    strip = (x1 - STRIP_OVERHANG, y1 + distance, x2 + STRIP_OVERHANG, y1 + distance + TAP_WIDTH)
    sketch.draw("tap", region(strip))
    sketch.draw("psdm" if kind == "n" else "nsdm", region(grow(strip, IMPLANT_ENCLOSURE)))
    sketch.strap([strip], net="VSS" if kind == "n" else "VDD")
    if kind == "p":
        sketch.draw("nwell", region(grow((strip[0], y1, strip[2], strip[3]), DEVICE_WELL_ENCLOSURE)))
    return sketch.write(path)


def relabelled(path, out, net, other):
    """Every met1 label `net` renamed `other`."""
    copy = Copy(path)
    shapes = copy.shapes("met1.label")
    for shape in [shape for shape in shapes.each() if shape.text_string == net]:
        text = shape.text
        shapes.erase(shape)
        shapes.insert(kdb.Text(other, text.trans))
    return copy.write(out)
