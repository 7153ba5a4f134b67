"""Ports and devices of a device-free cell against its extraction."""

import os
import sys

DEVICE_LETTERS = set("MXDQJ")
PARASITIC_LETTERS = set("CR")


class InputError(Exception):
    pass


def read_subckt(path):
    """Return (name, ports, element lines) of the only subcircuit in a SPICE file."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    lines = []
    with open(path, encoding="utf-8", errors="strict") as stream:
        for raw in stream:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise InputError(f"{path}: continuation line with nothing before it")
                lines[-1] += " " + line[1:].strip()
                continue
            lines.append(line)

    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise InputError(f"{path}: expected exactly one .subckt ... .ends block")
    words = lines[heads[0]].split()
    if len(words) < 2:
        raise InputError(f"{path}: .subckt line without a name")
    body = lines[heads[0] + 1:ends[0]]
    for line in body:
        if line[0].upper() not in DEVICE_LETTERS | PARASITIC_LETTERS and not line.startswith("."):
            raise InputError(f"{path}: unreadable line: {line}")
    return words[1], words[2:], body


def compare(schematic_path, extracted_path):
    try:
        name, ports, body = read_subckt(schematic_path)
        extracted_name, extracted_ports, extracted_body = read_subckt(extracted_path)
    except (InputError, UnicodeDecodeError) as error:
        return [str(error)]

    problems = []
    if extracted_name != name:
        problems.append(f"extracted cell is {extracted_name}, schematic is {name}")
    if sorted(extracted_ports) != sorted(ports):
        problems.append(f"ports differ: schematic {' '.join(ports)}, extracted {' '.join(extracted_ports)}")
    for line in body:
        if line[0].upper() in DEVICE_LETTERS:
            problems.append(f"schematic holds a device: {line}")
    for line in extracted_body:
        if line[0].upper() in DEVICE_LETTERS:
            problems.append(f"layout holds a device: {line}")
    return problems


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m clampedramp.checks.ports SCHEMATIC EXTRACTED")
        print("PORTS FAIL")
        return 2
    problems = compare(*args)
    for problem in problems:
        print(problem)
    print("PORTS FAIL" if problems else "PORTS PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
