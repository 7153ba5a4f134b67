import math

import klayout.db as kdb
import pytest

from clampedramp.checks.rings import check_rings
from clampedramp.switch import ron_hand, ron_moderate_inversion, ron_square_law, switch
from clampedramp.tech import LAYERS

PORTS = {
    "nfet": ["IN", "OUT", "PHI", "PHIB", "VSS"],
    "pfet": ["IN", "OUT", "PHI", "PHIB", "VDD"],
    "tg": ["IN", "OUT", "PHI", "PHIB", "VDD", "VSS"],
}


# ARGUMENT RANGES
@pytest.mark.parametrize("arguments, words", [
    (dict(fingers=3), ["fingers", "even"]),
    (dict(fingers=5), ["fingers", "even"]),
    (dict(w=0.41), ["W", "0.42"]),
    (dict(l=0.14), ["L", "0.15"]),
    (dict(kind="nokit"), ["kind", "nfet, pfet, tg"]),
    (dict(kind="tg", w_p=0.41), ["W", "0.42"]),
    (dict(kind="nfet", w_p=1.0), ["w_p", "tg"]),
    (dict(fingers=0), ["fingers", "1 to"]),
])
def test_switch_rejects_out_of_range(arguments, words):
    with pytest.raises(ValueError) as error:
        switch("bad", **arguments)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("kind", ["nfet", "pfet", "tg"])
def test_switch_edges_of_range_draw(kind):
    switch("least", kind=kind, w=0.42, l=0.15, fingers=2)


# NETLISTS
@pytest.mark.parametrize("kind, halves", [
    ("nfet", [("nfet", "PHI", "PHIB", "VSS")]),
    ("pfet", [("pfet", "PHIB", "PHI", "VDD")]),
    ("tg", [("nfet", "PHI", "PHIB", "VSS"), ("pfet", "PHIB", "PHI", "VDD")]),
])
def test_netlist_has_switch_and_half_size_dummies(kind, halves):
    _, netlist = switch("s", kind=kind, w=2.0, l=0.5, fingers=6)
    text = netlist.render()
    assert text.splitlines()[0] == f".subckt s {' '.join(PORTS[kind])}"
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 12 * len(halves)
    assert all(" L=0.5 W=2 nf=1 ad=" in line for line in lines)
    for device, gate, dummy_gate, body in halves:
        model = f"sky130_fd_pr__{device}_01v8"
        assert text.count(f" OUT {gate} IN {body} {model} ") == 6
        assert text.count(f" IN {dummy_gate} IN {body} {model} ") == 3
        assert text.count(f" OUT {dummy_gate} OUT {body} {model} ") == 3
    assert " m=" not in text


def test_tg_pmos_takes_its_own_width():
    _, netlist = switch("s", kind="tg", w=2.0, w_p=4.0, fingers=2)
    text = netlist.render()
    assert text.count("nfet_01v8 L=0.15 W=2 ") == 4
    assert text.count("pfet_01v8 L=0.15 W=4 ") == 4


# LAYOUTS
def labels(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    found = set()
    for layer in ("met1.label", "met2.label"):
        index = layout.find_layer(*LAYERS[layer])
        if index is not None:
            found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("kind", ["nfet", "pfet", "tg"])
def test_each_kind_is_ringed_and_labelled(kind, tmp_path):
    canvas, _ = switch("s", kind=kind, w=3.0, l=0.15, fingers=4, w_p=1.0 if kind == "tg" else None)
    path = tmp_path / "s.gds"
    canvas.write(path)
    assert check_rings(path, "s") == []
    assert labels(path, "s") == set(PORTS[kind])


@pytest.mark.parametrize("kind", ["nfet", "pfet", "tg"])
def test_unringed_switch_fails_the_ring_check(kind, tmp_path):
    canvas, _ = switch("bare", kind=kind, ring=False)
    path = tmp_path / "bare.gds"
    canvas.write(path)
    assert check_rings(path, "bare")


# HAND CALCULATION
def test_square_law_against_the_formula():
    leff = 0.15e-6 - 2 * 1.1932e-8
    weff = 3e-6 - 2 * 2.1859e-8
    u0 = 4.10985e-2 - 1.86089e-9 / leff - 1.43048e-8 / weff + 1.79743e-15 / (leff * weff)
    cox = 3.9 * 8.854e-12 / 4.148e-9
    expected = 1 / (u0 * cox * 4 * 3.0 / 0.15 * (0.9 - 0.8566))
    assert ron_square_law("nfet", 3.0, 0.15, 0.9, 0.8566, fingers=4) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1314.2, abs=0.1)


@pytest.mark.parametrize("vgs", [0.8566, 0.5, float("nan")])
def test_square_law_refuses_vgs_at_or_below_vth(vgs):
    with pytest.raises(ValueError, match="not above Vth"):
        ron_square_law("nfet", 3.0, 0.15, vgs, 0.8566, fingers=4)


def test_square_law_just_above_vth_is_large_and_positive():
    ron = ron_square_law("nfet", 3.0, 0.15, 0.8567, 0.8566, fingers=4)
    assert ron > 5e5 and math.isfinite(ron)


def test_tg_is_the_parallel_of_its_halves():
    n = ron_square_law("nfet", 2.0, 0.15, 0.9, 0.7)
    p = ron_square_law("pfet", 2.0, 0.15, 1.2, 0.88)
    both = ron_square_law("tg", 2.0, 0.15, 0.9, 0.7, vgs_p=1.2, vth_p=0.88)
    assert both == pytest.approx(n * p / (n + p))
    assert ron_square_law("tg", 2.0, 0.15, 0.6, 0.89, vgs_p=1.2, vth_p=0.88) == pytest.approx(p)
    assert ron_square_law("tg", 2.0, 0.15, 0.9, 0.7, vgs_p=0.8, vth_p=0.91) == pytest.approx(n)


def test_tg_with_both_halves_off_raises():
    with pytest.raises(ValueError, match="neither half"):
        ron_square_law("tg", 2.0, 0.15, 0.6, 0.89, vgs_p=0.9, vth_p=0.91)


@pytest.mark.parametrize("arguments, words", [
    (dict(kind="tg"), ["vgs_p", "vth_p"]),
    (dict(kind="nokit"), ["kind"]),
    (dict(w=3.5), ["no model constants", "W = 3.5"]),
    (dict(l=0.5), ["no model constants", "L = 0.5"]),
])
def test_square_law_rejects_missing_or_unknown_inputs(arguments, words):
    values = dict(kind="nfet", w=3.0, l=0.15, vgs=0.9, vth=0.8566) | arguments
    with pytest.raises(ValueError) as error:
        ron_square_law(**values)
    for word in words:
        assert word in str(error.value)


def test_moderate_inversion_holds_at_and_below_threshold():
    at = ron_moderate_inversion("nfet", 3.0, 0.15, 0.8566, 0.8566, 0.9, fingers=4)
    below = ron_moderate_inversion("nfet", 3.0, 0.15, 0.6, 0.8833, 1.2, fingers=4)
    above = ron_moderate_inversion("nfet", 3.0, 0.15, 0.9, 0.8566, 0.9, fingers=4)
    assert 0 < above < at < below and math.isfinite(below)


def test_moderate_inversion_needs_the_body_bias_of_each_half():
    with pytest.raises(ValueError, match="pfet half needs"):
        ron_moderate_inversion("tg", 2.0, 0.15, 0.9, 0.87, 0.9, vgs_p=0.9, vth_p=0.92)
    with pytest.raises(ValueError, match="no conductance"):
        ron_moderate_inversion("nfet", 3.0, 0.15, float("nan"), 0.8566, 0.9)


def test_hand_value_at_a_bench_point_uses_the_stored_threshold():
    direct = ron_square_law("nfet", 3.0, 0.15, 1.8 - 0.9, 0.8566, fingers=4)
    assert ron_hand("nfet", 3.0, 0.15, 0.9, fingers=4) == pytest.approx(direct)
    with pytest.raises(ValueError, match="no threshold"):
        ron_hand("nfet", 3.0, 0.15, 1.0, fingers=4)
