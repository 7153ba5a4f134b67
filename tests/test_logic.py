import copy

import klayout.db as kdb
import pytest

from clampedramp.ramp import logic
from clampedramp.ramp.cells import read_sizes
from clampedramp.ramp.schematic import units
from clampedramp.row import STRIP
from clampedramp.tech import LAYERS

SIZES = read_sizes()


def region(canvas, name):
    index = canvas.layout.find_layer(*LAYERS[name])
    return kdb.Region(canvas.cell.begin_shapes_rec(index)).merged()


def rail_boxes(canvas):
    return [polygon.bbox() for polygon in region(canvas, "met1").each()
            if polygon.bbox().width() == canvas.cell.dbbox().width() * 1000]


# ONE HEIGHT
@pytest.mark.parametrize("name", logic.cell_names(SIZES))
def test_every_cell_has_its_rails_at_the_same_height(name):
    canvas = logic.draw(name, SIZES)
    height = round(logic.frame_of(SIZES).height * 1000)
    rails = sorted((box.bottom + box.top) // 2 for box in rail_boxes(canvas))
    assert rails == [0, height]


@pytest.mark.parametrize("name", list(logic.BASE))
def test_a_base_cell_is_its_row_and_the_two_ends(name):
    drawn = logic.draw_base(name, SIZES)
    row = drawn.rows["n"]
    assert drawn.width == pytest.approx(2 * logic.END + len(row.gates) * (row.l + STRIP) + STRIP)
    assert drawn.canvas.cell.dbbox().width() == pytest.approx(drawn.width)


def test_a_composite_is_its_parts_side_by_side():
    parts = logic.composites(SIZES)["ramp_and2_fast"]
    width = sum(logic.draw_base(part, SIZES).width for part in parts)
    assert logic.draw("ramp_and2_fast", SIZES).cell.dbbox().width() == pytest.approx(width)


def test_the_delay_tap_has_two_inverters_a_stage():
    sizes = copy.deepcopy(SIZES)
    sizes["logic"]["delay_stages"] = 2
    assert logic.composites(sizes)["ramp_delay"] == ["ramp_inv_slow"] * 4
    assert logic.cell_spice("ramp_delay", sizes).count("VSS ramp_inv_slow\n") == 4


# JUNCTIONS FROM THE DRAWING
def test_the_series_node_of_a_nand_gets_half_a_strip():
    text = logic.netlists(SIZES)["ramp_nand2"]
    w = SIZES["logic"]["n"]["w"]
    upper, lower = [dict(word.split("=") for word in line.split()[6:])
                    for line in text.splitlines() if "nfet" in line]
    assert float(upper["ad"]) == pytest.approx(w * STRIP)
    assert float(upper["as"]) == pytest.approx(w * STRIP / 2)
    assert float(upper["ps"]) == pytest.approx(STRIP + w)
    assert float(lower["ad"]) == pytest.approx(w * STRIP / 2)


def test_the_schematic_writes_the_logic_cells_as_drawn():
    text = units()
    for name, body in logic.netlists(SIZES).items():
        assert body in text, name


# BAD SIZES
def test_a_cell_whose_n_and_p_lengths_differ_is_refused():
    sizes = copy.deepcopy(SIZES)
    sizes["logic"]["fast_p"]["l"] = 0.18
    with pytest.raises(ValueError, match="L must agree"):
        logic.draw("ramp_inv_fast", sizes)
    with pytest.raises(ValueError, match="L must agree"):
        logic.netlists(sizes)


def test_an_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="no logic cell ramp_xor2"):
        logic.draw("ramp_xor2", SIZES)
