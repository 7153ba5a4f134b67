import pytest

from clampedramp.checks.rings import check_rings
from clampedramp.moscap import moscap, oxide_capacitance


# ARGUMENT RANGES
@pytest.mark.parametrize("arguments, words", [
    (dict(w=0.41), ["W", "0.42 to 100"]),
    (dict(w=100.01), ["W", "0.42 to 100"]),
    (dict(l=0.14), ["L", "0.15 to 20"]),
    (dict(l=20.01), ["L", "0.15 to 20"]),
    (dict(w=0.0), ["W", "0.42 to 100"]),
    (dict(columns=0), ["columns", "1 to 64"]),
    (dict(columns=65), ["columns", "1 to 64"]),
    (dict(rows=0), ["rows", "1 to 32"]),
    (dict(rows=33), ["rows", "1 to 32"]),
    (dict(columns=2.0), ["columns", "whole number"]),
    (dict(rows=True), ["rows", "whole number"]),
])
def test_moscap_rejects_out_of_range(arguments, words):
    with pytest.raises(ValueError) as error:
        moscap("bad", **arguments)
    for word in words:
        assert word in str(error.value)


def test_moscap_edges_of_range_draw():
    moscap("least", w=0.42, l=0.15, columns=1, rows=1)
    moscap("most", w=0.42, l=0.15, columns=64, rows=32)


@pytest.mark.parametrize("arguments", [
    dict(w=10.0, l=10.0, columns=3, rows=3),
    dict(w=100.0, l=20.0, columns=2, rows=1),
])
def test_moscap_rejects_array_too_wide_for_latchup(arguments):
    with pytest.raises(ValueError, match="lu.2"):
        moscap("bad", **arguments)


@pytest.mark.parametrize("arguments", [
    dict(w=10.0, l=10.0, columns=2, rows=3),
    dict(w=10.0, l=10.0, columns=3, rows=2),
])
def test_moscap_long_in_one_direction_draws(arguments):
    moscap("long", **arguments)


# NETLIST
@pytest.mark.parametrize("columns, rows", [(3, 2), (2, 3), (1, 1)])
def test_moscap_netlist_counts_units(columns, rows):
    _, netlist = moscap("c", w=1.0, l=0.5, columns=columns, rows=rows)
    lines = netlist.render().splitlines()
    assert lines[0] == ".subckt c G VSS"
    assert lines[-1] == ".ends c"
    units = [line for line in lines if line.startswith("X")]
    assert len(units) == columns * rows
    for line in units:
        assert line.split()[1:6] == ["VSS", "G", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
        assert "L=0.5 W=1" in line
    assert " m=" not in netlist.render()


# RINGS
@pytest.mark.parametrize("arguments", [
    dict(w=4.0, l=4.0, columns=4, rows=3),
    dict(w=0.42, l=0.15, columns=2, rows=1),
])
def test_moscap_is_ringed(arguments, tmp_path):
    canvas, _ = moscap("c", **arguments)
    path = tmp_path / "c.gds"
    canvas.write(path)
    assert check_rings(path, "c") == []


def test_unringed_moscap_fails_the_ring_check(tmp_path):
    canvas, _ = moscap("bare", ring=False)
    path = tmp_path / "bare.gds"
    canvas.write(path)
    problems = check_rings(path, "bare")
    assert problems and all("not inside a closed p-tap ring" in problem for problem in problems)


def test_ringed_moscap_leaves_no_strap_unbridged():
    canvas, _ = moscap("c", rows=2)
    assert canvas.straps == []


# HAND CALCULATION
def test_oxide_capacitance_of_twelve_units():
    # 3.9 x 8.854e-12 / 4.148e-9 = 8.3246e-3 F/m2, over 12 x 16 um2
    assert oxide_capacitance(4.0, 4.0, 12) == pytest.approx(1.59833e-12, rel=1e-4)


def test_oxide_capacitance_scales_with_units_and_area():
    one = oxide_capacitance(1.0, 1.0)
    assert one == pytest.approx(8.3246e-15, rel=1e-4)
    assert oxide_capacitance(2.0, 3.0, 5) == pytest.approx(30 * one)


@pytest.mark.parametrize("w, l, units", [(0.0, 1.0, 1), (1.0, -0.15, 1), (-1.0, 1.0, 1), (1.0, 1.0, 0)])
def test_oxide_capacitance_rejects_non_positive(w, l, units):
    with pytest.raises(ValueError):
        oxide_capacitance(w, l, units)
