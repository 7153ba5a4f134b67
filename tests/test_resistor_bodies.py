import pathlib
import subprocess
import sys

import pytest

from clampedramp.checks.resistors import compare

CASES = pathlib.Path(__file__).parent / "cases" / "resistors"
SCHEMATIC = CASES / "schematic.spice"


def check(name):
    return compare(SCHEMATIC, CASES / name)


def test_matching_bodies_pass_in_any_order():
    assert check("extracted.spice") == []


def test_lengths_in_metres_pass():
    assert check("extracted_meters.spice") == []


@pytest.mark.parametrize("name", ["extracted_one_percent_long.spice", "extracted_other_one_percent_long.spice"])
def test_a_unit_one_percent_long_fails(name):
    problems = check(name)
    assert len(problems) == 1 and "in the layout" in problems[0]


def test_tolerance_edges():
    assert check("extracted_within_tolerance.spice") == []
    assert check("extracted_just_past_tolerance.spice")


def test_narrower_body_fails():
    assert check("extracted_narrow.spice")


def test_missing_unit_fails_both_ways():
    assert "bodies" in check("extracted_missing_unit.spice")[0]
    assert compare(CASES / "extracted_missing_unit.spice", SCHEMATIC)


@pytest.mark.parametrize("name", ["extracted_no_length.spice", "extracted_garbled_length.spice", "garbled.spice"])
def test_unreadable_netlists_fail(name):
    problems = check(name)
    assert problems and name in problems[0]


def test_no_resistor_anywhere_fails():
    assert compare(CASES / "no_resistor.spice", CASES / "no_resistor.spice")
    assert check("no_resistor.spice")


def test_missing_file_fails(tmp_path):
    assert check(str(tmp_path / "absent.spice"))


def test_command_verdicts():
    command = [sys.executable, "-m", "clampedramp.checks.resistors", str(SCHEMATIC)]
    clean = subprocess.run(command + [str(CASES / "extracted.spice")], capture_output=True, text=True)
    assert clean.returncode == 0 and clean.stdout.splitlines()[-1] == "RESISTORS PASS"
    long = subprocess.run(command + [str(CASES / "extracted_one_percent_long.spice")], capture_output=True, text=True)
    assert long.returncode == 1 and long.stdout.splitlines()[-1] == "RESISTORS FAIL"


def test_magic_form_with_dummies_passes():
    assert compare(CASES / "schematic_with_dummies.spice", CASES / "extracted_magic_form.spice") == []


def test_dummies_missing_from_schematic_fail():
    assert check("extracted_magic_form.spice")
