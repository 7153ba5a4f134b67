"""Synthetic ramp waveforms in the layout of the benches' wrdata tables."""

import numpy

STEP = 0.1e-9
EN_AT = 20e-9
VDD = 1.8


def sawtooth(periods, peaks, valleys, start=100e-9, discharge=10e-9, tail=60e-9):
    """RAMP rising from each valley to the next peak, then falling while DCH is high."""
    times, ramp, dch = [0.0], [valleys[0]], [0.0]
    moment = start
    times.append(moment)
    ramp.append(valleys[0])
    dch.append(0.0)
    for k, period in enumerate(periods):
        rise = moment + period - discharge
        fall = moment + period
        times += [rise, rise + STEP, fall, fall + STEP]
        ramp += [peaks[k], peaks[k] - 0.001, valleys[k + 1], valleys[k + 1] + 0.0002]
        dch += [0.0, VDD, VDD, 0.0]
        moment = fall
    times.append(moment + tail)
    ramp.append(valleys[-1] + 0.1)
    dch.append(0.0)
    grid = numpy.arange(0.0, times[-1], STEP)
    return grid, numpy.interp(grid, times, ramp), numpy.interp(grid, times, dch)


def settle_table(periods, peaks, valleys, current=20e-6):
    time, ramp, dch = sawtooth(periods, peaks, valleys)

    # Sampler phases: HS closed while charging, LS while discharging, each
    # reconnecting 3 ns after its edge.
    falling = numpy.diff(dch, prepend=dch[0]) < 0
    rising = numpy.diff(dch, prepend=dch[0]) > 0
    hs = numpy.where(dch > 0, 0.0, VDD)
    ls = numpy.where(dch > 0, VDD, 0.0)
    for edge in time[falling]:
        hs[(time >= edge) & (time < edge + 3e-9)] = 0.0
    for edge in time[rising]:
        ls[(time >= edge) & (time < edge + 3e-9)] = 0.0
    en = numpy.where(time > EN_AT, VDD, 0.0)
    columns = [ramp, dch, numpy.full_like(time, -current), ramp, ramp, ramp, ramp,
               numpy.full_like(time, 1.17), numpy.full_like(time, 1.0), hs, ls, en]
    return numpy.column_stack([part for column in columns for part in (time, column)])


def conventional_table(swing, charge_slope=3.3e6, discharge_slope=30e6, count=7):
    peak = 0.9 + swing
    charge = swing / charge_slope
    discharge = swing / discharge_slope
    periods = [charge + discharge] * count
    time, ramp, dch = sawtooth(periods, [peak] * count, [0.9] * (count + 1), discharge=discharge)
    columns = [ramp, dch, numpy.full_like(time, -20e-6)]
    return numpy.column_stack([part for column in columns for part in (time, column)])
