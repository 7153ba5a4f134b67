from .canvas import Canvas
from .fet import RING_OF, check_device, check_fingers, check_size
from .netlist import Subckt
from .ring import wrap
from .row import LANDING_X, Gate, Row, stack
from .tech import GRID, RULES, snap

R = RULES
PORTS = ["D1", "D2", "G1", "G2", "S", "B"]
SIDES = {"D1": "top", "D2": "top", "S": "bottom"}
GATE_SIDE = {"G1": "top", "G2": "bottom"}
HALF = {"A": ("G1", "D1"), "B": ("G2", "D2")}
ROW_GAP = 0.40                     # between the outer shapes of two rows, over li.3, m1.2 and m2.2
RISER_GAP = 0.60                   # row end to the first met1 riser
RISER_PITCH = 2 * LANDING_X + R["m1.2"] + 0.05   # riser landing, m1.2 and 0.05 um to spare


def unit(letter, fingers):
    gate, drain = HALF[letter]
    gates = [Gate(gate, GATE_SIDE[gate]) for _ in range(fingers)]
    strips = [drain if k % 2 else "S" for k in range(1, fingers + 1)]
    return gates, strips


def make_row(device, w, l, letters, fingers):
    gates = [Gate("B", "top")]
    strips = ["B", "S"]
    for letter in letters:
        more_gates, more_strips = unit(letter, fingers)
        gates += more_gates
        strips += more_strips
    gates.append(Gate("B", "top"))
    strips.append("B")
    return Row(device, w, l, gates, strips, SIDES, tie="B")


def pair(name, device="nfet_01v8", w=1.0, l=0.5, fingers=4, style="abba", ring=True):
    """Two matched devices A (D1, G1) and B (D2, G2) on a common source S.

    fingers is the count of each device; it is split into two units of an
    even count, so it must be a multiple of 4.
    """
    check_device(device)
    check_size(w, l)
    check_fingers(fingers, 4)
    if style not in ("abba", "quad"):
        raise ValueError(f"style must be 'abba' or 'quad', not {style!r}")
    half = fingers // 2

    core = Canvas(f"{name}_core" if ring else name)
    if style == "abba":
        rows = [make_row(device, w, l, "ABBA", half)]
    else:
        rows = [make_row(device, w, l, "AB", half), make_row(device, w, l, "BA", half)]

    stack(core, rows, ROW_GAP)

    buses = {net: [box for row in rows for box in row.buses.get(net, [])] for net in PORTS if net != "B"}
    if len(rows) > 1:
        join_rows(core, rows[0].length, buses)
    for net, boxes in buses.items():
        core.pin("met2", net, boxes[0])

    cell = wrap(core, RING_OF[device], "B", name) if ring else core
    netlist = Subckt(name, PORTS)
    for letter in "AB":
        gate, drain = HALF[letter]
        for _ in range(fingers):
            netlist.mos(f"M{letter}", device, drain, gate, "S", "B", w, l, rows)
    for _ in range(2 * len(rows)):
        netlist.mos("DUM", device, "B", "B", "S", "B", w, l, rows)
    return cell, netlist


def join_rows(canvas, length, buses):
    """Vertical met1 risers past the row ends join each net's buses."""
    half_via = R["via.1a"] / 2
    reach = half_via + R["m2.5"]
    for index, net in enumerate(buses):
        x = snap(length + RISER_GAP + index * RISER_PITCH)
        boxes = buses[net]
        centres = [(box[1] + box[3]) / 2 for box in boxes]
        landing = half_via + R["via.5a"]
        canvas.box("met1", x - LANDING_X, min(centres) - landing, x + LANDING_X, max(centres) + landing)
        for box, cy in zip(boxes, centres):
            canvas.box("met2", box[2] - 2 * GRID, box[1], x + reach, box[3])   # overlaps the bus
            canvas.box("via", x - half_via, cy - half_via, x + half_via, cy + half_via)
