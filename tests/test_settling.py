import math

import numpy
import pytest

from clampedramp.ramp import measure, settling
from tests.cases.ramp_waves import discharges, settle_table

PERIOD = 25e-9
COUNT = 24
OFFSET = 0.007                     # S below the extreme, so that the loop settles with S at its reference


def loop_arrays(h, k, reference, count=COUNT, first=-0.030):
    """Extreme, S, V_hold and V' of each period, from the sampled loop itself."""
    extreme = reference + OFFSET + first
    threshold = extreme - 0.004
    previous = reference
    rows = []
    for _ in range(count):
        sample = extreme - OFFSET
        hold = (1 - h) * previous + h * sample
        rows.append((extreme, sample, hold, threshold))
        threshold -= k * (hold - reference)
        extreme -= k * (hold - reference)
        previous = hold
    return tuple(numpy.array(column) for column in zip(*rows))


def steps(time, moments, values, before):
    index = numpy.searchsorted(moments, time, side="right") - 1
    return numpy.where(index >= 0, numpy.asarray(values)[numpy.maximum(index, 0)], before)


def write_run(folder, h, k, count=COUNT, post=None):
    """settle.txt and post.log of a run whose loops follow the model with h and k."""
    folder.mkdir(parents=True, exist_ok=True)
    periods = [PERIOD] * count
    table = settle_table(periods, [1.2] * count, [0.9] * (count + 1))
    time = table[:, 0]
    rises, falls = numpy.array(discharges(periods)).T
    peak, chs, chh, vhp = loop_arrays(h, k, measure.VH, count)
    valley, cls, clh, vlp = loop_arrays(h, k, measure.VL, count)

    # NODES BETWEEN THE EDGES
    # Each value changes where no read and no switch edge is near.
    nodes = {"chs": steps(time, rises - 1e-9, chs, measure.VH), "chh": steps(time, rises + 1e-9, chh, measure.VH),
             "vhp": steps(time, rises - 5e-9, vhp, measure.VH), "cls": steps(time, falls + 1e-9, cls, measure.VL),
             "clh": steps(time, falls + 2.5e-9, clh, measure.VL), "vlp": steps(time, falls - 3e-9, vlp, measure.VL)}
    for name, values in nodes.items():
        table[:, 2 * measure.SETTLE_COLUMNS.index(name) + 1] = values
    numpy.savetxt(folder / "settle.txt", table)
    if post is None:
        post = [f"every_peak_v = {value:.9f}" for value in peak] + [f"every_valley_v = {value:.9f}" for value in valley]
    (folder / "post.log").write_text("supply_ua = 20\n" + "\n".join(post) + "\n")
    return folder


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("settle") / "tt_extra_ns_0.0", 0.6, 0.8)


# FITS
@pytest.mark.parametrize("h, k", [(0.6, 0.8), (0.75, 0.2)])
def test_fits_return_the_share_and_gain(h, k):
    for reference in (measure.VH, measure.VL):
        _, sample, hold, threshold = loop_arrays(h, k, reference)
        assert settling.fit_share(sample, hold, 1).slope == pytest.approx(h, rel=0.02)
        assert -settling.fit_gain(threshold, hold, reference, 1).slope == pytest.approx(k, rel=0.02)


def test_fits_name_their_periods_and_residual():
    _, sample, hold, threshold = loop_arrays(0.6, 0.8, measure.VH)
    share, gain = settling.fit_share(sample, hold, 3), settling.fit_gain(threshold, hold, measure.VH, 3)
    assert (share.first, share.last, gain.first, gain.last) == (3, COUNT - 1, 3, COUNT - 2)
    assert share.residual < 1e-9 and gain.residual < 1e-9


def test_four_points_fit_and_three_fail():
    _, sample, hold, threshold = loop_arrays(0.6, 0.8, measure.VH)
    assert settling.fit_share(sample[:5], hold[:5], 1).slope == pytest.approx(0.6)
    with pytest.raises(settling.SettlingError, match="3 usable points"):
        settling.fit_share(sample[:4], hold[:4], 1)
    with pytest.raises(settling.SettlingError, match="3 usable points"):
        settling.fit_gain(threshold[:5], hold[:5], measure.VH, 1)


def test_negative_share_and_gain_fail():
    _, sample, hold, threshold = loop_arrays(0.6, 0.8, measure.VH)
    with pytest.raises(settling.SettlingError, match="share comes out"):
        settling.fit_share(*loop_arrays(-0.5, 0.1, measure.VH)[1:3], 1)
    with pytest.raises(settling.SettlingError, match="gain comes out"):
        settling.fit_gain(-threshold, hold, measure.VH, 1)


def test_nan_in_a_fit_fails():
    _, sample, hold, _ = loop_arrays(0.6, 0.8, measure.VH)
    sample[4] = math.nan
    with pytest.raises(settling.SettlingError, match="not a number"):
        settling.fit_share(sample, hold, 1)


# MODEL
def test_pole_by_hand_at_half_share():
    assert settling.polynomial(0.5, 1.0) == [1.0, -1.0, 0.5]
    assert settling.polynomial(0.5, 0.4) == pytest.approx([1.0, -1.3, 0.5])
    radius, angle = settling.pole(0.5, 1.0)
    assert radius == pytest.approx(math.sqrt(0.5)) and angle == pytest.approx(45.0)


def test_real_poles_give_the_larger_root():
    radius, angle = settling.pole(0.75, 0.2)
    assert radius == pytest.approx((1.1 + math.sqrt(0.21)) / 2) and angle == 0.0


@pytest.mark.parametrize("last, count", [(0.999e-3, 1), (1.001e-3, 2), (-0.999e-3, 1), (-1.001e-3, 2)])
def test_count_just_inside_and_outside_1_mv(last, count):
    assert settling.settle_count([-4e-3, last, 0.2e-3]) == count


def test_count_takes_the_last_period_outside_in_either_order():
    assert settling.settle_count([3e-3, 0.1e-3, 2e-3, 0.1e-3]) == 3
    assert settling.settle_count([2e-3, 0.1e-3, 3e-3, 0.1e-3]) == 3
    assert settling.settle_count([0.1e-3, 0.2e-3]) == 0
    assert settling.settle_count([0.1e-3, 2e-3]) is None


def test_unstable_model_never_settles():
    assert settling.pole(0.5, 8.0)[0] > 1
    assert settling.predicted_count(0.01, 0.0, 0.5, 8.0, settling.pole(0.5, 8.0)[0], 10) is None


# RUNS
def test_run_gives_the_model_back(run, capsys):
    peak, valley = settling.analyse(run, 1.8)
    for result in (peak, valley):
        assert result.h == pytest.approx(0.6, rel=0.02) and result.k == pytest.approx(0.8, rel=0.02)
        assert result.predicted == pytest.approx(result.measured, abs=5e-6)
        assert result.predicted_count == result.measured_count
    assert (peak.start, valley.start) == (1, 1)
    assert settling.main([str(run)]) == 0
    assert "tt_extra_ns_0.0 valley: h 0.600" in capsys.readouterr().out


def test_doc_gets_both_tables(run, tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"# Ramp\n\n{settling.BEGIN}\nold\n{settling.END}\n\nAfter.\n")
    assert settling.main(["--doc", str(doc), str(run)]) == 0
    text = doc.read_text()
    assert "old" not in text and text.endswith(f"{settling.END}\n\nAfter.\n")
    assert "| tt | 0 | valley | 0.600 | 0.800 |" in text
    assert f"| tt | 0 | peak | 1 | {-0.030 * (1 - 0.8 * 0.6) * 1e3:.1f}/" in text


def test_doc_without_markers_fails(run, tmp_path, capsys):
    doc = tmp_path / "doc.md"
    doc.write_text("# Ramp\n")
    assert settling.main(["--doc", str(doc), str(run)]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("settling failed: ")
    assert doc.read_text() == "# Ramp\n"


@pytest.mark.parametrize("name", ["settle.txt", "post.log"])
def test_missing_file_fails(run, tmp_path, name, capsys):
    folder = tmp_path / run.name
    folder.mkdir()
    other = {"settle.txt": "post.log", "post.log": "settle.txt"}[name]
    (folder / other).write_bytes((run / other).read_bytes())
    assert settling.main([str(folder)]) == 2
    assert f"{name}: no such file" in capsys.readouterr().out


@pytest.mark.parametrize("line", ["every_peak_v = 1.2x", "every_peak_v 1.2", "every_peak_v = nan", "Traceback"])
def test_garbled_post_log_fails(run, tmp_path, line, capsys):
    folder = tmp_path / run.name
    folder.mkdir()
    (folder / "settle.txt").write_bytes((run / "settle.txt").read_bytes())
    (folder / "post.log").write_text((run / "post.log").read_text() + line + "\n")
    assert settling.main([str(folder)]) == 2
    assert "unparsed line" in capsys.readouterr().out


def test_post_log_with_a_period_missing_fails(run, tmp_path, capsys):
    folder = tmp_path / run.name
    folder.mkdir()
    (folder / "settle.txt").write_bytes((run / "settle.txt").read_bytes())
    lines = (run / "post.log").read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("every_valley_v")))
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    assert settling.main([str(folder)]) == 2
    assert f"{COUNT - 1} values of every_valley_v for {COUNT} periods" in capsys.readouterr().out


@pytest.mark.parametrize("count, fails", [(5, True), (6, False)])
def test_five_periods_fail_and_six_run(tmp_path, count, fails):
    folder = write_run(tmp_path / "tt_extra_ns_0.0", 0.6, 0.8, count)
    if fails:
        with pytest.raises(settling.SettlingError, match="5 periods after EN"):
            settling.analyse(folder, 1.8)
    else:
        assert settling.analyse(folder, 1.8)[0].h == pytest.approx(0.6, rel=0.02)


def test_folder_name_without_corner_and_delay_fails():
    with pytest.raises(settling.SettlingError, match="CORNER_extra_ns_DELAY"):
        settling.place("run_3")
    assert settling.place("ss_cold_extra_ns_2.0") == ("ss_cold", "2")
