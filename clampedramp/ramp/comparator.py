"""The ramp's comparator, CMP_H and CMP_L, drawn from ramp/sizing.toml; its netlist takes its junctions
from the drawing."""

import math
from dataclasses import dataclass

from ..canvas import Canvas
from ..fet import check_fingers, check_size
from ..netlist import Subckt
from ..pair import ROW_GAP
from ..ring import MET1_WIDTH, TAP_WIDTH, check_reach, wrap
from ..route import pad, wire
from ..row import GATE_LICON, LI_END, LICON_PITCH, MCON_PITCH, Gate, Row, stack
from ..tech import GRID, RULES, snap, snap_up

R = RULES
NAME = "ramp_comparator"
PORTS = ["INP", "INN", "OUT", "NBIAS", "VDD", "VSS"]
DEVICE = {"n": "nfet_01v8", "p": "pfet_01v8"}
RAIL = {"n": "VSS", "p": "VDD"}

# BANDS, BOTTOM TO TOP
# Each band holds an n row and a p row on one level, left and right, with
# the nets they share on the same track, so that one met2 line joins them
# across the two rings. In this order o1 and o2 each reach only the band
# below, across one gap: o1 from the pair's bottom tracks to the second
# stage's gates on top of the sink's band, and o2 from that band's bottom to
# the inverters' gates. The tail has a ring of its own above.
BANDS = (("inverters_n", "inverters_p"), ("sink", "second"), ("pair", "load"))

# DROPS INSIDE A RING
# o1 and o2 go straight down on met1 inside one ring, from a drain strip of
# the upper row to the gate contact of the row below it, and need no spine:
# the lower row is shifted to put that contact under the strip.
DROPS = {"o1": ("load", "second"), "o2": ("sink", "inverters_n")}
DROP_WIDTH = R["m1.1"]

# The strips of these nets take one mcon and their met1 only at the end
# toward their bus, so that their met1 does not run beside the next strip's.
# One mcon carries the few microamps of each.
SHORT_STRIPS = ("tail", "d1", "o1", "o2")

# The second stage has its VDD on the bottom with o2, so that no met1 of VDD
# runs beside o1's gate contact on the top.
SECOND_ORDER = {"top": ["o1"], "bottom": ["o2", "VDD"]}

# The pair's and the load's tracks, the shared o1 and d1 on the bottom with
# the pair's INN between them, so that their joins do not run side by side.
PAIR_ORDER = {"top": ["INP", "tail"], "bottom": ["o1", "INN", "d1"]}
LOAD_ORDER = {"top": ["VDD"], "bottom": ["o1", "INN", "d1"]}

# ring, rail and the side its rail buses are strapped to, and the rows inside
RINGS = {"n": ("ptap", "VSS", "left"), "p": ("ntap", "VDD", "right"), "tail": ("ptap", "VSS", "left")}
MEMBERS = {"n": [band[0] for band in BANDS], "p": [band[1] for band in BANDS], "tail": ["tail"]}

# met3 spines between the bands' rings, and left of the rings for the nets
# that reach the tail; the ports come out on met2 at the left and right edges.
LEFT_SPINES = ("tail", "NBIAS")
LEFT_PORTS = {"INP": "pair", "INN": "pair", "NBIAS": "sink"}
RIGHT_PORTS = {"OUT": "inverters_p"}

# GEOMETRY (um)
RING_GAP = 0.40                    # between the tail ring's psdm and the rings below, over nsd.2
SPINE_WIDTH = snap_up(R["via2.1a"] + 2 * R["m3.4"])   # encloses via2 by m3.4, so a spine needs no pad
SPINE_PITCH = 0.70                 # SPINE_WIDTH, m3.2 and 0.07 um to spare
RINGS_APART = R["difftap.11"]      # n ring's psdm to p ring's nwell without spines between, over difftap.11
JOIN_WIDTH = R["m2.1"]             # met2 across the rings' gap
PIN_LENGTH = 0.50
BAND_CENTRE = R["nsd.5a"] + (TAP_WIDTH - MET1_WIDTH) / 2 + MET1_WIDTH / 2   # ring edge to its met1's centre line
VIA2_ACROSS, VIA2_ALONG = pad("met2", [("via2.1a", ("via2.4", "via2.5"))])



# SIZES
def devices(sizes):
    """The schematic's devices in its order, as (sizing key, kind, D, G, S, size, fingers)."""
    size, unit = sizes["comparator"], sizes["bias"]["unit"]

    def device(name, kind, d, g, s):
        return (f"comparator.{name}", kind, d, g, s, size[name], size[name].get("fingers", 1))

    return [
        device("pair", "n", "o1", "INP", "tail"),
        device("pair", "n", "d1", "INN", "tail"),
        ("bias.unit", "n", "tail", "NBIAS", "VSS", unit, unit["fingers"] * size["tail_units"]),
        device("load", "p", "d1", "d1", "VDD"),
        device("load", "p", "o1", "d1", "VDD"),
        device("second", "p", "o2", "o1", "VDD"),
        device("second_sink", "n", "o2", "NBIAS", "VSS"),
        device("inverter_p", "p", "o3", "o2", "VDD"),
        device("inverter_n", "n", "o3", "o2", "VSS"),
        device("inverter_p", "p", "OUT", "o3", "VDD"),
        device("inverter_n", "n", "OUT", "o3", "VSS"),
    ]


def check(sizes):
    """Refuse sizes that the rows below cannot draw, naming the key."""
    size, unit = sizes["comparator"], sizes["bias"]["unit"]
    check_fingers(unit["fingers"], name="bias.unit.fingers")
    check_fingers(size["tail_units"], name="comparator.tail_units")
    for key, _, _, _, _, table, fingers in devices(sizes):
        check_fingers(fingers, name=f"{key}.fingers")
        try:
            check_size(table["w"], table["l"])
        except ValueError as error:
            raise ValueError(f"{key}: {error}") from None
        # A gate is centred on the grid, so its L takes two grid steps.
        for letter, value, step in (("w", table["w"], GRID), ("l", table["l"], 2 * GRID)):
            if abs(value / step - round(value / step)) > 1e-6:
                raise ValueError(f"{key}.{letter} = {value} um is no multiple of {step:.3f} um")
    fingers = size["pair"].get("fingers", 1)
    if fingers % 2:
        raise ValueError(f"comparator.pair.fingers = {fingers} must be even, since the pair's fingers "
                         "go B A A B")
    fingers = size["load"].get("fingers", 1)
    if fingers > 1 and fingers % 2:
        raise ValueError(f"comparator.load.fingers = {fingers} must be 1 or even, since the load's fingers "
                         "go B A or A B B A")


# ROWS
@dataclass
class ShortStripRow(Row):
    """A Row whose strips on SHORT_STRIPS nets take one mcon, at the end toward their bus."""

    def draw_strips(self, canvas, dy, drops):
        w = self.w
        licons = self.contact_rows(R["licon.5c"], w - R["licon.5c"], R["licon.1"], LICON_PITCH)
        li_low = licons[0] - LI_END
        li_high = licons[-1] + R["licon.1"] + LI_END
        mcons = self.contact_rows(li_low, li_high, R["ct.1"], MCON_PITCH)
        half = R["licon.1"] / 2
        for index, net in enumerate(self.strips):
            cx = self.strip_x(index)
            for y in licons:
                canvas.box("licon", cx - half, y + dy, cx + half, y + R["licon.1"] + dy)
            if net == self.tie:
                top = self.side_y(GATE_LICON + R["licon.1"], "top")
                canvas.box("li", cx - half, li_low + dy, cx + half, top + dy)
                continue
            canvas.box("li", cx - half, li_low + dy, cx + half, li_high + dy)
            side = self.sides[net]
            cuts = mcons
            if net in SHORT_STRIPS:
                cuts = mcons[-1:] if side == "top" else mcons[:1]
            for y in cuts:
                canvas.box("mcon", cx - half, y + dy, cx + half, y + R["ct.1"] + dy)
            if side == "top":
                start = cuts[0] - R["m1.5"]
            else:
                start = cuts[-1] + R["ct.1"] + R["m1.5"]
            drops.setdefault(net, []).append((cx, start, side))


def pair_row(size):
    """B A A B for every two fingers of a side, a dummy at each end next to d1.

    Each side has one finger of each orientation and the two centroids meet.
    o1, the node that drives the second stage, gets no dummy's junction.
    """
    gates, strips = [Gate("VSS")], ["VSS", "d1"]
    for _ in range(size.get("fingers", 1) // 2):
        gates += [Gate("INN", "bottom"), Gate("INP"), Gate("INP"), Gate("INN", "bottom")]
        strips += ["tail", "o1", "tail", "d1"]
    gates.append(Gate("VSS"))
    strips.append("VSS")
    sides = {"d1": "bottom", "o1": "bottom", "tail": "top"}
    return ShortStripRow(DEVICE["n"], size["w"], size["l"], gates, strips, sides, tie="VSS", order=PAIR_ORDER)


def load_row(size):
    """B A, or A B B A for every two fingers of a side, between two dummies; A is the diode.

    A single finger of o1 comes first, next to the rings' gap that its join
    crosses. A row's tie strips get no bus, and the sources between the
    fingers are on VDD as well, so the dummies run on a VDD bus strapped to
    the ring and not on ties.
    """
    fingers = size.get("fingers", 1)
    order = "BA" if fingers == 1 else "ABBA" * (fingers // 2)
    drain = {"A": "d1", "B": "o1"}
    gates, strips = [Gate("VDD")], ["VDD", drain[order[0]]]
    for index, letter in enumerate(order):
        gates.append(Gate("d1", "bottom"))
        strips.append("VDD" if index % 2 == 0 else drain[letter])
    gates.append(Gate("VDD"))
    strips.append("VDD")
    sides = {"VDD": "top", "d1": "bottom", "o1": "bottom"}
    return ShortStripRow(DEVICE["p"], size["w"], size["l"], gates, strips, sides, order=LOAD_ORDER)


def common_source(kind, size, fingers, drain, gate, order=None):
    """Fingers of one device, sources on the rail at both ends of an even count; the rail's side from order."""
    rail = RAIL[kind]
    strips = [rail if k % 2 == 0 else drain for k in range(fingers + 1)]
    side = "bottom" if order and rail in order["bottom"] else "top"
    return ShortStripRow(DEVICE[kind], size["w"], size["l"], [Gate(gate) for _ in range(fingers)], strips,
                         {rail: side, drain: "bottom"}, order=order)


def inverter_row(kind, size, height):
    """Both inverters on one diffusion, sharing a rail strip; o3 joins its gates on the row's bus."""
    rail = RAIL[kind]
    fingers = size.get("fingers", 1)
    first = [rail if (fingers - k) % 2 == 0 else "o3" for k in range(fingers + 1)]
    second = [rail if k % 2 == 0 else "OUT" for k in range(fingers + 1)]
    gates = [Gate("o2") for _ in range(fingers)] + [Gate("o3", "bottom") for _ in range(fingers)]
    return Row(DEVICE[kind], size["w"], size["l"], gates, first + second[1:],
               {rail: "top", "o3": "bottom", "OUT": "bottom"}, height=height)


def rows_of(sizes):
    """{name: list of rows}; the tail's fingers go in two rows, so that its ring is no wider than the bands."""
    check(sizes)
    size, unit = sizes["comparator"], sizes["bias"]["unit"]
    tail = unit["fingers"] * size["tail_units"]
    halves = [count for count in (math.ceil(tail / 2), tail // 2) if count]
    # The inverters' rows take one height, so that o2 on their top side lines up.
    height = max(size["inverter_n"]["w"], size["inverter_p"]["w"])
    fingers = {name: size[name].get("fingers", 1) for name in ("second", "second_sink")}
    return {
        "tail": [common_source("n", unit, count, "tail", "NBIAS") for count in halves],
        "pair": [pair_row(size["pair"])],
        "load": [load_row(size["load"])],
        "sink": [common_source("n", size["second_sink"], fingers["second_sink"], "o2", "NBIAS")],
        "second": [common_source("p", size["second"], fingers["second"], "o2", "o1", SECOND_ORDER)],
        "inverters_n": [inverter_row("n", size["inverter_n"], height)],
        "inverters_p": [inverter_row("p", size["inverter_p"], height)],
    }


# NETLIST
def dummies(row, rail):
    """(D, G, S) of each dummy finger of a row: D on the rail, S on the strip beside it."""
    found = []
    for index, gate in enumerate(row.gates):
        if gate.net == rail:
            left, right = row.strips[index], row.strips[index + 1]
            found.append((rail, rail, right if left == rail else left))
    return found


def netlist(sizes):
    """The subcircuit ramp_comparator, finger by finger, with the junctions of the rows that draw it."""
    rows = rows_of(sizes)
    by_kind = {kind: [row for group in rows.values() for row in group if row.device == DEVICE[kind]]
               for kind in DEVICE}
    circuit = Subckt(NAME, PORTS)
    for _, kind, d, g, s, size, fingers in devices(sizes):
        for _ in range(fingers):
            circuit.mos("M", DEVICE[kind], d, g, s, RAIL[kind], size["w"], size["l"], by_kind[kind])
    for name, kind in (("pair", "n"), ("load", "p")):
        row = rows[name][0]
        for d, g, s in dummies(row, RAIL[kind]):
            circuit.mos("DUM", DEVICE[kind], d, g, s, RAIL[kind], row.w, row.l, [row])
    return circuit.render()


# DRAWING
def gate_contact(row, net):
    """x of the one contact of a row's gates on net, with the row at dx = 0, where Row.draw puts it."""
    groups = [group for group in row.gate_groups() if group["net"] == net]
    if len(groups) != 1:
        raise ValueError(f"{net} drops onto {len(groups)} gate groups of one row, not one")
    group = groups[0]
    if group["first"] == group["last"]:
        centres = [row.gate_x(group["first"])]
    else:
        centres = [row.strip_x(index) for index in range(group["first"] + 1, group["last"] + 1)]
    return row.gate_tap(net, group["side"], centres)


def drop_strip(row, net, ring):
    """x of the drain strip on net nearest the rings' gap, at the row's dx."""
    xs = [row.strip_x(index) for index, strip in enumerate(row.strips) if strip == net]
    return max(xs) if ring == "n" else min(xs)


def shifts(rows):
    """{row name: dx} that puts each drop's gate contact under its strip."""
    ring_of = {name: kind for kind, names in MEMBERS.items() for name in names}
    found = {}
    for net, (upper, lower) in DROPS.items():
        x = drop_strip(rows[upper][0], net, ring_of[upper]) + found.get(upper, 0.0)
        found[lower] = snap(x - gate_contact(rows[lower][0], net))
    return found


def draw_bands(cores, rows):
    """Each band's n and p rows at one height, each band clear of the one below by ROW_GAP."""
    dx = shifts(rows)
    y, below = 0.0, []
    for band in BANDS:
        level = [(kind, rows[name][0]) for kind, name in zip(("n", "p"), band)]
        if below:
            y = snap(max(low + row.w + row.extent("top") for low, row in below) + ROW_GAP
                     + max(row.extent("bottom") for _, row in level))
        for (kind, row), name in zip(level, band):
            row.draw(cores[kind], dx=dx.get(name, 0.0), dy=y)
        below = [(y, row) for _, row in level]

    # DROPS
    ring_of = {name: kind for kind, names in MEMBERS.items() for name in names}
    for net, (upper, lower) in DROPS.items():
        x = drop_strip(rows[upper][0], net, ring_of[upper])
        (top,), (bottom,) = rows[upper][0].buses[net], rows[lower][0].buses[net]
        wire(cores[ring_of[upper]], "met1", [(x, centre(top)), (x, centre(bottom))], DROP_WIDTH)


def moved(box, offset):
    x0, y0, x1, y1 = box
    dx, dy = offset
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def centre(box):
    return snap((box[1] + box[3]) / 2)


def slots(spans):
    """A column for each spine, shared by spines that lie SPINE_PITCH or more apart along it."""
    ends, found = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        column = next((k for k, end in enumerate(ends) if low - end >= SPINE_PITCH), len(ends))
        if column == len(ends):
            ends.append(high)
        ends[column] = high
        found[net] = column
    return found


def middle_spines(rows):
    """{net: column} of the nets on more than one band, save the tail's; their spines stand between the rings."""
    found = {}
    for index, band in enumerate(BANDS):
        for name in band:
            for net, boxes in rows[name][0].buses.items():
                if net not in LEFT_SPINES + tuple(RAIL.values()) + tuple(DROPS):
                    found.setdefault(net, []).extend((index, centre(box)) for box in boxes)
    return slots({net: (min(y for _, y in places), max(y for _, y in places)) for net, places in found.items()
                  if len({index for index, _ in places}) > 1})


def place_rings(canvas, cores, rows, columns):
    """Wrap each core in its ring and place the rings; returns each ring's box and offset in the cell.

    The n and p rings stand at one height, so that their bands line up, with
    room for `columns` spines between them, or RINGS_APART without.
    """
    rings = {}
    for kind, (ring, rail, edge) in RINGS.items():
        check_reach(cores[kind], "use fewer or shorter fingers")
        for name in MEMBERS[kind]:
            for row in rows[name]:
                for box in row.buses.get(rail, []):
                    cores[kind].straps.append({"box": box, "edge": edge, "net": rail})
        rings[kind] = wrap(cores[kind], ring, rail, cores[kind].name.removesuffix("_core"))
    boxes = {kind: ring.bbox() for kind, ring in rings.items()}
    offsets = {"n": (0.0, 0.0),
               "p": (snap(boxes["n"][2] + (columns * SPINE_PITCH or RINGS_APART) - boxes["p"][0]), 0.0),
               "tail": (snap(boxes["n"][0] - boxes["tail"][0]),
                        snap(max(boxes["n"][3], boxes["p"][3]) + RING_GAP - boxes["tail"][1]))}
    for kind, ring in rings.items():
        canvas.place(ring, *offsets[kind])
    boxes = {kind: moved(box, offsets[kind]) for kind, box in boxes.items()}

    # The tail's ring takes VSS from the n ring below it, met1 band to met1 band.
    canvas.box("met1", boxes["n"][0] + BAND_CENTRE, boxes["n"][3] - BAND_CENTRE,
               boxes["n"][2] - BAND_CENTRE, boxes["tail"][1] + BAND_CENTRE)
    return boxes, offsets


def landing(canvas, x, y):
    """via2 from a met2 bus onto a spine, its met2 pad long along the bus."""
    canvas.box("met2", x - VIA2_ALONG, y - VIA2_ACROSS, x + VIA2_ALONG, y + VIA2_ACROSS)
    canvas.square("via2", x, y, R["via2.1a"])


def spine(canvas, x, buses, joined):
    """A met3 spine at x down to each bus of a net; buses reach it on met2, joined ones already cross it."""
    centres = []
    for name, (x0, y0, x1, y1) in buses:
        if name not in joined:
            if x < x0:
                canvas.box("met2", x - VIA2_ALONG, y0, x0 + 2 * GRID, y1)
            else:
                canvas.box("met2", x1 - 2 * GRID, y0, x + VIA2_ALONG, y1)
        y = centre((x0, y0, x1, y1))
        if y not in centres:
            landing(canvas, x, y)
            centres.append(y)
    wire(canvas, "met3", [(x, min(centres)), (x, max(centres))], SPINE_WIDTH)


def draw(sizes):
    """The bands in an n ring and a p ring side by side, the tail's ring above them."""
    rows = rows_of(sizes)
    canvas = Canvas(NAME)
    cores = {kind: Canvas(f"{NAME}_{kind}_core", canvas.layout) for kind in RINGS}
    draw_bands(cores, rows)
    stack(cores["tail"], rows["tail"], ROW_GAP)
    middle = middle_spines(rows)
    boxes, offsets = place_rings(canvas, cores, rows, max(middle.values(), default=-1) + 1)
    ring_of = {name: kind for kind, names in MEMBERS.items() for name in names}
    buses = {}
    for name, group in rows.items():
        for row in group:
            for net, found in row.buses.items():
                buses.setdefault(net, []).extend((name, moved(box, offsets[ring_of[name]])) for box in found)

    # JOINS ACROSS THE RINGS
    joined = {}
    for band in BANDS:
        for net in sorted(set(rows[band[0]][0].buses) & set(rows[band[1]][0].buses)):
            n_bus, p_bus = [box for name, box in buses[net] if name in band]
            if (n_bus[1], n_bus[3]) != (p_bus[1], p_bus[3]):
                raise ValueError(f"{net} lies on different tracks in rows {band[0]} and {band[1]}")
            y = centre(n_bus)
            canvas.box("met2", n_bus[2] - 2 * GRID, y - JOIN_WIDTH / 2, p_bus[0] + 2 * GRID, y + JOIN_WIDTH / 2)
            joined.setdefault(net, set()).update(band)

    # SPINES
    for net, column in middle.items():
        spine(canvas, snap(boxes["n"][2] + (column + 0.5) * SPINE_PITCH), buses[net], joined.get(net, set()))
    outer = slots({net: (min(centre(box) for _, box in buses[net]), max(centre(box) for _, box in buses[net]))
                   for net in LEFT_SPINES})
    rings_left = min(boxes["n"][0], boxes["tail"][0])
    for net, column in outer.items():
        spine(canvas, snap(rings_left - (column + 0.5) * SPINE_PITCH), buses[net], set())

    # PORTS ON THE EDGES
    left = snap(rings_left - (max(outer.values()) + 0.5) * SPINE_PITCH - PIN_LENGTH)
    right = snap(max(box[2] for box in boxes.values()) + PIN_LENGTH)
    for ports, edge in ((LEFT_PORTS, left), (RIGHT_PORTS, right)):
        for net, name in ports.items():
            x0, y0, x1, y1 = next(box for row, box in buses[net] if row == name)
            if edge < x0:
                canvas.box("met2", edge, y0, x0 + 2 * GRID, y1)
                canvas.pin("met2", net, (edge, y0, edge + PIN_LENGTH, y1))
            else:
                canvas.box("met2", x1 - 2 * GRID, y0, edge, y1)
                canvas.pin("met2", net, (edge - PIN_LENGTH, y0, edge, y1))
    return canvas
