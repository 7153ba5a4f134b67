"""Sizing study of the ramp: Optuna drives batch ngspice to the least supply current that holds the amplitude rows.

python3 -m clampedramp.ramp.study run [--study FILE] [--out FOLDER] [--jobs N]
python3 -m clampedramp.ramp.study choose [--study FILE] [--out FOLDER] [--sizing FILE]
python3 -m clampedramp.ramp.study doc [--study FILE] [--out FOLDER] [--values CSV] [--doc FILE]

run asks the study in the journal file of FOLDER for trials until it holds the
study file's trial count, writes each trial's sizing, netlist and decks into a
folder of its own, and runs one ngspice thread a run, at most as many runs at
once as there are cores. Another worker, on this machine or on one that shares
FOLDER, joins by running the same command. choose writes the best feasible
trial into the sizing file. doc writes doc/sizing.md and its plot from the
journal, beside signoff's figures of the same places from spec/values.csv.
"""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import math
import os
import pathlib
import re
import shutil
import socket
import subprocess
import sys
import tomllib

from . import measure
from .tables import InputError, write_doc

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = {"settle": ROOT / "benches" / "settle.sp", "conventional": ROOT / "benches" / "conventional.sp"}
STUDY_KEYS = {"name", "trials", "seed", "storage", "corners", "delays_ns", "growth_corner", "limits"}
OPTIONAL_STUDY_KEYS = {"start_from"}
TARGET_KEYS = {"amplitude_mv", "centred_mv", "growth_mv", "charge_step_mv", "growth_ratio", "startup_us", "supply_ua"}
PARAMETER_KEYS = {"key", "choices", "low", "high", "step", "about"}
# Constraints, each feasible where its value is at most 0, in the units of its target. The
# frequency is printed but not held: its row is a stretch row that the hand-sized design
# misses at ff_hot.
CONSTRAINTS = ("peak_mv", "valley_mv", "centred_mv", "growth_mv", "charge_step_mv", "growth_ratio", "startup_us",
               "supply_ua")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
PASSIVES = {"nom": "typical", "high": "high", "low": "low"}
BEGIN = "<!-- BEGIN STUDY: written by python3 -m clampedramp.ramp.study doc -->"
END = "<!-- END STUDY -->"


class StudyError(Exception):
    pass


# THE STUDY FILE
@dataclasses.dataclass(frozen=True)
class Parameter:
    key: str                  # dotted path in the sizing file, such as comparator.second_sink.fingers
    choices: tuple

    @property
    def name(self):
        return self.key


@dataclasses.dataclass(frozen=True)
class Study:
    name: str
    trials: int
    seed: int
    storage: str
    corners: tuple            # (name, process, vdd, temp, res, cap)
    delays_ns: tuple
    growth_corner: str
    targets: dict
    parameters: tuple
    start_from: tuple = ()    # earlier studies in the same journal whose feasible points are tried first

    def runs(self):
        """(bench, corner, delay) of every run of a trial; the conventional bench runs its own delays."""
        runs = [("settle", corner, delay) for corner in self.corners for delay in self.delays_ns]
        growth = next(corner for corner in self.corners if corner[0] == self.growth_corner)
        return runs + [("conventional", growth, None)]


def _unknown(table, allowed, where):
    extra = sorted(set(table) - allowed)
    if extra:
        raise StudyError(f"{where}: unknown key {', '.join(extra)}")


def _grid(entry, where):
    if "choices" in entry:
        if any(k in entry for k in ("low", "high", "step")):
            raise StudyError(f"{where}: give choices or low, high and step, not both")
        choices = tuple(entry["choices"])
    else:
        missing = [k for k in ("low", "high", "step") if k not in entry]
        if missing:
            raise StudyError(f"{where}: no choices and no {', '.join(missing)}")
        low, high, step = entry["low"], entry["high"], entry["step"]
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (low, high, step)):
            raise StudyError(f"{where}: low, high and step must be numbers")
        if step <= 0:
            raise StudyError(f"{where}: step {step} is not positive")
        if high < low:
            raise StudyError(f"{where}: empty range {low} to {high}")
        count = int(round((high - low) / step)) + 1
        if abs(low + (count - 1) * step - high) > 1e-9 * max(1.0, abs(high)):
            raise StudyError(f"{where}: {high} is not on the grid of {low} by {step}")
        exact = all(isinstance(v, int) for v in (low, high, step))
        choices = tuple(low + k * step if exact else round(low + k * step, 6) for k in range(count))
    if not choices:
        raise StudyError(f"{where}: empty range")
    if len(set(choices)) != len(choices):
        raise StudyError(f"{where}: a choice is given twice")
    if not all(isinstance(c, (int, float)) and not isinstance(c, bool) for c in choices):
        raise StudyError(f"{where}: choices must be numbers")
    return choices


def sizing_value(sizes, key):
    """The value at a dotted key of a loaded sizing file."""
    node = sizes
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise StudyError(f"the sizing file has no {key}")
        node = node[part]
    if isinstance(node, bool) or not isinstance(node, (int, float)):
        raise StudyError(f"{key} in the sizing file is not a number")
    return node


def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not a TOML file ({error})") from None


def read_corners(path):
    config = read_toml(path)
    corners = {}
    for corner in config.get("corner", []):
        corners[corner["name"]] = (corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                   corner.get("res", "nom"), corner.get("cap", "nom"))
    return corners


def read_study(path, sizing, root=ROOT):
    """A Study from its TOML file, each parameter checked against the sizing file."""
    path = pathlib.Path(path)
    config, sizes = read_toml(path), read_toml(sizing)
    _unknown(config, {"study", "targets", "parameter"}, path)
    study = config.get("study")
    targets = config.get("targets")
    if study is None or targets is None or not config.get("parameter"):
        raise StudyError(f"{path}: needs [study], [targets] and at least one [[parameter]]")
    _unknown(study, STUDY_KEYS | OPTIONAL_STUDY_KEYS, f"{path} [study]")
    _unknown(targets, TARGET_KEYS, f"{path} [targets]")
    missing = sorted((STUDY_KEYS - set(study)) | (TARGET_KEYS - set(targets)))
    if missing:
        raise StudyError(f"{path}: missing {', '.join(missing)}")
    if not isinstance(study["trials"], int) or study["trials"] < 1:
        raise StudyError(f"{path}: trials must be a count of 1 or more")
    pair = targets["growth_ratio"]
    if not (isinstance(pair, list) and len(pair) == 2 and pair[0] < pair[1]):
        raise StudyError(f"{path}: growth_ratio must be [least, greatest]")
    known = read_corners(root / study["limits"])
    unknown = [c for c in study["corners"] if c not in known]
    if unknown or not study["corners"]:
        raise StudyError(f"{path}: corner {', '.join(unknown) or '(none)'} is not in {study['limits']}")
    if study["growth_corner"] not in study["corners"]:
        raise StudyError(f"{path}: growth_corner {study['growth_corner']} is not one of the study's corners")
    if not study["delays_ns"] or 0 not in study["delays_ns"]:
        raise StudyError(f"{path}: delays_ns must hold 0")
    parameters, seen = [], set()
    for number, entry in enumerate(config["parameter"], 1):
        where = f"{path} parameter {number}"
        _unknown(entry, PARAMETER_KEYS, where)
        if "key" not in entry:
            raise StudyError(f"{where}: no key")
        if entry["key"] in seen:
            raise StudyError(f"{where}: {entry['key']} is given twice")
        seen.add(entry["key"])
        current = sizing_value(sizes, entry["key"])
        choices = _grid(entry, where)
        if isinstance(current, int) and not all(isinstance(c, int) for c in choices):
            raise StudyError(f"{where}: {entry['key']} is a count, and its choices must be too")
        parameters.append(Parameter(entry["key"], choices))
    return Study(study["name"], study["trials"], study["seed"], study["storage"],
                 tuple(known[c] for c in study["corners"]), tuple(study["delays_ns"]), study["growth_corner"],
                 dict(targets), tuple(parameters), tuple(study.get("start_from", ())))


# THE SIZING FILE
def _format(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def set_sizing(text, key, value):
    """The sizing file's text with one dotted key set; comments and layout stay as they are."""
    parts = key.split(".")
    if len(parts) not in (2, 3):
        raise StudyError(f"{key}: a key is a table, a name and at most one field of an inline table")
    table, name = parts[0], parts[1]
    lines = text.split("\n")
    inside, done = False, False
    for number, line in enumerate(lines):
        header = re.match(r"^\s*\[([^\]]+)\]\s*(#.*)?$", line)
        if header:
            inside = header.group(1).strip() == table
            continue
        if not inside:
            continue
        found = re.match(rf"^(\s*{re.escape(name)}\s*=\s*)(.*)$", line)
        if not found:
            continue
        body = found.group(2)
        if len(parts) == 2:
            scalar = re.match(r"^(-?[0-9][0-9_.eE+-]*)(\s*(#.*)?)$", body)
            if not scalar:
                raise StudyError(f"{key}: not a plain number in the sizing file")
            lines[number] = found.group(1) + _format(value) + scalar.group(2)
        else:
            field = re.compile(rf"(\{{[^}}]*?\b{re.escape(parts[2])}\s*=\s*)(-?[0-9][0-9_.eE+-]*)")
            if not field.search(body):
                raise StudyError(f"{key}: no such field in the sizing file")
            lines[number] = found.group(1) + field.sub(lambda m: m.group(1) + _format(value), body, count=1)
        done = True
        break
    if not done:
        raise StudyError(f"{key}: not found in the sizing file")
    written = "\n".join(lines)
    try:
        loaded = tomllib.loads(written)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{key}: the written sizing file does not read ({error})") from None
    if sizing_value(loaded, key) != value:
        raise StudyError(f"{key}: the written sizing file holds {sizing_value(loaded, key)}, not {value}")
    return written


# DECKS
def header(corner, delay):
    name, process, vdd, temp, res, cap = corner
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    combined = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    res_name, cap_name = PASSIVES[res], PASSIVES[cap]
    lines = [f"* study run at {name}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{process}.spice",
             f".include {combined}/continuous/parameters_res_{res}.spice",
             f".include {combined}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {combined}/continuous/{model}.spice" for model in MODELS]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res_name}__cap_{cap_name}.spice",
              f".include {combined}/rescap/res_{res_name}__cap_{cap_name}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    params = [f".param vdd={vdd:g}"] + ([f".param extra_ns={delay:g}"] if delay is not None else [])
    return "\n".join(lines + params[1:]), "\n".join(params)


def deck(bench, corner, delay):
    """The run's deck: the corner, the netlist and the bench, the bench's parameters set last."""
    top, last = header(corner, delay)
    body = BENCHES[bench].read_text()
    end = re.search(r"^\.end\s*$", body, re.MULTILINE)
    if not end:
        raise StudyError(f"{BENCHES[bench]}: no .end line")
    return f"{top}\n.include cells.spice\n{body[:end.start()]}{last}\n.end\n"


def run_name(bench, corner, delay):
    return f"{bench}_{corner[0]}" + ("" if delay is None else f"_extra_ns_{delay:g}")


def simulate(folder, bench, corner, delay, netlist):
    """Run one deck in its folder: (figures, reason). A failed run has no figures and says why."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "cells.spice")
    (folder / "run.sp").write_text(deck(bench, corner, delay))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    return read_run(folder, bench, corner, done.returncode)


def read_run(folder, bench, corner, returncode):
    if returncode != 0:
        return None, f"ngspice exited with {returncode} ({folder.name})"
    vdd = corner[2]
    try:
        if bench == "settle":
            figures = measure.settle(measure.read(folder / "settle.txt", measure.SETTLE_COLUMNS), vdd)
        else:
            waves = [measure.read(folder / f"conventional_{d}.txt", measure.CONVENTIONAL_COLUMNS)
                     for d in measure.DELAYS_NS]
            figures = measure.conventional(waves, vdd)
    except measure.MeasureError as error:
        return None, f"{folder.name}: {error}"
    return figures, ""


# JUDGING A TRIAL
def _needed(figures, name, place):
    values = figures.get(name)
    if not values:
        raise StudyError(f"{place} printed no {name}")
    if not all(math.isfinite(v) for v in values):
        raise StudyError(f"{place}: {name} is not a number")
    return values


def worst(values, key):
    """(place, value) of the greatest key(value) over {place: value}."""
    if not values:
        raise StudyError("no place to judge")
    place = max(values, key=lambda p: key(values[p]))
    return place, values[place]


def judge(results, study):
    """Figures and constraints of a trial from {(bench, corner name, delay): figures}.

    Returns (objective, constraints, summary); each constraint is feasible at
    or below 0. A run without figures raises StudyError with its reason.
    """
    targets = study.targets
    supply, peak, valley, step, frequency, startup, places = {}, {}, {}, {}, {}, {}, {}
    growth = ratio = None
    for (bench, corner, delay), figures in results.items():
        place = corner if delay is None else f"{corner} {delay:g}"
        if figures is None:
            raise StudyError(f"{place} {bench}: no figures")
        if bench == "conventional":
            growth = _needed(figures, "growth_mv", place)[0]
            ratio = _needed(figures, "growth_ratio", place)[0]
            places[place] = {"growth_mv": growth}
            continue
        supply[place] = max(_needed(figures, "supply_ua", place))
        peak[place] = max(abs(v - measure.VH) * 1e3 for v in _needed(figures, "peak_v", place))
        valley[place] = max(abs(v - measure.VL) * 1e3 for v in _needed(figures, "valley_v", place))
        step[place] = max(_needed(figures, "charge_step_mv", place))
        places[place] = {"supply_ua": supply[place], "peak_mv": peak[place], "valley_mv": valley[place],
                         "charge_step_mv": step[place]}
        if delay == 0:
            frequency[place] = _needed(figures, "freq_mhz", place)[0]
            startup[place] = max(_needed(figures, "startup_us", place))
            places[place]["freq_mhz"] = frequency[place]
    if growth is None:
        raise StudyError("the conventional run printed no figures")
    ratio_low, ratio_high = targets["growth_ratio"]
    summary = {
        "supply_ua": worst(supply, float), "peak_mv": worst(peak, float), "valley_mv": worst(valley, float),
        "charge_step_mv": worst(step, float),
        "frequency_low_mhz": worst(frequency, lambda v: -v), "frequency_high_mhz": worst(frequency, float),
        "startup_us": worst(startup, float), "growth_mv": (study.growth_corner, growth),
        "growth_ratio": (study.growth_corner, ratio), "places": places}
    constraints = {
        "peak_mv": summary["peak_mv"][1] - targets["amplitude_mv"],
        "valley_mv": summary["valley_mv"][1] - targets["amplitude_mv"],
        "centred_mv": max(summary["peak_mv"][1], summary["valley_mv"][1]) - targets["centred_mv"],
        "growth_mv": targets["growth_mv"] - growth,
        "charge_step_mv": summary["charge_step_mv"][1] - targets["charge_step_mv"],
        "growth_ratio": max(ratio_low - ratio, ratio - ratio_high),
        "startup_us": summary["startup_us"][1] - targets["startup_us"],
        "supply_ua": summary["supply_ua"][1] - targets["supply_ua"]}
    return summary["supply_ua"][1], [constraints[name] for name in CONSTRAINTS], summary


# RUNNING THE STUDY
def _optuna():
    try:
        import optuna
        from optuna.storages import JournalStorage
        from optuna.storages.journal import JournalFileBackend
    except ImportError as error:
        raise StudyError(f"Optuna is not installed ({error}); make setup installs it") from None
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna, JournalStorage, JournalFileBackend


def constraints_of(trial):
    return trial.user_attrs.get("constraints", [math.inf] * len(CONSTRAINTS))


def load(study, out, create):
    optuna, JournalStorage, JournalFileBackend = _optuna()
    out.mkdir(parents=True, exist_ok=True)
    storage = JournalStorage(JournalFileBackend(str(out / study.storage)))
    # The sampler reads each trial's constraints, which tell() sets.
    sampler = optuna.samplers.TPESampler(seed=study.seed, n_startup_trials=min(10, study.trials),
                                         constant_liar=True)
    if create:
        return optuna.create_study(study_name=study.name, storage=storage, sampler=sampler,
                                   direction="minimize", load_if_exists=True)
    try:
        return optuna.load_study(study_name=study.name, storage=storage, sampler=sampler)
    except KeyError:
        raise StudyError(f"{out / study.storage} holds no study {study.name}") from None


def stale(trial, host):
    """A running trial of a worker on this host whose process has gone."""
    worker = trial.user_attrs.get("worker", "")
    name, _, pid = worker.rpartition(":")
    if name != host or not pid.isdigit():
        return False
    try:
        os.kill(int(pid), 0)
    except ProcessLookupError:
        return True
    except PermissionError:
        return False
    return False


def evaluate(trial_folder, study, sizing_text, jobs, pool):
    """Write a trial's sizing and netlist, run its decks in the pool: {(bench, corner, delay): figures}, reasons."""
    from . import schematic as ramp
    trial_folder.mkdir(parents=True, exist_ok=True)
    (trial_folder / "sizing.toml").write_text(sizing_text)
    netlist = trial_folder / "ramp.spice"
    netlist.write_text(ramp.schematic(trial_folder / "sizing.toml"))
    futures = {}
    for bench, corner, delay in study.runs():
        folder = trial_folder / run_name(bench, corner, delay)
        futures[(bench, corner[0], delay)] = pool.submit(simulate, folder, bench, corner, delay, netlist)
    return futures


def run(study, sizing, out, jobs):
    optuna, _, _ = _optuna()
    base = pathlib.Path(sizing).read_text()
    current = tomllib.loads(base)
    host, me = socket.gethostname(), f"{socket.gethostname()}:{os.getpid()}"
    store = load(study, out, create=True)
    for trial in store.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        if stale(trial, host):
            store.tell(trial.number, state=optuna.trial.TrialState.FAIL)
            print(f"trial {trial.number}: its worker {trial.user_attrs.get('worker')} has stopped; marked failed")
    for parameter in study.parameters:
        if sizing_value(current, parameter.key) not in parameter.choices:
            raise StudyError(f"{parameter.key}: the hand-sized value {sizing_value(current, parameter.key)} "
                             "is not one of its choices, so the study cannot start from it")
    if not store.get_trials(deepcopy=False):
        # The hand-sized design is the first trial, so the study is judged against it.
        store.enqueue_trial({p.key: sizing_value(current, p.key) for p in study.parameters}, skip_if_exists=True)
        for point in earlier_points(study, out):
            store.enqueue_trial(point, skip_if_exists=True)
    counted = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.RUNNING,
               optuna.trial.TrialState.WAITING)
    flying = []               # (trial, {place: future}) of this worker's trials not yet told
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        while True:
            # A new trial is asked for as soon as the runs waiting for a core
            # would leave one idle, so the pool stays full; constant_liar keeps
            # the sampler from asking for a point that a running trial holds.
            waiting = sum(not f.done() for _, futures in flying for f in futures.values())
            held = len(store.get_trials(deepcopy=False, states=counted))
            if waiting < jobs and held < study.trials:
                trial = store.ask()
                trial.set_user_attr("worker", me)
                text = base
                for parameter in study.parameters:
                    value = trial.suggest_categorical(parameter.key, list(parameter.choices))
                    text = set_sizing(text, parameter.key, value)
                if repeat(store, trial):
                    continue
                flying.append((trial, evaluate(out / study.name / f"trial_{trial.number:04d}", study, text, jobs, pool)))
                continue
            if not flying:
                break
            pending = [f for _, futures in flying for f in futures.values() if not f.done()]
            if pending:
                concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for trial, futures in [entry for entry in flying if all(f.done() for f in entry[1].values())]:
                flying.remove((trial, futures))
                results, reasons = {}, []
                for place, future in futures.items():
                    figures, reason = future.result()
                    results[place] = figures
                    if reason:
                        reasons.append(reason)
                tell(store, trial, study, results, reasons)
    return store


def earlier_points(study, out):
    """The feasible points of the studies named in start_from, least supply first, on this study's grid."""
    points = []
    for name in study.start_from:
        try:
            earlier = load(dataclasses.replace(study, name=name), out, create=False)
        except StudyError:
            # A clean clone has no journal yet: the study then starts from the
            # hand-sized design alone, and says so.
            print(f"start_from: {out / study.storage} holds no study {name}, so its points are not tried first")
            continue
        for trial in sorted(finished(earlier), key=lambda t: (t.value, t.number)):
            point = {p.key: trial.params.get(p.key) for p in study.parameters}
            if feasible(constraints_of(trial)) and all(point[p.key] in p.choices for p in study.parameters) \
                    and point not in points:
                points.append(point)
    return points


def repeat(store, trial):
    """Tell a trial whose point a finished trial already holds with that trial's figures, and say so."""
    same = [t for t in finished(store) if t.params == trial.params and "constraints" in t.user_attrs]
    if not same:
        return False
    earlier = min(same, key=lambda t: t.number)
    for key in ("reason", "places", "summary"):
        if key in earlier.user_attrs:
            trial.set_user_attr(key, earlier.user_attrs[key])
    trial.set_user_attr("same_as", earlier.number)
    set_constraints(trial, constraints_of(earlier))
    store.tell(trial, earlier.value)
    print(f"trial {trial.number}: the point of trial {earlier.number}, not simulated again")
    return True


def tell(store, trial, study, results, reasons):
    """Judge a trial and tell the study; a trial that cannot be judged is infeasible and keeps its reason."""
    try:
        if reasons:
            raise StudyError("; ".join(reasons))
        objective, constraints, summary = judge(results, study)
    except StudyError as error:
        trial.set_user_attr("reason", str(error))
        set_constraints(trial, [math.inf] * len(CONSTRAINTS))
        store.tell(trial, math.inf)
        print(f"trial {trial.number}: infeasible, {error}")
        return
    set_constraints(trial, constraints)
    trial.set_user_attr("places", summary.pop("places"))
    trial.set_user_attr("summary", {k: [p, v] for k, (p, v) in summary.items()})
    store.tell(trial, objective)
    verdict = "feasible" if feasible(constraints) else "infeasible, " + ", ".join(
        name for name, value in zip(CONSTRAINTS, constraints) if value > 0)
    print(f"trial {trial.number}: supply {objective:.2f} uA, peak {summary['peak_mv'][1]:.2f} mV, "
          f"valley {summary['valley_mv'][1]:.2f} mV, {verdict}")


def set_constraints(trial, constraints):
    trial.set_user_attr("constraints", constraints)
    for name, value in zip(CONSTRAINTS, constraints):
        trial.set_constraint(name, value)


def feasible(constraints):
    return all(value <= 0 for value in constraints)


def finished(store):
    import optuna
    return [t for t in store.get_trials(deepcopy=False) if t.state == optuna.trial.TrialState.COMPLETE]


def best(trials):
    """The feasible trial of least supply current, the earlier one on a tie; None where none is feasible."""
    chosen = [t for t in trials if feasible(constraints_of(t)) and math.isfinite(t.value)]
    return min(chosen, key=lambda t: (t.value, t.number)) if chosen else None


# THE DOCUMENT
def signoff_figures(values_paths, study):
    """{(corner, delay): {figure: worst}} of signoff's spec/values.csv files at the study's places."""
    if isinstance(values_paths, (str, pathlib.Path)):
        values_paths = [values_paths]
    figures = {}
    for values_path in values_paths:
        read_values(values_path, figures)
    return figures


def read_values(values_path, figures):
    rows = {"peak": "peak_mv", "peak_delayed": "peak_mv", "valley": "valley_mv", "valley_delayed": "valley_mv",
            "supply_current": "supply_ua", "charge_step": "charge_step_mv", "frequency": "freq_mhz",
            "delay_sensitivity": "growth_mv"}
    try:
        with open(values_path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise StudyError(f"{values_path}: not a spec/values.csv of signoff")
            for line in reader:
                figure = rows.get(line["row"])
                if figure is None:
                    continue
                where = line["where"].split()
                if not where:
                    raise StudyError(f"{values_path}: a row with no place")
                if len(where) > 1 and "sample" in line["where"]:
                    continue
                delay = None
                for item in where[1:]:
                    if item.startswith("extra_ns="):
                        delay = float(item.split("=", 1)[1])
                try:
                    value = float(line["value"])
                except ValueError:
                    raise StudyError(f"{values_path}: {line['row']} at {line['where']} is not a number") from None
                if figure == "peak_mv":
                    value = abs(value - measure.VH) * 1e3
                elif figure == "valley_mv":
                    value = abs(value - measure.VL) * 1e3
                slot = figures.setdefault((where[0], delay), {})
                if figure == "freq_mhz":
                    slot.setdefault(figure, []).append(value)
                else:
                    slot[figure] = max(slot.get(figure, -math.inf), value)
    except OSError as error:
        raise StudyError(f"{values_path}: {error.strerror}") from None
    return figures


def plot(trials, chosen, path):
    """An SVG of each trial's worst supply current against its worst amplitude error."""
    points = []
    for trial in trials:
        summary = trial.user_attrs.get("summary")
        if not summary:
            continue
        error = max(summary["peak_mv"][1], summary["valley_mv"][1])
        points.append((error, trial.value, feasible(constraints_of(trial)), trial is chosen, trial.number))
    width, height, margin = 640, 420, 60
    if points:
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        x0, x1 = 0.0, max(max(xs), 10.0) * 1.05
        y0, y1 = math.floor(min(ys)) - 1, math.ceil(max(ys)) + 1
    else:
        x0, x1, y0, y1 = 0.0, 10.0, 0.0, 1.0

    def sx(x):
        return margin + (x - x0) / (x1 - x0) * (width - 2 * margin)

    def sy(y):
        return height - margin - (y - y0) / (y1 - y0) * (height - 2 * margin)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             "<!-- written by python3 -m clampedramp.ramp.study doc -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{height - margin}" x2="{width - margin}" y2="{height - margin}" stroke="black"/>',
             f'<line x1="{margin}" y1="{margin}" x2="{margin}" y2="{height - margin}" stroke="black"/>']
    for k in range(6):
        x = x0 + (x1 - x0) * k / 5
        y = y0 + (y1 - y0) * k / 5
        parts.append(f'<text x="{sx(x):.1f}" y="{height - margin + 16}" text-anchor="middle">{x:.1f}</text>')
        parts.append(f'<text x="{margin - 6}" y="{sy(y) + 4:.1f}" text-anchor="end">{y:.1f}</text>')
    parts.append(f'<text x="{width / 2}" y="{height - 18}" text-anchor="middle">worst peak or valley error (mV)</text>')
    parts.append(f'<text x="16" y="{height / 2}" transform="rotate(-90 16 {height / 2})" text-anchor="middle">worst supply current (uA)</text>')
    for error, supply, good, mark, number in points:
        x, y = sx(error), sy(supply)
        if good:
            parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="4" fill="seagreen"><title>trial {number}</title></circle>')
        else:
            parts.append(f'<path d="M{x - 4:.1f},{y - 4:.1f} L{x + 4:.1f},{y + 4:.1f} M{x - 4:.1f},{y + 4:.1f} L{x + 4:.1f},{y - 4:.1f}" stroke="firebrick" stroke-width="1.5"><title>trial {number}</title></path>')
        if mark:
            parts.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="9" fill="none" stroke="black"/>')
    legend = [("seagreen", "feasible"), ("firebrick", "infeasible (cross)"), ("black", "chosen (ring)")]
    for k, (colour, text) in enumerate(legend):
        parts.append(f'<text x="{width - margin - 150}" y="{margin + 16 * k}" fill="{colour}">{text}</text>')
    parts.append("</svg>")
    path.write_text("\n".join(parts) + "\n")


def _cell(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def document(study, store, values_path, command):
    """The study's block of doc/sizing.md."""
    trials = sorted(finished(store), key=lambda t: t.number)
    chosen = best(trials)
    lines = [BEGIN, "", "### Search space", "", "| Parameter | Choices |", "| --- | --- |"]
    lines += [f"| {p.key} | {', '.join(_format(c) for c in p.choices)} |" for p in study.parameters]
    corners = ", ".join(c[0] for c in study.corners)
    delays = ", ".join(f"{d:g}" for d in study.delays_ns)
    lines += ["", f"Each trial runs the settle deck at {corners} with {delays} ns of extra delay, and the "
              f"conventional deck at {study.growth_corner}. Targets: peak and valley within "
              f"{study.targets['amplitude_mv']} mV of VH and VL in every measured period, and within "
              f"{study.targets['centred_mv']} mV as the rows peak_centred and valley_centred hold, growth_mv at least "
              f"{study.targets['growth_mv']} mV, charge_step_mv at most {study.targets['charge_step_mv']} mV, "
              f"growth_ratio {study.targets['growth_ratio'][0]} to {study.targets['growth_ratio'][1]}, startup at most "
              f"{study.targets['startup_us']} us and supply at most {study.targets['supply_ua']} uA. Trial 0 is the "
              f"hand-sized design. {len(trials)} trials, seed {study.seed}.", "",
              "### Trials", "", "![Supply current against amplitude error](sizing.svg)", ""]
    names = [p.key.split(".", 1)[1] for p in study.parameters]
    lines += ["| Trial | " + " | ".join(names) + " | Supply (uA) | Peak (mV) | Valley (mV) | Growth (mV) | "
              "Charge step (mV) | Frequency (MHz) | Verdict |",
              "| --- | " + " | ".join("---" for _ in names) + " | --- | --- | --- | --- | --- | --- | --- |"]
    for trial in trials:
        params = " | ".join(_format(trial.params[p.key]) for p in study.parameters)
        summary = trial.user_attrs.get("summary")
        if not summary:
            lines.append(f"| {trial.number} | {params} | | | | | | | infeasible: {trial.user_attrs.get('reason', 'no figures')} |")
            continue
        bad = [name for name, value in zip(CONSTRAINTS, constraints_of(trial)) if value > 0]
        verdict = "chosen" if trial is chosen else ("feasible" if not bad else "misses " + ", ".join(bad))
        if "same_as" in trial.user_attrs:
            verdict += f" (the point of trial {trial.user_attrs['same_as']}, not run again)"
        lines.append(f"| {trial.number} | {params} | {trial.value:.2f} | {summary['peak_mv'][1]:.2f} | "
                     f"{summary['valley_mv'][1]:.2f} | {summary['growth_mv'][1]:.1f} | "
                     f"{summary['charge_step_mv'][1]:.2f} | {summary['frequency_low_mhz'][1]:.2f} to "
                     f"{summary['frequency_high_mhz'][1]:.2f} | {verdict} |")
    lines += ["", "### Chosen point", ""]
    if chosen is None:
        lines += ["No trial is feasible, so the sizing file keeps the hand-sized design, trial 0.", ""]
        hand = [t for t in trials if t.number == 0 and t.user_attrs.get("places")]
        if hand:
            lines += predicted_beside_signoff(study, hand[0], values_path, "trial 0, the hand-sized design")
    else:
        lines += [f"Trial {chosen.number}: " + ", ".join(f"{p.key} = {_format(chosen.params[p.key])}"
                                                         for p in study.parameters) + ".", ""]
        lines += predicted_beside_signoff(study, chosen, values_path)
    lines += [f"Written by `{command}` on {datetime.date.today().isoformat()}, from the journal of the study "
              f"{study.name}.", "", END]
    return "\n".join(lines) + "\n", trials, chosen


def predicted_beside_signoff(study, chosen, values_path, which="the chosen point"):
    """Rows of a trial's figures beside signoff's at the same places."""
    if values_path is None:
        return ["signoff's figures are not given to this run.", ""]
    signed = signoff_figures(values_path, study)
    lines = [f"Worst figure at each place: the study's run of {which} beside `signoff run "
             "signoff/ramp.toml` on the sizing file that holds it (the schematic).", "",
             "| Place | Figure | Study | Signoff | Difference |", "| --- | --- | --- | --- | --- |"]
    folder_figures = chosen.user_attrs.get("places", {})
    for place, figures in sorted(folder_figures.items()):
        corner, _, delay = place.partition(" ")
        key = (corner, float(delay) if delay else None)
        theirs = signed.get(key, {})
        for figure, value in sorted(figures.items()):
            other = theirs.get(figure)
            if isinstance(other, list):
                other = other[0] if other else None
            difference = "" if other is None else f"{value - other:+.3f}"
            lines.append(f"| {place} | {figure} | {value:.3f} | {_cell(other, 3)} | {difference} |")
    return lines + ["", "A blank in the Signoff column is a figure that no row of signoff's configuration "
                    "reads at that place.", ""]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.study", description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("run", "choose", "doc"))
    parser.add_argument("--study", type=pathlib.Path, default=ROOT / "ramp" / "study.toml")
    parser.add_argument("--sizing", type=pathlib.Path, default=ROOT / "ramp" / "sizing.toml")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/study"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs at once (default: the cores)")
    parser.add_argument("--values", type=pathlib.Path, action="append",
                        help="a spec/values.csv of signoff's run of the chosen point (again for more)")
    parser.add_argument("--doc", type=pathlib.Path, default=ROOT / "doc" / "sizing.md")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1 or args.jobs > (os.cpu_count() or 1):
            raise StudyError(f"--jobs {args.jobs}: give 1 to {os.cpu_count()}, the cores of this machine")
        study = read_study(args.study, args.sizing)
        if args.action == "run":
            store = run(study, args.sizing, args.out, args.jobs)
            chosen = best(finished(store))
            print(f"{len(finished(store))} trials; " + (f"best feasible trial {chosen.number}, {chosen.value:.2f} uA"
                                                         if chosen else "no feasible trial"))
            return 0
        store = load(study, args.out, create=False)
        if args.action == "choose":
            trials = finished(store)
            if not trials:
                raise StudyError(f"the journal in {args.out} holds no finished trial of {study.name}")
            chosen = best(trials)
            if chosen is None:
                # A study that finds no point inside its targets has a result: the sizing file keeps the
                # hand-sized design, which signoff then runs and the document sets beside trial 0.
                print(f"no trial of {len(trials)} is feasible; {args.sizing} keeps the hand-sized design")
                return 0
            text = args.sizing.read_text()
            for parameter in study.parameters:
                text = set_sizing(text, parameter.key, chosen.params[parameter.key])
            args.sizing.write_text(text)
            print(f"wrote trial {chosen.number} into {args.sizing}")
            return 0
        command = "python3 -m clampedramp.ramp.study doc" + "".join(f" --values {v}" for v in args.values or [])
        block, trials, chosen = document(study, store, args.values, command)
        plot(trials, chosen, args.doc.parent / "sizing.svg")
        write_doc(args.doc, block, BEGIN, END)
        print(f"wrote {args.doc} and {args.doc.parent / 'sizing.svg'}")
        return 0
    except (StudyError, InputError) as error:
        print(f"study: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
