"""Wires, via stacks and ring straps on li and met1 to met4."""

from .ring import TAP_WIDTH
from .tech import GRID, RULES, snap, snap_up

R = RULES

# LAYERS, BOTTOM TO TOP
ROUTING = ("li", "met1", "met2", "met3", "met4")
WIDTH = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}

# The cut between ROUTING[k] and ROUTING[k + 1], and its enclosure by each metal as the rules
# on all sides and on two opposite sides.
CUTS = (
    {"layer": "mcon", "size": "ct.1", "lower": ("ct.4", "ct.4"), "upper": ("m1.4", "m1.5")},
    {"layer": "via", "size": "via.1a", "lower": ("via.4a", "via.5a"), "upper": ("m2.4", "m2.5")},
    {"layer": "via2", "size": "via2.1a", "lower": ("via2.4", "via2.5"), "upper": ("m3.4", "m3.4")},
    {"layer": "via3", "size": "via3.1", "lower": ("via3.4", "via3.5"), "upper": ("m4.3", "m4.3")},
)

DIRECTIONS = ("horizontal", "vertical")
SIDES = ("left", "right", "bottom", "top")


def level(layer, argument):
    if layer not in ROUTING:
        raise ValueError(f"{argument} {layer!r} is not a routing layer; use one of {', '.join(ROUTING)}")
    return ROUTING.index(layer)


def wire_width(layer, width):
    rule = WIDTH[layer]
    if width is None:
        return R[rule]
    if width < R[rule] - 1e-9:
        raise ValueError(f"width {width} um is under {R[rule]} um, the {layer} width ({rule})")
    steps = width / (2 * GRID)
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"width {width} um is no multiple of {2 * GRID:.2f} um, so a centred wire "
                         f"would leave the {GRID} um grid")
    return width


# WIRES

def wire(canvas, layer, points, width=None):
    """Draw a straight wire through two points or an L through three, ends extended by half the width."""
    level(layer, "layer")
    width = wire_width(layer, width)
    if len(points) not in (2, 3):
        raise ValueError(f"points {points} must be two (straight) or three (L-shaped)")
    corners = [(snap(x), snap(y)) for x, y in points]
    segments = list(zip(corners, corners[1:]))
    for (x0, y0), (x1, y1) in segments:
        if x0 == x1 and y0 == y1:
            raise ValueError(f"points {points} hold a segment of zero length at ({x0}, {y0})")
        if x0 != x1 and y0 != y1:
            raise ValueError(f"points {points} hold a diagonal segment from ({x0}, {y0}) to ({x1}, {y1})")
    if len(segments) == 2:
        (a, b), (_, c) = segments
        if (a[1] == b[1]) == (b[1] == c[1]):
            raise ValueError(f"points {points} do not turn a corner; an L has one horizontal and one vertical segment")
    half = width / 2
    boxes = []
    for (x0, y0), (x1, y1) in segments:
        boxes.append(canvas.box(layer, min(x0, x1) - half, min(y0, y1) - half,
                                max(x0, x1) + half, max(y0, y1) + half))
    return boxes


# VIA STACKS

def pad(metal, enclosed):
    """Half sizes across and along of a pad on `metal` around the cuts `enclosed`."""
    across = max(R[size] / 2 + R[every] for size, (every, _) in enclosed)
    along = max(R[size] / 2 + R[two] for size, (_, two) in enclosed)
    across = snap_up(max(across, R[WIDTH[metal]] / 2))
    along = snap_up(max(along, across, R[AREA[metal]] / (4 * across)))
    return across, along


def via_stack(canvas, x, y, bottom, top, direction="vertical"):
    """Draw the cuts and pads from `bottom` to `top` centred on (x, y); pads take the two-side
    enclosure and grow for area in `direction`. Returns the boxes per layer, bottom to top."""
    low = level(bottom, "bottom")
    high = level(top, "top")
    if high <= low:
        raise ValueError(f"bottom {bottom!r} must lie below top {top!r}")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    x, y = snap(x), snap(y)
    drawn = {}
    for index in range(low, high + 1):
        metal = ROUTING[index]
        enclosed = []
        if index > low:
            enclosed.append((CUTS[index - 1]["size"], CUTS[index - 1]["upper"]))
        if index < high:
            enclosed.append((CUTS[index]["size"], CUTS[index]["lower"]))
        across, along = pad(metal, enclosed)
        half_x, half_y = (along, across) if direction == "horizontal" else (across, along)
        drawn[metal] = [canvas.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)]
        if index < high:
            cut = CUTS[index]
            drawn[cut["layer"]] = [canvas.square(cut["layer"], x, y, R[cut["size"]])]
    return drawn


# RING STRAPS

def strap(canvas, inner, side, point, layer, width=None):
    """Draw a strap from `point`, outside the ring drawn around `inner` by draw_ring, straight
    onto the centre line of the ring's met1 band on `side`, with a via stack down to met1 there
    when `layer` lies above met1. Returns the boxes per layer."""
    index = level(layer, "layer")
    width = wire_width(layer, width)
    if side not in SIDES:
        raise ValueError(f"side {side!r} is not one of {', '.join(SIDES)}")
    x0, y0, x1, y1 = (snap(v) for v in inner)
    outer = (snap(x0 - TAP_WIDTH), snap(y0 - TAP_WIDTH), snap(x1 + TAP_WIDTH), snap(y1 + TAP_WIDTH))
    middle = TAP_WIDTH / 2
    centre = (snap(x0 - middle), snap(y0 - middle), snap(x1 + middle), snap(y1 + middle))
    px, py = snap(point[0]), snap(point[1])
    if outer[0] <= px <= outer[2] and outer[1] <= py <= outer[3]:
        raise ValueError(f"point ({px}, {py}) lies inside the ring, whose tap spans "
                         f"({outer[0]:.3f}, {outer[1]:.3f}) to ({outer[2]:.3f}, {outer[3]:.3f})")

    # POINT FACING THE SIDE
    if side in ("left", "right"):
        beyond = px < outer[0] if side == "left" else px > outer[2]
        facing = beyond and centre[1] <= py <= centre[3]
        end = (centre[0] if side == "left" else centre[2], py)
        span = f"y from {centre[1]:.3f} to {centre[3]:.3f}"
    else:
        beyond = py < outer[1] if side == "bottom" else py > outer[3]
        facing = beyond and centre[0] <= px <= centre[2]
        end = (px, centre[1] if side == "bottom" else centre[3])
        span = f"x from {centre[0]:.3f} to {centre[2]:.3f}"
    if not facing:
        raise ValueError(f"point ({px}, {py}) does not face the {side} side of the ring, "
                         f"which needs it beyond the tap and {span}")

    drawn = {layer: wire(canvas, layer, [(px, py), end], width)}
    if index > ROUTING.index("met1"):
        direction = "vertical" if side in ("left", "right") else "horizontal"
        for name, boxes in via_stack(canvas, end[0], end[1], "met1", layer, direction).items():
            drawn.setdefault(name, []).extend(boxes)
    return drawn
