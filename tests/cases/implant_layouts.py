from clampedramp.tech import RULES
from tests.cases.ring_layouts import Sketch, region

ENCLOSURE = RULES["nsd.5a"]
LENGTH = 2.0
HEIGHT = {"diff": 0.5, "tap": 0.41}


def doped_bar(sketch, layer, implant, end=ENCLOSURE, x=0.0, y=0.0, cell=None):
    """Draw a bar whose implant overlaps it by the rule, and by end at its right end."""
    box = (x, y, x + LENGTH, y + HEIGHT[layer])
    sketch.draw(layer, region(box), cell)
    if implant:
        implant_box = (x - ENCLOSURE, y - ENCLOSURE, x + LENGTH + end, y + HEIGHT[layer] + ENCLOSURE)
        sketch.draw(implant, region(implant_box), cell)
    return box


def bar(path, layer, implant, end=ENCLOSURE):
    sketch = Sketch()
    doped_bar(sketch, layer, implant, end)
    return sketch.write(path)


def butted(path, diff_implant, tap_implant, tap_height=None):
    """Diff bar with a tap abutting its right end, each implant stopping at the joint."""
    sketch = Sketch()
    height = HEIGHT["diff"]
    tap_height = height if tap_height is None else tap_height
    joint = LENGTH
    sketch.draw("diff", region((0.0, 0.0, joint, height)))
    sketch.draw("tap", region((joint, 0.0, joint + 0.41, tap_height)))
    sketch.draw(diff_implant, region((-ENCLOSURE, -ENCLOSURE, joint, height + ENCLOSURE)))
    sketch.draw(tap_implant, region((joint, -ENCLOSURE, joint + 0.41 + ENCLOSURE, height + ENCLOSURE)))
    return sketch.write(path)
