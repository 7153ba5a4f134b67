"""CPU cost of the ramp's benches and of the runs that CI makes of them.

python3 -m clampedramp.ramp.cost [--bench NAME ...] [--corner NAME ...] [--jobs N] [--out FOLDER] [--doc FILE] [--counts]
"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import fnmatch
import itertools
import os
import pathlib
import shlex
import shutil
import subprocess
import sys
import tomllib

from . import reference
from .tables import InputError, write_doc

BEGIN = "<!-- BEGIN COST: written by python3 -m clampedramp.ramp.cost -->"
END = "<!-- END COST -->"
MEASURED = "signoff/ramp.toml"
# Each configuration that CI runs, with the words that name its runs in the table.
CONFIGURATIONS = {"signoff/ramp.toml": "", "signoff/ramp_crossings.toml": "crossings"}
CORNERS = ("tt", "ss_cold", "ff_hot")
# Runs with the delay path take a tighter tolerance than runs without, so they
# are timed as a kind of their own.
DELAYED = ", delayed"
CONDITIONS = {"settle": ("extra_ns=0",), "settle" + DELAYED: ("extra_ns=2",)}
CORES = 2
BUDGET_MINUTES = 45
ENTRIES = ("spec", "bench", "corner", "fault", "cell")
SIZES = ("area_um2", "width_um", "height_um")
TYPICAL = ("tt", "typ", "typ", "typ")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    places: tuple             # (corner, ((name, value), ...)) for each corner and combination of the at values
    samples: int = 0

    def runs(self):
        return {(corner, conditions, sample) for corner, conditions in self.places
                for sample in (range(1, self.samples + 1) if self.samples else (0,))}


@dataclasses.dataclass(frozen=True)
class Configuration:
    path: str
    benches: dict             # {name: [[bench]] entry}
    rows: tuple
    faults: tuple


@dataclasses.dataclass(frozen=True)
class Line:
    label: str
    bench: str
    runs: int


# CONFIGURATION
def read_toml(path, root, parents=()):
    """The entries of a configuration and of the files it includes, added up; corners merge by name."""
    full = (root / path).resolve()
    if full in parents:
        raise InputError(f"{path} includes itself")
    try:
        config = tomllib.loads(full.read_text(encoding="utf-8"))
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a TOML file ({error})") from None
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise InputError(f"{path}: include is not a path or a list of paths")
    merged = {key: [] for key in ENTRIES}
    for part in [read_toml(other, root, (*parents, full)) for other in included] + [config]:
        for key in ENTRIES:
            entries = part.get(key, [])
            if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
                raise InputError(f"{path}: {key} is not a list of [[{key}]] tables")
            if key == "fault":
                entries = [{"name": pathlib.Path(str(entry.get("patch", ""))).stem} | entry for entry in entries]
            if any(not isinstance(entry.get("name"), str) or not entry["name"] for entry in entries):
                raise InputError(f"{path}: a [[{key}]] entry has no name")
            if key == "corner":
                known = {entry["name"] for entry in merged[key]}
                entries = [entry for entry in entries if entry["name"] not in known]
            merged[key] += entries
    return merged


def combinations(name, at):
    if not isinstance(at, dict):
        raise InputError(f"row {name}: at is not a table")
    lists = {key.lower(): value if isinstance(value, list) else [value] for key, value in sorted(at.items())}
    if [] in lists.values():
        raise InputError(f"row {name}: at has an empty list")
    return [tuple(zip(lists, values)) for values in itertools.product(*lists.values())]


def row_corners(entry, corners):
    named = entry.get("corners")
    if named is None:
        # A row with samples and no corners runs at the typical corner alone, as signoff does.
        if entry.get("samples"):
            typical = [name for name, corner in corners.items()
                       if (corner.get("process"), corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ")) == TYPICAL]
            return (typical or list(corners))[:1]
        return list(corners)
    if not isinstance(named, list) or not named or not all(isinstance(corner, str) for corner in named):
        raise InputError(f"row {entry['name']}: corners is not a list of names")
    if unknown := [corner for corner in named if corner not in corners]:
        raise InputError(f"row {entry['name']}: there is no corner {unknown[0]}")
    return list(dict.fromkeys(named))


def read_configuration(path, root=pathlib.Path(".")):
    merged = read_toml(path, root)
    corners = {entry["name"]: entry for entry in merged["corner"]}
    if not corners:
        raise InputError(f"{path}: no [[corner]]")
    benches = {entry["name"]: entry for entry in merged["bench"]}
    cells = {entry["name"] for entry in merged["cell"]}
    rows = []
    for entry in merged["spec"]:
        name, figure = entry["name"], entry.get("figure")
        if name in [row.name for row in rows]:
            raise InputError(f"{path}: row {name} is given twice")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise InputError(f"{path}: row {name} has no figure BENCH.NAME")
        source, quantity = figure.split(".")
        if source in cells and quantity in SIZES:
            continue
        if source not in benches:
            raise InputError(f"{path}: row {name} reads {figure}, and there is no [[bench]] {source}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise InputError(f"{path}: row {name} has samples that are not a count")
        try:
            places = tuple((corner, conditions) for corner in row_corners(entry, corners)
                           for conditions in combinations(name, entry.get("at", {})))
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
        rows.append(Row(name, source, places, samples))
    return Configuration(str(path), benches, tuple(rows), tuple(merged["fault"]))


# COUNTS
def kind(bench, conditions):
    """The bench, or its delayed kind where a run adds extra delay."""
    delayed = any(name == "extra_ns" and float(value) > 0 for name, value in conditions)
    return bench + DELAYED * delayed


def bench_of(kind_name):
    return kind_name.removesuffix(DELAYED)


def sort_kinds(counts, order):
    return {name: len(counts[name]) for bench in order for name in (bench, bench + DELAYED) if name in counts}


def count(configuration):
    """({kind: runs} of the rows, {kind: runs} of the planted faults, [notes])."""
    rows, faults, notes = {}, {}, []
    for row in configuration.rows:
        for run in row.runs():
            rows.setdefault(kind(row.bench, run[1]), set()).add(run)
    for fault in configuration.faults:
        if fault.get("release"):
            continue
        target, _, item = str(fault.get("fails", "")).partition(":")
        if target != "spec":
            notes.append(f"{configuration.path}: fault {fault['name']} runs no bench of its own" + (f" ({fault['fails']})" if "fails" in fault else ""))
            continue
        pattern = item.split("/")[0] or "*"
        chosen = [row for row in configuration.rows if fnmatch.fnmatchcase(row.name, pattern)]
        if not chosen:
            raise InputError(f"{configuration.path}: fault {fault['name']} fails {fault['fails']}, which no row of a bench matches")
        # Each fault is planted in a copy of its own, so two faults share no run.
        planted = {}
        for row in chosen:
            for run in row.runs():
                planted.setdefault(kind(row.bench, run[1]), set()).add(run)
        for name, runs in planted.items():
            faults.setdefault(name, []).extend(runs)
    order = list(configuration.benches)
    return sort_kinds(rows, order), sort_kinds(faults, order), notes


def lines_of(paths, root=pathlib.Path(".")):
    """Line for each kind of run that CI makes, and the notes of the counts."""
    lines, notes = [], []
    for path, words in paths.items():
        rows, faults, said = count(read_configuration(path, root))
        notes += said
        lines += [Line(", ".join(filter(None, (bench, words))), bench, runs) for bench, runs in rows.items()]
        lines += [Line(", ".join(filter(None, (bench, words, "planted faults"))), bench, runs) for bench, runs in faults.items()]
    return lines, notes


# MEASUREMENT
def sim_command(kind_name, corner, folder):
    at = [word for condition in CONDITIONS.get(kind_name, ()) for word in ("--at", condition)]
    return ["signoff", "sim", MEASURED, bench_of(kind_name), "--schematic", "--samples", "0", "--corner", corner, "-j", "1", *at,
            "--out", str(folder)]


def check_conditions(configuration, kind_name):
    """The conditions given to a bench must be the names that its rows set, or one run would not stand for theirs."""
    bench = bench_of(kind_name)
    used = {name for row in configuration.rows if row.bench == bench for _, conditions in row.places for name, _ in conditions}
    given = {condition.split("=")[0] for condition in CONDITIONS.get(kind_name, ())}
    if used != given:
        raise InputError(f"{configuration.path}: the rows of {bench} set {', '.join(sorted(used)) or 'no condition'}, "
                         f"and a run of it here sets {', '.join(sorted(given)) or 'none'}")


def cpu_seconds(argv, folder, bench, log):
    """CPU seconds of the command and its children, once its folder holds the bench's figures."""
    folder = pathlib.Path(folder)
    try:
        log.parent.mkdir(parents=True, exist_ok=True)
        # No figures of an earlier run may stand for this one.
        if folder.exists():
            shutil.rmtree(folder)
        with open(log, "w", encoding="utf-8") as stream:
            process = subprocess.Popen(argv, stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        raise InputError(f"{error.filename or argv[0]}: {error.strerror}") from None
    # signoff sim exits 1 for a missed row, and the own row step is a known miss, so only its figures tell.
    if process.returncode not in (0, 1):
        raise InputError(f"{shlex.join(argv)} ended with {process.returncode}; see {log}")
    posts = sorted(folder.glob(f"spec/{bench}/*/post.log"))
    if not posts:
        raise InputError(f"{folder}: no spec/{bench}/PLACE/post.log; see {log}")
    if len(posts) > 1:
        raise InputError(f"{folder}: {len(posts)} places of {bench}, where one run was asked for")
    try:
        figures = reference.read_post(posts[0])
    except reference.InputError as error:
        raise InputError(str(error)) from None
    if not figures:
        raise InputError(f"{posts[0]}: no figures; see {log}")
    return usage.ru_utime + usage.ru_stime


def measure(benches, corners, out, jobs):
    """{(bench, corner): CPU seconds}, every run in a folder of its own."""
    def one(pair):
        name = f"{pair[0].replace(DELAYED, '_delayed')}_{pair[1]}"
        folder = out / name
        seconds = cpu_seconds(sim_command(*pair, folder), folder, bench_of(pair[0]), out / f"{name}.log")
        print(f"{pair[0]} at {pair[1]}: {seconds:.1f} CPU-s", flush=True)
        return seconds

    pairs = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(one, pair) for pair in pairs}
    failed = [str(future.exception()) for future in futures.values() if future.exception()]
    if failed:
        raise InputError("; ".join(failed))
    return {pair: future.result() for pair, future in futures.items()}


# TABLE
def table(lines, seconds, command, commit, date):
    headings = ["Bench"] + [f"CPU-s at {corner}" for corner in CORNERS] + ["Runs in CI", "CPU-minutes"]
    text = [BEGIN, "", "| " + " | ".join(headings) + " |", "| " + " | ".join("---" for _ in headings) + " |"]
    total, missing = 0.0, {}
    for line in lines:
        found = [seconds.get((line.bench, corner)) for corner in CORNERS]
        cells = [f"{value:.1f}" if value is not None else "not measured" for value in found]
        if None in found:
            missing.setdefault(line.bench, [corner for corner, value in zip(CORNERS, found) if value is None])
            minutes = "not measured"
        else:
            share = line.runs * sum(found) / len(found) / 60
            total += share
            minutes = f"{share:.1f}"
        text.append("| " + " | ".join([line.label, *cells, str(line.runs), minutes]) + " |")
    runs = sum(line.runs for line in lines)
    if missing:
        text.append(f"| Total | | | | {runs} | not measured |")
        left = "; ".join(f"{bench} at {', '.join(corners)}" for bench, corners in missing.items())
        text += ["", f"No total is predicted, as this run did not measure {left}."]
    else:
        text.append(f"| Total | | | | {runs} | {total:.1f} |")
        text += ["", f"The ramp's simulations in CI come to {total:.1f} CPU-minutes, or {total / CORES:.1f} minutes on "
                 f"{CORES} cores, against the {BUDGET_MINUTES} minutes in which the whole of CI must end."]
    text += ["", f"Made by `{command}` on commit {commit}, {date}. Each run is `signoff sim {MEASURED} BENCH --schematic "
             "--samples 0 --corner CORNER -j 1`, with " + ", ".join(f"`--at {' '.join(at)}` for {name}" for name, at in CONDITIONS.items())
             + ", timed as the CPU seconds of signoff and its children. The Monte Carlo samples, the planted faults and the "
             "crossings are costed at the mean of the three corners, and the runs at 1 ns as those at 2 ns.", "", END]
    return "\n".join(text)


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=root).returncode
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"git: {error}") from None
    if changed not in (0, 1):
        raise InputError("git diff could not compare the tree with HEAD")
    return head + " with uncommitted changes" * changed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.cost", description="Time one run of each bench and write the cost of CI's runs.")
    parser.add_argument("--bench", action="append", help="measure this bench alone (again for more)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="measure at this corner alone (again for more)")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/cost"))
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc/ramp_schematic.md"))
    parser.add_argument("--counts", action="store_true", help="print the runs that CI makes, and measure nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    root = pathlib.Path(".")
    try:
        lines, notes = lines_of(CONFIGURATIONS, root)
        for line in lines:
            print(f"{line.label}: {line.runs} runs in CI")
        for note in notes:
            print(f"note: {note}")
        if args.counts:
            return 0
        measured = read_configuration(MEASURED, root)
        for path in CONFIGURATIONS:
            for bench, entry in read_configuration(path, root).benches.items():
                deck = measured.benches.get(bench, {}).get("deck")
                if any(line.bench == bench for line in lines) and deck != entry.get("deck"):
                    raise InputError(f"{path}: bench {bench} runs {entry.get('deck')}, and the one that is timed in {MEASURED} runs {deck}")
        benches = list(dict.fromkeys(line.bench for line in lines))
        if args.bench:
            if unknown := [bench for bench in args.bench if bench not in map(bench_of, benches)]:
                raise InputError(f"no row of CI runs bench {unknown[0]}; there are {', '.join(dict.fromkeys(map(bench_of, benches)))}")
            benches = [name for name in benches if bench_of(name) in args.bench]
        for bench in benches:
            check_conditions(measured, bench)
        corners = [corner for corner in CORNERS if corner in (args.corner or CORNERS)]
        seconds = measure(benches, corners, args.out, args.jobs)
        command = shlex.join(["python3", "-m", "clampedramp.ramp.cost", *argv])
        write_doc(args.doc, table(lines, seconds, command, commit_of(root), datetime.date.today().isoformat()), BEGIN, END)
    except InputError as error:
        print(f"cost failed: {error}")
        return 1
    print(f"{args.doc}: cost table written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
