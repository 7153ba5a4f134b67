"""Guard rings: p-tap on VSS for NMOS, n-tap in n-well on VDD for PMOS."""

from .canvas import Canvas
from .tech import RULES, snap

R = RULES

TAP_WIDTH = R["licon.1"] + 2 * R["licon.7"]
LI_WIDTH = R["licon.1"] + 2 * R["li.5"]
MET1_WIDTH = R["ct.1"] + 2 * R["m1.5"]
CLEARANCE = 0.30                   # core implant edge to the inner tap edge
MIN_INNER = 1.0

KINDS = {
    "ptap": {"implant": "psdm", "well": False, "net": "VSS"},
    "ntap": {"implant": "nsdm", "well": True, "net": "VDD"},
}

CORE_LAYERS = ["diff", "poly", "licon", "npc", "nsdm", "psdm", "li", "mcon", "met1", "via", "met2"]


def check_reach(core, advice):
    """Refuse a core whose middle lies farther than lu.2 from the ring around it."""
    x0, y0, x1, y1 = core.bbox()
    narrower = min(x1 - x0, y1 - y0) + 2 * CLEARANCE
    if narrower / 2 > R["lu.2"]:
        raise ValueError(f"the array is {x1 - x0:.2f} x {y1 - y0:.2f} um, and its narrower side must stay "
                         f"under {2 * R['lu.2'] - 2 * CLEARANCE:.1f} um to keep every device within "
                         f"{R['lu.2']} um of the ring (lu.2); {advice}")


def annulus(canvas, layer, inner, width):
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    canvas.box(layer, outer[0], outer[1], outer[2], y0)
    canvas.box(layer, outer[0], y1, outer[2], outer[3])
    canvas.box(layer, outer[0], y0, x0, y1)
    canvas.box(layer, x1, y0, outer[2], y1)
    return outer


def centred(low, high, size, pitch):
    count = int((high - low - size) / pitch + 1e-6) + 1
    used = size + (count - 1) * pitch
    start = snap(low + (high - low - used) / 2)
    return [snap(start + k * pitch) for k in range(count)]


def cuts(canvas, layer, inner, band, size, pitch, margin):
    """Contacts along the centre line of a ring band."""
    x0, y0, x1, y1 = inner
    middle = band / 2
    for cy in (y0 - middle, y1 + middle):
        for x in centred(x0 - band + margin, x1 + band - margin, size, pitch):
            canvas.box(layer, x, cy - size / 2, x + size, cy + size / 2)
    for cx in (x0 - middle, x1 + middle):
        for y in centred(y0 + margin, y1 - margin, size, pitch):
            canvas.box(layer, cx - size / 2, y, cx + size / 2, y + size)


def draw_ring(canvas, inner, kind, net):
    """Draw a closed ring whose tap encloses the box `inner`."""
    spec = KINDS[kind]
    x0, y0, x1, y1 = (snap(v) for v in inner)
    if x1 - x0 < MIN_INNER or y1 - y0 < MIN_INNER:
        raise ValueError(f"ring inner size must be at least {MIN_INNER} um on each side")
    inner = (x0, y0, x1, y1)
    outer = annulus(canvas, "tap", inner, TAP_WIDTH)
    enclose = R["nsd.5a"]
    annulus(canvas, spec["implant"], (x0 + enclose, y0 + enclose, x1 - enclose, y1 - enclose),
            TAP_WIDTH + 2 * enclose)
    if spec["well"]:
        well = R["difftap.10"]
        canvas.box("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    inset = (TAP_WIDTH - LI_WIDTH) / 2
    li_inner = (x0 - inset, y0 - inset, x1 + inset, y1 + inset)
    annulus(canvas, "li", li_inner, LI_WIDTH)
    inset = (TAP_WIDTH - MET1_WIDTH) / 2
    met1_inner = (x0 - inset, y0 - inset, x1 + inset, y1 + inset)
    annulus(canvas, "met1", met1_inner, MET1_WIDTH)

    cuts(canvas, "licon", inner, TAP_WIDTH, R["licon.1"], R["licon.1"] + R["licon.2"], R["licon.7"])
    cuts(canvas, "mcon", inner, TAP_WIDTH, R["ct.1"], R["ct.1"] + R["ct.2"], R["licon.7"])

    label = (met1_inner[0], met1_inner[1] - MET1_WIDTH, met1_inner[2], met1_inner[1])
    canvas.pin("met1", net, label)
    return {"outer": outer, "inner": inner, "li_inner": li_inner}


def ring_cell(name, kind, width, height, net=None):
    """A ring on its own, with an empty inside of width x height um."""
    canvas = Canvas(name)
    net = net or KINDS[kind]["net"]
    draw_ring(canvas, (0, 0, width, height), kind, net)
    return canvas


def wrap(core, kind, net, name=None):
    """Place a core cell inside a ring of its own and tie its dummies to the ring."""
    canvas = Canvas(name or f"{core.name}_ring", core.layout)
    canvas.place(core)
    box = canvas.bbox_of(CORE_LAYERS)
    inner = (box[0] - CLEARANCE, box[1] - CLEARANCE, box[2] + CLEARANCE, box[3] + CLEARANCE)
    ring = draw_ring(canvas, inner, kind, net)
    li_inner = ring["li_inner"]
    for tie in canvas.ties:
        if tie["net"] != net:
            raise ValueError(f"tie of net {tie['net']} inside a ring on {net}")
        x0, y0, x1, y1 = tie["box"]
        if tie["edge"] == "left":
            canvas.box("li", li_inner[0] - 0.01, y0, x0 + 0.01, y1)
        else:
            canvas.box("li", x1 - 0.01, y0, li_inner[2] + 0.01, y1)
    canvas.ties = []

    # BUSES ON THE RING NET
    half_via = R["via.1a"] / 2
    for strap in canvas.straps:
        if strap["net"] != net:
            raise ValueError(f"strap of net {strap['net']} to a ring on {net}")
        x0, y0, x1, y1 = strap["box"]
        cy = (y0 + y1) / 2
        if strap["edge"] == "left":
            x = (ring["outer"][0] + ring["inner"][0]) / 2
            canvas.box("met2", x - half_via - R["m2.5"], y0, x0 + 0.01, y1)
        else:
            x = (ring["outer"][2] + ring["inner"][2]) / 2
            canvas.box("met2", x1 - 0.01, y0, x + half_via + R["m2.5"], y1)
        canvas.box("via", x - half_via, cy - half_via, x + half_via, cy + half_via)
    canvas.straps = []
    return canvas
