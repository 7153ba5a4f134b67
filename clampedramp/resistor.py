"""Arrays of res_xhigh_po strips joined in series or in parallel through met1, in a p-tap ring."""

import math
import numbers

from .canvas import Canvas
from .fet import check_count
from .netlist import Subckt, fmt
from .ring import CLEARANCE, TAP_WIDTH, check_reach, wrap
from .tech import GRID, RULES, snap, snap_up

R = RULES
PORTS = ["R1", "R2", "B"]
WIDTHS = {
    "0p35": (R["rpm.1b"], R["rpm.1g"]),
    "0p69": (R["rpm.1c"], R["rpm.1h"]),
    "1p41": (R["rpm.1d"], R["rpm.1i"]),
    "2p85": (R["rpm.1e"], R["rpm.1j"]),
    "5p73": (R["rpm.1f"], R["rpm.1k"]),
}
CONNECTIONS = ("series", "parallel")
MODEL = "sky130_fd_pr__res_xhigh_po_{}"
# The kit's device generators give lmin = 0.50, but Magic's uhrpoly width rule
# (0.35 um) falls on the body less 80 nm at each end, which even the kit's own
# 0.50 um cell breaks.
LENGTH_MIN = 0.51
MAX_UNITS = 64
MAX_DUMMIES = 4

# TERMINAL GEOMETRY
# Poly runs licon.1c + licon.8a past the POLYRES body at each end. li covers the
# slot by li.5 on the body side too, which is also where Magic ends the
# terminal (xpc), 80 nm into the body.
HEAD = R["licon.1c"] + R["licon.8a"]
TERMINAL = HEAD + R["li.5"]
PITCH_MCON = R["ct.1"] + R["ct.2"]
PSDM_MARGIN = R["poly.9"] - CLEARANCE

# MODEL (libs.tech/combined/continuous/models_resistors.spice, subcircuit sky130_fd_pr__res_xhigh_po)
# This is the model that signoff simulates; the base model in libs.ref has another
# end resistance (rcon) and uses the drawn width.
LENGTH_LOSS = 0.0592       # leff = l - 0.0592
WIDTH_LOSS = 0.056         # weff = w - 0.056 + 2 sw_polycd; sw_polycd is in m against w in um, so it is left out
CROWDING = 0.0672          # the width term - 0.0672 max(0.69 - w, 0) for current crowding
CROWDING_WIDTH = 0.69
HEAD_OHM_UM = 188.2        # rhead0 = 188.2 / (width term + 1.41) at each end
HEAD_WIDTH = 1.41
# ngspice applies no model tc1 or tc2 to a resistor whose r is an expression of
# its voltage, as the body's is, so only the heads change with temperature.
HEAD_TC1 = -4.3e-4         # .model reshead tc1, tc2 and tnom
HEAD_TC2 = -1.3e-5
TNOM = 25.0

# PASSIVE CORNERS (libs.tech/combined/continuous/parameters_res_nom, _high and _low.spice)
SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}        # sw_sky130_fd_pr__res_xhigh_po_rs, Ohm
HEAD_FACTOR = {"typical": 1.0, "high": 1.125, "low": 0.875}      # sw_poly_head_res
# res and temp of the corners in signoff/primitives.limits.toml
CORNERS = {"tt": ("typical", 27.0), "ss_cold": ("high", -40.0), "ff_hot": ("low", 125.0)}


def check_width(width):
    if width not in WIDTHS:
        raise ValueError(f"width must be one of {', '.join(WIDTHS)}, not {width!r}")
    return WIDTHS[width]


def check_length(length):
    if not isinstance(length, numbers.Real) or isinstance(length, bool) or not math.isfinite(length):
        raise ValueError(f"length must be a number in um, not {length!r}")
    if length < LENGTH_MIN:
        raise ValueError(f"length = {length} um is below the kit's minimum of {LENGTH_MIN} um")
    if abs(snap(length) - length) > 1e-9:
        raise ValueError(f"length = {length} um is off the {GRID} um grid")


# DRAWING
def centred(low, high, size, pitch, count):
    start = (low + high - size - (count - 1) * pitch) / 2
    return [snap(start + k * pitch) for k in range(count)]


def terminal(canvas, x0, w, y0, slots, contacted):
    """Licon slots and li over one terminal from y0; with mcons and a met1 pad when contacted."""
    slot = R["licon.1b"]
    for x in centred(x0, x0 + w, slot, slot + R["licon.2c"], slots):
        canvas.box("licon", x, y0 + TERMINAL / 2 - R["licon.1c"] / 2, x + slot, y0 + TERMINAL / 2 + R["licon.1c"] / 2)
    li = canvas.box("li", x0, y0, x0 + w, y0 + TERMINAL)
    if not contacted:
        return li

    margin = R["m1.5"]
    columns = int((w - 2 * margin + R["ct.2"]) / PITCH_MCON + 1e-6)
    rows = int((TERMINAL - 2 * margin + R["ct.2"]) / PITCH_MCON + 1e-6)
    xs = centred(x0, x0 + w, R["ct.1"], PITCH_MCON, columns)
    ys = centred(y0, y0 + TERMINAL, R["ct.1"], PITCH_MCON, rows)
    for x in xs:
        for y in ys:
            canvas.box("mcon", x, y, x + R["ct.1"], y + R["ct.1"])
    return canvas.box("met1", xs[0] - margin, ys[0] - margin, xs[-1] + R["ct.1"] + margin, ys[-1] + R["ct.1"] + margin)


def strip(canvas, x0, w, length, slots, contacted):
    """One strip with its body from y = HEAD; returns the bottom and top terminal boxes."""
    top = length + 2 * HEAD
    canvas.box("poly", x0, 0, x0 + w, top)
    canvas.box("poly.res", x0, HEAD, x0 + w, HEAD + length)
    enclose = R["rpm.5"]
    canvas.box("npc", x0 - enclose, -enclose, x0 + w + enclose, top + enclose)
    return (terminal(canvas, x0, w, 0, slots, contacted), terminal(canvas, x0, w, top - TERMINAL, slots, contacted))


def bridge(canvas, first, second):
    return canvas.box("met1", first[0], first[1], second[2], first[3])


def resistor(name, width="0p69", length=10.0, units=1, connect="series", dummies=1, ring=True):
    """units strips of res_xhigh_po between R1 and R2, with dummy strips on B at both ends."""
    w, slots = check_width(width)
    check_length(length)
    check_count(units, "units", MAX_UNITS)
    if connect not in CONNECTIONS:
        raise ValueError(f"connect must be 'series' or 'parallel', not {connect!r}")
    check_count(dummies, "dummies", MAX_DUMMIES, least=0)

    core = Canvas(f"{name}_core" if ring else name)
    pitch = w + R["poly.9"]
    count = units + 2 * dummies
    ends = []
    for k in range(count):
        active = dummies <= k < dummies + units
        ends.append(strip(core, k * pitch, w, length, slots, active))
    top = length + 2 * HEAD

    # IMPLANTS
    # The core's psdm sets the ring at poly.9 from the strips; the ring's own psdm
    # is joined to it after wrapping.
    span = (count - 1) * pitch + w
    enclose = max(R["rpm.3"], snap_up((R["rpm.1a"] - span) / 2))
    core.box("urpm", -enclose, -R["rpm.3"], span + enclose, top + R["rpm.3"])
    margin = max(PSDM_MARGIN, enclose)
    core.box("psdm", -margin, -PSDM_MARGIN, span + margin, top + PSDM_MARGIN)
    check_reach(core, "use fewer units or shorter ones")

    # DUMMY TIES
    for group, edge in ((ends[:dummies], "left"), (ends[count - dummies:], "right")):
        if not group:
            continue
        for side in (0, 1):
            x0, y0, _, y1 = group[0][side]
            x1 = group[-1][side][2]
            box = core.box("li", x0, y0, x1, y1)
            core.ties.append({"box": box, "edge": edge, "net": "B"})

    # WIRING
    active = ends[dummies:dummies + units]
    netlist = Subckt(name, PORTS)
    model = MODEL.format(width)
    if connect == "series":
        for k in range(units - 1):
            side = 1 - k % 2
            bridge(core, active[k][side], active[k + 1][side])
        first, last = active[0][0], active[-1][units % 2]
        nets = ["R1"] + [f"n{k}" for k in range(1, units)] + ["R2"]
        for k in range(units):
            netlist.lines.append(f"XR{k + 1} {nets[k]} {nets[k + 1]} B {model} L={fmt(length)} mult=1")
    else:
        first = bridge(core, active[0][0], active[-1][0])
        last = bridge(core, active[0][1], active[-1][1])
        for k in range(units):
            netlist.lines.append(f"XR{k + 1} R1 R2 B {model} L={fmt(length)} mult=1")
    for k in range(2 * dummies):
        netlist.lines.append(f"XD{k + 1} B B B {model} L={fmt(length)} mult=1")
    core.pin("met1", "R1", first)
    core.pin("met1", "R2", last)

    if not ring:
        return core, netlist
    cell = wrap(core, "ptap", "B", name)
    x0, y0, x1, y1 = cell.bbox_of(["tap"])
    cell.box("psdm", x0 + TAP_WIDTH, y0 + TAP_WIDTH, x1 - TAP_WIDTH, y1 - TAP_WIDTH)
    return cell, netlist


# HAND CALCULATION
def unit_resistance(width, length, corner):
    """R1 to R2 of one strip in Ohm, the model's body and two heads at small bias."""
    w, _ = check_width(width)
    check_length(length)
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, not {corner!r}")
    res, temp = CORNERS[corner]
    effective = w - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - w, 0.0)
    body = SHEET[res] * (length - LENGTH_LOSS) / effective
    rise = temp - TNOM
    head = HEAD_OHM_UM / (effective + HEAD_WIDTH) * HEAD_FACTOR[res] * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise ** 2)
    return body + 2 * head


def resistance(width, length, units, connect, corner):
    """R1 to R2 of an array in Ohm: units in series, or units in parallel."""
    check_count(units, "units", MAX_UNITS)
    if connect not in CONNECTIONS:
        raise ValueError(f"connect must be 'series' or 'parallel', not {connect!r}")
    one = unit_resistance(width, length, corner)
    return one * units if connect == "series" else one / units
