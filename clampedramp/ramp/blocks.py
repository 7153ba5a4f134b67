"""Tables of the ramp's laid-out sub-blocks for doc/ramp_layout.md, from signoff's run of signoff/ramp_blocks.toml.

python3 -m clampedramp.ramp.blocks --run build/signoff/ramp_blocks --schematic VALUES_CSV [--doc FILE]
"""

import argparse
import csv
import json
import pathlib
import shlex
import sys

from .tables import InputError, write_doc

BEGIN = "<!-- BEGIN BLOCKS: written by python3 -m clampedramp.ramp.blocks -->"
END = "<!-- END BLOCKS -->"
CORNERS = ("tt", "ss_cold", "ff_hot")


# EXTRACTED NETLISTS
def count_elements(path):
    """(devices, resistors, capacitors) of an extracted subcircuit."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    devices = resistors = capacitors = 0
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            continue
        elif not inside:
            raise InputError(f"{path}:{number}: an element outside any subcircuit")
        elif head[0] == "x" and any(word.startswith("sky130_fd_pr__") for word in words):
            devices += 1
        elif head[0] == "r":
            resistors += 1
        elif head[0] == "c":
            capacitors += 1
        else:
            raise InputError(f"{path}:{number}: an element that is neither a kit device, R nor C: {words[0]}")
    if devices == 0:
        raise InputError(f"{path}: no kit device in the netlist")
    return devices, resistors, capacitors


def schematic_devices(path, cell):
    """Kit devices of a cell's schematic, its subcircuits expanded."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0] in "xX":
            bodies[name].append(words)

    def count(subckt, depth=0):
        if subckt not in bodies:
            raise InputError(f"{path}: no subcircuit {subckt}")
        if depth > 20:
            raise InputError(f"{path}: {subckt} instantiates itself")
        total = 0
        for words in bodies[subckt]:
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            total += 1 if model else count(words[-1], depth + 1)
        return total

    return count(cell)


# SIGNOFF'S FIGURES
def read_report(run):
    path = pathlib.Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error.msg})") from None
    if "figures" not in report:
        raise InputError(f"{path}: no figures")
    return report


def read_values(path):
    """{(row, corner): ([values], unit)} of a spec/values.csv, in the order printed."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not a spec/values.csv of signoff")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                values.setdefault((line["row"], line["where"]), ([], line.get("unit") or ""))[0].append(value)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    return values


# TABLES
def cell_table(run, cells, schematics):
    report = read_report(run)
    lines = ["| Cell | Area (um2) | Schematic devices | Extracted devices | Resistors | Capacitors |",
             "| --- | --- | --- | --- | --- | --- |"]
    for cell in cells:
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise InputError(f"{run}/report.json: no area of {cell}")
        devices, resistors, capacitors = count_elements(pathlib.Path(run) / "netlists" / f"{cell}.spice")
        drawn = schematic_devices(pathlib.Path(schematics) / f"{cell}.spice", cell)
        lines.append(f"| {cell} | {area:.2f} | {drawn} | {devices} | {resistors} | {capacitors} |")
    return lines


def span(values, sign=""):
    """One value, or the least to the greatest of several."""
    low, high = f"{min(values):{sign}.3f}", f"{max(values):{sign}.3f}"
    return low if low == high else f"{low} to {high}"


def figure_table(extracted, schematic, rows):
    lines = ["| Row | Corner | Schematic | Extracted | Difference | Unit |",
             "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        for corner in CORNERS:
            values = []
            for name, table in (("schematic", schematic), ("extracted", extracted)):
                if (row, corner) not in table:
                    raise InputError(f"the {name} run has no {row} at {corner}")
                values.append(table[(row, corner)])
            (drawn, unit), (built, _) = values
            if len(drawn) != len(built):
                raise InputError(f"{row} at {corner}: {len(drawn)} schematic values against {len(built)} extracted")
            cells = [span(drawn), span(built), span([b - d for d, b in zip(drawn, built)], "+")]
            lines.append(f"| {row} | {corner} | {' | '.join(cells)} | {unit} |")
    return lines


def block(run, schematic_values, cells, schematics, rows, command):
    extracted = read_values(pathlib.Path(run) / "spec" / "values.csv")
    schematic = {}
    for path in schematic_values:
        schematic.update(read_values(path))
    lines = [BEGIN, "", "### Cells", ""] + cell_table(run, cells, schematics)
    lines += ["", "### Bench figures", ""] + figure_table(extracted, schematic, rows)
    lines += ["", f"Made by `{command}` from `signoff run signoff/ramp_blocks.toml` (extracted) and "
              "`signoff sim signoff/ramp_blocks.toml BENCH --schematic` (schematic).", "", END]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.blocks")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/ramp_blocks"))
    parser.add_argument("--schematic", type=pathlib.Path, nargs="+", required=True,
                        help="spec/values.csv of each schematic run")
    parser.add_argument("--netlists", type=pathlib.Path, default=pathlib.Path("build/spice"))
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--rows", nargs="+", required=True)
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc/ramp_layout.md"))
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "clampedramp.ramp.blocks", *(argv if argv is not None else sys.argv[1:])])
    try:
        text = block(args.run, args.schematic, args.cells, args.netlists, args.rows, command)
        write_doc(args.doc, text, BEGIN, END)
    except InputError as error:
        print(f"blocks: {error}")
        return 1
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
