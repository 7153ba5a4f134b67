"""The ramp's schematic with each primitive that has a layout replaced by its RC extraction."""

import argparse
import pathlib
import subprocess
import sys
import tomllib

from . import reference
from ..library import SIZING

ROOT = pathlib.Path(__file__).resolve().parents[2]
PRIMITIVES = ROOT / "signoff" / "primitives.toml"
RAMP = ROOT / "signoff" / "ramp.toml"
RUN = ["settle", "--schematic", "--samples", "0", "--corner", "tt", "--at", "extra_ns=0", "-j", "1"]
NETLISTS = {"schematic": "ramp.spice", "projected": "ramp_rc.spice"}
FIGURES = ("peak_v", "valley_v", "supply_ua", "freq_mhz")


class ProjectionError(Exception):
    pass


# CELLS
def cells(sizing=SIZING, primitives=PRIMITIVES):
    """(cells of the ramp with a layout, cells without one)."""
    with open(sizing, "rb") as stream:
        wanted = list(tomllib.load(stream).get("cells", {}))
    with open(primitives, "rb") as stream:
        config = tomllib.load(stream)
    library = config.get("library", {})
    drawn = [name for name in wanted if name in library.get("cells", []) and library.get("layout")]
    # The extraction's configuration gives the library's paths alone.
    for entry in config.get("cell", []):
        if entry.get("name") in drawn and {"layout", "schematic"} & set(entry):
            raise ProjectionError(f"{primitives}: cell {entry['name']} has a layout or schematic of its own")
    return drawn, [name for name in wanted if name not in drawn]


def quoted(words):
    return "[" + ", ".join(f'"{word}"' for word in words) + "]"


def prepare(folder, drawn):
    with open(PRIMITIVES, "rb") as stream:
        primitives = tomllib.load(stream)
    library = primitives["library"]
    # Every cell gets R as well, the MIM arrays too, which signoff/primitives.toml keeps at "c".
    (folder / "extract.toml").write_text("\n".join([
        f'include = "{primitives["include"]}"', "", "[library]", f"cells = {quoted(drawn)}",
        f'layout = "{library["layout"]}"', f'schematic = "{library["schematic"]}"', 'parasitics = "rc"', ""]))
    text = RAMP.read_text()
    for name, netlist in NETLISTS.items():
        copy = text
        for old, new in (('schematic = "build/spice/ramp.spice"', f'schematic = "{folder / netlist}"'),
                         ('deck = "benches/settle.sp"', f'deck = "{folder / "settle.sp"}"')):
            if copy.count(old) != 1:
                raise ProjectionError(f"{RAMP}: {old} is not there once")
            copy = copy.replace(old, new)
        (folder / f"{name}.toml").write_text(copy)


# NETLISTS
def subcircuits(text, source):
    """{name: (ports, element lines)}; anything but comments outside them, or a control line inside, fails."""
    found, current = {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None:
            if current[2]:
                current[2][-1] += " " + line[1:].strip()
            else:
                current[1].extend(line[1:].split())
        elif words[0].lower() == ".subckt" and current is None and len(words) > 1:
            current = (words[1], words[2:], [])
        elif words[0].lower() == ".ends" and current is not None and words[1:] in ([], [current[0]]):
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and line[0].isalpha():
            current[2].append(line)
        else:
            raise ProjectionError(f"{source}:{number}: unparsed line {line!r}")
    if current is not None:
        raise ProjectionError(f"{source}: {current[0]} has no .ends")
    return found


def ordered(name, ports, extracted):
    """The extraction's port names in the schematic's order, matched as SPICE does, without case."""
    spelled = {port.lower(): port for port in extracted}
    if len(spelled) != len(extracted):
        raise ProjectionError(f"{name}: the extraction names a port twice")
    if missing := [port for port in ports if port.lower() not in spelled]:
        raise ProjectionError(f"{name}: the extraction has no port {', '.join(missing)}")
    if extra := [port for port in extracted if port.lower() not in {port.lower() for port in ports}]:
        raise ProjectionError(f"{name}: the extraction has port {', '.join(extra)}, which the schematic has not")
    return [spelled[port.lower()] for port in ports]


def project(schematic, extracted):
    """The schematic's text with each subcircuit of extracted {name: text} put in place of its own."""
    ports = {name.lower(): found for name, (found, _) in subcircuits(schematic, "schematic").items()}
    lines, replaced, skipping = [], [], False
    for name in extracted:
        if name.lower() not in ports:
            raise ProjectionError(f"the schematic has no subcircuit {name}")
    by_name = {name.lower(): name for name in extracted}
    for line in schematic.splitlines():
        words = line.split()
        if skipping:
            skipping = not (words and words[0].lower() == ".ends")
            continue
        if words and words[0].lower() == ".subckt" and words[1].lower() in by_name:
            name = by_name[words[1].lower()]
            found = subcircuits(extracted[name], name)
            if list(found) != [name]:
                raise ProjectionError(f"{name}: the extraction holds {', '.join(found) or 'no subcircuit'}, not {name} alone")
            extracted_ports, body = found[name]
            order = ordered(name, ports[name.lower()], extracted_ports)
            if order != extracted_ports:
                print(f"{name}: ports {' '.join(extracted_ports)} taken in the order {' '.join(order)}")
            lines += [f"* {name}, extracted with R and C", f".subckt {name} {' '.join(order)}", *body, f".ends {name}"]
            replaced.append(name)
            skipping = True
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", replaced


def census(body):
    counts = {}
    for line in body:
        counts[line[0].upper()] = counts.get(line[0].upper(), 0) + 1
    return f"{counts.get('X', 0)} devices, {counts.get('R', 0)} R, {counts.get('C', 0)} C"


# TIMED RUNS
def run(folder):
    """Both settle runs at once, each on one thread and timed with its children."""
    processes = {}
    for name in NETLISTS:
        argv = ["/usr/bin/time", "-f", "%U %S %e", "-o", str(folder / f"{name}.time"),
                "signoff", "sim", str(folder / f"{name}.toml"), *RUN, "--out", str(folder / name)]
        with open(folder / f"{name}.log", "w") as log:
            processes[name] = subprocess.Popen(argv, stdout=log, stderr=subprocess.STDOUT)
    # signoff sim exits 1 on a missed row, and the own row step is a known miss, so only the figures tell.
    codes = {name: process.wait() for name, process in processes.items()}
    for name, code in codes.items():
        if code not in (0, 1):
            raise ProjectionError(f"signoff sim of the {name} netlist ended with {code}; see {folder / name}.log")
    results = {}
    for name in NETLISTS:
        places = sorted((folder / name / "spec" / "settle").glob("*/post.log"))
        if len(places) != 1:
            raise ProjectionError(f"{folder / name}: {len(places)} settle places, where one was asked for")
        figures = reference.read_post(places[0])
        if missing := [figure for figure in FIGURES if figure not in figures]:
            raise ProjectionError(f"{places[0]}: no {', '.join(missing)}")
        words = (folder / f"{name}.time").read_text().split()
        points = len((places[0].parent / "settle.txt").read_text().splitlines())
        results[name] = (float(words[-3]) + float(words[-2]), float(words[-1]), points, figures)
    return results


def span(values):
    return f"{min(values):.4f}" if len(set(values)) == 1 else f"{min(values):.4f} to {max(values):.4f}"


def table(results):
    columns = [results[name] for name in NETLISTS]
    rows = [["CPU-s"] + [f"{cpu:.1f}" for cpu, _, _, _ in columns],
            ["wall-s"] + [f"{wall:.1f}" for _, wall, _, _ in columns],
            ["time points"] + [str(points) for _, _, points, _ in columns]]
    rows += [[figure] + [span(figures[figure]) for _, _, _, figures in columns] for figure in FIGURES]
    text = ["| | " + " | ".join(NETLISTS) + " |", "| --- " * (len(NETLISTS) + 1) + "|"]
    text += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(text + ["", f"CPU ratio, projected to schematic: {columns[1][0] / columns[0][0]:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.projection")
    parser.add_argument("step", choices=("prepare", "netlist", "run"))
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        drawn, bare = cells()
        if args.step == "prepare":
            for name in bare:
                print(f"{name}: no layout in {PRIMITIVES.name}, stays schematic")
            prepare(args.folder, drawn)
        elif args.step == "netlist":
            schematic = (args.folder / NETLISTS["schematic"]).read_text()
            extracted = {name: (args.folder / "extracted" / f"{name}.spice").read_text() for name in drawn}
            text, replaced = project(schematic, extracted)
            for name in replaced:
                print(f"{name}: {census(subcircuits(extracted[name], name)[name][1])}")
            (args.folder / NETLISTS["projected"]).write_text(
                f"* ramp with its primitives extracted, written by python3 -m clampedramp.ramp.projection\n{text}")
        else:
            print(table(run(args.folder)))
    except (OSError, ProjectionError, reference.InputError) as error:
        print(f"projection failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
