"""Bench figures against a run of the same decks with a finer maximum step.

python3 -m clampedramp.reference --bench VALUES --fine VALUES [--bench ... --fine ...] [--limits FILE] [--doc FILE] [--command TEXT]
"""

import argparse
import dataclasses
import pathlib
import sys

from .tables import InputError, read_limits, read_values

BEGIN = "<!-- BEGIN REFERENCE: written by python3 -m clampedramp.reference -->"
END = "<!-- END REFERENCE -->"
STEP = "max_step_ns"
TOLERANCE_MV = 1.0
SCALE = {"V": 1e3, "mV": 1.0}
# Rows whose figures the settle and conventional decks print, with the worst of each place.
ROWS = {"peak": max, "valley": min, "peak_delayed": max, "valley_delayed": min, "delay_sensitivity": min}


@dataclasses.dataclass(frozen=True)
class Comparison:
    row: str
    place: tuple
    period_mv: float          # largest change of one value
    worst_mv: float           # change of the value that the row judges

    @property
    def within(self):
        return self.period_mv <= TOLERANCE_MV


# READING
def grouped(values, limits, fine):
    """{(row, place without the step): [values in order]}, from one run."""
    groups = {}
    for value in values:
        if value.row not in ROWS:
            continue
        corner, conditions = value.place
        stepped = [text for name, text in conditions if name == STEP]
        if fine and not stepped:
            raise InputError(f"{value.row} at {value.where}: the reference run gives no {STEP}")
        if not fine and stepped:
            raise InputError(f"{value.row} at {value.where}: the bench run sets {STEP}")
        if limits[value.row].unit not in SCALE:
            raise InputError(f"{value.row}: unit {limits[value.row].unit!r} is not V or mV")
        place = (corner, tuple(condition for condition in conditions if condition[0] != STEP))
        groups.setdefault((value.row, place), []).append(value.value * SCALE[limits[value.row].unit])
    if not groups:
        raise InputError("no peak, valley or growth figure in the values")
    return groups


def compare(bench, fine):
    """One Comparison for each row and place of the bench run, which the reference run must have too."""
    if missing := sorted(set(bench) - set(fine)):
        raise InputError(f"the reference run has no {missing[0][0]} at {missing[0][1][0]}")
    if extra := sorted(set(fine) - set(bench)):
        raise InputError(f"the bench run has no {extra[0][0]} at {extra[0][1][0]}")
    found = []
    for (row, place), numbers in bench.items():
        reference = fine[(row, place)]
        if len(numbers) != len(reference):
            raise InputError(f"{row} at {place[0]}: {len(numbers)} values against {len(reference)} in the reference")
        period = max(abs(a - b) for a, b in zip(numbers, reference))
        worst = ROWS[row](numbers) - ROWS[row](reference)
        found.append(Comparison(row, place, period, worst))
    return found


# REPORT
def fine_step(values):
    """The one maximum step of the reference run, in ns."""
    steps = {text for value in values if value.row in ROWS for name, text in value.place[1] if name == STEP}
    if len(steps) != 1:
        raise InputError(f"the reference run gives {len(steps)} values of {STEP}, one is expected")
    return steps.pop()


def table(found, command, step):
    lines = [BEGIN, "",
             f"Figures from `{command}`, each place against the same decks with a {step} ns maximum step. "
             f"A bench passes where no value moves by more than {TOLERANCE_MV:g} mV.", "",
             "| Row | Corner | Conditions | Largest change of a value (mV) | Change of the row's worst value (mV) | Within 1 mV |",
             "| --- | --- | --- | --- | --- | --- |"]
    for item in sorted(found, key=lambda item: (list(ROWS).index(item.row), item.place)):
        corner, conditions = item.place
        words = ", ".join(f"{name}={text}" for name, text in conditions) or "none"
        lines.append(f"| {item.row} | {corner} | {words} | {item.period_mv:.2f} | {item.worst_mv:+.2f} | "
                     f"{'yes' if item.within else 'no, a listed miss'} |")
    return "\n".join(lines + ["", END])


def replace(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise InputError("the document needs one BEGIN REFERENCE and one END REFERENCE marker, in that order")
    return text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.reference")
    parser.add_argument("--bench", type=pathlib.Path, action="append", required=True)
    parser.add_argument("--fine", type=pathlib.Path, action="append", required=True)
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/ramp.limits.toml"))
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--command", default="make reference")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        bench = grouped([value for path in args.bench for value in read_values(path, limits)[0]], limits, fine=False)
        reference = [value for path in args.fine for value in read_values(path, limits)[0]]
        fine = grouped(reference, limits, fine=True)
        found = compare(bench, fine)
        block = table(found, args.command, fine_step(reference))
        if args.doc:
            args.doc.write_text(replace(args.doc.read_text(), block))
    except (InputError, OSError) as error:
        print(f"reference failed: {error}")
        return 2
    print(block)
    misses = [item for item in found if not item.within]
    for item in misses:
        print(f"MISS {item.row} at {item.place[0]} {dict(item.place[1])}: {item.period_mv:.2f} mV")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
