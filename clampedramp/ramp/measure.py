"""Figures of the ramp's benches from the waveforms their decks write.

python3 -m clampedramp.ramp.measure settle|powerup|conventional [FOLDER]
"""

import os
import pathlib
import sys

import numpy

VH = 1.2
VL = 0.9
WINDOW = 0.010
MEASURED = 10
WARMUP = 2
BEFORE_PEAK = 10e-9                # the peak is searched from here before DCH rises
BEFORE_VALLEY = 5e-9
AFTER_VALLEY = 5e-9                # and the valley up to here after DCH falls
FIT_BEFORE = 1e-9                  # the slope of RAMP is fitted over this time before a reconnection
STEP_AFTER = 2e-9                  # and its step is searched over this time after it
CHARGE_MARGIN = 2e-9               # the charge phase is judged from here after DCH falls to here before it rises
CHARGE_SPAN = 2e-9                 # in changes of RAMP over this time
CHARGE_GRID = 0.1e-9
SLOPE_BEFORE = 0.2e-9              # the slope of RAMP at a sampler's opening is taken over this time before it
SETTLE_COLUMNS = ["ramp", "dch", "isupply", "chs", "cls", "chh", "clh", "vhp", "vlp", "hs", "ls", "en",
                  "lh", "hh", "vl"]
CONVENTIONAL_COLUMNS = ["ramp", "dch", "isupply"]
DELAYS_NS = (0, 1, 2)


class MeasureError(Exception):
    pass


# INPUT
def read(path, names):
    """A wrdata table: a time column before every vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from None
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if table.shape[0] < 10:
        raise MeasureError(f"{path}: only {table.shape[0]} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    wave = {"time": time}
    for k, name in enumerate(names):
        wave[name] = table[:, 2 * k + 1]
    return wave


def edges(time, signal, rising, level):
    """Times where the signal crosses level, linearly interpolated."""
    above = signal >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def extreme_at(time, signal, start, stop, highest):
    """(time, value) of the highest or lowest sample between start and stop."""
    part = numpy.nonzero((time >= start) & (time <= stop))[0]
    if not len(part):
        raise MeasureError(f"no sample between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    index = part[numpy.argmax(signal[part]) if highest else numpy.argmin(signal[part])]
    return float(time[index]), float(signal[index])


def extreme(time, signal, start, stop, highest):
    return extreme_at(time, signal, start, stop, highest)[1]


def first_after(moments, moment):
    later = moments[moments > moment]
    if not len(later):
        raise MeasureError(f"no edge after {moment * 1e9:.2f} ns")
    return float(later[0])


def last_sample(time, signal, moment):
    """The last sample at or before moment."""
    return float(signal[numpy.searchsorted(time, moment, side="right") - 1])


# PERIODS
def periods(wave, start, level):
    """(DCH rising, DCH falling) for every complete discharge after start."""
    time = wave["time"]
    rises = edges(time, wave["dch"], True, level)
    falls = edges(time, wave["dch"], False, level)
    rises = rises[rises > start]
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pairs.append((float(rise), float(after[0])))
    return pairs


def extremes(wave, pairs, peak_until, valley_after=AFTER_VALLEY):
    """Peak and valley of each period, the peak searched up to a reconnection edge."""
    time, ramp = wave["time"], wave["ramp"]
    found = []
    for rise, fall in pairs:
        peak = extreme(time, ramp, rise - BEFORE_PEAK, peak_until(rise), True)
        valley = extreme(time, ramp, fall - BEFORE_VALLEY, fall + valley_after, False)
        found.append((rise, fall, peak, valley))
    return found


# RECONNECTION STEPS
def step(time, ramp, moment, until):
    """Largest departure of RAMP between moment and until from the line fitted just before moment."""
    before = (time >= moment - FIT_BEFORE) & (time <= moment)
    after = (time > moment) & (time <= until)
    if numpy.count_nonzero(before) < 3 or not numpy.any(after):
        raise MeasureError(f"too few samples around the reconnection at {moment * 1e9:.2f} ns")

    # Times relative to the edge keep the fit well conditioned late in a run.
    line = numpy.polyfit(time[before] - moment, ramp[before], 1)
    trend = numpy.polyval(line, time[after] - moment)
    return float(numpy.max(numpy.abs(ramp[after] - trend)))


def reconnection_steps(wave, rises, level):
    """Steps of RAMP where C_LS and C_HS rejoin it after each peak."""
    time, ramp = wave["time"], wave["ramp"]
    found = {}
    for name in ("ls", "hs"):
        closes = edges(time, wave[name], True, level)
        found[name] = [step(time, ramp, first_after(closes, rise), first_after(closes, rise) + STEP_AFTER)
                       for rise in rises]
    return found


# CHARGE PHASE
def charge_step(time, ramp, start, stop):
    """Largest change of RAMP over CHARGE_SPAN between start and stop, less the median change."""
    grid = numpy.arange(start, stop - CHARGE_SPAN, CHARGE_GRID)
    inside = numpy.count_nonzero((time >= start) & (time <= stop))
    if len(grid) < 10 or inside < 3:
        raise MeasureError(f"too few samples in the charge phase from {start * 1e9:.2f} ns")
    change = numpy.interp(grid + CHARGE_SPAN, time, ramp) - numpy.interp(grid, time, ramp)
    return float(numpy.max(numpy.abs(change - numpy.median(change))))


# HOLD EDGES
def hold_edge(closes, opening, reconnections):
    """The first closing of a hold switch after its sampling switch opens, before that capacitor reconnects."""
    edge = first_after(closes, opening)
    if edge >= first_after(reconnections, opening):
        raise MeasureError(f"no hold switch closes between {opening * 1e9:.2f} ns and the reconnection")
    return edge


# SETTLE
def settle(wave, vdd):
    time = wave["time"]
    level = vdd / 2
    enable = edges(time, wave["en"], True, level)
    if not len(enable):
        raise MeasureError("EN never rises")
    start = float(enable[0])

    # The search for the peak stops where the first sampling capacitor
    # rejoins RAMP after it, because RAMP steps there.
    ls_close = edges(time, wave["ls"], True, level)
    hs_close = edges(time, wave["hs"], True, level)
    # A period whose reconnection edges fall after the end of the run is not complete.
    pairs = [(rise, fall) for rise, fall in periods(wave, start, level)
             if numpy.any(ls_close > rise) and numpy.any(hs_close > rise)]
    if len(pairs) < MEASURED + 1:
        raise MeasureError(f"only {len(pairs)} periods after EN, at least {MEASURED + 1} are needed")
    def peak_until(rise):
        return min(first_after(ls_close, rise), first_after(hs_close, rise))

    found = extremes(wave, pairs, peak_until)

    # LAST PERIODS
    measured = found[-MEASURED - 1:-1]
    first, last = measured[0][0], found[-1][0]
    part = (time >= first) & (time <= last)
    supply = -numpy.trapezoid(wave["isupply"][part], time[part]) / (time[part][-1] - time[part][0])
    figures = {
        "peak_v": [peak for _, _, peak, _ in measured],
        "valley_v": [valley for _, _, _, valley in measured],
        "supply_ua": [supply * 1e6],
        "freq_mhz": [MEASURED / (last - first) / 1e6],
    }
    inside = [abs(peak - VH) <= WINDOW and abs(valley - VL) <= WINDOW for _, _, peak, valley in found]
    figures["in_window"] = [1 if all(inside[-MEASURED - 1:-1]) else 0]

    # START-UP
    # Settled means every period up to the last measured one is inside the
    # window; the time is taken at the valley that ends the first of them.
    judged = inside[:-1]
    if judged[-1]:
        settled = len(judged)
        while settled > 0 and judged[settled - 1]:
            settled -= 1
        figures["startup_us"] = [(found[settled][1] - start) * 1e6]

    # HELD SAMPLES AGAINST THE EXTREMES
    # A sample is read where its share begins, because the sampling switch
    # still steps the capacitor for a while after it opens.
    hs_open = edges(time, wave["hs"], False, level)
    ls_open = edges(time, wave["ls"], False, level)
    hh_close = edges(time, wave["hh"], True, level)
    lh_close = edges(time, wave["lh"], True, level)
    figures["held_peak_error_mv"] = []
    figures["held_valley_error_mv"] = []
    for rise, fall, peak, valley in measured:
        opening = first_after(hs_open, rise - BEFORE_PEAK)
        held_peak = last_sample(time, wave["chs"], hold_edge(hh_close, opening, hs_close))
        opening = first_after(ls_open, fall - BEFORE_VALLEY)
        held_valley = last_sample(time, wave["cls"], hold_edge(lh_close, opening, ls_close))
        figures["held_peak_error_mv"].append((held_peak - peak) * 1e3)
        figures["held_valley_error_mv"].append((held_valley - valley) * 1e3)

    # SAMPLER OPENINGS
    # Time from each extreme to the opening of its sampler, positive when the
    # sampler opens after it, and the slope of RAMP just before the opening.
    ramp = wave["ramp"]
    names = ("hs_open_after_peak_ns", "hs_open_slope_mv_per_ns", "ls_open_after_valley_ns", "ls_open_slope_mv_per_ns")
    for name in names:
        figures[name] = []
    for rise, fall, _, _ in measured:
        peak_time, _ = extreme_at(time, ramp, rise - BEFORE_PEAK, peak_until(rise), True)
        valley_time, _ = extreme_at(time, ramp, fall - BEFORE_VALLEY, fall + AFTER_VALLEY, False)
        openings = (first_after(hs_open, rise - BEFORE_PEAK), first_after(ls_open, fall - BEFORE_VALLEY))
        for (after, slope), opening, moment in zip((names[:2], names[2:]), openings, (peak_time, valley_time)):
            figures[after].append((opening - moment) * 1e9)
            change = numpy.interp(opening, time, ramp) - numpy.interp(opening - SLOPE_BEFORE, time, ramp)
            figures[slope].append(change / SLOPE_BEFORE * 1e-6)

    # STEPS AT THE RECONNECTIONS
    steps = reconnection_steps(wave, [rise for rise, _, _, _ in measured], level)
    figures["step_mv"] = [max(steps["ls"] + steps["hs"]) * 1e3]
    figures["step_ls_mv"] = [max(steps["ls"]) * 1e3]
    figures["step_hs_mv"] = [max(steps["hs"]) * 1e3]

    # STRAIGHT CHARGE PHASE
    # Each measured valley up to the next peak, which the run always has.
    index = len(found) - MEASURED - 1
    figures["charge_step_mv"] = [max(charge_step(time, wave["ramp"], found[k][1] + CHARGE_MARGIN,
                                                 found[k + 1][0] - CHARGE_MARGIN)
                                     for k in range(index, index + MEASURED)) * 1e3]

    # PRESET
    # With EN low the preset holds C_LS at VL, and VL must not move under that load.
    index = numpy.searchsorted(time, start, side="left") - 1
    if index < 1:
        raise MeasureError("EN rises at the first sample, so no sample shows the preset")
    preset = max(abs(wave["vl"][index] - VL), abs(wave["cls"][index] - VL))
    figures["preset_error_mv"] = [preset * 1e3]

    figures["every_peak_v"] = [peak for _, _, peak, _ in found]
    figures["every_valley_v"] = [valley for _, _, _, valley in found]
    return figures


# CONVENTIONAL
def slope(time, ramp, start, stop):
    part = (time >= start) & (time <= stop)
    if numpy.count_nonzero(part) < 3:
        raise MeasureError(f"too few samples for a slope between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(numpy.polyfit(time[part], ramp[part], 1)[0])


def swing(wave, vdd):
    """Mean swing after the warm-up periods, and the slopes next to the extremes."""
    time, ramp = wave["time"], wave["ramp"]
    level = vdd / 2
    pairs = periods(wave, time[0], level)
    if len(pairs) < WARMUP + 2:
        raise MeasureError(f"only {len(pairs)} periods, at least {WARMUP + 2} are needed")
    pairs = pairs[WARMUP:]
    found = extremes(wave, pairs, lambda rise: rise + 3e-9, 3e-9)
    swings, charge, discharge = [], [], []
    for k, (rise, fall, peak, valley) in enumerate(found):
        swings.append(peak - valley)
        # Slopes over the last 40% of each phase, which is what an extra delay extends.
        length = fall - rise
        discharge.append(-slope(time, ramp, fall - 0.45 * length, fall - 0.05 * length))
        if k:
            previous = found[k - 1][1]
            span = rise - previous
            charge.append(slope(time, ramp, rise - 0.45 * span, rise - 0.05 * span))
    return float(numpy.mean(swings)), float(numpy.mean(charge)), float(numpy.mean(discharge))


def conventional(waves, vdd):
    results = [swing(wave, vdd) for wave in waves]
    figures = {f"swing_{delay}ns_mv": [result[0] * 1e3] for delay, result in zip(DELAYS_NS, results)}
    charge = numpy.mean([result[1] for result in results])
    discharge = numpy.mean([result[2] for result in results])
    growth = results[-1][0] - results[0][0]
    added = (DELAYS_NS[-1] - DELAYS_NS[0]) * 1e-9
    figures["charge_slope_mv_ns"] = [charge * 1e-6]
    figures["discharge_slope_mv_ns"] = [discharge * 1e-6]
    figures["growth_mv"] = [growth * 1e3]
    figures["growth_ratio"] = [growth / ((charge + discharge) * added)]
    return figures


# COMMAND
def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] not in ("settle", "powerup", "conventional") or len(args) > 2:
        print("usage: python3 -m clampedramp.ramp.measure settle|powerup|conventional [FOLDER]")
        return 2
    folder = pathlib.Path(args[1] if len(args) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if args[0] in ("settle", "powerup"):
            figures = settle(read(folder / f"{args[0]}.txt", SETTLE_COLUMNS), vdd)
        else:
            waves = [read(folder / f"conventional_{delay}.txt", CONVENTIONAL_COLUMNS) for delay in DELAYS_NS]
            figures = conventional(waves, vdd)
    except MeasureError as error:
        print(f"measure failed: {error}")
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
