import numpy
import pytest

from clampedramp.ramp import measure
from tests.cases.ramp_waves import (CHARGE_STEP_AT, HH_OPEN, HS_CLOSE, HS_OPEN, LH_OPEN, LS_CLOSE, LS_OPEN, SINK_ON, STEP,
                                    VDD, conventional_table, discharges, settle_table)

PERIODS = 13
CLEAN = [101e-9] * PERIODS

# The clean charge runs from 0.9002 V one sample after DCH falls to 1.2 V as
# the sink turns on, 91.6 ns later. C_HS is sampled as DCH rises and C_LS
# 0.6 ns after DCH falls, so each misses its extreme by a stretch of that slope.
CHARGE_SLOPE = (1.2 - 0.9002) / (91e-9 - STEP + SINK_ON)
HELD_PEAK_MV = -CHARGE_SLOPE * SINK_ON * 1e3
HELD_VALLEY_MV = (0.0002 + CHARGE_SLOPE * (LS_OPEN - STEP / 2 - STEP)) * 1e3


def write(tmp_path, table, name="settle.txt"):
    numpy.savetxt(tmp_path / name, table)
    return tmp_path


def clean_table(**options):
    return settle_table(CLEAN, [1.2] * PERIODS, [0.9] * (PERIODS + 1), **options)


def column(name):
    return 2 * measure.SETTLE_COLUMNS.index(name) + 1


def file_figures(tmp_path, table):
    write(tmp_path, table)
    return measure.settle(measure.read(tmp_path / "settle.txt", measure.SETTLE_COLUMNS), 1.8)


def table_figures(table):
    # Most cases skip the text file, which takes a second to write and read.
    wave = {"time": table[:, 0]}
    wave.update({name: table[:, column(name)] for name in measure.SETTLE_COLUMNS})
    return measure.settle(wave, 1.8)


def settle_figures(periods=None, peaks=None, valleys=None, **options):
    periods = periods or CLEAN
    peaks = peaks or [1.2] * len(periods)
    valleys = valleys or [0.9] * (len(periods) + 1)
    return table_figures(settle_table(periods, peaks, valleys, **options))


def test_clean_ramp(tmp_path):
    figures = file_figures(tmp_path, clean_table())
    assert figures["peak_v"] == pytest.approx([1.2] * 10, abs=1e-6)
    assert figures["valley_v"] == pytest.approx([0.9] * 10, abs=1e-6)
    assert figures["in_window"] == [1]
    assert figures["supply_ua"][0] == pytest.approx(20.0, rel=1e-6)
    assert figures["freq_mhz"][0] == pytest.approx(1e3 / 101, rel=1e-4)
    assert figures["held_peak_error_mv"] == pytest.approx([HELD_PEAK_MV] * 10, abs=1e-6)
    assert figures["held_valley_error_mv"] == pytest.approx([HELD_VALLEY_MV] * 10, abs=1e-6)
    assert HELD_PEAK_MV == pytest.approx(-2.291, abs=1e-3) and HELD_VALLEY_MV == pytest.approx(1.836, abs=1e-3)
    assert figures["step_mv"][0] < 1e-6
    assert figures["charge_step_mv"][0] < 1e-6
    assert figures["preset_error_mv"][0] < 1e-6


@pytest.mark.parametrize("first, second", [(95e-9, 110e-9), (110e-9, 95e-9)])
def test_unequal_periods_in_both_orders(first, second):
    periods = [first if k % 2 else second for k in range(PERIODS)]
    peaks = [1.195 if k % 2 else 1.205 for k in range(PERIODS)]
    figures = settle_figures(periods, peaks)
    measured = periods[-11:-1]
    assert figures["freq_mhz"][0] == pytest.approx(10 / sum(measured) / 1e6, rel=1e-4)
    assert sorted(set(round(peak, 4) for peak in figures["peak_v"])) == [1.195, 1.205]


@pytest.mark.parametrize("peak, inside", [(1.2099, 1), (1.2101, 0), (1.1901, 1), (1.1899, 0)])
def test_peak_just_inside_and_past_the_window(peak, inside):
    peaks = [1.2] * PERIODS
    peaks[-5] = peak
    assert settle_figures(peaks=peaks)["in_window"] == [inside]


@pytest.mark.parametrize("valley, inside", [(0.8901, 1), (0.8899, 0), (0.9101, 0)])
def test_valley_just_inside_and_past_the_window(valley, inside):
    valleys = [0.9] * (PERIODS + 1)
    valleys[-4] = valley
    assert settle_figures(valleys=valleys)["in_window"] == [inside]


def test_startup_is_the_valley_after_the_last_miss():
    valleys = [0.9] * (PERIODS + 1)
    valleys[3] = 0.85
    figures = settle_figures(valleys=valleys)
    # Valley 3 ends period 2, so the ramp is settled from the valley that ends period 3.
    expected = 100e-9 + 4 * 101e-9 - 20e-9
    assert figures["startup_us"][0] == pytest.approx(expected * 1e6, rel=1e-3)


def test_unsettled_run_has_no_startup_figure():
    valleys = [0.9] * (PERIODS + 1)
    valleys[-2] = 0.85
    assert "startup_us" not in settle_figures(valleys=valleys)


def test_the_unmeasured_last_period_does_not_decide():
    valleys = [0.9] * (PERIODS + 1)
    valleys[-1] = 0.85
    figures = settle_figures(valleys=valleys)
    assert figures["in_window"] == [1] and "startup_us" in figures


@pytest.mark.parametrize("after_fall, count", [(-0.15e-9, 12), (0.15e-9, 13)])
def test_a_period_cut_off_before_dch_falls_is_left_out(after_fall, count):
    table = clean_table()
    last_fall = discharges(CLEAN)[-1][1]
    figures = table_figures(table[table[:, 0] < last_fall + after_fall])
    assert len(figures["every_peak_v"]) == count
    assert len(figures["peak_v"]) == 10 and figures["in_window"] == [1]


@pytest.mark.parametrize("name", ["ls", "hs"])
def test_a_period_without_a_capacitor_reconnecting_is_left_out(name):
    table = clean_table()
    last_rise = discharges(CLEAN)[-1][0]
    table[table[:, 0] > last_rise, column(name)] = 0.0
    figures = table_figures(table)
    assert len(figures["every_peak_v"]) == 12
    assert len(figures["peak_v"]) == 10 and figures["in_window"] == [1]


def test_a_run_that_never_oscillates_fails(tmp_path):
    table = clean_table()
    table[:, column("dch")] = 0.0
    with pytest.raises(measure.MeasureError, match="periods"):
        file_figures(tmp_path, table)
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


@pytest.mark.parametrize("count", [24, 32])
def test_tables_of_the_dropped_schemes_fail(tmp_path, count):
    # 24 columns are the first fixed-role table, 32 the swapping scheme's.
    table = clean_table()
    write(tmp_path, numpy.column_stack([table, table])[:, :count])
    with pytest.raises(measure.MeasureError, match=f"{count} columns, expected 30"):
        measure.read(tmp_path / "settle.txt", measure.SETTLE_COLUMNS)
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_nan_in_table_fails(tmp_path):
    table = clean_table()
    table[50, 1] = numpy.nan
    write(tmp_path, table)
    assert measure.main(["settle", str(tmp_path)]) == 1


def test_command_prints_every_measured_period(tmp_path, capsys):
    write(tmp_path, clean_table())
    assert measure.main(["settle", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("peak_v = ") for line in lines) == 10
    assert sum(line.startswith("supply_ua = ") for line in lines) == 1


def test_powerup_reads_its_own_file(tmp_path, capsys):
    write(tmp_path, clean_table(), "powerup.txt")
    assert measure.main(["settle", str(tmp_path)]) == 1
    assert measure.main(["powerup", str(tmp_path)]) == 0
    assert "in_window = 1" in capsys.readouterr().out


# EXTREME WINDOWS
def spiked_figures(edge, offset, height):
    # Period 6 is the fifth measured one.
    table = clean_table()
    rise, fall = discharges(CLEAN)[6]
    moment = (rise if edge == "rise" else fall) + offset
    table[numpy.argmin(abs(table[:, 0] - moment)), column("ramp")] += height
    return table_figures(table)


@pytest.mark.parametrize("offset, seen", [
    (-10.1e-9, False),
    (-9.9e-9, True),
    (LS_CLOSE - 0.05e-9, True),
    (LS_CLOSE + 0.05e-9, False),
])
def test_the_peak_is_searched_from_10_ns_before_dch_rises_until_c_ls_reconnects(offset, seen):
    figures = spiked_figures("rise", offset, 0.5)
    assert (figures["peak_v"][4] > 1.3) == seen


@pytest.mark.parametrize("offset, seen", [
    (-5.1e-9, False),
    (-4.9e-9, True),
    (measure.AFTER_VALLEY - 0.15e-9, True),
    (measure.AFTER_VALLEY + 0.15e-9, False),
])
def test_the_valley_is_searched_from_5_ns_before_to_5_ns_after_dch_falls(offset, seen):
    figures = spiked_figures("fall", offset, -0.5)
    assert (figures["valley_v"][4] < 0.8) == seen


# HELD SAMPLES
@pytest.mark.parametrize("kick_after, peak_read, valley_read", [
    (0.5e-9, True, True),
    (0.65e-9, True, True),
    (0.75e-9, False, True),
    (1.25e-9, False, True),
    (1.35e-9, False, False),
])
def test_held_samples_are_read_where_the_share_begins(kick_after, peak_read, valley_read):
    # The peak's share begins 0.75 ns after DCH rises and the valley's 1.95 ns
    # after it falls, and the samples at 0.7 ns and 1.9 ns are read. C_HS last
    # follows RAMP as DCH rises and C_LS 0.6 ns after DCH falls, so their kicks
    # are read up to 0.7 ns and 1.3 ns.
    figures = settle_figures(kick=0.004, kick_after=kick_after)
    peak = HELD_PEAK_MV + (4.0 if peak_read else 0.0)
    valley = HELD_VALLEY_MV + (4.0 if valley_read else 0.0)
    assert figures["held_peak_error_mv"] == pytest.approx([peak] * 10, abs=1e-6)
    assert figures["held_valley_error_mv"] == pytest.approx([valley] * 10, abs=1e-6)


@pytest.mark.parametrize("kicked", ["chs", "cls"])
def test_each_held_sample_is_read_from_its_own_capacitor(kicked):
    figures = settle_figures(kick=0.004, kicked=(kicked,))
    peak = HELD_PEAK_MV + (4.0 if kicked == "chs" else 0.0)
    valley = HELD_VALLEY_MV + (4.0 if kicked == "cls" else 0.0)
    assert figures["held_peak_error_mv"] == pytest.approx([peak] * 10, abs=1e-6)
    assert figures["held_valley_error_mv"] == pytest.approx([valley] * 10, abs=1e-6)


def share_moved(name, until, begins=False):
    """The clean table with the share of period 6 held off from its DCH edge
    until the given moment, and begun there for 0.5 ns if begins."""
    rise, fall = discharges(CLEAN)[6]
    table = clean_table()
    time = table[:, 0]
    table[(time > (rise if name == "hh" else fall)) & (time < until), column(name)] = 0.0
    if begins:
        table[(time >= until) & (time < until + 0.5e-9), column(name)] = VDD
    return table


@pytest.mark.parametrize("name", ["hh", "lh"])
def test_a_missing_hold_edge_fails(tmp_path, name):
    # Without the share of period 6 the next one begins only after the
    # capacitor has rejoined RAMP.
    (rise, _), (next_rise, _) = discharges(CLEAN)[6:8]
    until = rise + HH_OPEN + STEP if name == "hh" else next_rise + LH_OPEN + STEP
    with pytest.raises(measure.MeasureError, match="no hold switch closes"):
        file_figures(tmp_path, share_moved(name, until))
    assert measure.main(["settle", str(tmp_path)]) == 1


@pytest.mark.parametrize("margin, fails", [(-0.1e-9, False), (0.1e-9, True)])
@pytest.mark.parametrize("name", ["hh", "lh"])
def test_a_share_must_begin_before_its_capacitor_reconnects(name, margin, fails):
    # C_HS reconnects as S_HS closes after the peak, and C_LS as S_LS closes
    # after the next peak.
    (rise, _), (next_rise, _) = discharges(CLEAN)[6:8]
    until = (rise + HS_CLOSE if name == "hh" else next_rise + LS_CLOSE) + margin
    table = share_moved(name, until, begins=True)
    if fails:
        with pytest.raises(measure.MeasureError, match="no hold switch closes"):
            table_figures(table)
    else:
        figures = table_figures(table)
        assert figures["held_peak_error_mv"][4] == pytest.approx(HELD_PEAK_MV, abs=1e-6)
        assert figures["held_valley_error_mv"][4] == pytest.approx(HELD_VALLEY_MV, abs=1e-6)


@pytest.mark.parametrize("name", ["hh", "lh"])
def test_a_share_before_its_sampling_switch_opens_is_not_read(name):
    # A pulse of the share control while C_HS still follows RAMP before the
    # peak, or while C_LS still follows it after the valley.
    rise, fall = discharges(CLEAN)[6]
    start = rise - 0.45e-9 if name == "hh" else fall + 0.25e-9
    table = clean_table()
    time = table[:, 0]
    table[(time > start) & (time < start + 0.2e-9), column(name)] = VDD
    figures = table_figures(table)
    assert figures["held_peak_error_mv"][4] == pytest.approx(HELD_PEAK_MV, abs=1e-6)
    assert figures["held_valley_error_mv"][4] == pytest.approx(HELD_VALLEY_MV, abs=1e-6)


# STEPS AT THE RECONNECTIONS
@pytest.mark.parametrize("height, past", [(0.00301, True), (0.00299, False), (-0.00301, True), (-0.00299, False)])
@pytest.mark.parametrize("where", ["ls_step", "hs_step"])
def test_step_just_past_and_just_under_3_mv(height, past, where):
    heights = [0.0] * PERIODS
    heights[-5] = height
    figures = settle_figures(**{where: heights})
    assert figures["step_mv"][0] == pytest.approx(abs(height) * 1e3, abs=1e-6)
    assert (figures["step_mv"][0] > 3.0) == past


@pytest.mark.parametrize("ls, hs", [(0.004, 0.002), (0.002, 0.004)])
def test_steps_of_both_reconnections_in_both_orders(ls, hs):
    figures = settle_figures(ls_step=-ls, hs_step=hs)
    assert figures["step_ls_mv"][0] == pytest.approx(ls * 1e3, abs=1e-6)
    assert figures["step_hs_mv"][0] == pytest.approx(hs * 1e3, abs=1e-6)
    assert figures["step_mv"][0] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.002, 0.0035), (0.0035, 0.002)])
@pytest.mark.parametrize("side", ["ls", "hs"])
def test_largest_step_over_the_measured_periods(side, first, second):
    heights = [0.0] * PERIODS
    heights[-6], heights[-5] = first, second
    figures = settle_figures(**{f"{side}_step": heights})
    assert figures[f"step_{side}_mv"][0] == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("offset, seen", [(measure.STEP_AFTER - 0.05e-9, True), (measure.STEP_AFTER + 0.05e-9, False)])
@pytest.mark.parametrize("side", ["ls", "hs"])
def test_steps_are_searched_for_2_ns_after_each_reconnection(side, offset, seen):
    rise, _ = discharges(CLEAN)[6]
    moment = rise + (LS_CLOSE if side == "ls" else HS_CLOSE) + offset
    table = clean_table()
    table[numpy.argmin(abs(table[:, 0] - moment)), column("ramp")] += 0.005
    assert (table_figures(table)[f"step_{side}_mv"][0] > 4.0) == seen


def test_steps_outside_the_measured_periods_do_not_count():
    heights = [0.0] * PERIODS
    heights[0] = heights[1] = heights[-1] = 0.05
    assert settle_figures(ls_step=heights, hs_step=heights)["step_mv"][0] < 1e-6


@pytest.mark.parametrize("lead, clean", [(2.0e-9, True), (1.1e-9, True), (0.9e-9, False)])
@pytest.mark.parametrize("side", ["ls", "hs"])
def test_a_slope_change_before_the_fit_is_no_step(side, lead, clean):
    # The sink turns on lead before S_LS or S_HS closes after the peak.
    figures = settle_figures(sink_on=(LS_CLOSE if side == "ls" else HS_CLOSE) - lead)
    assert (figures[f"step_{side}_mv"][0] < 0.1) == clean
    if side == "ls":
        assert figures["step_hs_mv"][0] < 1e-6


@pytest.mark.parametrize("bump_at, seen", [(-1.0e-9, False), (-0.9e-9, True), (2.0e-9, True), (2.1e-9, False)])
def test_step_windows_end_where_they_should(bump_at, seen):
    # The edge lies at 0.05 ns, so the fit spans -0.95 to 0.05 ns and the search 0.05 to 2.05 ns.
    time = numpy.arange(-30, 40) * 0.1e-9
    ramp = 0.9 + 3.3e6 * time
    ramp[numpy.argmin(abs(time - bump_at))] += 0.005
    assert (measure.step(time, ramp, 0.05e-9, 0.05e-9 + measure.STEP_AFTER) > 1e-4) == seen


@pytest.mark.parametrize("times, fails", [
    ([-2.0, -0.9, -0.5, 0.0, 0.5], False),
    ([-2.0, -1.5, -0.5, 0.0, 0.5], True),
    ([-2.0, -0.9, -0.5, 0.0, 2.5], True),
])
def test_a_reconnection_with_too_few_samples_fails(times, fails):
    time = numpy.array(times) * 1e-9
    ramp = 0.9 + 3.3e6 * time
    if fails:
        with pytest.raises(measure.MeasureError, match="too few samples"):
            measure.step(time, ramp, 0.0, measure.STEP_AFTER)
    else:
        assert measure.step(time, ramp, 0.0, measure.STEP_AFTER) == pytest.approx(0.0, abs=1e-9)


# STEPS IN THE CHARGE PHASE
@pytest.mark.parametrize("height, past", [(0.00301, True), (0.00299, False), (-0.00301, True), (-0.00299, False)])
def test_charge_step_just_past_and_just_under_3_mv(height, past):
    heights = [0.0] * PERIODS
    heights[-5] = height
    figures = settle_figures(charge_step=heights)
    assert figures["charge_step_mv"][0] == pytest.approx(abs(height) * 1e3, abs=1e-6)
    assert (figures["charge_step_mv"][0] > 3.0) == past
    assert figures["step_mv"][0] < 1e-6


@pytest.mark.parametrize("first, second", [(0.002, 0.0035), (0.0035, 0.002)])
def test_largest_charge_step_over_the_measured_periods(first, second):
    heights = [0.0] * PERIODS
    heights[-7], heights[-6] = first, second
    assert settle_figures(charge_step=heights)["charge_step_mv"][0] == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("index, counted", [(1, False), (2, True), (11, True), (12, False)])
def test_charge_steps_after_the_measured_valleys_count(index, counted):
    # The measured periods are 2 to 11, and each valley ends one of them.
    heights = [0.0] * PERIODS
    heights[index] = 0.005
    assert (settle_figures(charge_step=heights)["charge_step_mv"][0] > 4.0) == counted


@pytest.mark.parametrize("at, seen", [(measure.CHARGE_MARGIN - 0.15e-9, False), (measure.CHARGE_MARGIN + 0.15e-9, True)])
def test_the_charge_phase_is_judged_from_2_ns_after_dch_falls(at, seen):
    _, fall = discharges(CLEAN)[6]
    table = clean_table()
    time = table[:, 0]
    table[(time > fall + at) & (time < discharges(CLEAN)[7][0]), column("ramp")] += 0.005
    assert (table_figures(table)["charge_step_mv"][0] > 4.0) == seen


@pytest.mark.parametrize("stop, fails", [(2.85e-9, True), (2.95e-9, False)])
def test_a_charge_phase_with_too_few_samples_fails(stop, fails):
    # Ten changes over 2 ns, on a grid of 0.1 ns, need 2.9 ns of charge phase.
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    ramp = 0.9 + 3.3e6 * time
    if fails:
        with pytest.raises(measure.MeasureError, match="too few samples"):
            measure.charge_step(time, ramp, 0.0, stop)
    else:
        assert measure.charge_step(time, ramp, 0.0, stop) == pytest.approx(0.0, abs=1e-9)


# PRESET
@pytest.mark.parametrize("vl, preset", [(0.898, 0.903), (0.903, 0.898)])
def test_preset_error_is_the_larger_of_vl_and_c_ls(vl, preset):
    assert settle_figures(vl=vl, preset=preset)["preset_error_mv"][0] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("first_high, fails", [(1, True), (2, False)])
def test_en_rising_at_the_first_sample_fails(tmp_path, first_high, fails):
    table = clean_table()
    table[:, column("en")] = 0.0
    table[first_high:, column("en")] = 1.8
    if fails:
        with pytest.raises(measure.MeasureError, match="first sample"):
            file_figures(tmp_path, table)
        assert measure.main(["settle", str(tmp_path)]) == 1
    else:
        assert table_figures(table)["preset_error_mv"][0] < 1e-6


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


# SAMPLER OPENINGS
def test_openings_against_the_extremes_of_a_clean_ramp():
    # S_HS opens 0.05 ns after DCH rises, 0.65 ns before the sink turns RAMP
    # over, and S_LS 0.65 ns after the valley, each on the charge slope.
    figures = settle_figures()
    assert figures["hs_open_after_peak_ns"] == pytest.approx([(HS_OPEN - SINK_ON) * 1e9] * 10, abs=1e-3)
    assert figures["ls_open_after_valley_ns"] == pytest.approx([LS_OPEN * 1e9] * 10, abs=1e-3)
    assert figures["hs_open_slope_mv_per_ns"] == pytest.approx([CHARGE_SLOPE * 1e-6] * 10, rel=1e-3)
    assert figures["ls_open_slope_mv_per_ns"] == pytest.approx([CHARGE_SLOPE * 1e-6] * 10, rel=1e-3)
    assert CHARGE_SLOPE * 1e-6 == pytest.approx(3.27, abs=0.01)


@pytest.mark.parametrize("sink_on, after", [(0.3e-9, -0.25), (0.0, 0.05)])
def test_a_sampler_opening_after_the_peak_reads_positive(sink_on, after):
    figures = settle_figures(sink_on=sink_on)
    assert figures["hs_open_after_peak_ns"] == pytest.approx([after] * 10, abs=1e-3)


def test_the_slope_is_taken_over_0p2_ns_before_the_opening():
    # With the sink on as DCH rises, RAMP falls by 1 mV over the next step,
    # and S_HS opens half way down it. The 0.2 ns before the opening hold
    # 0.15 ns of the charge and 0.05 ns of that fall.
    figures = settle_figures(sink_on=0.0)
    charge = (1.2 - 0.9002) / (91e-9 - STEP)
    slope = (-0.0005 + charge * 0.15e-9) / 0.2e-9 * 1e-6
    assert slope == pytest.approx(-0.026, abs=1e-3)
    assert figures["hs_open_slope_mv_per_ns"] == pytest.approx([slope] * 10, rel=1e-3)


def test_the_valley_opening_follows_the_sink_turning_off():
    # The sink turns off 0.2 ns after DCH falls, so RAMP turns over that much later.
    figures = settle_figures(sink_off=0.2e-9)
    assert figures["ls_open_after_valley_ns"] == pytest.approx([(LS_OPEN - 0.2e-9) * 1e9] * 10, abs=1e-3)
