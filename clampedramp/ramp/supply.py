import argparse
import dataclasses
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

import numpy

from . import measure
from .tables import InputError, write_doc

BEGIN = "<!-- BEGIN SUPPLY: written by python3 -m clampedramp.ramp.supply -->"
END = "<!-- END SUPPLY -->"
BLOCK = "ramp"
RAIL = "vdd"
CURRENTS = "supply.txt"
TOLERANCE_UA = 0.05                # the sub-blocks against i(Vsupply), over the same window
FET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
LABEL = re.compile(r"^[\w.-]+$")
FAILED = re.compile(r"^(error\b.*|.*timestep too small.*)$", re.IGNORECASE | re.MULTILINE)

# SUB-BLOCKS
GROUPS = {
    "bias": "V/R bias",
    "charge": "Charge source",
    "sink": "Sink",
    "comparator_h": "CMP_H",
    "comparator_l": "CMP_L",
    "power_on": "Power-on",
    "control": "Control logic",
    "bootstrap_h": "Bootstrap H",
    "bootstrap_l": "Bootstrap L",
    "gm_h": "Gm_H",
    "gm_l": "Gm_L",
    "switches": "Hold and preset switches",
}
CELLS = {"ramp_bias": "bias", "mirror_nfet_sink": "sink", "ramp_control": "control", "switch_tg_hold": "switches",
         "ramp_bootstrap_peak": "bootstrap_h", "ramp_bootstrap_valley": "bootstrap_l"}
# H first, then L; before commit 04aca0f both samplers were ramp_bootstrap
PAIRS = {"ramp_comparator": "comparator", "ramp_gm": "gm", "ramp_bootstrap": "bootstrap"}
SINK_NETS = {"nsink", "sinkd"}
POWER_ON_NETS = {"psok", "psokm", "boost"}
READY_GATES = ("ramp_inv", "ramp_nor2")   # from PSOK to READY
READY_NETS = {"psok", "psokb", "ready"}


@dataclasses.dataclass(frozen=True)
class Element:
    words: tuple
    first: int                     # the nets are words[first:last]
    last: int
    cell: str = ""                 # subcircuit or model, lower case
    kind: str = ""                 # n or p for a kit transistor

    @property
    def name(self):
        return self.words[0]

    @property
    def nets(self):
        return self.words[self.first:self.last]

    def fed(self, net):
        return " ".join(net if k in range(self.first, self.last) and word.lower() == RAIL else word
                        for k, word in enumerate(self.words))


@dataclasses.dataclass(frozen=True)
class Split:
    average: dict                  # uA of each group
    median: dict
    total: float                   # uA from i(Vsupply)
    total_median: float
    start: float
    stop: float

    def summed(self):
        return sum(self.average.values())


@dataclasses.dataclass(frozen=True)
class Run:
    folder: pathlib.Path
    label: str
    corner: str
    split: Split


# NETLIST
def logical_lines(lines):
    """(first, last) physical line of each statement, with '+' lines joined to the one before."""
    spans = []
    for number, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return spans


def joined(lines, span):
    return " ".join([lines[span[0]]] + [line[1:] for line in lines[span[0] + 1:span[1] + 1]])


def element(text):
    words = tuple(text.split())
    if words[0][0] in "xX":
        cut = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if cut < 3:
            raise InputError(f"{words[0]}: no subcircuit name")
        cell = words[cut - 1].lower()
        match = FET.match(cell)
        return Element(words, 1, cut - 1, cell, match.group(1) if match else "")
    if words[0][0] in "mM" and len(words) > 5:
        cell = words[5].lower()
        match = FET.match(cell)
        return Element(words, 1, 5, cell, match.group(1) if match else "")
    return Element(words, 1, next((k for k, word in enumerate(words) if "=" in word), len(words)))


def find_block(lines, spans):
    """Index in spans of the .subckt line of the block and of its .ends."""
    found = [k for k, span in enumerate(spans)
             if joined(lines, span).lower().split()[:2] == [".subckt", BLOCK]]
    if len(found) != 1:
        raise InputError(f"{len(found)} subcircuits named {BLOCK}, one is expected")
    for k in range(found[0] + 1, len(spans)):
        words = joined(lines, spans[k]).lower().split()
        if words[:1] == [".subckt"]:
            raise InputError(f"subcircuit {BLOCK} holds another .subckt")
        if words[:1] == [".ends"]:
            return found[0], k
    raise InputError(f"subcircuit {BLOCK} has no .ends")


def on_rail(item):
    return RAIL in (net.lower() for net in item.nets)


def candidates(item):
    nets = {net.lower() for net in item.nets}
    found = set()
    if item.cell in CELLS:
        found.add(CELLS[item.cell])
    if item.cell in PAIRS:
        found.add(PAIRS[item.cell])
    if item.cell in READY_GATES and nets & READY_NETS:
        found.add("power_on")
    if item.kind:
        drain, gate = (net.lower() for net in item.nets[:2])
        if item.kind == "p" and drain == "ramp" and gate == "pbias":
            found.add("charge")
        if nets & SINK_NETS or gate == "sink":
            found.add("sink")
        if nets & POWER_ON_NETS:
            found.add("power_on")
    return found


def classify(items):
    """{element name: group} for the elements on the supply rail."""
    groups, paired = {}, {}
    for item in items:
        found = candidates(item)
        if not found:
            raise InputError(f"{item.name} ({item.cell or 'no subcircuit'}) is on {RAIL.upper()} and fits no sub-block")
        if len(found) > 1:
            raise InputError(f"{item.name} ({item.cell}) fits {' and '.join(sorted(found))}")
        group = found.pop()
        if group in PAIRS.values():
            paired.setdefault(group, []).append(item.name)
        else:
            groups[item.name] = group

    for group in PAIRS.values():
        names = paired.get(group, [])
        if not names and all(f"{group}_{edge}" in groups.values() for edge in "hl"):
            continue
        if len(names) != 2:
            raise InputError(f"{len(names)} instances of the {group} on {RAIL.upper()}, two are expected (H, then L)")
        groups[names[0]], groups[names[1]] = f"{group}_h", f"{group}_l"

    if empty := [group for group in GROUPS if group not in groups.values()]:
        raise InputError(f"no element of {BLOCK} falls in {', '.join(empty)}")
    return groups


def source(group):
    return f"V{group}"


def branch(group):
    return f"{RAIL}_{group}"


def split_netlist(text):
    """The netlist with each group of the block fed through a 0 V source of its own."""
    lines = text.splitlines()
    spans = logical_lines(lines)
    head, tail = find_block(lines, spans)
    ports = [word.lower() for word in joined(lines, spans[head]).split()[2:] if "=" not in word]
    if RAIL not in ports:
        raise InputError(f"subcircuit {BLOCK} has no port {RAIL.upper()}")

    inside = {}
    for k in range(head + 1, tail):
        statement = joined(lines, spans[k]).strip()
        if statement and statement[0] not in "*.":
            inside[k] = element(statement)
    used = {word.lower() for item in inside.values() for word in (item.name, *item.nets)}
    if clash := [name for group in GROUPS for name in (source(group), branch(group)) if name.lower() in used]:
        raise InputError(f"subcircuit {BLOCK} already has {clash[0]}")
    groups = classify([item for item in inside.values() if on_rail(item)])

    written = lines[:spans[head][1] + 1]
    written += [f"{source(group)} {RAIL.upper()} {branch(group)} 0" for group in GROUPS]
    for k in range(head + 1, len(spans)):
        item = inside.get(k)
        if item is None or item.name not in groups:
            written += lines[spans[k][0]:spans[k][1] + 1]
            continue
        written.append(item.fed(branch(groups[item.name])))
    return "\n".join(written) + "\n", groups


# DECK
def instance_path(lines):
    """The name of the block's instance at the top of the deck, as ngspice prefixes it."""
    found, depth = [], 0
    for span in logical_lines(lines):
        words = joined(lines, span).split()
        if not words:
            continue
        first = words[0].lower()
        if first in (".subckt", ".control"):
            depth += 1
        elif first in (".ends", ".endc"):
            depth -= 1
        elif depth == 0 and first[0] == "x":
            item = element(" ".join(words))
            if item.cell == BLOCK:
                found.append(item.name.lower())
    if len(found) != 1:
        raise InputError(f"{len(found)} instances of {BLOCK} in the deck, one is expected")
    return found[0]


def currents(path):
    return [f"i(v.{path}.{source(group).lower()})" for group in GROUPS]


def split_deck(text):
    """The deck with the group currents saved and written beside its own results."""
    lines = text.splitlines()
    path = instance_path(lines)
    saves = [k for k, line in enumerate(lines) if line.lower().startswith(".save")]
    ends = [k for k, line in enumerate(lines) if line.lower().split()[:1] == [".endc"]]
    if len(ends) != 1:
        raise InputError(f"{len(ends)} .endc lines in the deck, one is expected")
    vectors = " ".join(currents(path))

    # Without a .save of its own the deck keeps every vector, and one added
    # here would drop all the others.
    written = list(lines)
    written.insert(ends[0], f"wrdata {CURRENTS} v(dch) i(Vsupply) {vectors}")
    if saves:
        written.insert(saves[-1] + 1, f".save {vectors}")
    return "\n".join(written) + "\n"


def supply_voltage(text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise InputError("the deck sets no .param vdd")
    return float(found[-1])


def corner_of(text):
    title = text.splitlines()[0] if text else ""
    return title.removeprefix("*").strip().removeprefix("run at ").strip() or "not named in the deck"


# RUN
def read_text(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not text") from None


def prepare(folder, out):
    """Copies of the run's deck and netlist in out, rewritten; the supply voltage and the corner."""
    deck, netlist = read_text(folder / "run.sp"), read_text(folder / "cells.spice")
    try:
        netlist, _ = split_netlist(netlist)
    except InputError as error:
        raise InputError(f"{folder / 'cells.spice'}: {error}") from None
    corner = corner_of(deck)
    try:
        vdd = supply_voltage(deck)
        deck = split_deck(deck)
    except InputError as error:
        raise InputError(f"{folder / 'run.sp'}: {error}") from None
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / CURRENTS).unlink(missing_ok=True)
        (out / "run.sp").write_text(deck, encoding="utf-8")
        (out / "cells.spice").write_text(netlist, encoding="utf-8")
    except OSError as error:
        raise InputError(f"{error.filename or out}: {error.strerror}") from None
    return vdd, corner


def simulate(out, spice):
    if not (spice / ".spiceinit").is_file():
        raise InputError(f"{spice}: no .spiceinit")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on the path")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice.resolve()))
    with open(out / "run.log", "w", encoding="utf-8") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise InputError(f"ngspice ended with {status}; see {out / 'run.log'}")
    check_log(out / "run.log")


def check_log(path):
    # ngspice can end a batch run with 0 after an error.
    if failed := FAILED.search(read_text(path)):
        raise InputError(f"{path}: {failed.group(0).strip()}")


# CURRENTS
def read_currents(path):
    path = pathlib.Path(path)
    if path.is_file() and not path.read_text(encoding="utf-8", errors="replace").strip():
        raise InputError(f"{path}: empty")
    try:
        return measure.read(path, ["dch", "supply", *GROUPS])
    except measure.MeasureError as error:
        raise InputError(str(error)) from None


def weighted_median(time, current):
    """The current that the block draws for less than half of the time and more for the rest."""
    values = (current[1:] + current[:-1]) / 2
    weights = numpy.diff(time)
    order = numpy.argsort(values, kind="stable")
    cumulative = numpy.cumsum(weights[order])
    return float(values[order][numpy.searchsorted(cumulative, cumulative[-1] / 2)])


def average(time, current):
    return float(numpy.trapezoid(current, time) / (time[-1] - time[0]))


def split(wave, vdd):
    """Average and median of each group over the last MEASURED periods of DCH, in uA."""
    time = wave["time"]
    rises = measure.edges(time, wave["dch"], True, vdd / 2)
    if len(rises) < measure.MEASURED + 1:
        raise InputError(f"{len(rises)} rising edges of DCH, at least {measure.MEASURED + 1} are needed")
    start, stop = float(rises[-measure.MEASURED - 1]), float(rises[-1])
    part = (time >= start) & (time <= stop)
    if numpy.count_nonzero(part) < 3:
        raise InputError(f"too few samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    time = time[part]
    found = Split({group: average(time, wave[group][part]) * 1e6 for group in GROUPS},
                  {group: weighted_median(time, wave[group][part]) * 1e6 for group in GROUPS},
                  -average(time, wave["supply"][part]) * 1e6, weighted_median(time, -wave["supply"][part]) * 1e6,
                  start, stop)
    check(found)
    return found


def check(found):
    if abs(found.summed() - found.total) > TOLERANCE_UA:
        raise InputError(f"the sub-blocks draw {found.summed():.3f} uA and i(Vsupply) {found.total:.3f} uA "
                         f"over the same periods, more than {TOLERANCE_UA} uA apart")


# TABLE
def table(runs, command):
    several = len(runs) > 1
    headings = ["Sub-block"]
    for run in runs:
        suffix = f", {run.label}" if several else ""
        headings += [f"Average (uA){suffix}", f"Median (uA){suffix}"]
    text = [BEGIN, "", "| " + " | ".join(headings) + " |", "| " + " | ".join("---" for _ in headings) + " |"]
    for group, label in GROUPS.items():
        cells = [f"{value:.3f}" for run in runs for value in (run.split.average[group], run.split.median[group])]
        text.append("| " + " | ".join([label, *cells]) + " |")
    text.append("| " + " | ".join(["Sum of the sub-blocks", *(cell for run in runs for cell in (f"{run.split.summed():.3f}", ""))]) + " |")
    text.append("| " + " | ".join(["Supply, i(Vsupply)", *(f"{value:.3f}" for run in runs
                                                            for value in (run.split.total, run.split.total_median))]) + " |")
    text.append("")
    sources = "; ".join((f"{run.label} from " if several else "") + f"`{run.folder}` ({run.corner})" for run in runs)
    text.append(f"Figures from a design run, not a sign-off. Made by `{command}` on the settle run{'s' * several} in {sources}, "
                f"over the last {measure.MEASURED} periods of DCH, where the sub-blocks add up to i(Vsupply) "
                f"within {TOLERANCE_UA} uA.")
    text += ["", END]
    return "\n".join(text)


def report(runs):
    width = max(len(label) for label in GROUPS.values()) + 2
    for run in runs:
        print(f"{run.label}: {run.folder} ({run.corner}), {run.split.start * 1e9:.1f} to {run.split.stop * 1e9:.1f} ns")
        print(f"  {'Sub-block':{width}}{'Average (uA)':>14}{'Median (uA)':>14}")
        for group, label in GROUPS.items():
            print(f"  {label:{width}}{run.split.average[group]:14.3f}{run.split.median[group]:14.3f}")
        print(f"  {'Sum':{width}}{run.split.summed():14.3f}")
        print(f"  {'i(Vsupply)':{width}}{run.split.total:14.3f}{run.split.total_median:14.3f}")


# COMMAND
def parse_runs(given, label):
    """(folder, label) of each RUN[:LABEL]; a run without a label takes its folder's name."""
    runs = []
    for text in given:
        folder, colon, named = text.rpartition(":")
        if not colon or "/" in named:
            folder, named = text, ""
        runs.append((pathlib.Path(folder), named))
    if label:
        if len(runs) != 1 or runs[0][1]:
            raise InputError("--label names a single run given without a label")
        runs[0] = (runs[0][0], label)
    runs = [(folder, named or folder.name) for folder, named in runs]
    labels = [named for _, named in runs]
    if bad := [named for named in labels if not LABEL.match(named)]:
        raise InputError(f"label {bad[0]!r} is not a plain word")
    if len(set(labels)) != len(labels):
        raise InputError("two runs have the same label")
    return runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.supply",
                                     description="Split the ramp's supply current by sub-block on copies of settle runs.")
    parser.add_argument("runs", nargs="+", metavar="RUN[:LABEL]", help="run folder of the settle bench that signoff sim leaves")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/supply/split"))
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--label", help="the name of a single run in the table")
    parser.add_argument("--spice", type=pathlib.Path, help="folder of the .spiceinit (RUN/../../../spice)")
    args = parser.parse_args(argv)
    try:
        pairs = parse_runs(args.runs, args.label)
        runs = []
        for folder, label in pairs:
            out = args.out / label if len(pairs) > 1 else args.out
            vdd, corner = prepare(folder, out)
            simulate(out, args.spice or folder / ".." / ".." / ".." / "spice")
            try:
                found = split(read_currents(out / CURRENTS), vdd)
            except InputError as error:
                raise InputError(f"{folder}: {error}") from None
            runs.append(Run(folder, label, corner, found))
        report(runs)
        if args.doc:
            write_doc(args.doc, table(runs, shlex.join(["python3", "-m", "clampedramp.ramp.supply", *argv])), BEGIN, END)
            print(f"{args.doc}: supply table written")
    except InputError as error:
        print(f"supply failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
