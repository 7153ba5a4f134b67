import klayout.db as kdb
import pytest

from clampedramp.checks.rings import check_rings
from clampedramp.mim import mim, mim_capacitance
from clampedramp.tech import LAYERS


def shapes(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return 0
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).count()


# ARGUMENT RANGES
@pytest.mark.parametrize("arguments, words", [
    (dict(w=0.99), ["W", "1.0 to 30.0"]),
    (dict(w=30.01), ["W", "1.0 to 30.0"]),
    (dict(l=0.99), ["L", "1.0 to 30.0"]),
    (dict(l=30.01), ["L", "1.0 to 30.0"]),
    (dict(w=0.0), ["W", "1.0 to 30.0"]),
    (dict(columns=0), ["columns", "1 to 16"]),
    (dict(columns=17), ["columns", "1 to 16"]),
    (dict(rows=0), ["rows", "1 to 16"]),
    (dict(rows=17), ["rows", "1 to 16"]),
    (dict(columns=2.0), ["columns", "whole number"]),
    (dict(rows=True), ["rows", "whole number"]),
])
def test_mim_rejects_out_of_range(arguments, words):
    with pytest.raises(ValueError) as error:
        mim("bad", **arguments)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("arguments, words", [
    (dict(w=4.853), ["W", "0.005 um grid"]),
    (dict(l=1.0001), ["L", "0.005 um grid"]),
])
def test_mim_rejects_off_grid_units(arguments, words):
    with pytest.raises(ValueError) as error:
        mim("bad", **arguments)
    for word in words:
        assert word in str(error.value)


def test_mim_edges_of_range_draw():
    mim("least", w=1.0, l=1.0, columns=1, rows=1)
    mim("most", w=30.0, l=30.0, columns=1, rows=1)
    mim("many", w=1.0, l=1.0, columns=16, rows=16)


# NETLIST
@pytest.mark.parametrize("columns, rows", [(5, 3), (3, 5), (1, 1)])
def test_mim_netlist_lists_active_units_top_first(columns, rows):
    _, netlist = mim("c", w=4.85, l=3.0, columns=columns, rows=rows)
    lines = netlist.render().splitlines()
    assert lines[0] == ".subckt c TOP BOT VSS"
    assert lines[-1] == ".ends c"
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == columns * rows
    for number, line in enumerate(units, 1):
        assert line.split() == [f"XC{number}", "TOP", "BOT", "sky130_fd_pr__cap_mim_m3_1", "W=4.85", "L=3", "MF=1"]
    assert " m=" not in netlist.render()


# DRAWING
@pytest.mark.parametrize("arguments, active, drawn", [
    (dict(columns=5, rows=3), 15, 35),
    (dict(columns=2, rows=1), 2, 12),
    (dict(columns=1, rows=1), 1, 9),
    (dict(columns=3, rows=2, dummies=False), 6, 6),
])
def test_mim_draws_active_and_dummy_units(arguments, active, drawn, tmp_path):
    canvas, netlist = mim("c", **arguments)
    path = tmp_path / "c.gds"
    canvas.write(path)
    assert shapes(path, "capm") == drawn
    assert netlist.render().count("sky130_fd_pr__cap_mim_m3_1") == active


def test_mim_shield_is_optional(tmp_path):
    with_shield, _ = mim("c")
    without, _ = mim("bare", shield=False)
    with_shield.write(tmp_path / "c.gds")
    without.write(tmp_path / "bare.gds")
    assert shapes(tmp_path / "c.gds", "met2") > 0
    assert shapes(tmp_path / "bare.gds", "met2") == 0


def test_mim_is_ringed_and_leaves_no_strap(tmp_path):
    canvas, _ = mim("c", columns=5, rows=3)
    assert canvas.straps == []
    canvas.write(tmp_path / "c.gds")
    assert check_rings(tmp_path / "c.gds", "c") == []


# HAND CALCULATION
@pytest.mark.parametrize("cap, expected", [
    # Wc = 4.85 - 0.025 + tol_m3; camimc Wc^2 + cpmimc 4 Wc
    ("nom", 2.00e-15 * 4.825 ** 2 + 0.19e-15 * 4 * 4.825),       # 50.228 fF
    ("high", 2.231e-15 * 4.7795 ** 2 + 0.35e-15 * 4 * 4.7795),   # 57.655 fF
    ("low", 1.778e-15 * 4.8705 ** 2 + 0.03e-15 * 4 * 4.8705),    # 42.762 fF
])
def test_mim_capacitance_at_each_corner(cap, expected):
    assert mim_capacitance(4.85, 4.85, cap=cap) == pytest.approx(expected, rel=1e-9)
    assert mim_capacitance(4.85, 4.85, 15, cap) == pytest.approx(15 * expected, rel=1e-9)


def test_mim_capacitance_worked_numbers():
    assert mim_capacitance(4.85, 4.85, 15, "nom") == pytest.approx(753.42e-15, rel=1e-4)
    assert mim_capacitance(4.85, 4.85, 15, "high") == pytest.approx(864.82e-15, rel=1e-4)
    assert mim_capacitance(4.85, 4.85, 15, "low") == pytest.approx(641.42e-15, rel=1e-4)


def test_mim_capacitance_of_unequal_sides_both_ways():
    wide = mim_capacitance(10.0, 2.0)
    assert wide == pytest.approx(2.00e-15 * 9.975 * 1.975 + 0.19e-15 * 2 * (9.975 + 1.975))
    assert mim_capacitance(2.0, 10.0) == pytest.approx(wide)


@pytest.mark.parametrize("cap", ["tt", "typical", "", None, "HIGH"])
def test_mim_capacitance_rejects_unknown_corner(cap):
    with pytest.raises(ValueError, match="nom, high, low"):
        mim_capacitance(4.85, 4.85, cap=cap)


@pytest.mark.parametrize("w, l, units", [(0.0, 1.0, 1), (1.0, -1.0, 1), (1.0, 1.0, 0)])
def test_mim_capacitance_rejects_non_positive(w, l, units):
    with pytest.raises(ValueError):
        mim_capacitance(w, l, units)
