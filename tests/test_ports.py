import pathlib
import subprocess
import sys

from clampedramp.checks.ports import compare

CASES = pathlib.Path(__file__).parent / "cases" / "ports"
SCHEMATIC = CASES / "ring.spice"


def test_clean_extraction_passes():
    assert compare(SCHEMATIC, CASES / "ring_extracted.spice") == []


def test_parasitics_alone_pass():
    assert compare(SCHEMATIC, CASES / "ring_extracted_parasitics.spice") == []


def test_extra_port_fails_in_both_orders():
    assert compare(SCHEMATIC, CASES / "ring_extracted_extra_port.spice")
    assert compare(CASES / "ring_extracted_extra_port.spice", SCHEMATIC)


def test_device_in_layout_fails():
    problems = compare(SCHEMATIC, CASES / "ring_extracted_device.spice")
    assert any("layout holds a device" in problem for problem in problems)


def test_device_in_schematic_fails():
    problems = compare(CASES / "ring_extracted_device.spice", SCHEMATIC)
    assert any("schematic holds a device" in problem for problem in problems)


def test_other_cell_name_fails():
    assert compare(SCHEMATIC, CASES / "ring_extracted_other_name.spice")


def test_missing_file_fails(tmp_path):
    assert compare(SCHEMATIC, tmp_path / "absent.spice")


def test_garbled_file_fails():
    problems = compare(SCHEMATIC, CASES / "garbled.spice")
    assert problems and "garbled.spice" in problems[0]


def test_binary_file_fails(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00\x01")
    assert compare(SCHEMATIC, binary)


def test_command_verdicts():
    command = [sys.executable, "-m", "clampedramp.checks.ports"]
    clean = subprocess.run(command + [str(SCHEMATIC), str(CASES / "ring_extracted.spice")],
                           capture_output=True, text=True)
    assert clean.returncode == 0 and clean.stdout.splitlines()[-1] == "PORTS PASS"
    broken = subprocess.run(command + [str(SCHEMATIC), str(CASES / "garbled.spice")],
                            capture_output=True, text=True)
    assert broken.returncode == 1 and broken.stdout.splitlines()[-1] == "PORTS FAIL"
