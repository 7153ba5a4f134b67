import klayout.db as kdb
import pytest

from clampedramp.canvas import Canvas
from clampedramp.ring import TAP_WIDTH, draw_ring
from clampedramp.route import AREA, CUTS, ROUTING, WIDTH, strap, via_stack, wire
from clampedramp.tech import DBU, RULES

INNER = (0.0, 0.0, 4.0, 3.0)
CUT_LAYERS = [cut["layer"] for cut in CUTS]


def region(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def dbu(value):
    return round(value / DBU)


def box(x0, y0, x1, y1):
    return kdb.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def margins(outer, inner):
    return (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


# WIRES

@pytest.mark.parametrize("layer", ROUTING)
def test_straight_wire_has_the_rule_width_and_extended_ends(layer):
    canvas = Canvas("TOP")
    wire(canvas, layer, [(0, 0), (2, 0)])
    wire(canvas, layer, [(5, 0), (5, 3)])
    half = RULES[WIDTH[layer]] / 2
    shapes = region(canvas, layer)
    assert shapes.count() == 2
    assert {polygon.bbox() for polygon in shapes.each()} == {
        box(-half, -half, 2 + half, half), box(5 - half, -half, 5 + half, 3 + half)}


def test_wider_wire_keeps_its_width():
    canvas = Canvas("TOP")
    wire(canvas, "met3", [(0, 0), (0, 2)], width=0.5)
    assert region(canvas, "met3").bbox() == box(-0.25, -0.25, 0.25, 2.25)


def test_l_wire_is_one_polygon_with_a_filled_corner():
    canvas = Canvas("TOP")
    wire(canvas, "met2", [(0, 0), (2, 0), (2, 3)])
    shapes = region(canvas, "met2")
    half = RULES["m2.1"] / 2
    assert shapes.count() == 1
    assert next(shapes.each()).num_points() == 6
    assert shapes.bbox() == box(-half, -half, 2 + half, 3 + half)
    assert (kdb.Region(box(2 - half, -half, 2 + half, half)) - shapes).is_empty()


# VIA STACKS

def test_full_stack_has_one_centred_cut_of_each_kind_enclosed_by_the_rules():
    canvas = Canvas("TOP")
    via_stack(canvas, 1.0, 2.0, "li", "met4")
    for k, cut in enumerate(CUTS):
        cuts = region(canvas, cut["layer"])
        assert cuts.count() == 1
        assert cuts.bbox().center() == kdb.Point(dbu(1.0), dbu(2.0))
        for metal, (every, two) in ((ROUTING[k], cut["lower"]), (ROUTING[k + 1], cut["upper"])):
            left, bottom, right, top = margins(region(canvas, metal).bbox(), cuts.bbox())
            assert min(left, bottom, right, top) >= dbu(RULES[every])
            assert min(left, right) >= dbu(RULES[two]) or min(bottom, top) >= dbu(RULES[two])


@pytest.mark.parametrize("layer", ROUTING)
def test_every_pad_of_a_full_stack_is_one_box_that_meets_width_and_area(layer):
    canvas = Canvas("TOP")
    via_stack(canvas, 0, 0, "li", "met4")
    pads = region(canvas, layer)
    assert pads.count() == 1 and next(pads.each()).is_box()
    assert min(pads.bbox().width(), pads.bbox().height()) >= dbu(RULES[WIDTH[layer]])
    assert pads.area() * DBU * DBU >= RULES[AREA[layer]] - 1e-9


def test_met2_to_met3_stack_has_only_via2():
    canvas = Canvas("TOP")
    via_stack(canvas, 0, 0, "met2", "met3")
    drawn = {layer: region(canvas, layer).count() for layer in ROUTING + tuple(CUT_LAYERS)}
    assert drawn == {"li": 0, "mcon": 0, "met1": 0, "via": 0, "met2": 1, "via2": 1, "met3": 1, "via3": 0, "met4": 0}


def test_stack_returns_its_layers_bottom_to_top():
    drawn = via_stack(Canvas("TOP"), 0, 0, "li", "met4")
    assert list(drawn) == ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


def test_horizontal_stack_stretches_its_pads_along_x():
    canvas = Canvas("TOP")
    via_stack(canvas, 0, 0, "met1", "met2", direction="horizontal")
    pad = region(canvas, "met1").bbox()
    assert pad.width() > pad.height()


# RING STRAPS

@pytest.mark.parametrize("side, point, end", [
    ("left", (-3.0, 1.5), (-TAP_WIDTH / 2, 1.5)),
    ("right", (7.0, 1.0), (4 + TAP_WIDTH / 2, 1.0)),
    ("bottom", (2.0, -2.0), (2.0, -TAP_WIDTH / 2)),
    ("top", (0.5, 5.0), (0.5, 3 + TAP_WIDTH / 2)),
])
def test_met3_strap_reaches_the_ring_met1_centre_line_and_lands_a_via_there(side, point, end):
    canvas = Canvas("TOP")
    draw_ring(canvas, INNER, "ptap", "VSS")
    band = region(canvas, "met1")
    strap(canvas, INNER, side, point, "met3")
    line = kdb.Region(kdb.Box(kdb.Point(dbu(point[0]), dbu(point[1])), kdb.Point(dbu(end[0]), dbu(end[1]))))
    assert (line.sized(1) - region(canvas, "met3")).is_empty()
    for layer in ("via", "via2"):
        assert region(canvas, layer).bbox().center() == kdb.Point(dbu(end[0]), dbu(end[1]))
    assert (region(canvas, "via").sized(dbu(RULES["via.4a"])) - band).is_empty()


@pytest.mark.parametrize("layer", ["li", "met1"])
def test_strap_at_or_below_met1_needs_no_via(layer):
    canvas = Canvas("TOP")
    draw_ring(canvas, INNER, "ptap", "VSS")
    drawn = strap(canvas, INNER, "left", (-2.0, 1.0), layer)
    assert list(drawn) == [layer]
    assert region(canvas, "via").is_empty()
    assert drawn[layer][0][2] == pytest.approx(-TAP_WIDTH / 2 + RULES[WIDTH[layer]] / 2)


# BAD ARGUMENTS

BAD = [
    ("layer", lambda canvas: wire(canvas, "met7", [(0, 0), (1, 0)])),
    ("layer", lambda canvas: wire(canvas, "via", [(0, 0), (1, 0)])),
    ("points", lambda canvas: wire(canvas, "met1", [(0, 0), (0, 0)])),
    ("points", lambda canvas: wire(canvas, "met1", [(0, 0), (1, 1)])),
    ("points", lambda canvas: wire(canvas, "met1", [(0, 0), (1, 0), (2, 0)])),
    ("points", lambda canvas: wire(canvas, "met1", [(0, 0)])),
    ("width", lambda canvas: wire(canvas, "met3", [(0, 0), (1, 0)], width=0.2)),
    ("width", lambda canvas: wire(canvas, "met1", [(0, 0), (1, 0)], width=0.145)),
    ("bottom", lambda canvas: via_stack(canvas, 0, 0, "met3", "met2")),
    ("bottom", lambda canvas: via_stack(canvas, 0, 0, "met1", "met1")),
    ("bottom", lambda canvas: via_stack(canvas, 0, 0, "poly", "met1")),
    ("top", lambda canvas: via_stack(canvas, 0, 0, "li", "met5")),
    ("top", lambda canvas: via_stack(canvas, 0, 0, "li", "via2")),
    ("direction", lambda canvas: via_stack(canvas, 0, 0, "li", "met1", direction="diagonal")),
    ("side", lambda canvas: strap(canvas, INNER, "middle", (-2, 1), "met2")),
    ("point", lambda canvas: strap(canvas, INNER, "left", (2, 1), "met2")),
    ("point", lambda canvas: strap(canvas, INNER, "left", (-0.2, 1), "met2")),
    ("point", lambda canvas: strap(canvas, INNER, "left", (6, 1), "met2")),
    ("point", lambda canvas: strap(canvas, INNER, "left", (-2, 5), "met2")),
    ("point", lambda canvas: strap(canvas, INNER, "top", (2, -2), "met2")),
    ("layer", lambda canvas: strap(canvas, INNER, "left", (-2, 1), "mcon")),
    ("width", lambda canvas: strap(canvas, INNER, "left", (-2, 1), "met4", width=0.2)),
]


@pytest.mark.parametrize("argument, call", BAD)
def test_bad_argument_raises_naming_it(argument, call):
    with pytest.raises(ValueError, match=argument):
        call(Canvas("TOP"))
