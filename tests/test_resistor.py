import klayout.db as kdb
import pytest

from clampedramp.checks.rings import check_rings
from clampedramp.resistor import WIDTHS, resistance, resistor, unit_resistance
from clampedramp.tech import LAYERS


# ARGUMENT RANGES
@pytest.mark.parametrize("arguments, words", [
    (dict(width="0p70"), ["width", "0p35, 0p69, 1p41, 2p85, 5p73"]),
    (dict(width=0.69), ["width", "0p35, 0p69"]),
    (dict(length=0.505), ["length", "minimum of 0.51 um"]),
    (dict(length=-1.0), ["length", "minimum of 0.51 um"]),
    (dict(length=26.001), ["length", "grid"]),
    (dict(length="26"), ["length", "number"]),
    (dict(length=float("nan")), ["length", "number"]),
    (dict(units=0), ["units", "1 to 64"]),
    (dict(units=65), ["units", "1 to 64"]),
    (dict(units=2.0), ["units", "whole number"]),
    (dict(units=True), ["units", "whole number"]),
    (dict(dummies=-1), ["dummies", "0 to 4"]),
    (dict(dummies=5), ["dummies", "0 to 4"]),
    (dict(connect="serial"), ["connect", "'series' or 'parallel'"]),
])
def test_resistor_rejects_out_of_range(arguments, words):
    with pytest.raises(ValueError) as error:
        resistor("bad", **arguments)
    for word in words:
        assert word in str(error.value)


def test_resistor_edges_of_range_draw():
    resistor("least", width="0p35", length=0.51, units=1, dummies=0)
    resistor("most", width="0p35", length=0.51, units=64, dummies=4)


@pytest.mark.parametrize("arguments", [
    dict(width="0p69", length=30.0, units=30),
    dict(width="0p69", length=40.0, units=24),
])
def test_resistor_rejects_array_too_far_from_the_ring(arguments):
    with pytest.raises(ValueError, match="lu.2"):
        resistor("bad", **arguments)


@pytest.mark.parametrize("arguments", [
    dict(width="0p69", length=40.0, units=23),
    dict(width="0p69", length=200.0, units=2),
    dict(width="0p35", length=0.51, units=64),
])
def test_resistor_long_in_one_direction_draws(arguments):
    resistor("long", **arguments)


# NETLIST
def units_of(netlist):
    return [line.split() for line in netlist.render().splitlines() if line.startswith("XR")]


def test_series_netlist_chains_the_units():
    _, netlist = resistor("r", width="0p69", length=26.0, units=3, connect="series", dummies=1)
    lines = netlist.render().splitlines()
    assert lines[0] == ".subckt r R1 R2 B"
    assert lines[-1] == ".ends r"
    assert [words[1:4] for words in units_of(netlist)] == [["R1", "n1", "B"], ["n1", "n2", "B"], ["n2", "R2", "B"]]
    for words in units_of(netlist):
        assert words[4:] == ["sky130_fd_pr__res_xhigh_po_0p69", "L=26", "mult=1"]
    assert " m=" not in netlist.render()


@pytest.mark.parametrize("units, dummies", [(4, 1), (1, 0), (2, 3)])
def test_parallel_netlist_counts_units_and_dummies(units, dummies):
    _, netlist = resistor("p", width="5p73", length=20.0, units=units, connect="parallel", dummies=dummies)
    assert [words[1:4] for words in units_of(netlist)] == [["R1", "R2", "B"]] * units
    spare = [line.split() for line in netlist.render().splitlines() if line.startswith("XD")]
    assert [words[1:5] for words in spare] == [["B", "B", "B", "sky130_fd_pr__res_xhigh_po_5p73"]] * (2 * dummies)


# DRAWING
def shapes(canvas, layer):
    index = canvas.layout.find_layer(*LAYERS[layer])
    return kdb.Region(canvas.cell.begin_shapes_rec(index))


@pytest.mark.parametrize("width", list(WIDTHS))
def test_each_terminal_has_the_kits_count_of_licon_slots(width):
    canvas, _ = resistor("c", width=width, length=2.0, units=2, dummies=1)
    slots = shapes(canvas, "licon") & shapes(canvas, "poly")
    assert slots.count() == WIDTHS[width][1] * 2 * 4
    for slot in slots.each():
        box = slot.bbox()
        assert (box.width(), box.height()) == (190, 2000)


def test_bodies_have_the_drawn_length():
    canvas, _ = resistor("c", width="0p69", length=26.0, units=3)
    bodies = list(shapes(canvas, "poly.res").each())
    assert len(bodies) == 5
    assert all((body.bbox().width(), body.bbox().height()) == (690, 26000) for body in bodies)


# RINGS
@pytest.mark.parametrize("arguments", [
    dict(width="0p69", length=26.0, units=10, connect="series"),
    dict(width="5p73", length=20.0, units=4, connect="parallel"),
    dict(width="0p35", length=0.51, units=1, dummies=0),
])
def test_resistor_is_ringed(arguments, tmp_path):
    canvas, _ = resistor("c", **arguments)
    assert canvas.ties == []
    path = tmp_path / "c.gds"
    canvas.write(path)
    assert check_rings(path, "c") == []


def test_unringed_resistor_fails_the_ring_check(tmp_path):
    canvas, _ = resistor("bare", ring=False)
    path = tmp_path / "bare.gds"
    canvas.write(path)
    assert check_rings(path, "bare") == ["cell bare: no MOS gate and no ring found"]


# HAND CALCULATION
# One 0p69 strip of 26 um: weff 0.634 um, leff 25.9408 um, each head
# 188.2 / (0.634 + 1.41) = 92.074 Ohm before its corner factor and temperature.
@pytest.mark.parametrize("corner, ohms", [
    ("tt", 81832.18 + 2 * 92.0744 * 0.999088),
    ("ss_cold", 94107.01 + 2 * 92.0744 * 1.125 * 0.973025),
    ("ff_hot", 69557.35 + 2 * 92.0744 * 0.875 * 0.827),
])
def test_unit_resistance_at_each_corner(corner, ohms):
    assert unit_resistance("0p69", 26.0, corner) == pytest.approx(ohms, rel=1e-5)


def test_narrow_strip_takes_the_crowding_term():
    # weff 0.35 - 0.056 - 0.0672 x 0.34 = 0.271152 um
    ohms = 2000 * (0.51 - 0.0592) / 0.271152 + 2 * 188.2 / (0.271152 + 1.41) * 0.999088
    assert unit_resistance("0p35", 0.51, "tt") == pytest.approx(ohms, rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_series_and_parallel_scale_the_unit(corner):
    one = unit_resistance("5p73", 20.0, corner)
    assert resistance("5p73", 20.0, 4, "series", corner) == pytest.approx(4 * one)
    assert resistance("5p73", 20.0, 4, "parallel", corner) == pytest.approx(one / 4)


@pytest.mark.parametrize("arguments, word", [
    (("0p69", 26.0, 10, "series", "typical"), "corner"),
    (("0p69", 26.0, 10, "series", None), "corner"),
    (("0p69", 26.0, 10, "series", ""), "corner"),
    (("0p70", 26.0, 10, "series", "tt"), "width"),
    (("0p69", 0.5, 10, "series", "tt"), "length"),
    (("0p69", 26.0, 0, "series", "tt"), "units"),
    (("0p69", 26.0, 10, "both", "tt"), "connect"),
])
def test_hand_calculation_rejects_bad_input(arguments, word):
    with pytest.raises(ValueError, match=word):
        resistance(*arguments)
