import os
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from clampedramp.checks.implants import check_implants
from clampedramp.library import CELLS, build
from clampedramp.tech import GRID, RULES
from tests.cases.implant_layouts import ENCLOSURE, Sketch, bar, butted, doped_bar, region

REPO = Path(__file__).resolve().parents[1]
LIBRARY = tomllib.loads((REPO / "signoff" / "primitives.toml").read_text())["library"]["cells"]
KINDS = [("diff", "nsdm", "nsd.5a"), ("diff", "psdm", "psd.5a"), ("tap", "nsdm", "nsd.5b"), ("tap", "psdm", "psd.5b")]


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    result = subprocess.run(
        [sys.executable, "-m", "clampedramp.checks.implants", *map(str, args)],
        capture_output=True, text=True, env=env, cwd=REPO,
    )
    return result.returncode, result.stdout.strip().splitlines()


def short_end(layer, implant, rule, enclosure, y):
    doping = "n+" if implant == "nsdm" else "p+"
    return (f"{doping} {layer} edge at (2.000, {y:.3f}) um: {implant} encloses it by "
            f"{enclosure:.3f} um, {rule} asks {RULES[rule]:.3f} um")


def library_cell(name):
    canvas, _ = build(name)
    canvas.cell.flatten(True)
    return canvas


def shapes(canvas, layer):
    return sorted(canvas.cell.shapes(canvas.layer(layer)).each(), key=lambda s: (s.dbox.bottom, s.dbox.left))


# REVIEW CASES

def test_nsdm_short_of_n_diff_end_fails(tmp_path):
    problems = check_implants(bar(tmp_path / "a.gds", "diff", "nsdm", end=0.025))
    assert problems == [short_end("diff", "nsdm", "nsd.5a", 0.025, 0.25)]


def test_psdm_short_of_p_tap_bar_end_fails(tmp_path):
    problems = check_implants(bar(tmp_path / "a.gds", "tap", "psdm", end=0.025))
    assert problems == [short_end("tap", "psdm", "psd.5b", 0.025, 0.205)]


# LIMITS

def test_rules_are_the_kit_values():
    assert [RULES[rule] for _, _, rule in KINDS] == [0.125] * 4


@pytest.mark.parametrize("layer, implant, rule", KINDS)
def test_one_grid_step_short_fails(tmp_path, layer, implant, rule):
    end = round(RULES[rule] - GRID, 3)
    problems = check_implants(bar(tmp_path / "a.gds", layer, implant, end=end))
    assert problems == [short_end(layer, implant, rule, end, 0.25 if layer == "diff" else 0.205)]


@pytest.mark.parametrize("layer, implant, rule", KINDS)
def test_enclosure_at_rule_passes(tmp_path, layer, implant, rule):
    assert check_implants(bar(tmp_path / "a.gds", layer, implant, end=RULES[rule])) == []


def test_one_short_bar_is_found_in_either_order(tmp_path):
    for ends in ((0.025, 0.2), (0.2, 0.025)):
        sketch = Sketch()
        for y, end in zip((0.0, 2.0), ends):
            doped_bar(sketch, "diff", "nsdm", end=end, y=y)
        problems = check_implants(sketch.write(tmp_path / "a.gds"))
        y = 0.25 if ends[0] == 0.025 else 2.25
        assert problems == [short_end("diff", "nsdm", "nsd.5a", 0.025, y)]


def test_implant_in_parent_of_subcell_passes(tmp_path):
    sketch = Sketch()
    child = sketch.layout.create_cell("DIFF")
    doped_bar(sketch, "diff", None, cell=child)
    sketch.cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(5.0, 5.0)))
    sketch.draw("nsdm", region((4.875, 4.875, 7.125, 5.625)))
    assert check_implants(sketch.write(tmp_path / "a.gds"), "TOP") == []


# COVERAGE

def test_diff_under_no_implant_fails(tmp_path):
    assert check_implants(bar(tmp_path / "a.gds", "diff", None)) == ["diff at (1.000, 0.250) um is under no implant"]


def test_tap_under_no_implant_fails(tmp_path):
    assert check_implants(bar(tmp_path / "a.gds", "tap", None)) == ["tap at (1.000, 0.205) um is under no implant"]


def test_diff_partly_under_implant_fails(tmp_path):
    sketch = Sketch()
    sketch.draw("diff", region((0.0, 0.0, 2.0, 0.5)))
    sketch.draw("nsdm", region((-0.125, -0.125, 1.0, 0.625)))
    problems = check_implants(sketch.write(tmp_path / "a.gds"))
    assert problems == [
        "diff at (1.500, 0.250) um is under no implant",
        "n+ diff edge at (1.000, 0.250) um: nsdm encloses it by 0.000 um, nsd.5a asks 0.125 um",
    ]


def test_diff_under_both_implants_fails(tmp_path):
    sketch = Sketch()
    doped_bar(sketch, "diff", "nsdm")
    sketch.draw("psdm", region((1.5, -0.125, 2.5, 0.625)))
    problems = check_implants(sketch.write(tmp_path / "a.gds"))
    assert problems == [
        "diff at (1.750, 0.250) um is under both nsdm and psdm",
        "p+ diff edge at (1.500, 0.250) um: psdm encloses it by 0.000 um, psd.5a asks 0.125 um",
    ]


def test_empty_cell_fails(tmp_path):
    assert check_implants(Sketch().write(tmp_path / "a.gds")) == ["cell TOP: no diff or tap found"]


# BUTTED DIFF AND TAP

def test_butted_n_diff_and_p_tap_pass(tmp_path):
    assert check_implants(butted(tmp_path / "a.gds", "nsdm", "psdm")) == []


def test_butted_p_diff_and_n_tap_pass(tmp_path):
    assert check_implants(butted(tmp_path / "a.gds", "psdm", "nsdm")) == []


def test_diff_beyond_short_butted_tap_fails(tmp_path):
    problems = check_implants(butted(tmp_path / "a.gds", "nsdm", "psdm", tap_height=0.3))
    assert problems == ["n+ diff edge at (2.000, 0.400) um: nsdm encloses it by 0.000 um, nsd.5a asks 0.125 um"]


def test_n_diff_abutting_p_diff_fails(tmp_path):
    sketch = Sketch()
    sketch.draw("diff", region((0.0, 0.0, 2.0, 0.5)))
    sketch.draw("nsdm", region((-0.125, -0.125, 1.0, 0.625)))
    sketch.draw("psdm", region((1.0, -0.125, 2.125, 0.625)))
    problems = check_implants(sketch.write(tmp_path / "a.gds"))
    assert problems == [
        "n+ diff edge at (1.000, 0.250) um: nsdm encloses it by 0.000 um, nsd.5a asks 0.125 um",
        "p+ diff edge at (1.000, 0.250) um: psdm encloses it by 0.000 um, psd.5a asks 0.125 um",
    ]


# BAD INPUT

def test_missing_file_fails(tmp_path):
    problems = check_implants(tmp_path / "absent.gds")
    assert len(problems) == 1 and "no such file" in problems[0]


def test_non_gds_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(64))
    problems = check_implants(path)
    assert len(problems) == 1 and "not a GDS file" in problems[0]


def test_truncated_library_gds_fails(tmp_path):
    path = tmp_path / "pair_nfet_quad_gm.gds"
    library_cell("pair_nfet_quad_gm").write(path)
    path.write_bytes(path.read_bytes()[:300])
    problems = check_implants(path, "pair_nfet_quad_gm")
    assert len(problems) == 1 and "unreadable GDS" in problems[0]


def test_missing_cell_fails(tmp_path):
    assert check_implants(bar(tmp_path / "a.gds", "diff", "nsdm"), "NOPE") == ["cell NOPE not found"]


# CLI

def test_cli_passes_clean_bar(tmp_path):
    assert run_cli(bar(tmp_path / "a.gds", "diff", "nsdm"), "TOP") == (0, ["IMPLANTS PASS"])


def test_cli_fails_short_end(tmp_path):
    code, lines = run_cli(bar(tmp_path / "a.gds", "tap", "psdm", end=0.025))
    assert code == 1 and lines[-1] == "IMPLANTS FAIL" and "psd.5b" in lines[0]


def test_cli_fails_missing_file(tmp_path):
    code, lines = run_cli(tmp_path / "absent.gds", "TOP")
    assert code == 1 and lines[-1] == "IMPLANTS FAIL"


def test_cli_fails_without_arguments():
    code, lines = run_cli()
    assert code == 2 and lines[-1] == "IMPLANTS FAIL"


# LIBRARY CELLS

def test_every_signed_off_cell_is_built_here():
    assert set(LIBRARY) <= set(CELLS)


@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_passes(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    library_cell(name).write(path)
    assert check_implants(path, name) == []


def test_gm_pair_with_nsdm_moved_fails(tmp_path):
    canvas = library_cell("pair_nfet_quad_gm")
    nsdm = shapes(canvas, "nsdm")[0]
    diff = shapes(canvas, "diff")[0].dbox
    assert round(diff.left - nsdm.dbox.left, 3) == ENCLOSURE
    nsdm.dbox = nsdm.dbox.moved(0.1, 0.0)
    path = tmp_path / "pair_nfet_quad_gm.gds"
    canvas.write(path)
    problems = check_implants(path, "pair_nfet_quad_gm")
    assert problems == [
        f"n+ diff edge at (0.000, {diff.center().y:.3f}) um: nsdm encloses it by 0.025 um, nsd.5a asks 0.125 um"
    ]


def test_sampler_with_ring_psdm_shortened_fails(tmp_path):
    canvas = library_cell("switch_nfet_sampler")
    psdm = shapes(canvas, "psdm")[0]
    tap = shapes(canvas, "tap")[0].dbox
    assert round(psdm.dbox.right - tap.right, 3) == ENCLOSURE
    box = psdm.dbox
    psdm.dbox = kdb.DBox(box.left, box.bottom, box.right - 0.1, box.top)
    path = tmp_path / "switch_nfet_sampler.gds"
    canvas.write(path)
    problems = check_implants(path, "switch_nfet_sampler")
    assert problems and all("p+ tap edge" in problem and "psdm encloses it by 0.025 um, psd.5b" in problem
                            for problem in problems)
