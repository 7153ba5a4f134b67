import pytest

from clampedramp.ramp import reference

DOC = "# Ramp\n\n" + reference.BEGIN + "\nstale table\n" + reference.END + "\n\nAfter.\n"
PLACES = ("tt_extra_ns_0.0", "ss_cold_extra_ns_2.0")


def post(folder, bench, place, figures, step=None):
    path = folder / "spec" / bench / (place + (f"_{reference.STEP}_{step}" if step else "")) / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, values in figures.items() for value in values))


def settle_run(folder, peaks, valleys, step=None, steps=(63.1,)):
    for place in PLACES:
        post(folder, "settle", place, {"peak_v": peaks, "valley_v": valleys, "step_mv": steps,
                                       "supply_ua": [24.6], "every_peak_v": [1.1, 1.2]}, step)
    return folder


def conventional_run(folder, growth=61.0, step=None):
    post(folder, "conventional", "tt", {"swing_0ns_mv": [365.4], "growth_mv": [growth]}, step)
    return folder


def run(tmp_path, bench, fine, document=DOC):
    doc = tmp_path / "doc.md"
    doc.write_text(document)
    code = reference.main(["--bench", str(bench), "--fine", str(fine), "--doc", str(doc), "--command", "make reference"])
    return code, doc.read_text()


def pair(tmp_path, bench_peaks=(1.204, 1.205), fine_peaks=(1.204, 1.205), bench_valleys=(0.896, 0.897),
         fine_valleys=(0.896, 0.897), **options):
    bench = settle_run(tmp_path / "bench", bench_peaks, bench_valleys, steps=options.get("bench_steps", (63.1,)))
    fine = settle_run(tmp_path / "fine", fine_peaks, fine_valleys, "0.05", steps=options.get("fine_steps", (63.1,)))
    return run(tmp_path, bench, fine)


def rows(text):
    return [[cell.strip() for cell in one.strip("|").split("|")] for one in text.splitlines()
            if one.startswith("| ") and not one.startswith(("| Figure", "| ---"))]


def test_equal_runs_pass_and_the_table_replaces_the_old_one(tmp_path):
    code, text = pair(tmp_path)
    assert code == 0
    assert "stale table" not in text and text.endswith("After.\n")
    assert "0.05 ns maximum step" in text
    assert len(rows(text)) == 6 and all(row[-1] == "yes" for row in rows(text))


def test_a_value_just_past_one_millivolt_is_a_miss(tmp_path):
    code, text = pair(tmp_path, fine_peaks=(1.204, 1.20601))
    assert code == 1
    missed = [row for row in rows(text) if row[-1] != "yes"]
    assert [(row[0], row[1]) for row in missed] == [("peak_v", "ss_cold_extra_ns_2.0"), ("peak_v", "tt_extra_ns_0.0")]
    assert all(row[2] == "1.01" for row in missed)


def test_a_value_just_inside_one_millivolt_passes(tmp_path):
    code, _ = pair(tmp_path, fine_peaks=(1.204, 1.20599))
    assert code == 0


@pytest.mark.parametrize("change, code", [(0.31, 1), (0.29, 0)])
def test_the_step_is_held_to_a_tenth_of_its_3_mv_window(tmp_path, change, code):
    assert pair(tmp_path, bench_steps=(63.1,), fine_steps=(63.1 + change,))[0] == code


@pytest.mark.parametrize("change, code", [(0.31, 1), (0.29, 0), (-0.31, 1)])
def test_the_charge_step_is_held_to_a_tenth_of_its_3_mv_window(tmp_path, change, code):
    bench = conventional_run(tmp_path / "bench")
    fine = conventional_run(tmp_path / "fine", step="0.05")
    post(bench, "settle", PLACES[0], {"charge_step_mv": [0.5]})
    post(fine, "settle", PLACES[0], {"charge_step_mv": [0.5 + change]}, "0.05")
    assert run(tmp_path, bench, fine)[0] == code


@pytest.mark.parametrize("bench, fine, worst", [((0.896, 0.899), (0.897, 0.899), "-1.00"), ((0.899, 0.896), (0.899, 0.897), "-1.00"),
                                                ((0.897, 0.899), (0.896, 0.899), "+1.00")])
def test_the_worst_valley_is_the_least_in_either_order(tmp_path, bench, fine, worst):
    _, text = pair(tmp_path, bench_valleys=bench, fine_valleys=fine)
    valley = next(row for row in rows(text) if row[0] == "valley_v")
    assert valley[3] == worst


@pytest.mark.parametrize("bench, fine, worst", [((1.204, 1.206), (1.204, 1.205), "+1.00"), ((1.206, 1.204), (1.205, 1.204), "+1.00")])
def test_the_worst_peak_is_the_greatest_in_either_order(tmp_path, bench, fine, worst):
    _, text = pair(tmp_path, bench_peaks=bench, fine_peaks=fine)
    peak = next(row for row in rows(text) if row[0] == "peak_v")
    assert peak[3] == worst


def test_growth_is_compared_in_millivolts(tmp_path):
    bench = conventional_run(tmp_path / "bench")
    fine = conventional_run(tmp_path / "fine", growth=62.5, step="0.05")
    code, text = run(tmp_path, bench, fine)
    assert code == 1 and rows(text) == [["growth_mv", "tt", "1.50", "-1.50", "1", "no, a listed miss"]]


@pytest.mark.parametrize("change", ["missing place", "missing step", "step in bench", "fewer values", "other figures",
                                    "garbled line", "not a number", "no figures", "two steps"])
def test_unmatched_or_garbled_runs_fail(tmp_path, change):
    bench = settle_run(tmp_path / "bench", (1.204, 1.205), (0.896, 0.897))
    fine = settle_run(tmp_path / "fine", (1.204, 1.205), (0.896, 0.897), "0.05")
    last = fine / "spec" / "settle" / f"{PLACES[1]}_{reference.STEP}_0.05" / "post.log"
    if change == "missing place":
        last.unlink()
    elif change == "missing step":
        fine = settle_run(tmp_path / "other", (1.204, 1.205), (0.896, 0.897))
    elif change == "step in bench":
        bench = fine
    elif change == "fewer values":
        last.write_text(last.read_text().replace("peak_v = 1.205\n", ""))
    elif change == "other figures":
        last.write_text(last.read_text().replace("step_mv", "supply_ua"))
    elif change == "garbled line":
        last.write_text(last.read_text() + "measure failed: EN never rises\n")
    elif change == "not a number":
        last.write_text(last.read_text().replace("1.205", "nan?"))
    elif change == "no figures":
        last.write_text("supply_ua = 24.6\n")
    else:
        post(fine, "settle", "ff_hot_extra_ns_0.0", {"peak_v": [1.2]}, "0.1")
        post(bench, "settle", "ff_hot_extra_ns_0.0", {"peak_v": [1.2]})
    code, text = run(tmp_path, bench, fine)
    assert code == 2 and "stale table" in text


def test_a_missing_folder_or_marker_fails(tmp_path):
    fine = settle_run(tmp_path / "fine", (1.204,), (0.896,), "0.05")
    code, _ = run(tmp_path, tmp_path / "nothing", fine)
    assert code == 2
    bench = settle_run(tmp_path / "bench", (1.204,), (0.896,))
    code, text = run(tmp_path, bench, fine, document="# Ramp\n")
    assert code == 2 and text == "# Ramp\n"


def test_folders_of_several_runs_add_up(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    code = reference.main(["--bench", str(settle_run(tmp_path / "bench", (1.204,), (0.896,))),
                           "--bench", str(conventional_run(tmp_path / "growth")),
                           "--fine", str(settle_run(tmp_path / "fine", (1.204,), (0.896,), "0.05")),
                           "--fine", str(conventional_run(tmp_path / "growth_fine", step="0.05")),
                           "--doc", str(doc)])
    assert code == 0 and len(rows(doc.read_text())) == 7


def test_samples_pair_with_a_reference_at_a_tighter_tolerance(tmp_path):
    figures = {"peak_v": [1.204], "valley_v": [0.896]}
    for place in ("tt_extra_ns_0.0", "tt_extra_ns_0.0_sample_3"):
        post(tmp_path / "bench", "settle", place, figures)
        fine_place = place.replace("_sample", f"_{reference.STEP}_0.05_{reference.TOLERANCE}_0.0001_sample")
        if fine_place == place:
            fine_place = f"{place}_{reference.STEP}_0.05_{reference.TOLERANCE}_0.0001"
        post(tmp_path / "fine", "settle", fine_place, figures)
    code, text = run(tmp_path, tmp_path / "bench", tmp_path / "fine")
    assert code == 0 and "0.05 ns maximum step and reltol 0.0001" in text
    assert sorted(row[1] for row in rows(text)) == ["tt_extra_ns_0.0"] * 2 + ["tt_extra_ns_0.0_sample_3"] * 2


@pytest.mark.parametrize("change", ["tolerance in bench", "two tolerances"])
def test_a_tolerance_in_the_bench_run_or_two_in_the_reference_fail(tmp_path, change):
    figures = {"peak_v": [1.204]}
    post(tmp_path / "bench", "settle", "tt_extra_ns_0.0", figures)
    post(tmp_path / "fine", "settle", f"tt_extra_ns_0.0_{reference.STEP}_0.05_{reference.TOLERANCE}_0.0001", figures)
    if change == "tolerance in bench":
        post(tmp_path / "bench", "settle", f"ss_cold_extra_ns_0.0_{reference.TOLERANCE}_0.0001", figures)
    else:
        post(tmp_path / "bench", "settle", "ss_cold_extra_ns_0.0", figures)
        post(tmp_path / "fine", "settle", f"ss_cold_extra_ns_0.0_{reference.STEP}_0.05_{reference.TOLERANCE}_0.0005", figures)
    code, text = run(tmp_path, tmp_path / "bench", tmp_path / "fine")
    assert code == 2 and "stale table" in text
