import collections
import copy
import re

import klayout.db as kdb
import pytest

from clampedramp.checks.cuts import check_cuts
from clampedramp.checks.implants import check_implants
from clampedramp.checks.rings import check_rings
from clampedramp.netlist import fmt
from clampedramp.ramp import cells, gm
from clampedramp.ramp.cells import read_sizes
from clampedramp.tech import DBU

SIZES = read_sizes()
WORDS = re.compile(r"\b(ad|as|pd|ps)=([0-9.]+)")


def devices(lines):
    """(d, g, s, b, model, L, W) of each finger line, and the instance lines."""
    fingers, instances = [], []
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        if "nf=1" in words:
            fingers.append(tuple(words[1:8]))
        else:
            instances.append(words[1:])
    return fingers, instances


def circuit(sizes):
    """The folded cascode's fingers as the schematic has always had them."""
    size, unit = sizes["gm"], sizes["bias"]["unit"]
    models = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

    def finger(kind, d, g, s, device, count):
        b = "VSS" if kind == "n" else "VDD"
        return [(d, g, s, b, models[kind], f"L={fmt(device['l'])}", f"W={fmt(device['w'])}")] * count

    lift = sizes["power_on"]["mirror_lift"]
    return (finger("n", "tail", "NBIAS", "VSS", unit, size["tail_fingers"])
            + finger("p", "f1", "PSOURCE", "VDD", size["source"], size["source"]["fingers"])
            + finger("p", "f2", "PSOURCE", "VDD", size["source"], size["source"]["fingers"])
            + finger("p", "n1", "PCAS", "f1", size["cascode_p"], size["cascode_p"]["fingers"])
            + finger("p", "OUT", "PCAS", "f2", size["cascode_p"], size["cascode_p"]["fingers"])
            + finger("n", "n1", "NCAS", "m1", size["cascode_n"], size["cascode_n"]["fingers"])
            + finger("n", "OUT", "NCAS", "m2", size["cascode_n"], size["cascode_n"]["fingers"])
            + finger("n", "m1", "n1", "VSS", size["mirror"], size["mirror"]["fingers"])
            + finger("n", "m2", "n1", "VSS", size["mirror"], size["mirror"]["fingers"])
            + finger("p", "n1", "READY", "VDD", lift, 1))


def ramp_gm_lines():
    return gm.netlist(SIZES).splitlines()


# NETLIST
def test_the_netlist_holds_the_schematics_devices_and_the_dummies():
    fingers, instances = devices(ramp_gm_lines())
    wanted = circuit(SIZES)
    # A dummy's gate is on its body, the ring's net.
    dummies = [finger for finger in fingers if finger[1] == finger[3]]
    assert collections.Counter(fingers) - collections.Counter(dummies) == collections.Counter(wanted)
    assert instances == [["f1", "f2", "INP", "INN", "tail", "VSS", gm.PAIR]]
    assert sorted(dummy[:4] for dummy in dummies) == sorted(
        [("f1", "VDD", "VDD", "VDD")] * 2 + [("m1", "VSS", "VSS", "VSS")] * 2 + [("m2", "VSS", "VSS", "VSS")] * 2)


def test_the_junctions_add_up_to_the_drawn_diffusion():
    # Every strip is shared out among the fingers beside it, so the fingers'
    # AD and AS, with the pair's, add up to the diffusion outside the gates.
    total = sum(float(value) for key, value in WORDS.findall(gm.spice(SIZES)) if key in ("ad", "as"))
    canvas = gm.draw(SIZES)
    diff = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("diff")))
    poly = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("poly")))
    assert total == pytest.approx((diff - poly).area() * DBU * DBU, rel=1e-4)


# MATCHED ROWS
@pytest.mark.parametrize("names, ring, drains", [
    (["source"], "VDD", {"f1": "A", "f2": "B"}),
    (["mirror_upper", "mirror_lower"], "VSS", {"m1": "A", "m2": "B"}),
])
def test_matched_rows_are_interleaved_with_a_dummy_at_each_end(names, ring, drains):
    rows = gm.make_rows(gm.sized(SIZES))
    places = collections.defaultdict(list)
    for level, name in enumerate(names):
        row = rows[name]
        assert row.gates[0].net == row.gates[-1].net == ring
        assert all(gate.net != ring for gate in row.gates[1:-1])
        order = ""
        for index in range(1, len(row.gates) - 1):
            pair = {row.strips[index], row.strips[index + 1]}
            letter = drains[(pair - {ring}).pop()]
            order += letter
            places[letter].append((index, level))
        assert order == order[::-1] and order.count("A") == order.count("B")
    centroids = {letter: tuple(sum(axis) / len(spots) for axis in zip(*spots)) for letter, spots in places.items()}
    assert centroids["A"] == pytest.approx(centroids["B"])


# OWN CHECKS
def test_the_written_cell_passes_our_checks(tmp_path):
    assert cells.main([str(tmp_path)]) == 0
    path = tmp_path / "gds" / "ramp_gm.gds"
    assert (tmp_path / "spice" / "ramp_gm.spice").read_text() == gm.spice(SIZES)
    for check in (check_rings, check_implants, check_cuts):
        assert check(path, "ramp_gm") == [], check.__name__


# SIZES THE DRAWER REFUSES
@pytest.mark.parametrize("table, key, field, value", [
    ("gm", "mirror", "fingers", 6),
    ("gm", "source", "fingers", 3),
    ("gm", "cascode_n", "l", 0.1),
    ("power_on", "mirror_lift", "w", 0.3),
])
def test_a_size_the_drawer_cannot_draw_is_named(table, key, field, value):
    sizes = copy.deepcopy(SIZES)
    sizes[table][key][field] = value
    for build in (gm.draw, gm.netlist):
        with pytest.raises(ValueError, match=f"{table}.{key}"):
            build(sizes)
