import pathlib
import sys

import pytest

from clampedramp.ramp import cost

ROOT = pathlib.Path(__file__).parents[1]
CASES = "tests/cases/cost"
HEAD = "# Ramp schematic\n\nText before the table.\n\n"
TAIL = "\n\nText after the table, kept as it is.\n"
LINES = [cost.Line("settle", "settle", 61), cost.Line("conventional", "conventional", 7),
         cost.Line("settle, planted faults", "settle", 14)]
SECONDS = {("settle", "tt"): 60.0, ("settle", "ss_cold"): 120.0, ("settle", "ff_hot"): 180.0,
           ("conventional", "tt"): 30.0, ("conventional", "ss_cold"): 30.0, ("conventional", "ff_hot"): 30.0}


def counted(name):
    return cost.count(cost.read_configuration(f"{CASES}/{name}.toml", ROOT))


def rows(block):
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line.strip("|").split("|")]
                                             for line in block.splitlines() if line.startswith("| ") and "---" not in line)}


# TODAY'S CONFIGURATIONS
def test_the_ramp_configurations_give_the_runs_of_the_last_ci():
    lines, notes = cost.lines_of(cost.CONFIGURATIONS, ROOT)
    assert [(line.label, line.bench, line.runs) for line in lines] == [
        ("settle", "settle", 47), ("settle, delayed", "settle, delayed", 14), ("conventional", "conventional", 7),
        ("powerup", "powerup", 2), ("settle, planted faults", "settle", 2), ("settle, crossings", "settle", 5)]
    assert notes == []


def test_the_settle_rows_run_at_every_corner_and_delay_and_forty_samples():
    rows_of_settle = [row for row in cost.read_configuration("signoff/ramp.toml", ROOT).rows if row.bench == "settle"]
    plain = set().union(*(row.runs() for row in rows_of_settle if not row.samples))
    assert len(plain) == 7 * 3
    assert sum(len(row.runs()) for row in rows_of_settle if row.samples) == 40


# SMALL CONFIGURATIONS
def test_a_row_with_two_at_values_at_two_corners_has_four_places():
    assert counted("two_at") == ({"ac": 3 + 4}, {}, [])


def test_runs_with_extra_delay_are_a_kind_of_their_own():
    assert cost.kind("settle", (("extra_ns", "0"),)) == "settle"
    assert cost.kind("settle", (("extra_ns", "1"),)) == "settle, delayed"
    assert cost.kind("settle", (("vdd", "1.62"),)) == "settle"
    assert cost.bench_of("settle, delayed") == "settle"
    assert cost.sim_command("settle, delayed", "tt", "out")[3:5] == ["settle", "--schematic"]
    assert cost.sim_command("settle, delayed", "tt", "out")[-4:-2] == ["--at", "extra_ns=2"]


def test_a_row_with_samples_adds_its_samples_at_the_typical_corner_and_no_plain_run():
    assert counted("samples") == ({"ac": 3 + 5}, {}, [])


def test_each_fault_runs_its_row_alone_and_release_faults_wait():
    rows_found, faults, notes = counted("faults")
    assert rows_found == {"ac": 7}
    assert faults == {"ac": 4 + 3}
    assert notes == ["tests/cases/cost/faults.toml: fault swapped_pins runs no bench of its own (lvs)"]


def test_a_stretch_row_still_runs():
    assert counted("stretch") == ({"ac": 3 + 1}, {}, [])


def test_rows_that_share_places_share_their_runs():
    assert counted("shared") == ({"ac": 3, "step": 3}, {}, [])


# UNREADABLE CONFIGURATIONS
def test_a_missing_configuration_fails_with_its_name():
    with pytest.raises(cost.InputError, match="absent.toml: No such file"):
        cost.read_configuration("absent.toml", ROOT)


def test_a_missing_included_file_fails_with_its_name(tmp_path):
    (tmp_path / "a.toml").write_text('include = "b.limits.toml"\n')
    with pytest.raises(cost.InputError, match="b.limits.toml: No such file"):
        cost.read_configuration("a.toml", tmp_path)


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'x'\n", "not a TOML file"),
    ('include = "a.toml"\n', "includes itself"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[spec]]\nfigure = 'ac.gain_db'\n", "a \\[\\[spec\\]\\] entry has no name"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[spec]]\nname = 'gain'\nfigure = 'gain_db'\n", "row gain has no figure BENCH.NAME"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[spec]]\nname = 'gain'\nfigure = 'ac.gain_db'\n", "there is no \\[\\[bench\\]\\] ac"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[bench]]\nname = 'ac'\n[[spec]]\nname = 'gain'\nfigure = 'ac.gain_db'\ncorners = ['ss']\n",
     "there is no corner ss"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[bench]]\nname = 'ac'\n[[spec]]\nname = 'gain'\nfigure = 'ac.gain_db'\nat = {load = []}\n",
     "empty list"),
    ("[[bench]]\nname = 'ac'\n", "no \\[\\[corner\\]\\]"),
])
def test_a_garbled_configuration_fails_with_a_message(tmp_path, text, message):
    (tmp_path / "a.toml").write_text(text)
    with pytest.raises(cost.InputError, match=message):
        cost.read_configuration("a.toml", tmp_path)


def test_a_fault_on_no_row_fails(tmp_path):
    (tmp_path / "a.toml").write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[bench]]\nname = 'ac'\n"
                                     "[[spec]]\nname = 'gain'\nfigure = 'ac.gain_db'\n[[fault]]\nname = 'f'\nfails = 'spec:swing'\n")
    with pytest.raises(cost.InputError, match="which no row of a bench matches"):
        cost.count(cost.read_configuration("a.toml", tmp_path))


def test_the_main_command_fails_on_a_missing_configuration(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cost, "CONFIGURATIONS", {"signoff/absent.toml": ""})
    assert cost.main(["--counts"]) == 1
    assert "cost failed: signoff/absent.toml: No such file" in capsys.readouterr().out


# RUN FOLDERS
def fake_run(folder, post=None, code=0, burn=0.0):
    """A command that leaves post.log as signoff sim would, burning CPU in a child of its own."""
    script = ("import pathlib, subprocess, sys\n"
              f"subprocess.run([sys.executable, '-c', 'import time\\nwhile time.process_time() < {burn}: pass'], check=True)\n")
    if post is not None:
        script += (f"path = pathlib.Path({str(folder)!r}) / 'spec' / 'settle' / 'tt_extra_ns_0.0' / 'post.log'\n"
                   f"path.parent.mkdir(parents=True)\npath.write_text({post!r})\n")
    return [sys.executable, "-c", script + f"sys.exit({code})"]


def test_a_run_folder_with_no_post_log_fails(tmp_path):
    folder = tmp_path / "settle_tt"
    with pytest.raises(cost.InputError, match="no spec/settle/PLACE/post.log"):
        cost.cpu_seconds(fake_run(folder), folder, "settle", tmp_path / "settle_tt.log")


def test_a_post_log_without_figures_fails(tmp_path):
    folder = tmp_path / "settle_tt"
    with pytest.raises(cost.InputError, match="no figures"):
        cost.cpu_seconds(fake_run(folder, post=""), folder, "settle", tmp_path / "settle_tt.log")


def test_a_crashed_run_fails_even_with_figures(tmp_path):
    folder = tmp_path / "settle_tt"
    with pytest.raises(cost.InputError, match="ended with 2"):
        cost.cpu_seconds(fake_run(folder, post="peak_v = 1.2\n", code=2), folder, "settle", tmp_path / "settle_tt.log")


def test_a_missed_row_still_counts_and_the_children_are_timed(tmp_path):
    folder = tmp_path / "settle_tt"
    seconds = cost.cpu_seconds(fake_run(folder, post="peak_v = 1.2\nstep_mv = 58.7\n", code=1, burn=0.3), folder,
                               "settle", tmp_path / "settle_tt.log")
    assert 0.3 <= seconds < 5


# TABLE
def test_the_table_on_fixed_numbers():
    block = cost.table(LINES, SECONDS, "python3 -m clampedramp.ramp.cost", "abc1234", "2026-12-22")
    found = rows(block)
    assert found["settle"] == ["60.0", "120.0", "180.0", "61", "122.0"]
    assert found["conventional"] == ["30.0", "30.0", "30.0", "7", "3.5"]
    assert found["settle, planted faults"] == ["60.0", "120.0", "180.0", "14", "28.0"]
    assert found["Total"] == ["", "", "", "82", "153.5"]
    assert "153.5 CPU-minutes, or 76.8 minutes on 2 cores" in block
    assert "Made by `python3 -m clampedramp.ramp.cost` on commit abc1234, 2026-12-22." in block
    assert block.startswith(cost.BEGIN) and block.endswith(cost.END)


def test_a_corner_not_measured_leaves_no_total():
    seconds = {key: value for key, value in SECONDS.items() if key != ("conventional", "ff_hot")}
    block = cost.table(LINES, seconds, "python3 -m clampedramp.ramp.cost", "abc1234", "2026-12-22")
    assert rows(block)["conventional"] == ["30.0", "30.0", "not measured", "7", "not measured"]
    assert rows(block)["Total"][-1] == "not measured"
    assert "No total is predicted, as this run did not measure conventional at ff_hot." in block


def test_the_table_replaces_the_marked_text_alone(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + cost.BEGIN + "\nold table\n" + cost.END + TAIL)
    block = cost.table(LINES, SECONDS, "python3 -m clampedramp.ramp.cost", "abc1234", "2026-12-22")
    cost.write_doc(doc, block, cost.BEGIN, cost.END)
    assert doc.read_text() == HEAD + block + TAIL


def test_a_document_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + TAIL)
    with pytest.raises(cost.InputError, match="one pair of markers"):
        cost.write_doc(doc, "table", cost.BEGIN, cost.END)
    assert doc.read_text() == HEAD + TAIL


# WHOLE COMMAND
def test_one_measured_run_writes_the_table_and_a_failed_one_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    doc = tmp_path / "doc.md"
    doc.write_text(HEAD + cost.BEGIN + "\nold table\n" + cost.END + TAIL)
    monkeypatch.setattr(cost, "sim_command", lambda bench, corner, folder: fake_run(folder, post="peak_v = 1.2\n"))
    options = ["--bench", "settle", "--corner", "tt", "--out", str(tmp_path / "cost"), "--doc", str(doc)]
    assert cost.main(options) == 0
    written = doc.read_text()
    assert written.startswith(HEAD) and written.endswith(TAIL) and "old table" not in written
    assert rows(written)["settle, crossings"][:3] == [rows(written)["settle"][0], "not measured", "not measured"]
    assert "No total is predicted" in written

    doc.write_text(HEAD + cost.BEGIN + "\nold table\n" + cost.END + TAIL)
    monkeypatch.setattr(cost, "sim_command", lambda bench, corner, folder: fake_run(folder))
    assert cost.main(options) == 1
    assert "cost failed:" in capsys.readouterr().out
    assert doc.read_text() == HEAD + cost.BEGIN + "\nold table\n" + cost.END + TAIL


def test_a_timed_run_must_set_the_conditions_that_the_rows_of_its_bench_set(tmp_path):
    ramp = cost.read_configuration("signoff/ramp.toml", ROOT)
    for bench in ("settle", "conventional", "powerup"):
        cost.check_conditions(ramp, bench)
    (tmp_path / "a.toml").write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\n[[bench]]\nname = 'conventional'\n"
                                     "[[spec]]\nname = 'growth'\nfigure = 'conventional.growth_mv'\nat = {extra_ns = [2]}\n")
    with pytest.raises(cost.InputError, match="the rows of conventional set extra_ns, and a run of it here sets none"):
        cost.check_conditions(cost.read_configuration("a.toml", tmp_path), "conventional")
