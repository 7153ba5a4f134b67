import re

from clampedramp.ramp import PORTS, schematic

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


def test_no_multiplier_on_own_subcircuits():
    for line in schematic().splitlines():
        assert not re.search(r"\bm=", line, re.IGNORECASE), line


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
