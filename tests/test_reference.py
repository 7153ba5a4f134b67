import pytest

from clampedramp import reference
from test_tables import HEADER, LIMITS, line, write

DOC = "# Ramp\n\n" + reference.BEGIN + "\nstale table\n" + reference.END + "\n\nAfter.\n"


def places(peaks, valleys, step=None, growth=61.0):
    fine = f" {reference.STEP}={step}" if step else ""
    lines = []
    for corner, extra in (("tt", 0), ("ss_cold", 2)):
        where = f"{corner} extra_ns={extra}{fine}"
        row = "" if extra == 0 else "_delayed"
        lines += [line("peak" + row, where, value) for value in peaks]
        lines += [line("valley" + row, where, value) for value in valleys]
    lines.append(line("delay_sensitivity", f"tt{' ' + reference.STEP + '=' + step if step else ''}", growth))
    lines.append(line("supply_current", f"tt extra_ns=0{fine}", 24.6))
    return [HEADER] + lines


def run(tmp_path, bench, fine, document=DOC):
    doc = tmp_path / "doc.md"
    doc.write_text(document)
    code = reference.main(["--bench", str(write(tmp_path, bench, "bench.csv")), "--fine", str(write(tmp_path, fine, "fine.csv")),
                           "--limits", str(LIMITS), "--doc", str(doc), "--command", "make reference"])
    return code, doc.read_text()


def rows(text):
    return [[cell.strip() for cell in one.strip("|").split("|")] for one in text.splitlines()
            if one.startswith("| ") and not one.startswith(("| Row", "| ---"))]


def test_equal_runs_pass_and_the_table_replaces_the_old_one(tmp_path):
    code, text = run(tmp_path, places((1.204, 1.205), (0.896, 0.897)), places((1.204, 1.205), (0.896, 0.897), "0.05"))
    assert code == 0
    assert "stale table" not in text and text.endswith("After.\n")
    assert "0.05 ns maximum step" in text
    assert len(rows(text)) == 5 and all(row[-1] == "yes" for row in rows(text))


def test_a_value_just_past_one_millivolt_is_a_miss(tmp_path):
    code, text = run(tmp_path, places((1.204, 1.205), (0.896, 0.897)), places((1.204, 1.20601), (0.896, 0.897), "0.05"))
    assert code == 1
    missed = [row for row in rows(text) if row[-1] != "yes"]
    assert [(row[0], row[1]) for row in missed] == [("peak", "tt"), ("peak_delayed", "ss_cold")]
    assert all(row[3] == "1.01" for row in missed)


def test_a_value_just_inside_one_millivolt_passes(tmp_path):
    code, _ = run(tmp_path, places((1.204, 1.205), (0.896, 0.897)), places((1.204, 1.20599), (0.896, 0.897), "0.05"))
    assert code == 0


@pytest.mark.parametrize("bench, fine, worst", [((0.896, 0.899), (0.897, 0.899), "-1.00"), ((0.899, 0.896), (0.899, 0.897), "-1.00"),
                                                ((0.897, 0.899), (0.896, 0.899), "+1.00")])
def test_the_worst_valley_is_the_least_in_either_order(tmp_path, bench, fine, worst):
    _, text = run(tmp_path, places((1.204, 1.205), bench), places((1.204, 1.205), fine, "0.05"))
    valley = next(row for row in rows(text) if row[0] == "valley")
    assert valley[4] == worst


@pytest.mark.parametrize("bench, fine, worst", [((1.204, 1.206), (1.204, 1.205), "+1.00"), ((1.206, 1.204), (1.205, 1.204), "+1.00")])
def test_the_worst_peak_is_the_greatest_in_either_order(tmp_path, bench, fine, worst):
    _, text = run(tmp_path, places(bench, (0.896, 0.897)), places(fine, (0.896, 0.897), "0.05"))
    peak = next(row for row in rows(text) if row[0] == "peak")
    assert peak[4] == worst


def test_growth_is_compared_in_millivolts(tmp_path):
    code, text = run(tmp_path, places((1.204,), (0.896,)), places((1.204,), (0.896,), "0.05", growth=62.5))
    growth = next(row for row in rows(text) if row[0] == "delay_sensitivity")
    assert code == 1 and growth[3] == "1.50"


@pytest.mark.parametrize("change", ["missing place", "missing step", "step in bench", "fewer values", "no figures"])
def test_unmatched_or_garbled_runs_fail(tmp_path, change):
    bench = places((1.204, 1.205), (0.896, 0.897))
    fine = places((1.204, 1.205), (0.896, 0.897), "0.05")
    if change == "missing place":
        fine = [one for one in fine if "ss_cold" not in one]
    elif change == "missing step":
        fine = places((1.204, 1.205), (0.896, 0.897))
    elif change == "step in bench":
        bench = fine
    elif change == "fewer values":
        fine = fine[:2] + fine[3:]
    else:
        bench = [HEADER, line("supply_current", "tt extra_ns=0", 24.6)]
    code, text = run(tmp_path, bench, fine)
    assert code == 2 and "stale table" in text


def test_a_missing_file_or_marker_fails(tmp_path):
    code, _ = run(tmp_path, ["not,a,table"], places((1.204,), (0.896,), "0.05"))
    assert code == 2
    code, text = run(tmp_path, places((1.204,), (0.896,)), places((1.204,), (0.896,), "0.05"), document="# Ramp\n")
    assert code == 2 and text == "# Ramp\n"


def test_values_of_several_runs_add_up(tmp_path):
    bench = places((1.204,), (0.896,))
    fine = places((1.204,), (0.896,), "0.05")
    settle_fine = [one for one in fine if "delay_sensitivity" not in one]
    growth_fine = [HEADER] + [one for one in fine if "delay_sensitivity" in one]
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    code = reference.main(["--bench", str(write(tmp_path, bench, "bench.csv")),
                           "--fine", str(write(tmp_path, settle_fine, "settle.csv")),
                           "--fine", str(write(tmp_path, growth_fine, "growth.csv")),
                           "--limits", str(LIMITS), "--doc", str(doc)])
    assert code == 0 and len(rows(doc.read_text())) == 5
