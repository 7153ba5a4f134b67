import re

import klayout.db as kdb
import pytest

from clampedramp import fet, pair
from clampedramp.canvas import Canvas
from clampedramp.mirror import mirror
from clampedramp.netlist import Subckt
from clampedramp.row import STRIP, Gate, Row, diffusion, finger_junctions
from clampedramp.tech import DBU

WORDS = re.compile(r"\b(ad|as|pd|ps)=([0-9.]+)")


def junctions_of(line):
    return {key: float(value) for key, value in WORDS.findall(line)}


def device_lines(netlist):
    return [line for line in netlist.render().splitlines() if line.startswith("X")]


def diffusion_area(canvas):
    """Drawn diffusion outside the gates, in um2."""
    diff = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("diff")))
    poly = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("poly")))
    return (diff - poly).area() * DBU * DBU


# HAND CALCULATION
def test_one_finger_has_one_strip_on_each_side():
    # 0.28 x 1 um of diffusion a side, perimeter 2 (0.28 + 1) with the gate edge
    assert STRIP == pytest.approx(0.28)
    sizes = diffusion("nfet_01v8", 1.0, 0.15, 1)
    assert sizes == pytest.approx({"ad": 0.28, "as": 0.28, "pd": 2.56, "ps": 2.56})


def test_four_fingers_share_their_inner_strips():
    # S D S D S at W = 2 um: two inner drain strips, two end and one inner source
    # strip, each 0.56 um2 with a perimeter of 4.56 um; a finger takes a quarter.
    sizes = diffusion("nfet_01v8", 2.0, 0.15, 4)
    assert sizes == pytest.approx({"ad": 2 * 0.56 / 4, "as": 3 * 0.56 / 4,
                                   "pd": 2 * 4.56 / 4, "ps": 3 * 4.56 / 4})


def test_drawn_fet_carries_the_hand_figures():
    _, netlist = fet("f", w=2.0, l=0.15, fingers=4)
    lines = device_lines(netlist)
    assert len(lines) == 4
    for line in lines:
        assert junctions_of(line) == pytest.approx({"ad": 0.28, "as": 0.42, "pd": 2.28, "ps": 3.42})


@pytest.mark.parametrize("fingers", [1, 4])
def test_junction_area_is_the_drawn_diffusion(fingers):
    cell, netlist = fet("f", w=2.0, l=0.5, fingers=fingers, ring=False)
    total = sum(junctions_of(line)["ad"] + junctions_of(line)["as"] for line in device_lines(netlist))
    assert total == pytest.approx(diffusion_area(cell), abs=1e-6)


def test_a_wider_strip_changes_the_drawing_and_the_figures():
    narrow = Row("nfet_01v8", 1.0, 0.15, [Gate("G")], ["S", "D"], {"S": "bottom", "D": "top"})
    wide = Row("nfet_01v8", 1.0, 0.15, [Gate("G")], ["S", "D"], {"S": "bottom", "D": "top"}, strip=0.40)
    areas = []
    for row in (narrow, wide):
        canvas = Canvas("row")
        row.draw(canvas)
        areas.append(diffusion_area(canvas))
    assert areas == pytest.approx([0.56, 0.80])
    assert wide.length == pytest.approx(0.95)
    sizes = diffusion("nfet_01v8", 1.0, 0.15, 1, strip=0.40)
    assert sizes == pytest.approx({"ad": 0.40, "as": 0.40, "pd": 2.80, "ps": 2.80})


def test_a_strip_under_the_licon_column_is_refused():
    with pytest.raises(ValueError, match="strip = 0.2 um"):
        Row("nfet_01v8", 1.0, 0.15, [Gate("G")], ["S", "D"], {"S": "bottom", "D": "top"}, strip=0.2)


# PRIMITIVES
def test_pair_dummies_take_the_end_strips():
    _, netlist = pair("p", w=4.0, l=2.0, fingers=8, style="abba")
    for line in device_lines(netlist):
        sizes = junctions_of(line)
        if " B B S B " in line:
            # drain on the tied end strip, source shared with the first finger
            assert sizes == pytest.approx({"ad": 1.12, "as": 0.56, "pd": 8.56, "ps": 4.28})
        else:
            assert sizes == pytest.approx({"ad": 0.56, "as": 0.56, "pd": 4.28, "ps": 4.28})


def test_mirror_reference_and_output_fingers_alike():
    _, netlist = mirror("m", w=0.42, l=0.5, ratios=[1, 3])
    drains = [junctions_of(line)["ad"] for line in device_lines(netlist) if " B B S B " not in line]
    assert drains == pytest.approx([0.0588] * len(drains))


# BAD INPUT
def test_a_finger_that_is_not_drawn_is_refused():
    row = Row("nfet_01v8", 1.0, 0.15, [Gate("G")], ["S", "D"], {"S": "bottom", "D": "top"})
    with pytest.raises(ValueError, match="no nfet_01v8 finger with D D, G X and S S"):
        finger_junctions([row], "nfet_01v8", "D", "X", "S")
    with pytest.raises(ValueError, match="no pfet_01v8 finger"):
        finger_junctions([row], "pfet_01v8", "D", "G", "S")


def test_a_netlist_with_more_fingers_than_drawn_is_refused():
    row = Row("nfet_01v8", 1.0, 0.15, [Gate("G"), Gate("G")], ["S", "D", "S"], {"S": "bottom", "D": "top"})
    netlist = Subckt("two", ["D", "G", "S", "B"])
    for _ in range(3):
        netlist.mos("M", "nfet_01v8", "D", "G", "S", "B", 1.0, 0.15, [row])
    with pytest.raises(ValueError, match="writes 3 nfet_01v8 fingers .* rows draw 2"):
        netlist.render()
