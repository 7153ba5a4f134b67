"""Sampling switches with half-size dummies: NMOS, PMOS or transmission gate."""

import math

from .canvas import Canvas
from .fet import check_fingers, check_size
from .netlist import Subckt
from .ring import wrap
from .row import Gate, Row
from .tech import DEVICES, RULES

R = RULES
KINDS = ("nfet", "pfet", "tg")
PORTS = {
    "nfet": ["IN", "OUT", "PHI", "PHIB", "VSS"],
    "pfet": ["IN", "OUT", "PHI", "PHIB", "VDD"],
    "tg": ["IN", "OUT", "PHI", "PHIB", "VDD", "VSS"],
}
SIGNALS = ["IN", "OUT", "PHI", "PHIB"]

# device, switch gate, dummy gate, ring kind, ring net, netlist letter
HALVES = {
    "nfet": ("nfet_01v8", "PHI", "PHIB", "ptap", "VSS", "N"),
    "pfet": ("pfet_01v8", "PHIB", "PHI", "ntap", "VDD", "P"),
}

# Both S/D nets run on the bottom and both gates on the top, each on a track
# of its own, so one met2 box per net joins the islands and the two rings.
SIDES = {"IN": "bottom", "OUT": "bottom"}
ORDER = {"top": ["PHI", "PHIB"], "bottom": ["IN", "OUT"]}
ISLAND_GAP = 0.50
RING_GAP = 0.30


def switch(name, kind="nfet", w=1.0, l=0.15, fingers=2, w_p=None, ring=True):
    """A switch between IN and OUT with a dummy of half its fingers on each side."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    check_size(w, l)
    check_fingers(fingers)
    if fingers % 2:
        raise ValueError(f"fingers = {fingers} must be even, since each dummy has half of them")
    if kind == "tg":
        w_p = w if w_p is None else w_p
        check_size(w_p, l)
    elif w_p is not None:
        raise ValueError(f"w_p is the PMOS width of a tg and means nothing for kind {kind!r}")

    # NMOS OR PMOS
    netlist = Subckt(name, PORTS[kind])
    if kind != "tg":
        core = Canvas(f"{name}_core" if ring else name)
        buses, rows = draw_half(core, kind, w, l, fingers, w)
        for net in SIGNALS:
            core.pin("met2", net, buses[net])
        add_half(netlist, kind, w, l, fingers, rows)
        _, _, _, ring_kind, ring_net, _ = HALVES[kind]
        cell = wrap(core, ring_kind, ring_net, name) if ring else core
        return cell, netlist

    # TRANSMISSION GATE
    height = max(w, w_p)
    n_core = Canvas(f"{name}_n_core")
    p_core = Canvas(f"{name}_p_core", n_core.layout)
    n_buses, n_rows = draw_half(n_core, "nfet", w, l, fingers, height)
    p_buses, p_rows = draw_half(p_core, "pfet", w_p, l, fingers, height)
    if ring:
        n_cell = wrap(n_core, "ptap", "VSS", f"{name}_n")
        p_cell = wrap(p_core, "ntap", "VDD", f"{name}_p")
    else:
        n_cell, p_cell = n_core, p_core

    cell = Canvas(name, n_core.layout)
    cell.place(n_cell)
    shift = n_cell.bbox()[2] + RING_GAP - p_cell.bbox()[0]
    cell.place(p_cell, dx=shift)
    for net in SIGNALS:
        x0, y0, _, y1 = n_buses[net]
        x1 = p_buses[net][2] + shift
        cell.pin("met2", net, cell.box("met2", x0, y0, x1, y1))

    add_half(netlist, "nfet", w, l, fingers, n_rows)
    add_half(netlist, "pfet", w_p, l, fingers, p_rows)
    return cell, netlist


def draw_half(canvas, half, w, l, fingers, height):
    """Draw the IN dummy, the switch and the OUT dummy as three islands; return one met2 box per net, and the rows."""
    device, gate, dummy_gate, _, _, _ = HALVES[half]
    # ISLANDS
    dummies = fingers // 2
    switch_strips = ["IN" if k % 2 == 0 else "OUT" for k in range(fingers + 1)]
    rows = [
        Row(device, w, l, [Gate(dummy_gate, "top") for _ in range(dummies)], ["IN"] * (dummies + 1),
            SIDES, height=height, order=ORDER),
        Row(device, w, l, [Gate(gate, "top") for _ in range(fingers)], switch_strips,
            SIDES, height=height, order=ORDER),
        Row(device, w, l, [Gate(dummy_gate, "top") for _ in range(dummies)], ["OUT"] * (dummies + 1),
            SIDES, height=height, order=ORDER),
    ]
    x = 0.0
    for row in rows:
        row.draw(canvas, dx=x)
        x += row.length + ISLAND_GAP
    end = x - ISLAND_GAP

    # One implant and one well over all islands, since their gaps are under
    # the implant and well spacings.
    implant = R["nsd.5a"]
    canvas.box(DEVICES[device]["implant"], -implant, -implant, end + implant, w + implant)
    if DEVICES[device]["well"]:
        well = R["difftap.8"]
        canvas.box("nwell", -well, -well, end + well, w + well)

    # BUSES
    buses = {}
    for net in SIGNALS:
        boxes = [box for row in rows for box in row.buses.get(net, [])]
        x0 = min(box[0] for box in boxes)
        x1 = max(box[2] for box in boxes)
        buses[net] = canvas.box("met2", x0, boxes[0][1], x1, boxes[0][3])
    return buses, rows


def add_half(netlist, half, w, l, fingers, rows):
    device, gate, dummy_gate, _, body, letter = HALVES[half]
    for _ in range(fingers):
        netlist.mos(f"S{letter}", device, "OUT", gate, "IN", body, w, l, rows)
    for net in ("IN", "OUT"):
        for _ in range(fingers // 2):
            netlist.mos(f"D{letter}", device, net, dummy_gate, net, body, w, l, rows)


# HAND CALCULATION
# Parameters of the kit's continuous models (libs.tech/combined/continuous/
# models_fet.spice) for the bins that ngspice takes at L = 0.15 um and W of 2
# and 3 um, as its `show` names them: nshort_model.32 of
# sky130_fd_pr__nfet_01v8 and pshort_model.32 of sky130_fd_pr__pfet_01v8, both
# for W 1 to 3 um and L 0.15 to 0.18 um. A binned parameter is given as
# (P, lP, wP, pP) and stands for P + lP/Leff + wP/Weff + pP/(Leff Weff).
# rsh and the 0.14/w squares on each side are the kit's subcircuit values.
MODELS = {
    "nfet": dict(
        bin="nshort_model.32", w=(1.0, 3.0), l=(0.15, 0.18),
        toxe=4.148e-9, lint=1.1932e-8, wint=2.1859e-8, ndep=1.7e17,
        u0=(4.10985e-2, -1.86089e-9, -1.43048e-8, 1.79743e-15),
        ua=(-1.22801e-9, 6.14255e-18, 4.72392e-17, -5.76227e-24),
        ub=(3.52308e-18, -1.98508e-25, -1.14550e-24, 1.31340e-31),
        uc=(-2.30219e-11, 9.15553e-18, 2.44664e-16, -2.70663e-23),
        nfactor=(0.970604, 3.12806e-7, -6.12693e-6, 7.02643e-13),
        voff=(-0.169852, 0.0, -3.60306e-8, 0.0), voffl=5.81977e-9,
        rdsw=65.968, rsh=(89.1, 443.5),
    ),
    "pfet": dict(
        bin="pshort_model.32", w=(1.0, 3.0), l=(0.15, 0.18),
        toxe=4.23e-9, lint=-1.3994e-8, wint=7.3039e-9, ndep=1.7e17,
        u0=(6.78452e-3, -6.12124e-10, -1.32891e-9, 9.51448e-17),
        ua=(-6.69913e-10, -3.12687e-16, -4.06600e-16, 4.30518e-23),
        ub=(4.75411e-19, 3.13462e-25, 3.71151e-25, -3.64226e-32),
        uc=(7.62393e-13, -1.03706e-19, -5.42541e-19, 1.05743e-25),
        nfactor=(-2.65531, 9.61903e-7, 2.45803e-6, -4.39900e-13),
        voff=(1.05158e-2, -7.25494e-8, -2.55812e-7, 4.75006e-14), voffl=0.0,
        rdsw=547.88, rsh=(361.0, 1489.0),
    ),
}

# ngspice's vth (@m[vth]) of one switch finger at tt, 27 C, with PHI at 1.8 V,
# PHIB at 0 and IN = OUT = vin, from `signoff sim signoff/primitives.toml switch_vth
# --schematic --corner tt --at vin=0.9` (and vin=1.2); the PMOS value
# is a magnitude. Keys are half, finger W and vin.
VTH_TT = {
    ("nfet", 3.0, 0.9): 0.8566, ("nfet", 3.0, 1.2): 0.8833,
    ("nfet", 2.0, 0.9): 0.8659, ("nfet", 2.0, 1.2): 0.8926,
    ("pfet", 2.0, 0.9): 0.9151, ("pfet", 2.0, 1.2): 0.8844,
}

EPS0 = 8.854e-12
EPS_SI = 11.7 * EPS0
Q = 1.602e-19
PHI_T = 0.025865          # kT/q at 27 C, the models' tnom
NI = 1.45e10              # intrinsic density in cm^-3, as BSIM4 takes it


def model_at(half, w, l):
    """The bin's constants at finger W and L (um), with Leff, Weff in m and Cox."""
    if half not in MODELS:
        raise ValueError(f"half must be one of {', '.join(MODELS)}, not {half!r}")
    model = MODELS[half]
    (w_low, w_high), (l_low, l_high) = model["w"], model["l"]
    if not (w_low <= w <= w_high and l_low <= l <= l_high):
        raise ValueError(f"no model constants for {half} at W = {w} um, L = {l} um; "
                         f"{model['bin']} holds W {w_low} to {w_high} um and L {l_low} to {l_high} um")
    leff = l * 1e-6 - 2 * model["lint"]
    weff = w * 1e-6 - 2 * model["wint"]
    values = dict(model, leff=leff, weff=weff, cox=3.9 * EPS0 / model["toxe"])
    for name in ("u0", "ua", "ub", "uc", "nfactor", "voff"):
        p, pl, pw, pp = model[name]
        values[name] = p + pl / leff + pw / weff + pp / (leff * weff)
    return values


def halves(kind, w, w_p, bias, bias_p):
    """Each half as (half, finger W, (|VGS|, |Vth|, |VSB|))."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if kind != "tg":
        return [(kind, w, bias)]
    if bias_p[0] is None or bias_p[1] is None:
        raise ValueError("a tg needs vgs_p and vth_p, the PMOS half's |VGS| and |Vth|")
    return [("nfet", w, bias), ("pfet", w if w_p is None else w_p, bias_p)]


def ron_square_law(kind, w, l, vgs, vth, fingers=2, w_p=None, vgs_p=None, vth_p=None):
    """Square-law triode on-resistance in Ohm at small VDS, 1 / (u0 Cox W/L (VGS - Vth)).

    w is the finger width and fingers the count, as in switch(), and u0 is
    the bin's at this W and L. A PMOS takes |VGS| and |Vth|. In a tg a half at
    or below threshold conducts nothing, and the tg raises only with both off.
    """
    parts = halves(kind, w, w_p, (vgs, vth, None), (vgs_p, vth_p, None))
    conductance = 0.0
    for half, width, (half_vgs, half_vth, _) in parts:
        model = model_at(half, width, l)
        on = half_vgs - half_vth > 0
        if not on and len(parts) == 1:
            raise ValueError(f"VGS = {half_vgs:g} V is not above Vth = {half_vth:g} V, "
                             "so the square law gives no on-resistance")
        if on:
            conductance += model["u0"] * model["cox"] * fingers * width / l * (half_vgs - half_vth)
    if not conductance > 0:
        raise ValueError("neither half of the tg is above threshold, "
                         "so the square law gives no on-resistance")
    return 1 / conductance


def ron_moderate_inversion(kind, w, l, vgs, vth, vsb, fingers=2, w_p=None, vgs_p=None, vth_p=None,
                           vsb_p=None):
    """On-resistance in Ohm at small VDS with the model's effective overdrive, mobility and series terms.

    Arguments as for ron_square_law, with vsb (and vsb_p) the source-body
    voltage magnitude. It holds at and below threshold too.
    """
    parts = halves(kind, w, w_p, (vgs, vth, vsb), (vgs_p, vth_p, vsb_p))
    conductance = 0.0
    for half, width, (half_vgs, half_vth, half_vsb) in parts:
        if half_vsb is None:
            raise ValueError(f"the {half} half needs its |VSB|")
        model = model_at(half, width, l)
        rsh = model["rsh"][0] / width + model["rsh"][1]
        finger = channel_resistance(model, half_vgs, half_vth, half_vsb)
        finger += model["rdsw"] / (model["weff"] * 1e6) + 2 * rsh * 0.14 / width
        conductance += fingers / finger
    if not conductance > 0:
        raise ValueError(f"no conductance at VGS = {vgs} V, Vth = {vth} V")
    return 1 / conductance


def channel_resistance(model, vgs, vth, vsb):
    """BSIM4's channel resistance at VDS = 0 for MINV = 0.

    It leaves out CDSC, CDSCB and CIT, which move the PMOS Vgsteff by under
    3% here, and the charge centroid's lower oxide capacitance.
    """
    cox = model["cox"]
    ndep = model["ndep"] * 1e6
    phis = 0.4 + PHI_T * math.log(model["ndep"] / NI)
    xdep = math.sqrt(2 * EPS_SI * (phis + vsb) / (Q * ndep))
    n_phi = (1 + model["nfactor"] * EPS_SI / (xdep * cox)) * PHI_T
    voff = model["voff"] + model["voffl"] / model["leff"]
    vgst = vgs - vth

    # Effective overdrive: VGS - Vth well above threshold, exponential below.
    depletion = n_phi / PHI_T * cox * math.sqrt(2 * phis / (Q * EPS_SI * ndep))
    vgsteff = n_phi * math.log1p(math.exp(vgst / (2 * n_phi))) / (
        0.5 + depletion * math.exp(-(vgst / 2 - voff) / n_phi))

    field = (vgsteff + 2 * vth) / model["toxe"]
    mobility = model["u0"] / (1 + (model["ua"] - model["uc"] * vsb) * field + model["ub"] * field ** 2)
    return model["leff"] / (model["weff"] * mobility * cox * vgsteff)


def ron_hand(kind, w, l, vin, fingers=2, w_p=None, vdd=1.8, corrected=False):
    """Hand on-resistance in Ohm at tt, held on at vin, with the thresholds of VTH_TT."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")

    def bias(half, width):
        if (half, width, vin) not in VTH_TT:
            raise ValueError(f"no threshold at tt for {half} W = {width} um at vin = {vin} V")
        vgs, vsb = (vdd - vin, vin) if half == "nfet" else (vin, vdd - vin)
        return dict(vgs=vgs, vth=VTH_TT[(half, width, vin)], vsb=vsb)

    own, extra = bias("nfet" if kind == "tg" else kind, w), {}
    if kind == "tg":
        p = bias("pfet", w if w_p is None else w_p)
        extra = dict(w_p=w_p, vgs_p=p["vgs"], vth_p=p["vth"], vsb_p=p["vsb"])
    if corrected:
        return ron_moderate_inversion(kind, w, l, fingers=fingers, **own, **extra)
    del own["vsb"]
    extra.pop("vsb_p", None)
    return ron_square_law(kind, w, l, fingers=fingers, **own, **extra)
