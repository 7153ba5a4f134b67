import pytest

from clampedramp.ramp import projection

SCHEMATIC = """* ramp
.subckt sw IN OUT PHI VSS
XSN1 OUT PHI IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=2 m=2
.ends sw

.subckt top A B CLK VSS
X1 A B CLK VSS sw
.ends top
"""


def test_a_reordered_port_list_is_mapped_by_name():
    extracted = """* sw, extracted by Magic
.subckt sw VSS PHI
+ OUT IN
X0 OUT__1 PHI IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 OUT PHI IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw0 OUT OUT__1 12.5
+ tc1=0
Cw0 OUT VSS 1e-16
.ends sw
"""
    text, replaced = projection.project(SCHEMATIC, {"sw": extracted})
    assert replaced == ["sw"]
    found = projection.subcircuits(text, "projected")
    assert found["sw"] == (["IN", "OUT", "PHI", "VSS"], ["X0 OUT__1 PHI IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
                                                        "X1 OUT PHI IN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
                                                        "Rw0 OUT OUT__1 12.5 tc1=0", "Cw0 OUT VSS 1e-16"])
    assert found["top"] == (["A", "B", "CLK", "VSS"], ["X1 A B CLK VSS sw"])
    assert "mult=2" not in text


@pytest.mark.parametrize("extracted, words", [
    (".subckt sw IN OUT VSS\nRw0 IN OUT 1\n.ends sw\n", "no port PHI"),
    (".subckt sw IN OUT PHI VSS VDD\nRw0 IN OUT 1\n.ends sw\n", "port VDD, which the schematic has not"),
    (".subckt sw IN OUT PHI VSS\n.include other.spice\n.ends sw\n", "unparsed line"),
    (".subckt other IN OUT PHI VSS\n.ends other\n", "not sw alone"),
])
def test_a_missing_port_or_an_unparsed_line_fails(extracted, words):
    with pytest.raises(projection.ProjectionError, match=words):
        projection.project(SCHEMATIC, {"sw": extracted})
