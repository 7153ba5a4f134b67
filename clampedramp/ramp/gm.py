"""The ramp's transconductor ramp_gm, a folded cascode on the pair_nfet_quad_gm input pair, drawn from ramp/sizing.toml.

The PMOS ring along the top holds the long sources and, under them, the
cascodes and the power-on lift. The input pair sits bottom left in its own
ring, and the NMOS ring bottom right holds the cascodes over the mirror's two
rows and the tail. Verticals run on met3; the signal ports end on met3 at the
top and bottom edges, and VDD and VSS are the rings' outer bands.
"""

import klayout.db as kdb

from ..canvas import Canvas
from ..fet import check_fingers, check_size
from ..library import PRIMITIVES, build
from ..netlist import Subckt
from ..pair import ROW_GAP
from ..ring import CLEARANCE, MET1_WIDTH, TAP_WIDTH, check_reach, wrap
from ..route import CUTS, pad, via_stack, wire
from ..row import Gate, Row
from ..tech import DBU, LAYERS, RULES, snap, snap_up

R = RULES
NAME = "ramp_gm"
PORTS = ["INP", "INN", "OUT", "NBIAS", "PSOURCE", "PCAS", "NCAS", "READY", "VDD", "VSS"]
PAIR = "pair_nfet_quad_gm"
PAIR_NETS = {"D1": "f1", "D2": "f2", "G1": "INP", "G2": "INN", "S": "tail", "B": "VSS"}
NFET, PFET = "nfet_01v8", "pfet_01v8"

# TRACK ORDERS
# Rows on one level share their track order, so that a net's buses line up
# across them and one met2 box joins them.
SOURCE_ORDER = {"top": ["VDD"], "bottom": ["PSOURCE", "f1", "f2"]}
MIRROR_ORDER = {"top": ["n1", "m1", "m2"], "bottom": ["VSS"]}
PCASCODE_ORDER = {"top": ["f1", "f2"], "bottom": ["PCAS", "n1", "OUT"]}
LIFT_ORDER = {"top": ["VDD"], "bottom": ["READY", "n1"]}
NCASCODE_ORDER = {"top": ["n1", "OUT"], "bottom": ["NCAS", "m1", "m2"]}
TAIL_ORDER = {"top": ["tail"], "bottom": ["NBIAS", "VSS"]}

# GAPS (um)
SIDE_GAP = 1.0                  # between two rows on one level
RING_GAP = 1.5                  # between two rings, outer shape to outer shape
# met3 verticals side by side, with their via2 pads level
COLUMN = snap_up(2 * pad("met3", [(CUTS[2]["size"], CUTS[2]["upper"])])[1] + R["m3.2"])
PIN_LENGTH = 0.6                # met3 port at the end of a vertical
LANDING = 0.2                   # met2 beyond a via2 pad's centre, to either side


# SIZES
def sized(sizes):
    """Each device's size as transconductor() takes it, checked against what the drawer can draw."""
    gm, unit = sizes["gm"], sizes["bias"]["unit"]
    devices = {
        "gm.tail": (unit, gm["tail_fingers"]),
        "gm.source": (gm["source"], gm["source"]["fingers"]),
        "gm.cascode_p": (gm["cascode_p"], gm["cascode_p"]["fingers"]),
        "gm.cascode_n": (gm["cascode_n"], gm["cascode_n"]["fingers"]),
        "gm.mirror": (gm["mirror"], gm["mirror"]["fingers"]),
        "power_on.mirror_lift": (sizes["power_on"]["mirror_lift"], sizes["power_on"]["mirror_lift"]["fingers"]),
    }
    for key, (size, fingers) in devices.items():
        try:
            check_size(size["w"], size["l"])
            check_fingers(fingers, name="fingers")
        except ValueError as error:
            raise ValueError(f"{key}: {error}") from None

    # The source row takes the sources in ABBA groups, and the mirror's two rows its sides in ABBA and BAAB.
    if devices["gm.source"][1] % 2:
        raise ValueError(f"gm.source: fingers = {devices['gm.source'][1]} must be even, "
                         "since the matched row takes the two sources in ABBA groups")
    if devices["gm.mirror"][1] % 4:
        raise ValueError(f"gm.mirror: fingers = {devices['gm.mirror'][1]} must be a multiple of 4, "
                         "since each of the mirror's two rows takes two fingers of each side in ABBA groups")
    return {key: {"w": size["w"], "l": size["l"], "fingers": fingers} for key, (size, fingers) in devices.items()}



# ROWS
def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


def matched(device, size, pattern, drains, source, gate, drain_side, order):
    """A dummy, the fingers in the order of pattern, and a dummy.

    Neighbours of one device share their drain, and neighbours of two devices
    the source. The source is the ring's net but cannot be the row's tie,
    since Row joins tie strips to the ring only at the row's ends, through
    the dummies' li; so the dummies' gates run on the source's side and onto
    its bus, which is strapped to the ring.
    """
    source_side = "top" if drain_side == "bottom" else "bottom"
    strips = [source, drains[pattern[0]]]
    for letter in pattern:
        left = strips[-1]
        if left not in (source, drains[letter]):
            raise ValueError(f"pattern {pattern} puts two drains side by side")
        strips.append(drains[letter] if left == source else source)
    strips.append(source)
    dummy = Gate(source, source_side)
    gates = [dummy] + [Gate(gate, drain_side) for _ in pattern] + [dummy]
    sides = {source: source_side, **{net: drain_side for net in drains.values()}}
    return Row(device, size["w"], size["l"], gates, strips, sides, order=order)


def plain(device, size, strips, gate, sides, order):
    """A row of one device, its gates contacted below."""
    return Row(device, size["w"], size["l"], [Gate(gate, "bottom") for _ in strips[1:]], strips, sides, order=order)


def make_rows(devices):
    """The rows of ramp_gm, undrawn; the netlist takes its junctions from them."""
    source, mirror = devices["gm.source"], devices["gm.mirror"]
    pcascode, ncascode = devices["gm.cascode_p"], devices["gm.cascode_n"]
    tail, lift = devices["gm.tail"], devices["power_on.mirror_lift"]
    return {
        # PMOS
        "source": matched(PFET, source, "ABBA" * (source["fingers"] // 2), {"A": "f1", "B": "f2"},
                          "VDD", "PSOURCE", "bottom", SOURCE_ORDER),
        "pcascode_a": plain(PFET, pcascode, alternate("f1", "n1", pcascode["fingers"]), "PCAS",
                            {"f1": "top", "n1": "bottom"}, PCASCODE_ORDER),
        "pcascode_b": plain(PFET, pcascode, alternate("f2", "OUT", pcascode["fingers"])[::-1], "PCAS",
                            {"f2": "top", "OUT": "bottom"}, PCASCODE_ORDER),
        "lift": plain(PFET, lift, alternate("VDD", "n1", lift["fingers"]), "READY",
                      {"VDD": "top", "n1": "bottom"}, LIFT_ORDER),
        # NMOS
        "ncascode_a": plain(NFET, ncascode, alternate("n1", "m1", ncascode["fingers"]), "NCAS",
                            {"n1": "top", "m1": "bottom"}, NCASCODE_ORDER),
        "ncascode_b": plain(NFET, ncascode, alternate("OUT", "m2", ncascode["fingers"])[::-1], "NCAS",
                            {"OUT": "top", "m2": "bottom"}, NCASCODE_ORDER),
        "mirror_upper": matched(NFET, mirror, "ABBA" * (mirror["fingers"] // 4), {"A": "m1", "B": "m2"},
                                "VSS", "n1", "top", MIRROR_ORDER),
        "mirror_lower": matched(NFET, mirror, "BAAB" * (mirror["fingers"] // 4), {"A": "m1", "B": "m2"},
                                "VSS", "n1", "top", MIRROR_ORDER),
        "tail": plain(NFET, tail, alternate("VSS", "tail", tail["fingers"]), "NBIAS",
                      {"VSS": "bottom", "tail": "top"}, TAIL_ORDER),
    }


# NETLIST
def netlist(sizes):
    """The subcircuit ramp_gm, every finger with the junctions of the row that draws it."""
    devices = sized(sizes)
    rows = list(make_rows(devices).values())
    block = Subckt(NAME, PORTS)
    block.lines.append(f"XPAIR {' '.join(PAIR_NETS[port] for port in ('D1', 'D2', 'G1', 'G2', 'S', 'B'))} {PAIR}")

    def mos(prefix, device, d, g, s, key):
        size = devices[key]
        body = "VSS" if device == NFET else "VDD"
        for _ in range(size["fingers"]):
            block.mos(prefix, device, d, g, s, body, size["w"], size["l"], rows)

    mos("TAIL", NFET, "tail", "NBIAS", "VSS", "gm.tail")
    for node in ("f1", "f2"):
        mos("SOURCE", PFET, node, "PSOURCE", "VDD", "gm.source")
    mos("PCASCODE", PFET, "n1", "PCAS", "f1", "gm.cascode_p")
    mos("PCASCODE", PFET, "OUT", "PCAS", "f2", "gm.cascode_p")
    mos("NCASCODE", NFET, "n1", "NCAS", "m1", "gm.cascode_n")
    mos("NCASCODE", NFET, "OUT", "NCAS", "m2", "gm.cascode_n")
    mos("MIRROR", NFET, "m1", "n1", "VSS", "gm.mirror")
    mos("MIRROR", NFET, "m2", "n1", "VSS", "gm.mirror")
    mos("LIFT", PFET, "n1", "READY", "VDD", "power_on.mirror_lift")

    # DUMMIES
    # A dummy at each row end sits on the drain of the row's outer fingers:
    # f1 in the source row, m1 and m2 in the mirror's upper and lower rows.
    for drain in ("f1", "f1"):
        size = devices["gm.source"]
        block.mos("DUM", PFET, drain, "VDD", "VDD", "VDD", size["w"], size["l"], rows)
    for drain in ("m1", "m1", "m2", "m2"):
        size = devices["gm.mirror"]
        block.mos("DUM", NFET, drain, "VSS", "VSS", "VSS", size["w"], size["l"], rows)
    return block.render()


def pair_cell(sizes):
    """(canvas, spice text) of the input pair, from the [cells] table of the sizes."""
    arguments = dict(sizes["cells"][PAIR])
    primitive = PRIMITIVES[arguments.pop("primitive")]
    return build(PAIR, {PAIR: (primitive, arguments)})


def spice(sizes):
    """The pair's subcircuit and ramp_gm's."""
    return pair_cell(sizes)[1] + netlist(sizes)


# DRAWING HELPERS
def draw_levels(canvas, levels, gap=ROW_GAP):
    """Draw levels of (row, x) bottom to top; a level's rows share the diff bottom, clear of the level below by gap."""
    y = 0.0
    below = []
    for level in levels:
        if below:
            top = max(row.w + row.extent("top") for row in below)
            y = snap(y + top + gap + max(row.extent("bottom") for row, _ in level))
        for row, x in level:
            row.draw(canvas, dx=x, dy=y)
        below = [row for row, _ in level]


def bus(row, net):
    return row.buses[net][0]


def extend(canvas, row, net, x0, x1):
    """Lengthen a row's bus along its track, which no other net of the row uses."""
    box = bus(row, net)
    row.buses[net] = [canvas.box("met2", min(box[0], x0), box[1], max(box[2], x1), box[3])]


def shifted(box, dx, dy):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def centre_y(box):
    return snap((box[1] + box[3]) / 2)


def land(canvas, box, x):
    """A via2 onto the met2 box at x, the box lengthened to hold its pad."""
    y = centre_y(box)
    canvas.box("met2", min(box[0], x - LANDING), box[1], max(box[2], x + LANDING), box[3])
    via_stack(canvas, x, y, "met2", "met3", "horizontal")
    return y


def vertical(canvas, x, boxes, end=None):
    """A met3 vertical at x through a via2 onto each box, and on to the edge at y = end."""
    ys = [land(canvas, box, x) for box in boxes]
    if end is not None:
        half = R["m3.1"] / 2
        ys.append(end + half if end < min(ys) else end - half)
    wire(canvas, "met3", [(x, min(ys)), (x, max(ys))])


def pin_at_edge(canvas, net, x, end, inward):
    half = R["m3.1"] / 2
    y0, y1 = sorted((end, end + inward * PIN_LENGTH))
    canvas.pin("met3", net, canvas.box("met3", x - half, y0, x + half, y1))


def pair_pins(canvas):
    """{net of ramp_gm: met2 box} of the pair's ports."""
    cell = canvas.cell
    boxes = kdb.Region(cell.begin_shapes_rec(canvas.layer("met2.pin")))
    pins = {}
    for text in kdb.Texts(cell.begin_shapes_rec(canvas.layer("met2.label"))).each():
        for polygon in boxes.each():
            box = polygon.bbox()
            if box.contains(text.position()):
                pins[PAIR_NETS[text.string]] = (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
    return pins


def drop_labels(layout):
    """Clear every port label of the sub-cells; the top cell carries ramp_gm's own."""
    for metal in ("li", "met1", "met2", "met3"):
        for purpose in ("pin", "label"):
            layout.clear_layer(layout.layer(*LAYERS[f"{metal}.{purpose}"]))


def strip_x(row, net):
    return [row.strip_x(index) for index, strip in enumerate(row.strips) if strip == net]


# DRAWING
def draw(sizes):
    devices = sized(sizes)
    rows = make_rows(devices)
    pair, _ = pair_cell(sizes)
    layout = pair.layout
    pins = pair_pins(pair)
    source, lift = rows["source"], rows["lift"]
    pcascode_a, pcascode_b = rows["pcascode_a"], rows["pcascode_b"]
    ncascode_a, ncascode_b = rows["ncascode_a"], rows["ncascode_b"]
    lower, upper, tail = rows["mirror_lower"], rows["mirror_upper"], rows["tail"]

    # CASCODE COLUMNS
    # The PMOS cascodes stand over the NMOS ones, side a (n1) and side b (OUT)
    # on centres spread apart. Two verticals run over each side's centre, n1
    # and m1 over a, m2 and OUT over b, and the cascodes' gate verticals
    # between the sides.
    spread = snap_up(max(3 * COLUMN, (ncascode_a.length + ncascode_b.length) / 2 + SIDE_GAP,
                         (pcascode_a.length + pcascode_b.length) / 2 + SIDE_GAP))

    # NMOS RING
    # The cascodes sit over the middle of the mirror's rows, the tail left of its lower row.
    nmos_core = Canvas(f"{NAME}_nmos_core", layout)
    a_centre = snap((lower.length - spread) / 2)
    b_centre = snap(a_centre + spread)
    draw_levels(nmos_core, [
        [(tail, -(tail.length + SIDE_GAP)), (lower, 0.0)],
        [(upper, 0.0)],
        [(ncascode_a, snap(a_centre - ncascode_a.length / 2)), (ncascode_b, snap(b_centre - ncascode_b.length / 2))],
    ])
    for row in (lower, upper):
        for net in ("n1", "m1", "m2"):
            extend(nmos_core, row, net, row.dx, row.dx + row.length)
    extend(nmos_core, ncascode_a, "NCAS", bus(ncascode_a, "NCAS")[0], bus(ncascode_b, "NCAS")[2])
    check_reach(nmos_core, "use fewer mirror fingers")
    nmos_core.straps += [{"box": bus(tail, "VSS"), "edge": "left", "net": "VSS"}]
    nmos_core.straps += [{"box": bus(row, "VSS"), "edge": "right", "net": "VSS"} for row in (lower, upper)]
    nmos = wrap(nmos_core, "ptap", "VSS", f"{NAME}_nmos")

    # PLACEMENT OF THE BOTTOM BLOCKS
    top = Canvas(NAME, layout)
    top.place(pair)
    pair_box = pair.bbox()
    nmos_box = nmos.bbox()
    nmos_dx = snap(pair_box[2] + RING_GAP - nmos_box[0])
    nmos_dy = snap(pair_box[1] - nmos_box[1])
    top.place(nmos, nmos_dx, nmos_dy)
    a_centre, b_centre = a_centre + nmos_dx, b_centre + nmos_dx
    n1_x, m1_x = snap(a_centre - COLUMN / 2), snap(a_centre + COLUMN / 2)
    m2_x, out_x = snap(b_centre - COLUMN / 2), snap(b_centre + COLUMN / 2)
    gate_x = snap((a_centre + b_centre) / 2)

    # PMOS RING
    # The source row starts the core, so that the ring's n-well lines up with the pair's left edge.
    pmos_core = Canvas(f"{NAME}_pmos_core", layout)
    pmos_dx = snap(pair_box[0] + R["nsd.5a"] + CLEARANCE + TAP_WIDTH + R["difftap.10"])
    a_left = snap(a_centre - pmos_dx - pcascode_a.length / 2)
    draw_levels(pmos_core, [
        [(lift, a_left - SIDE_GAP - lift.length), (pcascode_a, a_left),
         (pcascode_b, snap(b_centre - pmos_dx - pcascode_b.length / 2))],
        [(source, 0.0)],
    ])
    for net in ("PSOURCE", "f1", "f2"):
        extend(pmos_core, source, net, source.dx, source.dx + source.length)
    extend(pmos_core, pcascode_a, "PCAS", bus(pcascode_a, "PCAS")[0], bus(pcascode_b, "PCAS")[2])
    extend(pmos_core, pcascode_a, "n1", bus(lift, "n1")[0], bus(pcascode_a, "n1")[2])
    check_reach(pmos_core, "use shorter sources")
    pmos_core.straps += [{"box": bus(row, "VDD"), "edge": "left", "net": "VDD"} for row in (source, lift)]
    pmos = wrap(pmos_core, "ntap", "VDD", f"{NAME}_pmos")
    pmos_box = pmos.bbox()
    pmos_dy = snap(max(pair_box[3], nmos_box[3] + nmos_dy) + RING_GAP - pmos_box[1])
    top.place(pmos, pmos_dx, pmos_dy)

    def nmos_bus(row, net):
        return shifted(bus(row, net), nmos_dx, nmos_dy)

    def pmos_bus(row, net):
        return shifted(bus(row, net), pmos_dx, pmos_dy)

    bottom = pair_box[1]
    ceiling = pmos_box[3] + pmos_dy

    # CASCODE VERTICALS
    vertical(top, n1_x, [pmos_bus(pcascode_a, "n1"), nmos_bus(ncascode_a, "n1"),
                         nmos_bus(upper, "n1"), nmos_bus(lower, "n1")])
    vertical(top, m1_x, [nmos_bus(ncascode_a, "m1"), nmos_bus(upper, "m1"), nmos_bus(lower, "m1")])
    vertical(top, m2_x, [nmos_bus(ncascode_b, "m2"), nmos_bus(upper, "m2"), nmos_bus(lower, "m2")])
    vertical(top, out_x, [pmos_bus(pcascode_b, "OUT"), nmos_bus(ncascode_b, "OUT")], bottom)
    vertical(top, gate_x, [nmos_bus(ncascode_a, "NCAS")], bottom)
    vertical(top, gate_x, [pmos_bus(pcascode_a, "PCAS")], ceiling)
    vertical(top, n1_x, [pmos_bus(pcascode_a, "f1"), pmos_bus(source, "f1")])
    vertical(top, out_x, [pmos_bus(pcascode_b, "f2"), pmos_bus(source, "f2")])

    # TAIL AND LIFT VERTICALS
    nbias_x = strip_x(tail, "tail")[0] + nmos_dx
    vertical(top, nbias_x, [nmos_bus(tail, "NBIAS")], bottom)
    ready_x = strip_x(lift, "VDD")[0] + pmos_dx
    vertical(top, ready_x, [pmos_bus(lift, "READY")], ceiling)
    psource_x = snap(source.dx + pmos_dx + 1.0)
    vertical(top, psource_x, [pmos_bus(source, "PSOURCE")], ceiling)

    # TAIL TO THE PAIR
    # Out of the pair's ring past its S riser, along the gap between the rings and into the tail's bus.
    s_box = pins["tail"]
    tail_box = nmos_bus(tail, "tail")
    gap_x = snap((pair_box[2] + nmos_box[0] + nmos_dx) / 2)
    wire(top, "met2", [(s_box[2], centre_y(s_box)), (gap_x, centre_y(s_box)), (gap_x, centre_y(tail_box))])
    wire(top, "met2", [(gap_x, centre_y(tail_box)), (tail_box[2], centre_y(tail_box))])

    # VSS ACROSS THE GAP
    nmos_met1 = shifted(nmos.bbox_of(["met1"]), nmos_dx, nmos_dy)
    pair_met1 = pair.bbox_of(["met1"])
    top.box("met1", pair_met1[2] - MET1_WIDTH, pair_met1[1], nmos_met1[0] + MET1_WIDTH, pair_met1[1] + MET1_WIDTH)

    # PAIR VERTICALS
    # Each lands 0.5 um in from the left end of its port's bus, clear of the pair's risers on the right.
    inp_x, inn_x = snap(pins["INP"][0] + 0.5), snap(pins["INN"][0] + 0.5)
    vertical(top, inp_x, [pins["INP"]], bottom)
    vertical(top, inn_x, [pins["INN"]], bottom)
    for net in ("f1", "f2"):
        vertical(top, snap(pins[net][0] + 0.5), [pins[net], pmos_bus(source, net)])

    # PORTS
    drop_labels(layout)
    places = {"INP": (inp_x, bottom, 1), "INN": (inn_x, bottom, 1), "OUT": (out_x, bottom, 1),
              "NBIAS": (nbias_x, bottom, 1), "PSOURCE": (psource_x, ceiling, -1), "PCAS": (gate_x, ceiling, -1),
              "NCAS": (gate_x, bottom, 1), "READY": (ready_x, ceiling, -1)}
    for net in PORTS:
        if net in places:
            pin_at_edge(top, net, *places[net])
    pmos_met1 = shifted(pmos.bbox_of(["met1"]), pmos_dx, pmos_dy)
    top.pin("met1", "VDD", (pmos_met1[0], pmos_met1[3] - MET1_WIDTH, pmos_met1[2], pmos_met1[3]))
    top.pin("met1", "VSS", (nmos_met1[0], nmos_met1[1], nmos_met1[2], nmos_met1[1] + MET1_WIDTH))

    # ORIGIN AT THE LOWER LEFT
    x0, y0, _, _ = top.bbox()
    top.cell.transform(kdb.DTrans(-x0, -y0))
    return top
