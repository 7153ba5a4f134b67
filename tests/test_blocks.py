import json

import pytest

from clampedramp.ramp import blocks
from clampedramp.ramp.tables import InputError

EXTRACTED = """* inv, extracted
.subckt inv A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Rw0 Y Y_1 12.5
Rw1 A A_1 152
C0 Y VSS 0.4f
.ends inv
"""
SCHEMATIC = """.subckt inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42
.ends inv
.subckt pair A Y VDD VSS
X1 A m VDD VSS inv
X2 m Y VDD VSS inv
.ends pair
"""


def write(path, text):
    path.write_text(text)
    return path


# COUNTS
def test_devices_resistors_and_capacitors_are_counted(tmp_path):
    assert blocks.count_elements(write(tmp_path / "inv.spice", EXTRACTED)) == (2, 2, 1)


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    ("", "no kit device"),
    (EXTRACTED.replace("C0 Y VSS 0.4f", "L0 Y VSS 1n"), "neither a kit device"),
    ("X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n", "outside any subcircuit"),
])
def test_a_missing_empty_or_garbled_netlist_fails(tmp_path, text, words):
    path = tmp_path / "inv.spice"
    if text is not None:
        write(path, text)
    with pytest.raises(InputError, match=words):
        blocks.count_elements(path)


def test_schematic_devices_are_counted_through_subcircuits(tmp_path):
    path = write(tmp_path / "pair.spice", SCHEMATIC)
    assert blocks.schematic_devices(path, "inv") == 2
    assert blocks.schematic_devices(path, "pair") == 4
    with pytest.raises(InputError, match="no subcircuit nand"):
        blocks.schematic_devices(path, "nand")


# DELAYS
VALUES = "row,where,value,unit,netlist\ntap_rise,tt,0.47,ns,layout\ntap_rise,ss_cold,0.51,ns,layout\n" \
         "tap_rise,ff_hot,0.44,ns,layout\n"


def test_the_figure_table_sets_extracted_beside_schematic(tmp_path):
    extracted = blocks.read_values(write(tmp_path / "x.csv", VALUES))
    schematic = blocks.read_values(write(tmp_path / "s.csv", VALUES.replace("0.47", "0.39")))
    lines = blocks.figure_table(extracted, schematic, ["tap_rise"])
    assert "| tap_rise | tt | 0.390 | 0.470 | +0.080 | ns |" in lines
    assert "| tap_rise | ss_cold | 0.510 | 0.510 | +0.000 | ns |" in lines


def test_a_corner_missing_from_either_run_fails(tmp_path):
    full = blocks.read_values(write(tmp_path / "x.csv", VALUES))
    short = blocks.read_values(write(tmp_path / "s.csv", VALUES.replace("tap_rise,ff_hot,0.44,ns,layout\n", "")))
    with pytest.raises(InputError, match="schematic run has no tap_rise at ff_hot"):
        blocks.figure_table(full, short, ["tap_rise"])
    with pytest.raises(InputError, match="extracted run has no tap_rise at ff_hot"):
        blocks.figure_table(short, full, ["tap_rise"])


@pytest.mark.parametrize("text, words", [(None, "No such file"), ("", "not a spec/values.csv"),
                                         ("row,where,value\ntap_rise,tt,slow\n", "is not a number")])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, words):
    path = tmp_path / "values.csv"
    if text is not None:
        write(path, text)
    with pytest.raises(InputError, match=words):
        blocks.read_values(path)


# CELLS
def test_a_cell_without_an_area_in_the_report_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    write(tmp_path / "netlists" / "inv.spice", EXTRACTED)
    write(tmp_path / "inv.spice", SCHEMATIC)
    write(tmp_path / "report.json", json.dumps({"figures": {"inv.area_um2": 4.33}}))
    lines = blocks.cell_table(tmp_path, ["inv"], tmp_path)
    assert lines[-1] == "| inv | 4.33 | 2 | 2 | 2 | 1 |"
    write(tmp_path / "report.json", json.dumps({"figures": {}}))
    with pytest.raises(InputError, match="no area of inv"):
        blocks.cell_table(tmp_path, ["inv"], tmp_path)
    write(tmp_path / "report.json", "{")
    with pytest.raises(InputError, match="not JSON"):
        blocks.cell_table(tmp_path, ["inv"], tmp_path)


@pytest.mark.parametrize("first, second", [(3.2, 4.1), (4.1, 3.2)])
def test_several_values_at_a_corner_give_their_range_in_either_order(tmp_path, first, second):
    text = f"row,where,value,unit,netlist\ncmp_supply,tt,{first},uA,layout\ncmp_supply,tt,{second},uA,layout\n"
    values = blocks.read_values(write(tmp_path / "x.csv", text))
    one = {("cmp_supply", corner): values[("cmp_supply", "tt")] for corner in blocks.CORNERS}
    lines = blocks.figure_table(one, one, ["cmp_supply"])
    assert "| cmp_supply | tt | 3.200 to 4.100 | 3.200 to 4.100 | +0.000 | uA |" in lines


def test_a_corner_with_more_values_in_one_run_fails(tmp_path):
    two = {("r", corner): ([1.0, 2.0], "ns") for corner in blocks.CORNERS}
    one = {("r", corner): ([1.0], "ns") for corner in blocks.CORNERS}
    with pytest.raises(InputError, match="2 schematic values against 1 extracted"):
        blocks.figure_table(one, two, ["r"])
