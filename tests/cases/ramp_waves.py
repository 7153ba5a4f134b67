import numpy

STEP = 0.1e-9
EN_AT = 20e-9
VDD = 1.8
VL = 0.9

# Switch edges after their DCH edge, a delay tap being about 0.65 ns. Each
# lies halfway between two samples, so that no sample sits on an edge. S_HS
# rejoins later than it does in the ramp, so that the two steps can be told apart.
HS_OPEN = STEP / 2                 # after DCH rises
HH_CLOSE = 0.7e-9 + STEP / 2
LH_OPEN = 1.3e-9 + STEP / 2
HH_OPEN = 2.0e-9 + STEP / 2
LS_CLOSE = 2.7e-9 + STEP / 2
HS_CLOSE = 5.0e-9 + STEP / 2
LS_OPEN = 0.6e-9 + STEP / 2        # after DCH falls
LH_CLOSE = 1.9e-9 + STEP / 2
CHARGE_STEP_AT = 10e-9             # a step in the charge phase, after DCH falls
SINK_ON = 0.7e-9                   # the sink turns on one tap after DCH rises, on a sample


def discharges(periods, start=100e-9, discharge=10e-9):
    """(DCH rising, DCH falling) of every period."""
    falls = start + numpy.cumsum(periods)
    return list(zip(falls - discharge, falls))


def sawtooth(periods, peaks, valleys, start=100e-9, discharge=10e-9, tail=60e-9, sink_on=0.0, sink_off=0.0):
    """RAMP rising from each valley to the next peak, then falling while the sink is on.

    The sink turns on sink_on after DCH rises and off sink_off after it falls."""
    ramp_times, ramp = [0.0, start + sink_off], [valleys[0], valleys[0]]
    dch_times, dch = [0.0, start], [0.0, 0.0]
    for k, (rise, fall) in enumerate(discharges(periods, start, discharge)):
        dch_times += [rise, rise + STEP, fall, fall + STEP]
        dch += [0.0, VDD, VDD, 0.0]
        ramp_times += [rise + sink_on, rise + sink_on + STEP, fall + sink_off, fall + sink_off + STEP]
        ramp += [peaks[k], peaks[k] - 0.001, valleys[k + 1], valleys[k + 1] + 0.0002]
    end = start + sum(periods) + tail
    ramp_times.append(end)
    ramp.append(valleys[-1] + 0.1)
    dch_times.append(end)
    dch.append(0.0)
    grid = numpy.arange(0.0, end, STEP)
    return grid, numpy.interp(grid, ramp_times, ramp), numpy.interp(grid, dch_times, dch)


def switch(time, closes, opens, closed):
    """A switch control, high from each of its closing moments to the next opening."""
    count = closed + numpy.searchsorted(closes, time, side="right") - numpy.searchsorted(opens, time, side="right")
    return numpy.where(count > 0, VDD, 0.0)


def sampled(time, source, control, kick, kick_after):
    """A capacitor that follows source while its switch is closed and holds it after.

    The held value steps by kick once kick_after has passed since the last closed sample."""
    closed = control > 0
    index = numpy.arange(len(time))
    last = numpy.maximum.accumulate(numpy.where(closed, index, -1))
    held = source[numpy.maximum(last, 0)].copy()
    kicked = ~closed & (last >= 0) & (time - time[numpy.maximum(last, 0)] > kick_after)
    held[kicked] += kick
    return held


def settle_table(periods, peaks, valleys, current=20e-6, sink_on=SINK_ON, sink_off=0.0, ls_step=0.0,
                 hs_step=0.0, charge_step=0.0, kick=0.0, kick_after=0.5e-9, kicked=("chs", "cls"), vl=VL, preset=VL):
    """A settle table. ls_step and hs_step (one value, or one for each period) are
    pulses on RAMP over the first 0.5 ns after S_LS closes and the first nanosecond
    after S_HS closes, both after the peak. charge_step lifts RAMP from CHARGE_STEP_AT
    after each valley to the next peak. kick steps the held value of the capacitors
    named in kicked. vl is the VL node throughout and preset is C_LS while EN is low,
    when C_LH sits at 0.9 V."""
    time, ramp, dch = sawtooth(periods, peaks, valleys, sink_on=sink_on, sink_off=sink_off)
    rises, falls = numpy.array(discharges(periods)).T

    # SWITCH PHASES
    # S_HS and S_LH are closed before the first peak, as in every charge.
    hs = switch(time, rises + HS_CLOSE, rises + HS_OPEN, 1)
    ls = switch(time, rises + LS_CLOSE, falls + LS_OPEN, 0)
    hh = switch(time, rises + HH_CLOSE, rises + HH_OPEN, 0)
    lh = switch(time, falls + LH_CLOSE, rises + LH_OPEN, 1)
    en = numpy.where(time > EN_AT, VDD, 0.0)

    # STEPS AT THE RECONNECTIONS
    for moments, heights, length in ((rises + LS_CLOSE, ls_step, 0.5e-9), (rises + HS_CLOSE, hs_step, 1e-9)):
        for moment, height in zip(moments, numpy.broadcast_to(heights, len(periods))):
            ramp[(time > moment) & (time <= moment + length)] += height

    # STEPS IN THE CHARGE PHASE
    ends = list(rises[1:]) + [time[-1]]
    for fall, end, height in zip(falls, ends, numpy.broadcast_to(charge_step, len(periods))):
        ramp[(time > fall + CHARGE_STEP_AT) & (time < end)] += height

    # SAMPLING AND HOLD CAPACITORS
    # C_HS follows RAMP while S_HS is closed and C_LS while S_LS is, and each
    # hold node follows its sampling capacitor while its share is on.
    chs = sampled(time, ramp, hs, kick if "chs" in kicked else 0.0, kick_after)
    cls = sampled(time, ramp, ls, kick if "cls" in kicked else 0.0, kick_after)
    cls[en == 0] = preset
    chh = sampled(time, chs, hh, 0.0, 0.0)
    clh = sampled(time, cls, lh, 0.0, 0.0)
    clh[en == 0] = VL

    columns = [ramp, dch, numpy.full_like(time, -current), chs, cls, chh, clh,
               numpy.full_like(time, 1.17), numpy.full_like(time, 1.0), hs, ls, en, lh, hh,
               numpy.full_like(time, vl)]
    return numpy.column_stack([part for column in columns for part in (time, column)])


def conventional_table(swing, charge_slope=3.3e6, discharge_slope=30e6, count=7):
    peak = 0.9 + swing
    charge = swing / charge_slope
    discharge = swing / discharge_slope
    periods = [charge + discharge] * count
    time, ramp, dch = sawtooth(periods, [peak] * count, [0.9] * (count + 1), discharge=discharge)
    columns = [ramp, dch, numpy.full_like(time, -20e-6)]
    return numpy.column_stack([part for column in columns for part in (time, column)])
