import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib

BEGIN = "<!-- BEGIN TABLES: written by python3 -m clampedramp.ramp.tables from signoff's spec/values.csv -->"
END = "<!-- END TABLES -->"
CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NETLISTS = {"schematic": "the schematic", "layout": "the extracted layout"}
CONDITIONS = {"extra_ns": "Extra delay (ns)"}

# COLUMNS
# Each column is (heading, rows that hold its figure, decimals). A place takes the first row that has values there.
SETTLE = (
    ("Peak (V)", ("peak", "peak_delayed"), 3),
    ("Valley (V)", ("valley", "valley_delayed"), 3),
    ("Supply (uA)", ("supply_current",), 1),
    ("Frequency (MHz)", ("frequency",), 1),
    ("Start-up (us)", ("startup",), 2),
    ("Charge step (mV)", ("charge_step",), 2),
    ("Reconnection step (mV)", ("step",), 1),
)
CONVENTIONAL = (
    ("growth_mv (mV)", ("delay_sensitivity",), 1),
    ("growth_ratio", ("delay_mechanism",), 3),
)
SIZES = (
    ("Area", ("area",), 0),
)
YIELD = "mismatch_yield"

WHERE = re.compile(r"(?P<corner>[^\s=,]+)(?P<conditions>(?: \w+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>mean|sigma|sigma/mean|3sigma) of (?P<samples>\d+) samples)?")
SIZE = re.compile(r"the bounding box of \S+")


class InputError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    stretch: bool = False
    unit: str = ""

    def outside(self, value):
        return self.low is not None and value < self.low or self.high is not None and value > self.high

    def text(self):
        bars = [f"{word} {bar:g}" for word, bar in (("min", self.low), ("max", self.high)) if bar is not None]
        return " and ".join(bars) or "no limit"


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    place: tuple
    value: float
    where: str
    sample: int = 0
    statistic: str = ""
    samples: int = 0


# READING
def read_limits(path):
    """Return {row: Limit} from the [[spec]] entries of a limits file."""
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("spec", [])
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a TOML file ({error})") from None
    limits = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise InputError(f"{path}: a [[spec]] entry has no name")
        bars = [entry.get("min"), entry.get("max")]
        if any(bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float))) for bar in bars):
            raise InputError(f"{path}: the limits of {name} are not numbers")
        limits[name] = Limit(*bars, bool(entry.get("stretch", False)), str(entry.get("unit", "")))
    if not limits:
        raise InputError(f"{path}: no [[spec]] rows")
    return limits


def parse_where(text):
    """Return (place, sample, statistic, samples). A place is (corner, ((name, value), ...)), or (text, ()) for a size."""
    if text is not None and SIZE.fullmatch(text):
        return (text, ()), 0, "", 0
    found = WHERE.fullmatch(text or "")
    if not found:
        raise InputError(f"unreadable place {text!r}: a corner and name=value words are expected")
    conditions = tuple(tuple(word.split("=", 1)) for word in found["conditions"].split())
    if len({name for name, _ in conditions}) < len(conditions):
        raise InputError(f"unreadable place {text!r}: a condition is given twice")
    return (found["corner"], conditions), int(found["sample"] or 0), found["statistic"] or "", int(found["samples"] or 0)


def read_values(path, limits):
    """Return ([Value], netlist kind) from signoff's values.csv, each row checked against the limits."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not a values table (columns row, where, value, unit, netlist)")
            values, kinds = [], []
            for line in reader:
                if None in line or None in line.values():
                    raise InputError(f"{path}: line {reader.line_num} does not have the header's columns")
                row = line["row"]
                if row not in limits:
                    raise InputError(f"{path}: row {row!r} is not in the limits file")
                if line["unit"] != limits[row].unit:
                    raise InputError(f"{path}: row {row} is in {line['unit']!r}, and the limits file gives {limits[row].unit!r}")
                try:
                    value = float(line["value"])
                except ValueError:
                    raise InputError(f"{path}: unreadable value {line['value']!r} on line {reader.line_num}") from None
                if not math.isfinite(value):
                    raise InputError(f"{path}: value {line['value']!r} on line {reader.line_num} is not finite")
                try:
                    place, sample, statistic, samples = parse_where(line["where"])
                except InputError as error:
                    raise InputError(f"{path}: line {reader.line_num}, {error}") from None
                values.append(Value(row, place, value, line["where"], sample, statistic, samples))
                kinds.append(line["netlist"])
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not text") from None
    except csv.Error as error:
        raise InputError(f"{path}: {error}") from None
    if not values:
        raise InputError(f"{path}: holds no values")
    if len(set(kinds)) > 1:
        raise InputError(f"{path}: values from several netlists ({', '.join(sorted(set(kinds)))})")
    if kinds[0] not in NETLISTS:
        raise InputError(f"{path}: unknown netlist {kinds[0]!r}, expected schematic or layout")
    return values, kinds[0]


# ORDER AND FORMAT
def condition_key(text):
    try:
        return (0, float(text), "")
    except ValueError:
        return (1, 0.0, text)


def place_order(values):
    seen = list(dict.fromkeys(value.place[0] for value in values))
    rank = {corner: index for index, corner in enumerate(CORNERS)}
    rank |= {corner: len(CORNERS) + index for index, corner in enumerate(seen) if corner not in rank}
    return lambda place: (rank[place[0]], [(name, condition_key(text)) for name, text in place[1]])


def condition_text(text):
    kind, number, word = condition_key(text)
    return f"{number:g}" if kind == 0 else word


def cell(values, limits, place, rows, decimals):
    for row in rows:
        numbers = [value.value for value in values if value.row == row and value.place == place]
        if numbers:
            least, greatest = min(numbers), max(numbers)
            shown = f"{least:.{decimals}f}" if len(numbers) == 1 else f"{least:.{decimals}f} to {greatest:.{decimals}f}"
            return shown + (", missed" if any(map(limits[row].outside, numbers)) else ", met")
    return "not measured"


def missed_rows(values, limits, place):
    missed = {value.row for value in values if value.place == place and not limits[value.row].stretch and limits[value.row].outside(value.value)}
    return ", ".join(row for row in limits if row in missed) or "none"


# TABLES
def table(values, limits, columns, with_missed):
    held = {value.row for value in values}
    present = [column for column in columns if held & set(column[1])]
    if not present:
        return []
    wanted = {row for column in present for row in column[1]}
    places = sorted({value.place for value in values if value.row in wanted}, key=place_order(values))
    names = list(dict.fromkeys(name for place in places for name, _ in place[1]))
    headings = ["Corner"] + [CONDITIONS.get(name, name) for name in names] + [column[0] for column in present] + ["Rows missed"] * with_missed
    lines = ["| " + " | ".join(headings) + " |", "| " + " | ".join("---" for _ in headings) + " |"]
    for place in places:
        conditions = dict(place[1])
        cells = [place[0]] + [condition_text(conditions[name]) if name in conditions else "not set" for name in names]
        cells += [cell(values, limits, place, rows, decimals) for _, rows, decimals in present]
        cells += [missed_rows(values, limits, place)] * with_missed
        lines.append("| " + " | ".join(cells) + " |")
    return lines + [""]


def binomial_at_least(least, samples, share):
    """Chance of at least `least` successes in `samples` draws, each a success with probability `share`."""
    return sum(math.comb(samples, count) * share ** count * (1 - share) ** (samples - count) for count in range(least, samples + 1))


def yield_counts(values, place):
    """(inside, samples) of the mismatch row at a place, from its mean over n samples or from one 0/1 value per sample."""
    found = [value for value in values if value.row == YIELD and value.place == place]
    means = [value for value in found if value.statistic == "mean"]
    if means and len(means) == len(found) == 1:
        inside = round(means[0].value * means[0].samples)
        if abs(means[0].value * means[0].samples - inside) > 1e-6:
            raise InputError(f"{YIELD} at {means[0].where} is {means[0].value:g}, not a share of {means[0].samples} samples")
        return inside, means[0].samples
    if all(value.sample and not value.statistic for value in found) and len({value.sample for value in found}) == len(found):
        if any(value.value not in (0.0, 1.0) for value in found):
            raise InputError(f"{YIELD} at {found[0].where} has a sample that is neither 0 nor 1")
        return round(sum(value.value for value in found)), len(found)
    raise InputError(f"{YIELD} at {found[0].where}: expected one mean over its samples or one value for each sample")


def yield_table(values, limits):
    places = sorted({value.place for value in values if value.row == YIELD}, key=place_order(values))
    if not places:
        return []
    limit = limits[YIELD]
    if limit.low is None:
        raise InputError(f"{YIELD} has no min in the limits file")
    names = list(dict.fromkeys(name for place in places for name, _ in place[1]))
    headings = ["Corner"] + [CONDITIONS.get(name, name) for name in names] + ["In window", "Yield", "Least passing count", "P(pass)"]
    lines = ["| " + " | ".join(headings) + " |", "| " + " | ".join("---" for _ in headings) + " |"]
    for place in places:
        inside, samples = yield_counts(values, place)
        share = inside / samples
        least = math.ceil(limit.low * samples - 1e-9)  # float guard on an exact product
        conditions = dict(place[1])
        cells = [place[0]] + [condition_text(conditions[name]) if name in conditions else "not set" for name in names]
        cells += [f"{inside} of {samples}", f"{share:.3f}, " + ("missed" if limit.outside(share) else "met"),
                  f"{least} of {samples}", f"{binomial_at_least(least, samples, share):.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines + ["", "P(pass) is the chance that a design whose true yield equals the measured yield y meets the "
                    f"row's {limit.text()} again in a fresh draw of n samples. It is the sum over k from m to n of "
                    "C(n, k) y^k (1 - y)^(n - k), where m is the least passing count.", ""]


def size_lines(values, limits):
    lines = []
    for heading, rows, decimals in SIZES:
        for value in values:
            if value.row in rows and SIZE.fullmatch(value.where):
                verdict = "missed" if limits[value.row].outside(value.value) else "met"
                lines.append(f"{heading} ({value.where}): {value.value:.{decimals}f} {limits[value.row].unit}, {verdict}, "
                             f"{limits[value.row].text()}" + " (stretch)" * limits[value.row].stretch + ".")
    return lines + [""] * bool(lines)


def tables(values, netlist, limits, command, limits_path):
    shown = {row for columns in (SETTLE, CONVENTIONAL, SIZES) for _, rows, _ in columns for row in rows} | {YIELD}
    held = list(dict.fromkeys(value.row for value in values))
    lines = [BEGIN, "", f"Figures from `{command}` on {NETLISTS[netlist]}, judged against `{limits_path}`. "
             "A range runs from the least to the greatest value at that place.", ""]
    if absent := [row for row in limits if row not in held]:
        lines += [f"Rows of the limits file with no value in the csv: {', '.join(absent)}.", ""]
    if hidden := [row for row in held if row not in shown]:
        lines += [f"Rows with values that no table shows: {', '.join(hidden)}.", ""]
    lines += size_lines(values, limits)
    lines += table(values, limits, SETTLE, True)
    lines += table(values, limits, CONVENTIONAL, False)
    lines += yield_table(values, limits)
    return "\n".join(lines + [END])


def splice(document, block, begin=BEGIN, end=END):
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise InputError(f"the document needs exactly one pair of markers, {begin} then {end}")
    return document[:document.index(begin)] + block + document[document.index(end) + len(end):]


def write_doc(path, block, begin=BEGIN, end=END):
    """Put block in place of the marked text of the document at path, markers included."""
    try:
        with open(path, encoding="utf-8") as stream:
            document = stream.read()
        written = splice(document, block, begin, end)
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(written)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not text") from None
    except InputError as error:
        raise InputError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.tables", description="Write the ramp's corner tables from signoff's spec/values.csv.")
    parser.add_argument("values")
    parser.add_argument("--doc", default="doc/ramp_schematic.md")
    parser.add_argument("--limits", default="signoff/ramp.limits.toml")
    parser.add_argument("--own", help="a configuration whose own [[spec]] rows join those of the limits file")
    parser.add_argument("--command", required=True, help="the signoff command that wrote the csv")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        source = f"{args.limits}"
        if args.own:
            own = read_limits(args.own)
            if both := sorted(set(own) & set(limits)):
                raise InputError(f"{args.own}: row {both[0]} is in {args.limits} too")
            limits |= own
            source += f"` and the own rows of `{args.own}"
        values, netlist = read_values(args.values, limits)
        write_doc(args.doc, tables(values, netlist, limits, args.command, source))
    except InputError as error:
        print(error)
        return 1
    print(f"{args.doc}: tables written from {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
