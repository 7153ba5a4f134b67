import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from clampedramp.checks.rings import CONTACT_REACH, check_rings
from clampedramp.tech import RULES
from tests.cases.ring_layouts import Sketch, bands, nmos_in_ring, pmos_in_ring, region

REPO = Path(__file__).resolve().parents[1]
NO_CONTACT = "p-tap ring around (0.500, 0.250) um carries no licon under li"
FLOATING = ("p-tap ring around (0.500, 0.250) um reaches no port label "
            "through licon, li, mcon, met1, via and met2")


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    result = subprocess.run(
        [sys.executable, "-m", "clampedramp.checks.rings", *map(str, args)],
        capture_output=True, text=True, env=env, cwd=REPO,
    )
    return result.returncode, result.stdout.strip().splitlines()


# CLEAN CELLS

def test_nmos_in_p_tap_ring_passes(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds")) == []


def test_pmos_in_n_tap_ring_passes(tmp_path):
    assert check_rings(pmos_in_ring(tmp_path / "a.gds")) == []


def test_ring_halves_that_touch_or_overlap_merge(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", overlap=0.0)) == []
    assert check_rings(nmos_in_ring(tmp_path / "b.gds", overlap=0.2)) == []


def test_devices_in_subcells_are_found(tmp_path):
    sketch = Sketch()
    child = sketch.layout.create_cell("NFET")
    sketch.mos("nfet", cell=child)
    for x in (10.0, 20.0):
        sketch.cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(x, 10.0)))
    sketch.ring("p", around=(10.0, 10.0, 11.0, 10.5))
    problems = check_rings(sketch.write(tmp_path / "a.gds"), "TOP")
    assert problems == ["NMOS gate at (20.500, 10.250) um is not inside a closed p-tap ring"]


def test_ring_cell_alone_passes(tmp_path):
    sketch = Sketch()
    sketch.ring("p")
    assert check_rings(sketch.write(tmp_path / "a.gds")) == []


# BROKEN RINGS

def test_open_ring_alone_fails(tmp_path):
    sketch = Sketch()
    sketch.ring("p", gap=RULES["difftap.1"])
    problems = check_rings(sketch.write(tmp_path / "a.gds"))
    assert problems == ["cell TOP: no MOS gate and no ring found"]


def test_gate_in_notch_of_l_shaped_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet", x=5.0, y=5.0)
    hole = region((-1.0, -1.0, 8.0, 3.0)) + region((-1.0, -1.0, 3.0, 8.0))
    outline = hole.sized(410)
    sketch.draw("tap", outline - hole)
    sketch.draw("psdm", outline.sized(125) - hole.sized(-125))
    sketch.strap(bands(outline - hole))
    problems = check_rings(sketch.write(tmp_path / "a.gds"))
    assert problems == ["NMOS gate at (5.500, 5.250) um is not inside a closed p-tap ring"]


def test_gap_in_ring_fails(tmp_path):
    for gap in (RULES["difftap.1"], 0.005):
        problems = check_rings(nmos_in_ring(tmp_path / "a.gds", gap=gap))
        assert problems == ["NMOS gate at (0.500, 0.250) um is not inside a closed p-tap ring"]
    assert check_rings(pmos_in_ring(tmp_path / "b.gds", gap=RULES["difftap.1"])) == [
        "PMOS gate at (0.500, 0.250) um is not inside a closed n-tap ring"
    ]


def test_ring_joined_only_at_corners_fails(tmp_path):
    problems = check_rings(nmos_in_ring(tmp_path / "a.gds", corners=False))
    assert problems == ["NMOS gate at (0.500, 0.250) um is not inside a closed p-tap ring"]


def test_missing_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [
        "NMOS gate at (0.500, 0.250) um is not inside a closed p-tap ring"
    ]


def test_empty_cell_fails(tmp_path):
    problems = check_rings(Sketch().write(tmp_path / "a.gds"))
    assert problems == ["cell TOP: no MOS gate and no ring found"]


# WRONG RING TYPE

def test_nmos_in_n_tap_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.mos("nfet", x=1.5)
    sketch.ring("n", around=(0.0, 0.0, 2.5, 0.5), well="ring")
    problems = check_rings(sketch.write(tmp_path / "a.gds"))
    assert len(problems) == 2
    assert all("NMOS" in problem and "inside an n-tap ring only" in problem for problem in problems)


def test_pmos_in_p_tap_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("pfet", well=True)
    sketch.ring("p")
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [
        "PMOS gate at (0.500, 0.250) um lies inside a p-tap ring only"
    ]


def test_pmos_in_ring_of_another_well_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("pfet", well=True)
    sketch.ring("n", well="ring")
    problems = check_rings(sketch.write(tmp_path / "a.gds"))
    assert problems == ["PMOS gate at (0.500, 0.250) um lies inside an n-tap ring of another nwell only"]


def test_gate_across_nwell_edge_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.draw("nwell", region((0.5, -1.0, 3.0, 2.0)))
    problems = check_rings(sketch.write(tmp_path / "a.gds"))
    assert "MOS gate at (0.500, 0.250) um straddles the nwell edge" in problems


# GATES IN BOTH ORDERS

def test_one_gate_outside_fails_in_either_order(tmp_path):
    for order in ((0.0, 5.0), (5.0, 0.0)):
        sketch = Sketch()
        for x in order:
            sketch.mos("nfet", x=x)
        sketch.ring("p")
        problems = check_rings(sketch.write(tmp_path / "a.gds"))
        assert problems == ["NMOS gate at (5.500, 0.250) um is not inside a closed p-tap ring"]


# RING CONTACTS

def test_ring_without_contacts_or_metal_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", contacts=False, li=False, mcon=False, metal=False)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [NO_CONTACT, FLOATING]


def test_licon_without_li_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", li=False)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [NO_CONTACT, FLOATING]


def test_li_without_licon_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", contacts=False)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [NO_CONTACT, FLOATING]


def test_licon_beside_the_ring_does_not_count(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", contacts=False)
    sketch.draw("licon", region((-0.6, 0.0, -0.43, 0.17)))
    sketch.draw("li", region((-0.9, -0.1, -0.35, 0.27)))
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [NO_CONTACT, FLOATING]


def test_contact_gap_at_the_limit_passes(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", bare=2 * CONTACT_REACH)) == []
    assert check_rings(pmos_in_ring(tmp_path / "b.gds", bare=2 * CONTACT_REACH)) == []


def test_contact_gap_past_the_limit_fails(tmp_path):
    bare = 2 * CONTACT_REACH + 0.01
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", bare=bare)) == [
        "p-tap ring tap at (1.905, 0.250) um lies farther than 0.50 um from a licon under li"
    ]
    assert check_rings(pmos_in_ring(tmp_path / "b.gds", bare=bare)) == [
        "n-tap ring tap at (1.905, 0.250) um lies farther than 0.50 um from a licon under li"
    ]


# RING NETS

def test_floating_ring_fails(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", net=None)) == [FLOATING]


def test_floating_ring_alone_fails(tmp_path):
    sketch = Sketch()
    sketch.ring("p", net=None)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [FLOATING]


def test_ring_labelled_on_li_passes(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", mcon=False, metal=False)) == []


def test_ring_without_mcon_under_its_label_fails(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", mcon=False)) == [FLOATING]


def test_label_on_a_pad_beside_the_ring(tmp_path):
    for gap, expected in ((0.0, []), (0.005, [FLOATING])):
        sketch = Sketch()
        sketch.mos("nfet")
        outer = sketch.ring("p", net=None)
        pad = (outer[2] + gap, 0.0, outer[2] + gap + 0.5, 0.5)
        sketch.draw("met1", region(pad))
        sketch.label("met1.label", "B", pad[0] + 0.25, 0.25)
        assert check_rings(sketch.write(tmp_path / "a.gds")) == expected


def test_ring_tied_through_met2(tmp_path):
    for via, expected in ((True, []), (False, [FLOATING])):
        sketch = Sketch()
        sketch.mos("nfet")
        bottom = sketch.ring("p", net=None)[1] + 0.205
        if via:
            sketch.draw("via", region((0.425, bottom - 0.075, 0.575, bottom + 0.075)))
        sketch.draw("met2", region((0.32, bottom - 2.0, 0.68, bottom + 0.18)))
        sketch.label("met2.label", "B", 0.5, bottom - 1.5)
        assert check_rings(sketch.write(tmp_path / "a.gds")) == expected


def test_ring_tied_through_met2_to_a_labelled_met1_pad_passes(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    bottom = sketch.ring("p", net=None)[1] + 0.205
    for y in (bottom, bottom - 1.5):
        sketch.draw("via", region((0.425, y - 0.075, 0.575, y + 0.075)))
    sketch.draw("met2", region((0.32, bottom - 1.68, 0.68, bottom + 0.18)))
    sketch.draw("met1", region((0.2, bottom - 1.8, 0.8, bottom - 1.2)))
    sketch.label("met1.label", "B", 0.5, bottom - 1.5)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == []


def test_label_across_a_channel_does_not_tie_the_ring(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p", net=None)
    for x in (0.1, 0.73):
        sketch.draw("licon", region((x, 0.165, x + 0.17, 0.335)))
    sketch.draw("li", region((-0.9, 0.165, 0.3, 0.335)))
    sketch.draw("li", region((0.7, 0.085, 0.93, 0.415)))
    sketch.label("li.label", "D", 0.815, 0.25)
    assert check_rings(sketch.write(tmp_path / "a.gds")) == [FLOATING]


def test_label_of_one_ring_does_not_tie_another_in_either_order(tmp_path):
    for nets in (("B", None), (None, "B")):
        sketch = Sketch()
        for x, net in zip((0.0, 5.0), nets):
            sketch.mos("nfet", x=x)
            sketch.ring("p", around=(x, 0.0, x + 1.0, 0.5), net=net)
        floating = 0.5 if nets[0] is None else 5.5
        assert check_rings(sketch.write(tmp_path / "a.gds")) == [
            f"p-tap ring around ({floating:.3f}, 0.250) um reaches no port label "
            "through licon, li, mcon, met1, via and met2"
        ]


# BAD INPUT

def test_missing_file_fails(tmp_path):
    problems = check_rings(tmp_path / "absent.gds")
    assert len(problems) == 1 and "no such file" in problems[0]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(64))
    problems = check_rings(path)
    assert len(problems) == 1 and "not a GDS file" in problems[0]


def test_truncated_file_fails(tmp_path):
    path = nmos_in_ring(tmp_path / "a.gds")
    path.write_bytes(path.read_bytes()[:200])
    problems = check_rings(path)
    assert len(problems) == 1 and "unreadable GDS" in problems[0]


def test_wrong_cell_name_fails(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds"), "NOPE") == ["cell NOPE not found"]


def test_layout_without_cells_fails(tmp_path):
    sketch = Sketch()
    sketch.layout.delete_cell(sketch.cell.cell_index())
    assert check_rings(sketch.write(tmp_path / "a.gds")) == ["layout has no top cell"]


def test_two_top_cells_need_a_name(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.ring("p")
    sketch.layout.create_cell("OTHER")
    path = sketch.write(tmp_path / "a.gds")
    assert "more than one top cell" in check_rings(path)[0]
    assert check_rings(path, "TOP") == []


# CLI

def test_cli_passes_clean_cell(tmp_path):
    code, lines = run_cli(nmos_in_ring(tmp_path / "a.gds"), "TOP")
    assert code == 0 and lines == ["RINGS PASS"]


def test_cli_fails_missing_ring(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    code, lines = run_cli(sketch.write(tmp_path / "a.gds"))
    assert code == 1 and lines[-1] == "RINGS FAIL" and "p-tap" in lines[0]


def test_cli_fails_floating_ring(tmp_path):
    code, lines = run_cli(nmos_in_ring(tmp_path / "a.gds", net=None))
    assert code == 1 and lines == [FLOATING, "RINGS FAIL"]


def test_cli_fails_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(64))
    code, lines = run_cli(path)
    assert code == 1 and lines[-1] == "RINGS FAIL"


def test_cli_fails_without_arguments():
    code, lines = run_cli()
    assert code != 0 and lines[-1] == "RINGS FAIL"


# LISTED MISSES
@pytest.mark.xfail(strict=True, reason="the ring check takes any text as a port and does not know which net a p-tap ring must carry, so a p-tap ring labelled VDD passes")
def test_ptap_ring_on_the_supply_net_fails(tmp_path):
    assert check_rings(nmos_in_ring(tmp_path / "a.gds", net="VDD")) != []
