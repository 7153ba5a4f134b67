import numpy
import pytest

from clampedramp import measure
from tests.cases.ramp_waves import conventional_table, settle_table

PERIODS = 13


def write(tmp_path, table, name="settle.txt"):
    numpy.savetxt(tmp_path / name, table)
    return tmp_path


def settle_figures(tmp_path, periods=None, peaks=None, valleys=None):
    periods = periods or [101e-9] * PERIODS
    peaks = peaks or [1.2] * len(periods)
    valleys = valleys or [0.9] * (len(periods) + 1)
    write(tmp_path, settle_table(periods, peaks, valleys))
    return measure.settle(measure.read(tmp_path / "settle.txt", measure.SETTLE_COLUMNS), 1.8)


def test_clean_ramp(tmp_path):
    figures = settle_figures(tmp_path)
    assert figures["peak_v"] == pytest.approx([1.2] * 10, abs=1e-6)
    assert figures["valley_v"] == pytest.approx([0.9] * 10, abs=1e-6)
    assert figures["in_window"] == [1]
    assert figures["supply_ua"][0] == pytest.approx(20.0, rel=1e-6)
    assert figures["freq_mhz"][0] == pytest.approx(1e3 / 101, rel=1e-4)


@pytest.mark.parametrize("first, second", [(95e-9, 110e-9), (110e-9, 95e-9)])
def test_unequal_periods_in_both_orders(tmp_path, first, second):
    periods = [first if k % 2 else second for k in range(PERIODS)]
    peaks = [1.195 if k % 2 else 1.205 for k in range(PERIODS)]
    figures = settle_figures(tmp_path, periods, peaks)
    measured = periods[-11:-1]
    assert figures["freq_mhz"][0] == pytest.approx(10 / sum(measured) / 1e6, rel=1e-4)
    assert sorted(set(round(peak, 4) for peak in figures["peak_v"])) == [1.195, 1.205]


@pytest.mark.parametrize("peak, inside", [(1.2099, 1), (1.2101, 0), (1.1901, 1), (1.1899, 0)])
def test_peak_just_inside_and_past_the_window(tmp_path, peak, inside):
    peaks = [1.2] * PERIODS
    peaks[-5] = peak
    assert settle_figures(tmp_path, peaks=peaks)["in_window"] == [inside]


@pytest.mark.parametrize("valley, inside", [(0.8901, 1), (0.8899, 0), (0.9101, 0)])
def test_valley_just_inside_and_past_the_window(tmp_path, valley, inside):
    valleys = [0.9] * (PERIODS + 1)
    valleys[-4] = valley
    assert settle_figures(tmp_path, valleys=valleys)["in_window"] == [inside]


def test_startup_is_the_valley_after_the_last_miss(tmp_path):
    valleys = [0.9] * (PERIODS + 1)
    valleys[3] = 0.85
    figures = settle_figures(tmp_path, valleys=valleys)
    # Valley 3 ends period 2, so the ramp is settled from the valley that ends period 3.
    expected = 100e-9 + 4 * 101e-9 - 20e-9
    assert figures["startup_us"][0] == pytest.approx(expected * 1e6, rel=1e-3)


def test_unsettled_run_has_no_startup_figure(tmp_path):
    valleys = [0.9] * (PERIODS + 1)
    valleys[-2] = 0.85
    assert "startup_us" not in settle_figures(tmp_path, valleys=valleys)


def test_the_unmeasured_last_period_does_not_decide(tmp_path):
    valleys = [0.9] * (PERIODS + 1)
    valleys[-1] = 0.85
    figures = settle_figures(tmp_path, valleys=valleys)
    assert figures["in_window"] == [1] and "startup_us" in figures


def test_a_period_cut_off_by_the_end_of_the_run_is_left_out(tmp_path):
    periods = [101e-9] * PERIODS
    table = settle_table(periods, [1.2] * PERIODS, [0.9] * (PERIODS + 1))
    last_fall = 100e-9 + sum(periods)
    table = table[table[:, 0] < last_fall + 1e-9]
    write(tmp_path, table)
    figures = measure.settle(measure.read(tmp_path / "settle.txt", measure.SETTLE_COLUMNS), 1.8)
    assert len(figures["peak_v"]) == 10 and figures["in_window"] == [1]


def test_a_run_that_never_oscillates_fails(tmp_path):
    table = settle_table([101e-9] * PERIODS, [1.2] * PERIODS, [0.9] * (PERIODS + 1))
    table[:, 3] = 0.0
    write(tmp_path, table)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.settle(measure.read(tmp_path / "settle.txt", measure.SETTLE_COLUMNS), 1.8)
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_too_few_periods_fail(tmp_path):
    write(tmp_path, settle_table([101e-9] * 8, [1.2] * 8, [0.9] * 9))
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_missing_and_garbled_tables_fail(tmp_path):
    assert measure.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "settle.txt").write_text("time ramp\n0 0.9 x\n")
    assert measure.main(["settle", str(tmp_path)]) == 1
    (tmp_path / "settle.txt").write_text("0 0.9\n1e-9 0.91\n")
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_nan_in_table_fails(tmp_path):
    table = settle_table([101e-9] * PERIODS, [1.2] * PERIODS, [0.9] * (PERIODS + 1))
    table[50, 1] = numpy.nan
    write(tmp_path, table)
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_command_prints_every_measured_period(tmp_path, capsys):
    write(tmp_path, settle_table([101e-9] * PERIODS, [1.2] * PERIODS, [0.9] * (PERIODS + 1)))
    assert measure.main(["settle", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("peak_v = ") for line in lines) == 10
    assert sum(line.startswith("supply_ua = ") for line in lines) == 1


# CONVENTIONAL
def conventional_figures(tmp_path, swings):
    for delay, swing in zip(measure.DELAYS_NS, swings):
        write(tmp_path, conventional_table(swing), f"conventional_{delay}.txt")
    waves = [measure.read(tmp_path / f"conventional_{delay}.txt", measure.CONVENTIONAL_COLUMNS)
             for delay in measure.DELAYS_NS]
    return measure.conventional(waves, 1.8)


def test_growth_against_the_slope_sum(tmp_path):
    figures = conventional_figures(tmp_path, [0.300, 0.333, 0.366])
    assert figures["growth_mv"][0] == pytest.approx(66.0, abs=0.05)
    assert figures["charge_slope_mv_ns"][0] == pytest.approx(3.3, rel=1e-3)
    # The synthetic wave drops 1 mV in its first step after each peak.
    step = 0.1e-9
    discharge = numpy.mean([(swing - 0.001) / (swing / 30e6 - step) for swing in (0.300, 0.333, 0.366)])
    assert figures["discharge_slope_mv_ns"][0] == pytest.approx(discharge * 1e-6, rel=1e-3)
    assert figures["growth_ratio"][0] == pytest.approx(0.066 / ((3.3e6 + discharge) * 2e-9), rel=2e-3)


def test_shrinking_swing_gives_negative_growth(tmp_path):
    figures = conventional_figures(tmp_path, [0.366, 0.333, 0.300])
    assert figures["growth_mv"][0] == pytest.approx(-66.0, abs=0.05)
    assert figures["growth_ratio"][0] < 0


def test_missing_conventional_run_fails(tmp_path):
    write(tmp_path, conventional_table(0.3), "conventional_0.txt")
    assert measure.main(["conventional", str(tmp_path)]) == 1


def test_bad_command_line():
    assert measure.main([]) == 2
    assert measure.main(["other"]) == 2
