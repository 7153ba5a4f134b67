import pytest

from clampedramp.ramp import openings

FIGURES = {"every_peak_v": [1.2, 1.2], "every_valley_v": [0.9, 0.9],
           "hs_open_after_peak_ns": [0.04, 0.06], "hs_open_slope_mv_per_ns": [-20.0, -22.0],
           "held_peak_error_mv": [-1.0, -1.2], "ls_open_after_valley_ns": [0.3, 0.3],
           "ls_open_slope_mv_per_ns": [5.0, 5.0], "held_valley_error_mv": [0.5, 0.7]}


def run(tmp_path, name="tt_extra_ns_0", figures=FIGURES, extra=""):
    folder = tmp_path / name
    folder.mkdir()
    lines = [f"{key} = {value}" for key, values in figures.items() for value in values]
    (folder / "post.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def test_table_gives_the_range_of_each_figure(tmp_path):
    folder = run(tmp_path, "ff_hot_extra_ns_2")
    text = openings.block([(folder, openings.figures_of(folder))])
    assert "| ff_hot | 2 | +0.04 to +0.06 | -22.0 to -20.0 | -1.2 to -1.0 | +0.30 | +5.0 | +0.5 to +0.7 |" in text


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.05], [0.05, -0.2, 0.1], [-0.2, 0.1, 0.05]])
def test_range_in_any_order(values):
    assert openings.span(values, "{:+.2f}") == "-0.20 to +0.10"


def test_a_missing_figure_fails(tmp_path):
    figures = {key: values for key, values in FIGURES.items() if key != "ls_open_slope_mv_per_ns"}
    folder = run(tmp_path, figures=figures)
    with pytest.raises(openings.SettlingError, match="no ls_open_slope_mv_per_ns"):
        openings.figures_of(folder)
    assert openings.main([str(folder)]) == 2


@pytest.mark.parametrize("extra", ["held_peak_error_mv = abc\n", "measure failed: no edge\n"])
def test_a_garbled_post_log_fails(tmp_path, extra):
    assert openings.main([str(run(tmp_path, extra=extra))]) == 2


def test_a_missing_run_and_a_wrong_folder_name_fail(tmp_path):
    assert openings.main([str(tmp_path / "tt_extra_ns_0")]) == 2
    assert openings.main([str(run(tmp_path, name="typical"))]) == 2


def test_the_doc_needs_its_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers here\n")
    assert openings.main(["--doc", str(doc), str(run(tmp_path))]) == 2
    doc.write_text(f"before\n{openings.BEGIN}\nstale table\n{openings.END}\nafter\n")
    assert openings.main(["--doc", str(doc), str(run(tmp_path, "ss_cold_extra_ns_0"))]) == 0
    assert "| ss_cold | 0 |" in doc.read_text() and "stale table" not in doc.read_text()
