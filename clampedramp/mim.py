"""MIM capacitor arrays of cap_mim_m3_1 units on one met3 bottom plate, in a ring of dummy units."""

from .canvas import Canvas
from .fet import check_count
from .netlist import Subckt, fmt
from .ring import CLEARANCE, draw_ring, wrap
from .tech import GRID, RULES, snap

R = RULES
MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ["TOP", "BOT", "VSS"]
UNIT_MIN = R["capm.1"]
UNIT_MAX = 30.0                    # the largest unit of the kit's cap_mim_m3_1 PCell
MAX_COLUMNS = 16
MAX_ROWS = 16

# The units share one plate, so capm.2a sets the pitch rather than capm.2b.
# The top plates are contacted along their centre lines only, because Magic
# takes met4 over capm for met4 over the bottom plate. Full met4 adds 6% to a
# 4.85 um unit in extraction, and the centre lines add 3.5%.
GAP = R["capm.2a"]
VIA = R["via3.1"]
VIA_PITCH = R["via3.1"] + R["via3.2"]
STRIP = max(R["via3.1"] + 2 * R["m4.3"], R["m4.1"])
TIE_REACH = R["capm.5"] + R["via3.1"] + R["m4.3"]
TIE_MARGIN = R["capm.5"] + R["via3.1"] + R["via3.5"]
SHIELD_MARGIN = 0.50              # met2 shield beyond the bottom plate

# KIT CAPACITANCE
# camimc (F/um2) and cpmimc (F/um) are in libs.tech/combined/rescap/res_*__cap_*__lin.spice
# and tol_m3 (um) in res_*__cap_*.spice; signoff moves res and cap together, so each
# corner reads one pair of files.
M3_DW = -0.025                     # m3_dw (um), libs.tech/combined/continuous/models_resistors.spice
CAP_CORNERS = {
    "nom": {"camimc": 2.00e-15, "cpmimc": 0.19e-15, "tol_m3": 0.0},        # res_typical__cap_typical
    "high": {"camimc": 2.231e-15, "cpmimc": 0.35e-15, "tol_m3": -0.0455},  # res_high__cap_high
    "low": {"camimc": 1.778e-15, "cpmimc": 0.03e-15, "tol_m3": 0.0455},    # res_low__cap_low
}


def check_unit(value, name):
    if not UNIT_MIN <= value <= UNIT_MAX:
        raise ValueError(f"{name} = {value} um is outside the range {UNIT_MIN} to {UNIT_MAX} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ValueError(f"{name} = {value} um is not on the {GRID} um grid")


def mim_capacitance(w, l, units=1, cap="nom"):
    """Area and fringe capacitance of `units` W x L um units, in F.

    This is the kit's libs.ref model of cap_mim_m3_1. Signoff simulates the
    continuous model instead, sw_cap_mim_ca (W + sw_cap_mim_dw) (L + sw_cap_mim_dw)
    with no fringe term, and the two agree within 1% for square units of 3 um and more.
    """
    if cap not in CAP_CORNERS:
        raise ValueError(f"cap corner must be one of {', '.join(CAP_CORNERS)}, not {cap!r}")
    if w <= 0 or l <= 0:
        raise ValueError(f"W and L must be positive, not W = {w} um and L = {l} um")
    if units < 1:
        raise ValueError(f"units must be at least 1, not {units}")
    corner = CAP_CORNERS[cap]
    wc = w + M3_DW + corner["tol_m3"]
    lc = l + M3_DW + corner["tol_m3"]
    return units * (corner["camimc"] * wc * lc + corner["cpmimc"] * 2 * (wc + lc))


def spokes(low, high, centre):
    """Via3 positions on a pitch from the centre out, each within low to high."""
    reach = int((min(centre - low, high - centre) - VIA / 2) / VIA_PITCH + 1e-6)
    return [snap(centre + k * VIA_PITCH) for k in range(-reach, reach + 1)]


def unit(canvas, x, y, w, l):
    """One capm unit with via3 along its two centre lines; return the centre."""
    canvas.box("capm", x, y, x + w, y + l)
    inset = R["capm.4"]
    cx, cy = snap(x + w / 2), snap(y + l / 2)
    for vy in spokes(y + inset, y + l - inset, cy):
        canvas.square("via3", cx, vy, VIA)
    for vx in spokes(x + inset, x + w - inset, cx):
        if vx != cx:
            canvas.square("via3", vx, cy, VIA)
    return cx, cy


def cross(canvas, box, centre, side):
    """A dummy's met4 along its centre lines, one line reaching out to a via3 on the bottom plate."""
    x0, y0, x1, y1 = box
    cx, cy = centre
    half = STRIP / 2
    canvas.box("met4", x0, cy - half, x1, cy + half)
    canvas.box("met4", cx - half, y0, cx + half, y1)
    near = R["capm.5"] + VIA / 2
    if side in ("left", "right"):
        edge, sign = (x0, -1) if side == "left" else (x1, 1)
        canvas.box("met4", edge, cy - half, edge + sign * TIE_REACH, cy + half)
        canvas.square("via3", edge + sign * near, cy, VIA)
    else:
        edge, sign = (y0, -1) if side == "bottom" else (y1, 1)
        canvas.box("met4", cx - half, edge, cx + half, edge + sign * TIE_REACH)
        canvas.square("via3", cx, edge + sign * near, VIA)


def mim(name, w=4.85, l=4.85, columns=2, rows=1, dummies=True, shield=True):
    """An array of columns x rows units of W x L um between TOP and BOT."""
    check_unit(w, "W")
    check_unit(l, "L")
    check_count(columns, "columns", MAX_COLUMNS)
    check_count(rows, "rows", MAX_ROWS)

    border = 1 if dummies else 0
    across = columns + 2 * border
    up = rows + 2 * border
    margin = TIE_MARGIN if dummies else R["capm.3"]
    core = Canvas(f"{name}_core")

    # UNITS
    # The dummies share the plate, so their top plates go to BOT and LVS drops them as shorted.
    active = []
    for i in range(across):
        for j in range(up):
            x = margin + i * (w + GAP)
            y = margin + j * (l + GAP)
            centre = unit(core, x, y, w, l)
            if border <= i < across - border and border <= j < up - border:
                active.append(centre)
            elif i in (0, across - 1):
                cross(core, (x, y, x + w, y + l), centre, "left" if i == 0 else "right")
            else:
                cross(core, (x, y, x + w, y + l), centre, "bottom" if j == 0 else "top")

    # BOTTOM PLATE
    # BOT is labelled in a corner clear of capm, where Magic would give the label to a top plate.
    plate = core.box("met3", 0, 0, across * w + (across - 1) * GAP + 2 * margin,
                     up * l + (up - 1) * GAP + 2 * margin)
    core.pin("met3", "BOT", (plate[0], plate[1], plate[0] + margin, plate[1] + margin))

    # TOP PLATES
    left = margin + border * (w + GAP)
    bottom = margin + border * (l + GAP)
    right = left + columns * w + (columns - 1) * GAP
    top = bottom + rows * l + (rows - 1) * GAP
    half = STRIP / 2
    lines = [core.box("met4", left, cy - half, right, cy + half) for cy in sorted({c[1] for c in active})]
    lines += [core.box("met4", cx - half, bottom, cx + half, top) for cx in sorted({c[0] for c in active})]
    core.pin("met4", "TOP", lines[0])

    # SHIELD AND RING
    if shield:
        plane = core.box("met2", plate[0] - SHIELD_MARGIN, plate[1] - SHIELD_MARGIN,
                         plate[2] + SHIELD_MARGIN, plate[3] + SHIELD_MARGIN)
        for edge in ("left", "right"):
            core.straps.append({"box": plane, "edge": edge, "net": "VSS"})
        cell = wrap(core, "ptap", "VSS", name)
    else:
        cell = Canvas(name, core.layout)
        cell.place(core)
        draw_ring(cell, (plate[0] - CLEARANCE, plate[1] - CLEARANCE,
                         plate[2] + CLEARANCE, plate[3] + CLEARANCE), "ptap", "VSS")

    netlist = Subckt(name, PORTS)
    for number in range(1, rows * columns + 1):
        netlist.lines.append(f"XC{number} TOP BOT {MODEL} W={fmt(w)} L={fmt(l)} MF=1")
    return cell, netlist
