"""Settling of the peak and valley loops against their second-order model, from settle runs.

python3 -m clampedramp.ramp.settling [--doc FILE] FOLDER...
"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

from . import measure
from .tables import InputError, write_doc

BEGIN = "<!-- BEGIN SETTLING: written by python3 -m clampedramp.ramp.settling -->"
END = "<!-- END SETTLING -->"
# The complementary gate of a hold switch moves both of its nodes from about
# 0.25 ns before its control crosses half the supply, so every node is read
# this long before the edge.
GUARD = 0.4e-9
START_BAND = 0.020
FINAL_BAND = 0.001
FINAL_PERIODS = 5
LEAST_PERIODS = 6
LEAST_POINTS = 4
SHOWN = 10
HORIZON = 100000
FOLDER = re.compile(r"(?P<corner>.+)_extra_ns_(?P<delay>\d+(?:\.\d*)?)")
LINE = re.compile(r"(\w+)\s*=\s*(\S+)")


class SettlingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    name: str
    figure: str               # every extreme in post.log
    edge: int                 # the DCH edge that ends the sample, 0 rising and 1 falling
    switch: str
    sampler: str
    hold: str
    threshold: str
    reference: float


LOOPS = (Loop("peak", "every_peak_v", 0, "hh", "chs", "chh", "vhp", measure.VH),
         Loop("valley", "every_valley_v", 1, "lh", "cls", "clh", "vlp", measure.VL))


@dataclasses.dataclass(frozen=True)
class Fit:
    slope: float
    intercept: float
    residual: float           # rms, V
    spread: float             # rms of the fitted values, V
    first: int
    last: int


@dataclasses.dataclass(frozen=True)
class Result:
    loop: str
    share: Fit
    gain: Fit
    radius: float
    angle: float
    start: int
    final: float
    measured: list            # deviation from the final value from the start period on, V
    predicted: list
    measured_count: int       # periods from the start to stay within FINAL_BAND, None if the run ends outside
    predicted_count: int      # None if the model does not settle

    @property
    def h(self):
        return self.share.slope

    @property
    def k(self):
        return -self.gain.slope


# INPUT
def read_post(path):
    """{name: [values]} from the name = value lines that measure prints."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SettlingError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise SettlingError(f"{path}: not text") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.fullmatch(line.strip())
        try:
            value = float(found[2]) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SettlingError(f"{path}:{number}: unparsed line {line.strip()!r}")
        figures.setdefault(found[1], []).append(value)
    for loop in LOOPS:
        if loop.figure not in figures:
            raise SettlingError(f"{path}: no {loop.figure} lines")
    return figures


def run_periods(wave, level):
    """(DCH rising, DCH falling) of the periods that measure settle reports."""
    time = wave["time"]
    enable = measure.edges(time, wave["en"], True, level)
    if not len(enable):
        raise SettlingError("EN never rises")
    ls_close = measure.edges(time, wave["ls"], True, level)
    hs_close = measure.edges(time, wave["hs"], True, level)
    return [(rise, fall) for rise, fall in measure.periods(wave, float(enable[0]), level)
            if numpy.any(ls_close > rise) and numpy.any(hs_close > rise)]


def samples(wave, pairs, loop, level):
    """Arrays of S, V_hold and V' of each period.

    S and V' are read before the hold switch closes after the period's DCH
    edge, V_hold before it opens. Only the last period may lack the opening,
    or both edges, where the run ends first."""
    time = wave["time"]
    closes = measure.edges(time, wave[loop.switch], True, level)
    opens = measure.edges(time, wave[loop.switch], False, level)
    sample, hold, threshold = [], [], []
    for index, pair in enumerate(pairs):
        edge = pair[loop.edge]
        last = index == len(pairs) - 1
        bound = pair[1] if loop.edge == 0 else (time[-1] if last else pairs[index + 1][0])
        if last and not numpy.any(closes > edge):
            break
        closing = measure.first_after(closes, edge)
        if closing >= bound or closing - edge <= GUARD:
            raise SettlingError(f"{loop.name} period {index}: no hold switch closes between "
                                f"{(edge + GUARD) * 1e9:.2f} ns and {bound * 1e9:.2f} ns")
        sample.append(measure.last_sample(time, wave[loop.sampler], closing - GUARD))
        threshold.append(measure.last_sample(time, wave[loop.threshold], closing - GUARD))
        if last and not numpy.any(opens > closing):
            break
        opening = measure.first_after(opens, closing)
        if opening - closing <= GUARD:
            raise SettlingError(f"{loop.name} period {index}: the hold switch opens {(opening - closing) * 1e9:.2f} ns "
                                f"after it closes, within the {GUARD * 1e9:.1f} ns read before an edge")
        hold.append(measure.last_sample(time, wave[loop.hold], opening - GUARD))
    return numpy.array(sample), numpy.array(hold), numpy.array(threshold)


# FITS
def line_fit(x, y, first, last, what):
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if len(x) < LEAST_POINTS:
        raise SettlingError(f"{what}: {len(x)} usable points, at least {LEAST_POINTS} are needed")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise SettlingError(f"{what}: a value is not a number")
    if numpy.ptp(x) == 0:
        raise SettlingError(f"{what}: every point has the same abscissa")
    matrix = numpy.column_stack([x, numpy.ones_like(x)])
    (slope, intercept), *_ = numpy.linalg.lstsq(matrix, y, rcond=None)
    residual = math.sqrt(numpy.mean((y - matrix @ [slope, intercept]) ** 2))
    if not all(map(math.isfinite, (slope, intercept, residual))):
        raise SettlingError(f"{what}: the fit is not a number")
    return Fit(float(slope), float(intercept), residual, math.sqrt(numpy.mean(y ** 2)), first, last)


def fit_share(sample, hold, first, what="h"):
    """V_hold[n] - V_hold[n-1] = h (S[n] - V_hold[n-1]) + c over n = first, first + 1, ..."""
    first = max(first, 1)
    n = numpy.arange(first, len(hold))
    fit = line_fit(sample[n] - hold[n - 1], hold[n] - hold[n - 1], first, len(hold) - 1, what)
    if fit.slope <= 0:
        raise SettlingError(f"{what}: the share comes out at {fit.slope:.3g}")
    return fit


def fit_gain(threshold, hold, reference, first, what="k"):
    """V'[n+1] - V'[n] = -k (V_hold[n] - reference) + c over n = first, first + 1, ..."""
    # Both Gm stages lower their V' for a held value above their reference,
    # so k has the same sign in both loops.
    n = numpy.arange(first, min(len(hold), len(threshold) - 1))
    fit = line_fit(hold[n] - reference, threshold[n + 1] - threshold[n], first, first + len(n) - 1, what)
    if fit.slope >= 0:
        raise SettlingError(f"{what}: the gain comes out at {-fit.slope:.3g}")
    return fit


# MODEL
def polynomial(h, k):
    return [1.0, -(2 - h - k * h), 1 - h]


def pole(h, k):
    """Radius and angle in degrees of the root of largest magnitude."""
    roots = numpy.roots(polynomial(h, k))
    root = roots[numpy.argmax(numpy.abs(roots))]
    return float(abs(root)), float(abs(math.degrees(numpy.angle(root))))


def recursion(error, state, h, k, count):
    """e[n] for count periods from e and x of the first."""
    errors = [error]
    for _ in range(count - 1):
        state = (1 - h) * state + h * error
        error = error - k * state
        errors.append(error)
    return errors


def settle_count(deviations, band=FINAL_BAND):
    """Periods until the deviation stays within band, None if the last one is outside."""
    outside = [index for index, deviation in enumerate(deviations) if abs(deviation) > band]
    if outside and outside[-1] == len(deviations) - 1:
        return None
    return outside[-1] + 1 if outside else 0


def predicted_count(error, state, h, k, radius, least):
    if radius >= 1:
        return None
    periods = min(least + (math.ceil(math.log(1e-9) / math.log(radius)) if radius > 1e-3 else 10), HORIZON)
    count = settle_count(recursion(error, state, h, k, periods))
    if count is None:
        raise SettlingError(f"the model with h {h:.3g} and k {k:.3g} has not settled after {periods} periods")
    return count


# ANALYSIS
def analyse_loop(loop, extremes, sample, hold, threshold):
    extremes = numpy.asarray(extremes, float)
    final = float(numpy.mean(extremes[-FINAL_PERIODS:]))
    error = extremes - final
    # The first period has no earlier hold value, and in the peak loop it
    # shares the preset rather than a sample.
    start = next((n for n in range(1, len(error)) if abs(error[n]) < START_BAND), None)
    if start is None:
        raise SettlingError(f"{loop.name}: no period after the first comes within {START_BAND * 1e3:.0f} mV "
                            "of the final value")
    if start >= len(hold):
        raise SettlingError(f"{loop.name}: period {start} has no hold value")

    # FITS FROM THE START PERIOD ON
    share = fit_share(sample, hold, start, f"{loop.name} h")
    gain = fit_gain(threshold, hold, loop.reference, start, f"{loop.name} k")
    h, k = share.slope, -gain.slope
    radius, angle = pole(h, k)

    # PREDICTION FROM THE MEASURED STATE
    state = hold[start - 1] - numpy.mean(hold[-FINAL_PERIODS:])
    measured = [float(value) for value in error[start:]]
    predicted = recursion(measured[0], state, h, k, len(measured))
    if not all(map(math.isfinite, predicted)):
        raise SettlingError(f"{loop.name}: the prediction is not a number")
    return Result(loop.name, share, gain, radius, angle, start, final, measured, predicted, settle_count(measured),
                  predicted_count(measured[0], state, h, k, radius, len(measured)))


def analyse(folder, vdd):
    folder = pathlib.Path(folder)
    post = read_post(folder / "post.log")
    try:
        wave = measure.read(folder / "settle.txt", measure.SETTLE_COLUMNS)
        pairs = run_periods(wave, vdd / 2)
        if len(pairs) < LEAST_PERIODS:
            raise SettlingError(f"{folder}: {len(pairs)} periods after EN, at least {LEAST_PERIODS} are needed")
        results = []
        for loop in LOOPS:
            if len(post[loop.figure]) != len(pairs):
                raise SettlingError(f"{folder}: {len(post[loop.figure])} values of {loop.figure} for "
                                    f"{len(pairs)} periods in settle.txt")
            found = samples(wave, pairs, loop, vdd / 2)
            if len(found[1]) < len(pairs) - 1:
                raise SettlingError(f"{folder}: {loop.name} hold values in {len(found[1])} of {len(pairs)} periods")
            results.append(analyse_loop(loop, post[loop.figure], *found))
    except measure.MeasureError as error:
        raise SettlingError(f"{folder}: {error}") from None
    except SettlingError as error:
        text = str(error)
        raise SettlingError(text if text.startswith(str(folder)) else f"{folder}: {text}") from None
    return results


# REPORT
def count_text(count, never):
    return never if count is None else str(count)


def lines_of(folder, result):
    share, gain = result.share, result.gain
    lines = [f"{folder} {result.loop}: h {result.h:.3f} (periods {share.first} to {share.last}, residual "
             f"{share.residual * 1e3:.3f} mV of {share.spread * 1e3:.3f} mV rms), k {result.k:.3f} (periods "
             f"{gain.first} to {gain.last}, residual {gain.residual * 1e3:.3f} mV of {gain.spread * 1e3:.3f} mV rms), "
             f"pole radius {result.radius:.3f} at {result.angle:.1f} degrees",
             f"  final {result.final:.5f} V, start period {result.start}",
             "  period  measured (mV)  predicted (mV)"]
    for index, (measured, predicted) in enumerate(zip(result.measured, result.predicted)):
        lines.append(f"  {result.start + index:6d}  {measured * 1e3:13.3f}  {predicted * 1e3:14.3f}")
    lines.append(f"  periods to stay within {FINAL_BAND * 1e3:.0f} mV: measured "
                 f"{count_text(result.measured_count, 'not within the run')}, predicted "
                 f"{count_text(result.predicted_count, 'never')}")
    return lines


def millivolts(value):
    text = f"{value * 1e3:.1f}"
    return "0.0" if text == "-0.0" else text


def place(folder):
    found = FOLDER.fullmatch(pathlib.Path(folder).name)
    if not found:
        raise SettlingError(f"{folder}: the folder name is not CORNER_extra_ns_DELAY")
    return found["corner"], f"{float(found['delay']):g}"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def block(runs):
    """The marked section of the document, from [(folder, [Result])]."""
    places = [place(folder) for folder, _ in runs]
    numbered = len(set(places)) < len(places)
    names = ", ".join(f"`{folder}`" for folder, _ in runs)
    lead = ["Run"] * numbered + ["Corner", "Extra delay (ns)", "Loop"]
    summary = [row(lead + ["h", "k", "k residual (mV)", "Pole radius", "Pole angle (deg)",
                           "Periods to 1 mV, measured", "Periods to 1 mV, predicted"])]
    summary.append(row(["---"] * (len(lead) + 7)))
    deviations = [row(lead + ["n0", "At n0"] + [f"n0+{index}" for index in range(1, SHOWN)])]
    deviations.append(row(["---"] * (len(lead) + 1 + SHOWN)))
    for number, ((folder, results), (corner, delay)) in enumerate(zip(runs, places), 1):
        for result in results:
            cells = [str(number)] * numbered + [corner, delay, result.loop]
            summary.append(row(cells + [f"{result.h:.3f}", f"{result.k:.3f}", f"{result.gain.residual * 1e3:.2f}",
                                        f"{result.radius:.3f}", f"{result.angle:.0f}",
                                        count_text(result.measured_count, "not in the run"),
                                        count_text(result.predicted_count, "never")]))
            pairs = [f"{millivolts(measured)}/{millivolts(predicted)}"
                     for measured, predicted in list(zip(result.measured, result.predicted))[:SHOWN]]
            deviations.append(row(cells + [str(result.start)] + pairs + ["-"] * (SHOWN - len(pairs))))
    order = " (numbered in this order)" if numbered else ""
    text = (f"Figures from `python3 -m clampedramp.ramp.settling` on the settle runs in {names}{order}. "
            f"We fit h and k over the periods from n0, the first period after the first whose peak or valley lies within "
            f"{START_BAND * 1e3:.0f} mV of its final value, and the second table gives the deviation from that final value "
            f"in mV, measured/predicted, over the {SHOWN} periods from n0.")
    return "\n".join([BEGIN, "", text, ""] + summary + [""] + deviations + ["", END])


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.settling",
                                     description="Fit the sampled-loop model to settle runs and compare its settling.")
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        runs = []
        for folder in args.folders:
            results = analyse(folder, vdd)
            for result in results:
                print("\n".join(lines_of(folder.name, result)))
            runs.append((folder, results))
        if args.doc:
            write_doc(args.doc, block(runs), BEGIN, END)
    except (SettlingError, InputError, ValueError) as error:
        print(f"settling failed: {error}")
        return 2
    if args.doc:
        print(f"{args.doc}: settling tables written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
