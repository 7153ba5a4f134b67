import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from clampedramp.checks.rings import REACH, check_row_taps
from tests.cases.ring_layouts import Sketch, region
from tests.cases.row_layouts import (build_logic, gate_and_tap, nwell_cut_below_n_tap, relabelled, without_label,
                                     without_n_tap, without_n_tap_licons, without_p_tap)

REPO = Path(__file__).resolve().parents[1]
FLOATING = "that reaches no port label through licon, li, mcon, met1, via and met2"


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    result = subprocess.run(
        [sys.executable, "-m", "clampedramp.checks.rings", *map(str, args)],
        capture_output=True, text=True, env=env, cwd=REPO,
    )
    return result.returncode, result.stdout.strip().splitlines()


def one_gate(problems, kind, reason):
    """Whether the problems are one line, on one gate of this kind, for this reason."""
    return (len(problems) == 1 and problems[0].startswith(f"{kind} gate at (")
            and problems[0].endswith(f" um {reason}"))


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return build_logic(tmp_path_factory.mktemp("logic"))


# LOGIC CELLS

def test_every_logic_cell_passes(cells):
    assert len(cells) >= 5
    for name, path in cells.items():
        assert check_row_taps(path) == [], name


# EDITED INVERTER

def test_inverter_without_p_tap_fails(cells, tmp_path):
    problems = check_row_taps(without_p_tap(cells["ramp_inv"], tmp_path / "a.gds"))
    assert one_gate(problems, "NMOS", "is not within 15.00 um of a p-tap")


def test_inverter_without_n_tap_fails(cells, tmp_path):
    problems = check_row_taps(without_n_tap(cells["ramp_inv"], tmp_path / "a.gds"))
    assert one_gate(problems, "PMOS", "lies in an nwell that holds no n-tap")


def test_inverter_without_n_tap_licons_fails(cells, tmp_path):
    problems = check_row_taps(without_n_tap_licons(cells["ramp_inv"], tmp_path / "a.gds"))
    assert one_gate(problems, "PMOS", "relies on an n-tap that carries no licon under li")


def test_inverter_without_vss_label_fails(cells, tmp_path):
    problems = check_row_taps(without_label(cells["ramp_inv"], tmp_path / "a.gds", "VSS"))
    assert one_gate(problems, "NMOS", f"relies on a p-tap {FLOATING}")


def test_inverter_with_n_tap_in_another_nwell_fails(cells, tmp_path):
    problems = check_row_taps(nwell_cut_below_n_tap(cells["ramp_inv"], tmp_path / "a.gds"))
    assert one_gate(problems, "PMOS", "lies in an nwell that holds no n-tap")


def test_gate_across_nwell_edge_fails(tmp_path):
    sketch = Sketch()
    sketch.mos("nfet")
    sketch.draw("nwell", region((0.5, -1.0, 3.0, 2.0)))
    problems = check_row_taps(sketch.write(tmp_path / "a.gds"))
    assert "MOS gate at (0.500, 0.250) um straddles the nwell edge" in problems


# REACH

@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_at_the_reach_passes(kind, tmp_path):
    assert check_row_taps(gate_and_tap(tmp_path / "a.gds", kind, REACH)) == []


@pytest.mark.parametrize("kind, expected", [
    ("n", "NMOS gate at (0.500, 0.250) um is not within 15.00 um of a p-tap"),
    ("p", "PMOS gate at (0.500, 0.250) um is not within 15.00 um of an n-tap"),
])
def test_tap_past_the_reach_fails(kind, expected, tmp_path):
    assert check_row_taps(gate_and_tap(tmp_path / "a.gds", kind, REACH + 0.005)) == [expected]


# BAD INPUT

def test_missing_file_fails(tmp_path):
    problems = check_row_taps(tmp_path / "absent.gds")
    assert len(problems) == 1 and "no such file" in problems[0]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(64))
    problems = check_row_taps(path)
    assert len(problems) == 1 and "not a GDS file" in problems[0]


def test_cell_without_gate_fails(tmp_path):
    sketch = Sketch()
    sketch.draw("tap", region((0.0, 0.0, 3.0, 0.41)))
    assert check_row_taps(sketch.write(tmp_path / "a.gds")) == ["cell TOP: no MOS gate found"]


def test_wrong_cell_name_fails(cells):
    assert check_row_taps(cells["ramp_inv"], "NOPE") == ["cell NOPE not found"]


# CLI

def test_cli_passes_logic_cell(cells):
    assert run_cli("--row", cells["ramp_inv"]) == (0, ["ROW TAPS PASS"])


def test_cli_fails_cell_without_p_tap(cells, tmp_path):
    code, lines = run_cli("--row", without_p_tap(cells["ramp_inv"], tmp_path / "a.gds"), "ramp_inv")
    assert code == 1 and lines[-1] == "ROW TAPS FAIL" and lines[0].startswith("NMOS gate at (")


def test_cli_fails_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(64))
    assert run_cli("--row", path)[0] == 1


@pytest.mark.parametrize("args", [["--row"], ["--row", "a.gds", "TOP", "extra"]])
def test_cli_bad_usage_fails(args):
    code, lines = run_cli(*args)
    assert code == 2 and lines[-1] == "ROW TAPS FAIL"


@pytest.mark.xfail(strict=True, reason="the row mode takes any text as a port and does not know which net a "
                   "p-tap must carry, so a p-tap under a rail labelled VDD passes")
def test_p_tap_on_the_supply_net_fails(cells, tmp_path):
    assert check_row_taps(relabelled(cells["ramp_inv"], tmp_path / "a.gds", "VSS", "VDD")) != []
