import math
import pathlib
import shutil

import pytest

from clampedramp.ramp import measure, study

ROOT = pathlib.Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "study"
SIZING = ROOT / "ramp" / "sizing.toml"


def case_study(**targets):
    base = study.read_study(CASES / "good.toml", SIZING)
    corners = study.read_corners(ROOT / "signoff" / "ramp.limits.toml")
    return study.Study(base.name, base.trials, base.seed, base.storage, (corners["tt"], corners["ff_hot"]),
                       (0, 2), "tt", {**base.targets, **targets}, base.parameters)


def settle(supply=30.0, peak=1.2, valley=0.9, step=1.0, freq=11.0, startup=1.0):
    return {"supply_ua": [supply], "peak_v": [1.2, peak], "valley_v": [0.9, valley], "charge_step_mv": [step],
            "freq_mhz": [freq], "startup_us": [startup]}


def results(growth=50.0, ratio=1.0, delay=2, **at_ff):
    """Every run inside the targets, and the ff_hot run at the delay with the given figures."""
    runs = {("settle", corner, d): settle() for corner in ("tt", "ff_hot") for d in (0, 2)}
    runs[("settle", "ff_hot", delay)] = settle(**at_ff)
    runs[("conventional", "tt", None)] = {"growth_mv": [growth], "growth_ratio": [ratio]}
    return runs


def constraint(name, runs, case=None):
    _, constraints, _ = study.judge(runs, case or case_study())
    return dict(zip(study.CONSTRAINTS, constraints))[name]


# THE STUDY FILE
def test_the_study_file_of_the_ramp_reads_and_holds_the_hand_sized_values():
    read = study.read_study(ROOT / "ramp" / "study.toml", SIZING)
    assert [c[0] for c in read.corners] == ["tt", "ss_cold", "ff_hot", "ff_cold"]
    assert read.parameters[2].choices == (0.5, 0.75, 1.0)
    sizes = study.tomllib.loads(SIZING.read_text())
    for parameter in read.parameters:
        assert study.sizing_value(sizes, parameter.key) in parameter.choices


@pytest.mark.parametrize("name, words", [
    ("unknown_key", "unknown key budget_s"), ("empty_range", "empty range 3 to 2"),
    ("empty_choices", "empty range"), ("unknown_parameter", "no comparator.tail_count"),
    ("garbled", "not a TOML file")])
def test_a_bad_search_space_is_refused(name, words):
    with pytest.raises(study.StudyError, match=words):
        study.read_study(CASES / "bad_space" / f"{name}.toml", SIZING)


def test_a_missing_study_file_is_refused():
    with pytest.raises(study.StudyError, match="No such file"):
        study.read_study(CASES / "none.toml", SIZING)


def test_a_range_off_its_grid_and_a_fraction_for_a_count_are_refused(tmp_path):
    text = (CASES / "good.toml").read_text()
    (tmp_path / "off.toml").write_text(text.replace("choices = [2, 3]", "low = 0.5\nhigh = 1.0\nstep = 0.3"))
    with pytest.raises(study.StudyError, match="not on the grid"):
        study.read_study(tmp_path / "off.toml", SIZING)
    (tmp_path / "count.toml").write_text(text.replace("choices = [2, 3]", "choices = [2, 2.5]"))
    with pytest.raises(study.StudyError, match="is a count"):
        study.read_study(tmp_path / "count.toml", SIZING)


# THE SIZING FILE
def test_a_point_is_written_into_the_sizing_file_with_its_comments():
    text = SIZING.read_text()
    written = study.set_sizing(study.set_sizing(text, "comparator.second_sink.l", 0.75), "comparator.tail_units", 2)
    sizes = study.tomllib.loads(written)
    before = study.tomllib.loads(text)["comparator"]["second_sink"]
    assert sizes["comparator"]["second_sink"] == {**before, "l": 0.75}
    assert sizes["comparator"]["tail_units"] == 2
    assert sizes["gm"]["tail_fingers"] == 1 and sizes["bias"]["unit"]["l"] == 2.0
    assert written.count("\n") == text.count("\n") and "# NBIAS units" not in written
    assert "# unit fingers of each cascode bias branch" in written


@pytest.mark.parametrize("key", ["comparator.no_such", "comparator.second.depth", "nosection.units"])
def test_a_key_not_in_the_sizing_file_is_refused(key):
    with pytest.raises(study.StudyError):
        study.set_sizing(SIZING.read_text(), key, 1)


# JUDGING A TRIAL
def test_a_trial_inside_every_target_is_feasible():
    objective, constraints, summary = study.judge(results(), case_study())
    assert objective == 30.0 and study.feasible(constraints)
    assert summary["growth_mv"] == ("tt", 50.0)


@pytest.mark.parametrize("name, inside, past", [
    ("peak_mv", {"peak": 1.2067 - 1e-6}, {"peak": 1.2067 + 1e-6}),
    ("peak_mv", {"peak": 1.1933 + 1e-6}, {"peak": 1.1933 - 1e-6}),
    ("valley_mv", {"valley": 0.8933 + 1e-6}, {"valley": 0.8933 - 1e-6}),
    ("valley_mv", {"valley": 0.9067 - 1e-6}, {"valley": 0.9067 + 1e-6}),
    ("centred_mv", {"peak": 1.203 - 1e-6}, {"peak": 1.203 + 1e-6}),
    ("centred_mv", {"valley": 0.897 + 1e-6}, {"valley": 0.897 - 1e-6}),
    ("charge_step_mv", {"step": 2.999}, {"step": 3.001}),
    ("startup_us", {"startup": 19.99, "delay": 0}, {"startup": 20.01, "delay": 0}),
    ("supply_ua", {"supply": 44.99}, {"supply": 45.01}),
    ("growth_mv", {"growth": 45.01}, {"growth": 44.99}),
    ("growth_ratio", {"ratio": 1.199}, {"ratio": 1.201}),
    ("growth_ratio", {"ratio": 0.801}, {"ratio": 0.799}),
])
def test_a_trial_just_past_a_target_is_infeasible_and_just_inside_feasible(name, inside, past):
    assert constraint(name, results(**inside)) <= 0
    assert constraint(name, results(**past)) > 0
    assert not study.feasible(study.judge(results(**past), case_study())[1])


def test_the_startup_of_a_delayed_run_is_not_judged():
    # startup_us is a figure of the 0 ns runs alone, as its row reads it.
    assert constraint("startup_us", results(startup=25.0)) < 0


@pytest.mark.parametrize("first, second", [(30.0, 37.0), (37.0, 30.0)])
def test_the_worst_corner_is_picked_in_both_orders(first, second):
    runs = results()
    runs[("settle", "tt", 0)] = settle(supply=first, peak=1.2 + first * 1e-4)
    runs[("settle", "ff_hot", 0)] = settle(supply=second, peak=1.2 + second * 1e-4)
    objective, _, summary = study.judge(runs, case_study())
    assert objective == 37.0
    assert summary["supply_ua"] == ("tt 0" if first > second else "ff_hot 0", 37.0)
    assert summary["peak_mv"][1] == pytest.approx(3.7)


@pytest.mark.parametrize("low, high", [(9.0, 13.0), (13.0, 9.0)])
def test_the_least_and_greatest_frequency_are_picked_in_both_orders(low, high):
    runs = results()
    runs[("settle", "tt", 0)] = settle(freq=low)
    runs[("settle", "ff_hot", 0)] = settle(freq=high)
    _, _, summary = study.judge(runs, case_study())
    assert summary["frequency_low_mhz"][1] == 9.0 and summary["frequency_high_mhz"][1] == 13.0


def test_a_run_without_a_figure_fails_the_trial_with_its_reason():
    runs = results()
    del runs[("settle", "ff_hot", 0)]["valley_v"]
    with pytest.raises(study.StudyError, match="ff_hot 0 printed no valley_v"):
        study.judge(runs, case_study())
    runs = results()
    runs[("settle", "tt", 2)]["supply_ua"] = [math.nan]
    with pytest.raises(study.StudyError, match="supply_ua is not a number"):
        study.judge(runs, case_study())
    runs = results()
    runs[("conventional", "tt", None)] = None
    with pytest.raises(study.StudyError, match="no figures"):
        study.judge(runs, case_study())


# NGSPICE OUTPUT
@pytest.mark.parametrize("name, words", [("empty", "unreadable table|only 0 rows|columns"),
                                          ("garbled", "unreadable table"), ("short", "only 5 rows"),
                                          ("missing", "no such file")])
def test_a_missing_empty_or_garbled_output_fails_the_run(tmp_path, name, words):
    folder = tmp_path / name
    if (CASES / name).is_dir():
        shutil.copytree(CASES / name, folder)
    else:
        folder.mkdir()
    corner = study.read_corners(ROOT / "signoff" / "ramp.limits.toml")["tt"]
    figures, reason = study.read_run(folder, "settle", corner, 0)
    assert figures is None
    assert reason.startswith(f"{name}: ") and __import__("re").search(words, reason)


def test_a_failed_ngspice_fails_the_run_before_its_output_is_read(tmp_path):
    corner = study.read_corners(ROOT / "signoff" / "ramp.limits.toml")["tt"]
    figures, reason = study.read_run(tmp_path, "settle", corner, 1)
    assert figures is None and reason == f"ngspice exited with 1 ({tmp_path.name})"


def test_the_deck_sets_the_corner_and_the_delay_last():
    corner = study.read_corners(ROOT / "signoff" / "ramp.limits.toml")["ss_cold"]
    text = study.deck("settle", corner, 2)
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high__lin.spice" in text
    assert ".temp -40" in text and text.index(".include cells.spice") < text.index("Vsupply vdd 0")
    assert text.rstrip().endswith(".param vdd=1.8\n.param extra_ns=2\n.end")
    assert "extra_ns=" not in study.deck("conventional", corner, None).split(".include cells.spice")[0]


# TELLING THE STUDY
def test_a_trial_that_cannot_be_judged_is_infeasible_and_keeps_its_reason(capsys):
    optuna = pytest.importorskip("optuna")
    store = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=1))
    case = case_study()
    good = store.ask()
    good.suggest_categorical("comparator.tail_units", [2, 3])
    study.tell(store, good, case, results(), [])
    bad = store.ask()
    bad.suggest_categorical("comparator.tail_units", [2, 3])
    study.tell(store, bad, case, results(), ["settle_tt_extra_ns_0: only 5 rows"])
    trials = study.finished(store)
    assert trials[1].user_attrs["reason"] == "settle_tt_extra_ns_0: only 5 rows"
    assert not study.feasible(study.constraints_of(trials[1])) and trials[1].value == math.inf
    assert study.best(trials).number == 0
    assert trials[1].constraints["peak_mv"] == math.inf and trials[0].constraints["peak_mv"] < 0
    assert "trial 1: infeasible, settle_tt_extra_ns_0: only 5 rows" in capsys.readouterr().out


def test_the_best_trial_is_the_least_feasible_one_and_the_earlier_on_a_tie():
    class Trial:
        def __init__(self, number, value, constraints):
            self.number, self.value, self.user_attrs = number, value, {"constraints": constraints}
    trials = [Trial(0, 37.0, [-1.0]), Trial(1, 33.0, [0.5]), Trial(2, 35.0, [-0.1]), Trial(3, 35.0, [0.0])]
    assert study.best(trials).number == 2
    assert study.best(list(reversed(trials))).number == 2
    assert study.best([Trial(0, 33.0, [0.5])]) is None


# SIGNOFF'S FIGURES
def test_signoffs_worst_figures_are_read_at_each_place(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npeak,tt extra_ns=0,1.2010,V,schematic\n"
                      "peak,tt extra_ns=0,1.1970,V,schematic\nvalley_delayed,ff_hot extra_ns=2,0.9020,V,schematic\n"
                      "supply_current,tt extra_ns=0,26.5,uA,schematic\ndelay_sensitivity,ss_cold,46.0,mV,schematic\n"
                      "mismatch_yield,tt extra_ns=0 sample,1,,schematic\n")
    figures = study.signoff_figures(values, case_study())
    assert figures[("tt", 0.0)]["peak_mv"] == pytest.approx(3.0)
    assert figures[("ff_hot", 2.0)]["valley_mv"] == pytest.approx(2.0)
    assert figures[("ss_cold", None)]["growth_mv"] == 46.0


@pytest.mark.parametrize("text, words", [(None, "No such file"), ("", "not a spec/values.csv"),
                                         ("row,where,value\npeak,tt extra_ns=0,high\n", "is not a number")])
def test_a_missing_or_garbled_values_file_is_refused(tmp_path, text, words):
    values = tmp_path / "values.csv"
    if text is not None:
        values.write_text(text)
    with pytest.raises(study.StudyError, match=words):
        study.signoff_figures(values, case_study())


# THE LOOP OF TRIALS
def fake_simulate(runs, settle_of):
    """A stand-in for study.simulate: settle figures from the trial's tail units, and a conventional run inside."""
    def fake(folder, bench, corner, delay, netlist):
        units = study.tomllib.loads((folder.parent / "sizing.toml").read_text())["comparator"]["tail_units"]
        runs.append((folder.parent.name, bench, corner[0], delay))
        if bench == "conventional":
            return {"growth_mv": [50.0], "growth_ratio": [1.0]}, ""
        return settle_of(units), ""
    return fake


def test_the_study_runs_its_count_from_the_hand_sized_design_and_resumes(tmp_path, monkeypatch):
    pytest.importorskip("optuna")
    case = study.dataclasses.replace(case_study(), trials=3)
    runs = []
    monkeypatch.setattr(study, "simulate", fake_simulate(runs, lambda units: settle(supply=20.0 + units)))
    store = study.run(case, SIZING, tmp_path, 2)
    trials = study.finished(store)
    assert [t.number for t in trials] == [0, 1, 2]
    assert trials[0].params == {"comparator.tail_units": 3} and trials[0].value == 23.0
    # A point that a finished trial holds is not run again; one still running may be.
    simulated = [t for t in trials if "same_as" not in t.user_attrs]
    assert len(runs) == 5 * len(simulated) == 5 * len({r[0] for r in runs})
    again = study.dataclasses.replace(case, trials=4)
    store = study.run(again, SIZING, tmp_path, 2)
    trials = study.finished(store)
    assert [t.number for t in trials] == [0, 1, 2, 3]
    assert len(runs) == 5 * len([t for t in trials if "same_as" not in t.user_attrs])
    for trial in trials:
        if "same_as" in trial.user_attrs:
            earlier = trials[trial.user_attrs["same_as"]]
            assert earlier.params == trial.params and earlier.value == trial.value
    best = study.best(study.finished(store))
    assert best.value == min(t.value for t in study.finished(store))


def test_a_study_starts_from_the_feasible_points_of_an_earlier_one(tmp_path, monkeypatch, capsys):
    pytest.importorskip("optuna")
    # two tail units miss the peak, three meet it
    monkeypatch.setattr(study, "simulate", fake_simulate(
        [], lambda units: settle(supply=20.0 + units, peak=1.2 + (0.01 if units == 2 else 0.0))))
    first = study.dataclasses.replace(case_study(), trials=4)
    study.run(first, SIZING, tmp_path, 2)
    points = study.earlier_points(study.dataclasses.replace(first, name="second", start_from=(first.name,)), tmp_path)
    assert points == [{"comparator.tail_units": 3}]
    # as on a clean clone, whose journal holds no earlier study
    assert study.earlier_points(study.dataclasses.replace(first, start_from=("none",)), tmp_path) == []
    assert "holds no study none, so its points are not tried first" in capsys.readouterr().out


def test_a_study_with_no_feasible_trial_keeps_the_hand_sized_design_and_sets_trial_0_beside_signoff(
        tmp_path, monkeypatch, capsys):
    pytest.importorskip("optuna")
    # every point misses the peak by 10 mV
    monkeypatch.setattr(study, "simulate", fake_simulate([], lambda units: settle(supply=20.0 + units, peak=1.21)))
    case = study.dataclasses.replace(case_study(), trials=2)
    store = study.run(case, SIZING, tmp_path, 2)
    assert study.best(study.finished(store)) is None
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npeak,tt extra_ns=0,1.2095,V,schematic\n"
                      "supply_current,tt extra_ns=0,23.2,uA,schematic\n")
    block, _, chosen = study.document(case, store, values, "command")
    assert chosen is None
    assert "No trial is feasible, so the sizing file keeps the hand-sized design, trial 0." in block
    assert "the study's run of trial 0, the hand-sized design beside" in block
    assert "| tt 0 | peak_mv | 10.000 | 9.500 | +0.500 |" in block
    assert "| tt 0 | supply_ua | 23.000 | 23.200 | -0.200 |" in block


def test_choose_keeps_the_sizing_file_where_no_trial_is_feasible_and_fails_on_an_empty_journal(
        tmp_path, monkeypatch, capsys):
    pytest.importorskip("optuna")
    monkeypatch.setattr(study, "simulate", fake_simulate([], lambda units: settle(supply=20.0 + units, peak=1.21)))
    case = study.dataclasses.replace(case_study(), trials=2)
    monkeypatch.setattr(study, "read_study", lambda path, sizing: case)
    sizing = tmp_path / "sizing.toml"
    shutil.copy(SIZING, sizing)
    out = tmp_path / "study"
    # a journal that holds no trial of the study fails, and names the folder
    assert study.main(["choose", "--sizing", str(sizing), "--out", str(out), "--jobs", "1"]) == 1
    assert "holds no study" in capsys.readouterr().out
    study.run(case, sizing, out, 1)
    assert study.main(["choose", "--sizing", str(sizing), "--out", str(out), "--jobs", "1"]) == 0
    assert "no trial of 2 is feasible" in capsys.readouterr().out
    assert sizing.read_text() == SIZING.read_text()
