import re

import pytest

from clampedramp.ramp.schematic import PORTS, parallel, schematic, units

KIT = re.compile(r"^sky130_fd_pr__\w+$")


def subcircuits(text):
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif line.startswith(".ends"):
            current = None
        elif current and line.strip():
            found[current]["lines"].append(line)
    return found


def test_top_cell_has_the_plan_ports():
    cells = subcircuits(schematic())
    assert cells["ramp"]["ports"] == PORTS


def test_every_instance_is_defined_or_a_kit_device():
    cells = subcircuits(schematic())
    for name, cell in cells.items():
        for line in cell["lines"]:
            words = [word for word in line.split() if "=" not in word]
            target = words[-1]
            assert target in cells or KIT.match(target), f"{name}: {line}"
            if target in cells:
                assert len(words) - 2 == len(cells[target]["ports"]), f"{name}: {line}"


def test_every_transistor_has_its_junctions():
    cells = subcircuits(schematic())
    fets = 0
    for name, cell in cells.items():
        for line in cell["lines"]:
            if re.search(r" sky130_fd_pr__[np]fet_01v8 ", line):
                fets += 1
                for key in ("ad", "as", "pd", "ps"):
                    assert re.search(rf" {key}=[0-9.]*[1-9]", line), f"{name}: {line}"
    assert fets > 100


def test_a_two_finger_device_shares_its_drain():
    # the bias OTA's pair, W 2 um, two fingers in a row of their own: S D S
    lines = subcircuits(units())["ramp_bias"]["lines"]
    pair = [line for line in lines if " d1 rb tail VSS " in line]
    assert len(pair) == 2
    assert all(line.endswith(" ad=0.28 as=0.56 pd=2.28 ps=4.56") for line in pair)


def test_a_drawn_cell_gives_its_junctions_to_the_schematic():
    # the comparator's pair is interleaved, so each finger has half of two strips
    lines = subcircuits(units())["ramp_comparator"]["lines"]
    pair = [line for line in lines if " o1 INP tail VSS " in line]
    load = [line for line in lines if " d1 d1 VDD VDD " in line]
    assert len(pair) == 2 and len(load) == 1
    assert all(" ad=0.28 as=0.28 pd=2.28 ps=2.28" in line for line in pair)
    assert " ad=0.14 as=0.14 pd=1.28 ps=1.28" in load[0]


def test_no_multiplier_on_own_subcircuits():
    cells = subcircuits(schematic())
    for cell in cells.values():
        for line in cell["lines"]:
            words = [word for word in line.split() if "=" not in word]
            if words[-1] in cells:
                assert not re.search(r"\b(m|mult)=", line, re.IGNORECASE), line


# PARALLEL UNITS
CELL = """.subckt pair D1 D2 G1 G2 S B
XA1 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XB1 D2 G2 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XA2 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XA3 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XW1 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XP1 D1 G1 S B sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
XC1 D1 S sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 D1 S sky130_fd_pr__cap_mim_m3_1 W=4 L=4
X7 D1 S own
X8 D1 S own
.ends pair
"""


def test_parallel_units_become_one_multiplied_instance():
    lines = subcircuits(parallel(CELL))["pair"]["lines"]
    assert "XA1 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=3 m=3" in lines
    assert "XB1 D2 G2 S B sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1" in lines


def test_other_sizes_models_and_cells_stay_apart():
    lines = subcircuits(parallel(CELL))["pair"]["lines"]
    assert "XW1 D1 G1 S B sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1" in lines
    assert "XP1 D1 G1 S B sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1" in lines
    assert [line for line in lines if line.startswith(("XC", "X7", "X8"))] == [
        "XC1 D1 S sky130_fd_pr__cap_mim_m3_1 W=4 L=4", "XC2 D1 S sky130_fd_pr__cap_mim_m3_1 W=4 L=4",
        "X7 D1 S own", "X8 D1 S own"]


def test_merged_schematic_keeps_every_unit():
    def count(text):
        total = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and KIT.match(words[5]) and "fet" in words[5]:
                count = next((int(word[2:]) for word in words if word.startswith("m=")), 1)
                key = (words[5], tuple(word for word in words[6:] if not word.startswith(("m=", "mult="))))
                total[key] = total.get(key, 0) + count
        return total

    assert count(parallel(CELL)) == count(CELL)
    assert count(schematic()) == count(units())


def test_a_multiplied_transistor_or_a_missing_end_is_refused():
    with pytest.raises(ValueError, match="already multiplied"):
        parallel(CELL.replace("W=2 nf=1", "W=2 nf=1 m=2"))
    with pytest.raises(ValueError, match="no .ends"):
        parallel(CELL.replace(".ends pair\n", ""))


def test_every_subcircuit_is_used():
    text = schematic()
    cells = subcircuits(text)
    used = {line.split()[-1] for cell in cells.values() for line in cell["lines"]}
    assert set(cells) - used == {"ramp"}


def test_no_two_nets_differ_only_by_case():
    for name, cell in subcircuits(schematic()).items():
        nets = {}
        for net in cell["ports"] + [word for line in cell["lines"] for word in line.split()[1:-1] if "=" not in word]:
            nets.setdefault(net.lower(), set()).add(net)
        assert not [spellings for spellings in nets.values() if len(spellings) > 1], name

