"""Bench figures against a run of the same decks with a finer maximum step.

python3 -m clampedramp.ramp.reference --bench FOLDER --fine FOLDER [--bench ... --fine ...] [--doc FILE] [--command TEXT]

Each FOLDER is the --out folder of a signoff sim run. Every period's figure is
read from the post-processing output of each place, because the run's
values.csv keeps only the distinct values.
"""

import argparse
import dataclasses
import pathlib
import re
import sys

BEGIN = "<!-- BEGIN REFERENCE: written by python3 -m clampedramp.ramp.reference -->"
END = "<!-- END REFERENCE -->"
STEP = "max_step_ns"
TOLERANCE = "reltol"
# Figures compared, each with its scale to mV, tolerance in mV and worst value:
# a tenth of the window of the row that judges it.
FIGURES = {
    "peak_v": (1e3, 1.0, max),
    "valley_v": (1e3, 1.0, min),
    "growth_mv": (1.0, 1.0, min),
    "step_mv": (1.0, 0.3, max),
    "charge_step_mv": (1.0, 0.3, max),
}
LINE = re.compile(r"^(\w+) = (\S+)$")


class InputError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Comparison:
    figure: str
    place: str
    period_mv: float          # largest change of one value
    worst_mv: float           # change of the worst value

    @property
    def within(self):
        return self.period_mv <= FIGURES[self.figure][1]


# READING
def read_post(path):
    """{figure: [values]} from one place's post-processing output."""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = LINE.match(line.strip())
        if not found:
            raise InputError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise InputError(f"{path}:{number}: {found.group(2)!r} is not a number") from None
        figures.setdefault(found.group(1), []).append(value)
    return figures


def read_run(folder, fine):
    """{(bench, place): {figure: [values in mV]}} and the run's step settings."""
    posts = sorted(pathlib.Path(folder).glob("spec/*/*/post.log"))
    if not posts:
        raise InputError(f"{folder}: no spec/BENCH/PLACE/post.log")

    # The reference's settings stand before a Monte Carlo sample's suffix.
    settings = re.compile(rf"_{STEP}_([0-9.]+)(?:_{TOLERANCE}_([0-9.e+-]+))?(?=_sample_\d+$|$)")
    run, steps = {}, set()
    for path in posts:
        bench, place = path.parent.parent.name, path.parent.name
        stepped = settings.search(place)
        if fine and not stepped:
            raise InputError(f"{path.parent}: the reference run gives no {STEP}")
        if not fine and (stepped or f"_{TOLERANCE}_" in place):
            raise InputError(f"{path.parent}: the bench run sets {STEP} or {TOLERANCE}")
        if stepped:
            steps.add(stepped.groups())
            place = place[:stepped.start()] + place[stepped.end():]
        figures = {name: [value * FIGURES[name][0] for value in values]
                   for name, values in read_post(path).items() if name in FIGURES}
        if not figures:
            raise InputError(f"{path}: none of {', '.join(FIGURES)}")
        run[(bench, place)] = figures
    return run, steps


def compare(bench, fine):
    """One Comparison for each figure and place of the bench run, which the reference run must have too."""
    if missing := sorted(set(bench) - set(fine)):
        raise InputError(f"the reference run has no {missing[0][0]} at {missing[0][1]}")
    if extra := sorted(set(fine) - set(bench)):
        raise InputError(f"the bench run has no {extra[0][0]} at {extra[0][1]}")
    found = []
    for key, figures in bench.items():
        if set(figures) != set(fine[key]):
            raise InputError(f"{key[0]} at {key[1]}: the runs print different figures")
        for figure, numbers in figures.items():
            reference = fine[key][figure]
            if len(numbers) != len(reference):
                raise InputError(f"{figure} at {key[1]}: {len(numbers)} values against {len(reference)} in the reference")
            worst = FIGURES[figure][2]
            period = max(abs(a - b) for a, b in zip(numbers, reference))
            found.append(Comparison(figure, key[1], period, worst(numbers) - worst(reference)))
    return found


# REPORT
def table(found, command, setting):
    step, tolerance = setting
    finer = f"a {step} ns maximum step" + (f" and reltol {tolerance}" if tolerance else "")
    lines = [BEGIN, "",
             f"Figures from `{command}`, each period's value against the same deck with {finer}. "
             "A figure passes where no value moves by more than a tenth of the window of its row.", "",
             "| Figure | Place | Largest change of a value (mV) | Change of the worst value (mV) | Tolerance (mV) | Within |",
             "| --- | --- | --- | --- | --- | --- |"]
    for item in sorted(found, key=lambda item: (list(FIGURES).index(item.figure), item.place)):
        lines.append(f"| {item.figure} | {item.place} | {item.period_mv:.2f} | {item.worst_mv:+.2f} | "
                     f"{FIGURES[item.figure][1]:g} | {'yes' if item.within else 'no, a listed miss'} |")
    return "\n".join(lines + ["", END])


def replace(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise InputError("the document needs one BEGIN REFERENCE and one END REFERENCE marker, in that order")
    return text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.reference")
    parser.add_argument("--bench", type=pathlib.Path, action="append", required=True)
    parser.add_argument("--fine", type=pathlib.Path, action="append", required=True)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--command", default="make reference")
    args = parser.parse_args(argv)
    try:
        bench, fine, steps = {}, {}, set()
        for folder in args.bench:
            bench |= read_run(folder, fine=False)[0]
        for folder in args.fine:
            run, stepped = read_run(folder, fine=True)
            fine |= run
            steps |= stepped
        if len(steps) != 1:
            raise InputError(f"the reference runs give {len(steps)} settings of {STEP} and {TOLERANCE}, one is expected")
        found = compare(bench, fine)
        block = table(found, args.command, steps.pop())
        if args.doc:
            args.doc.write_text(replace(args.doc.read_text(), block))
    except (InputError, OSError) as error:
        print(f"reference failed: {error}")
        return 2
    print(block)
    misses = [item for item in found if not item.within]
    for item in misses:
        print(f"MISS {item.figure} at {item.place}: {item.period_mv:.2f} mV")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
