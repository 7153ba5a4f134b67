import pytest

from clampedramp import fet, pair, ring_cell
from clampedramp.checks.rings import check_rings
from clampedramp.library import CELLS, build


# ARGUMENT RANGES
@pytest.mark.parametrize("arguments, words", [
    (dict(w=0.41), ["W", "0.42"]),
    (dict(l=0.14), ["L", "0.15"]),
    (dict(fingers=0), ["fingers", "1 to"]),
    (dict(fingers=2.0), ["fingers", "whole number"]),
    (dict(device="nokit_nfet"), ["device", "nfet_01v8"]),
])
def test_fet_rejects_out_of_range(arguments, words):
    with pytest.raises(ValueError) as error:
        fet("bad", **arguments)
    for word in words:
        assert word in str(error.value)


def test_fet_edges_of_range_draw():
    fet("least", w=0.42, l=0.15, fingers=1)
    fet("most_fingers", w=0.42, l=0.15, fingers=200)


@pytest.mark.parametrize("fingers", [2, 6, 3])
def test_pair_needs_multiple_of_four(fingers):
    with pytest.raises(ValueError) as error:
        pair("bad", fingers=fingers)
    assert "fingers" in str(error.value) and "multiple of 4" in str(error.value)


def test_pair_rejects_unknown_style():
    with pytest.raises(ValueError, match="style"):
        pair("bad", style="abab")


def test_ring_rejects_small_inside():
    with pytest.raises(ValueError, match="inner size"):
        ring_cell("bad", "ptap", 0.9, 3.0)


# NETLISTS
def test_pair_netlist_counts_fingers_and_dummies():
    _, abba = pair("p", fingers=8, style="abba")
    _, quad = pair("q", fingers=8, style="quad")
    for netlist, dummies in ((abba, 2), (quad, 4)):
        text = netlist.render()
        assert text.splitlines()[0] == f".subckt {netlist.name} D1 D2 G1 G2 S B"
        assert text.count(" D1 G1 S B ") == 8
        assert text.count(" D2 G2 S B ") == 8
        assert text.count(" B B S B ") == dummies
        assert " m=" not in text


def test_pfet_pair_uses_pfet_model():
    _, netlist = pair("p", device="pfet_01v8")
    assert "sky130_fd_pr__pfet_01v8" in netlist.render()
    assert "nfet" not in netlist.render()


# RINGS AROUND EVERY LIBRARY CELL
@pytest.mark.parametrize("name", sorted(CELLS))
def test_library_cell_is_ringed(name, tmp_path):
    canvas, spice = build(name)
    path = tmp_path / f"{name}.gds"
    canvas.write(path)
    assert check_rings(path, name) == []
    assert spice.startswith(f".subckt {name} ")


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("style", ["abba", "quad"])
def test_pairs_of_both_styles_are_ringed(device, style, tmp_path):
    canvas, _ = pair("p", device=device, style=style, w=0.42, l=0.15)
    path = tmp_path / "p.gds"
    canvas.write(path)
    assert check_rings(path, "p") == []


def test_unringed_pair_fails_the_ring_check(tmp_path):
    canvas, _ = pair("bare", ring=False)
    path = tmp_path / "bare.gds"
    canvas.write(path)
    problems = check_rings(path, "bare")
    assert problems and all("not inside a closed p-tap ring" in problem for problem in problems)
