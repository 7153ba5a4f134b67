"""The signed-off cells of the library and their arguments."""

from .fet import fet
from .mim import mim
from .mirror import mirror
from .moscap import moscap
from .pair import pair
from .resistor import resistor
from .ring import ring_cell
from .switch import switch

CELLS = {
    "pair_nfet_abba": (pair, dict(device="nfet_01v8", w=1.0, l=0.15, fingers=4, style="abba")),
    "pair_nfet_quad_gm": (pair, dict(device="nfet_01v8", w=4.0, l=2.0, fingers=4, style="quad")),
    "pair_pfet_abba": (pair, dict(device="pfet_01v8", w=2.0, l=0.5, fingers=4, style="abba")),
    "mirror_nfet_sink": (mirror, dict(device="nfet_01v8", w=0.42, l=2.0, ratios=(1, 30))),
    "mirror_pfet_charge": (mirror, dict(device="pfet_01v8", w=2.0, l=2.0, ratios=(1, 3))),
    "mirror_nfet_long": (mirror, dict(device="nfet_01v8", w=2.0, l=8.0, ratios=(1, 1))),
    "mirror_pfet_min": (mirror, dict(device="pfet_01v8", w=0.42, l=0.15, ratios=(1, 1))),
    "moscap_1p5": (moscap, dict(w=4.0, l=4.0, columns=4, rows=3)),
    "moscap_small": (moscap, dict(w=0.42, l=0.15, columns=2, rows=1)),
    "switch_nfet_sampler": (switch, dict(kind="nfet", w=3.0, l=0.15, fingers=4)),
    "switch_nfet_boot": (switch, dict(kind="nfet", w=0.5, l=0.15, fingers=2)),
    "switch_tg_hold": (switch, dict(kind="tg", w=2.0, l=0.15, fingers=2)),
    "switch_pfet_wide": (switch, dict(kind="pfet", w=6.0, l=0.5, fingers=8)),
    "mim_0p1": (mim, dict(w=4.85, l=4.85, columns=2, rows=1)),
    "mim_ct": (mim, dict(w=4.85, l=4.85, columns=5, rows=3)),
    "mim_large": (mim, dict(w=4.85, l=4.85, columns=10, rows=8)),
    "res_rb": (resistor, dict(width="0p69", length=26.0, units=10, connect="series")),
    "res_wide": (resistor, dict(width="5p73", length=20.0, units=4, connect="parallel")),
    "res_min": (resistor, dict(width="0p35", length=0.51, units=1, connect="series")),
    "ring_ptap": (ring_cell, dict(kind="ptap", width=4.0, height=3.0)),
    "ring_ntap": (ring_cell, dict(kind="ntap", width=4.0, height=3.0)),
}

PORTS = {
    "ring_ptap": ["VSS"],
    "ring_ntap": ["VDD"],
}


def build(name):
    """Return (canvas, spice text) of a library cell."""
    function, arguments = CELLS[name]
    result = function(name, **arguments)
    if isinstance(result, tuple):
        canvas, netlist = result
        return canvas, netlist.render()
    ports = PORTS[name]
    return result, f".subckt {name} {' '.join(ports)}\n.ends {name}\n"
