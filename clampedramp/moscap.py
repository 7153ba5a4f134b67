"""MOS capacitor arrays of nfet_01v8 units, gate on G, source, drain and body on VSS."""

from .canvas import Canvas
from .fet import check_count, check_size
from .netlist import Subckt
from .pair import ROW_GAP, join_rows
from .ring import check_reach, wrap
from .row import Gate, Row, stack

DEVICE = "nfet_01v8"
PORTS = ["G", "VSS"]
MAX_COLUMNS = 64
MAX_ROWS = 32

# OXIDE
EPSILON_0 = 8.854e-12      # F/m
EPSILON_OX = 3.9           # epsrox of the model
# toxe of nshort_model, the model behind sky130_fd_pr__nfet_01v8, in
# libs.tech/combined/continuous/models_fet.spice; every bin has the same value.
TOXE = 4.148e-9            # m
COX = EPSILON_OX * EPSILON_0 / TOXE    # F/m2


def oxide_capacitance(w, l, units=1):
    """Cox W L for `units` gates of W x L um, in F."""
    if w <= 0 or l <= 0:
        raise ValueError(f"W and L must be positive, not W = {w} um and L = {l} um")
    if units < 1:
        raise ValueError(f"units must be at least 1, not {units}")
    return COX * w * 1e-6 * l * 1e-6 * units


def moscap(name, w=4.0, l=4.0, columns=4, rows=3, ring=True):
    """An array of rows x columns gates of W x L um between G and VSS."""
    check_size(w, l)
    check_count(columns, "columns", MAX_COLUMNS)
    check_count(rows, "rows", MAX_ROWS)

    core = Canvas(f"{name}_core" if ring else name)
    array = [Row(DEVICE, w, l, [Gate("G", "top") for _ in range(columns)],
                 ["VSS"] * (columns + 1), {"VSS": "bottom"}) for _ in range(rows)]
    stack(core, array, ROW_GAP)
    check_reach(core, "use fewer rows or columns")

    # BUSES
    gate_buses = [row.buses["G"][0] for row in array]
    ground_buses = [row.buses["VSS"][0] for row in array]
    core.pin("met2", "G", gate_buses[0])
    if ring:
        if rows > 1:
            join_rows(core, array[0].length, {"G": gate_buses})
        for box in ground_buses:
            core.straps.append({"box": box, "edge": "left", "net": "VSS"})
        cell = wrap(core, "ptap", "VSS", name)
    else:
        if rows > 1:
            join_rows(core, array[0].length, {"G": gate_buses, "VSS": ground_buses})
        core.pin("met2", "VSS", ground_buses[0])
        cell = core

    netlist = Subckt(name, PORTS)
    for _ in range(rows * columns):
        netlist.mos("M", DEVICE, "VSS", "G", "VSS", "VSS", w, l, array)
    return cell, netlist
