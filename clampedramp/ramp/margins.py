"""Margin of each planted fault's figure past the limit of the row that catches it, at each corner.

python3 -m clampedramp.ramp.margins [--config signoff/ramp.toml] [--run build/signoff/ramp] [--doc FILE]
"""

import argparse
import dataclasses
import pathlib
import sys
import tomllib

from .reference import InputError as PostError, read_post
from .tables import InputError, Limit, read_limits, write_doc

BEGIN = "<!-- BEGIN MARGINS: written by python3 -m clampedramp.ramp.margins -->"
END = "<!-- END MARGINS -->"


def beyond(value, limit):
    """How far value lies past the nearer bar of limit; negative inside it."""
    bars = [bar for bar in ((limit.low - value) if limit.low is not None else None,
                            (value - limit.high) if limit.high is not None else None) if bar is not None]
    if not bars:
        raise InputError("a limit without bars has no margin")
    return max(bars)


@dataclasses.dataclass(frozen=True)
class Margin:
    fault: str
    row: str
    place: str
    worst: float
    limit: Limit

    @property
    def past(self):
        return beyond(self.worst, self.limit)


def worst(values, limit):
    """The value farthest past either bar of the limit."""
    return max(values, key=lambda value: beyond(value, limit))


# INPUT
def read_config(path):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not a TOML file ({error})") from None
    root = pathlib.Path(path).parent.parent
    limits = read_limits(root / config["include"]) if "include" in config else {}
    for entry in config.get("spec", []):
        limits[entry["name"]] = Limit(entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)), str(entry.get("unit", "")))
    figures = {entry["name"]: entry["figure"] for entry in config.get("spec", [])}
    if "include" in config:
        with open(root / config["include"], "rb") as stream:
            figures |= {entry["name"]: entry["figure"] for entry in tomllib.load(stream).get("spec", [])}
    faults = []
    for fault in config.get("fault", []):
        target, _, row = str(fault.get("fails", "")).partition(":")
        if target == "spec":
            if row not in limits or row not in figures:
                raise InputError(f"{path}: fault {fault['name']} fails spec:{row}, which is not a row")
            faults.append((fault["name"], row, figures[row], limits[row]))
    if not faults:
        raise InputError(f"{path}: no [[fault]] fails a spec row")
    return faults


def margins(faults, run):
    found = []
    for name, row, figure, limit in faults:
        bench, _, value = figure.partition(".")
        posts = sorted(pathlib.Path(run, "faults", name, "run", "spec", bench).glob("*/post.log"))
        if not posts:
            raise InputError(f"{run}: fault {name} has no spec/{bench}/PLACE/post.log")
        for post in posts:
            try:
                values = read_post(post).get(value)
            except PostError as error:
                raise InputError(str(error)) from None
            if not values:
                raise InputError(f"{post}: no {value}")
            found.append(Margin(name, row, post.parent.name, worst(values, limit), limit))
    return found


# TABLE
def table(found, command):
    lines = [BEGIN, "", "| Fault | Row | Place | Worst value | Limit | Past the limit | Caught |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for item in found:
        lines.append(f"| {item.fault} | {item.row} | {item.place} | {item.worst:.4g} {item.limit.unit} | {item.limit.text()} | "
                     f"{item.past:+.4g} {item.limit.unit} | {'yes' if item.past > 0 else 'no'} |")
    lines += ["", f"Written by `{command}` from the planted faults' runs of the last `signoff run`. A positive margin is how far "
              "the faulted figure lies past the limit at that place, a negative one how far inside.", "", END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.margins")
    parser.add_argument("--config", default="signoff/ramp.toml")
    parser.add_argument("--run", default="build/signoff/ramp")
    parser.add_argument("--doc", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        found = margins(read_config(args.config), args.run)
        block = table(found, "python3 -m clampedramp.ramp.margins")
        if args.doc:
            write_doc(args.doc, block, BEGIN, END)
    except InputError as error:
        print(f"margins failed: {error}")
        return 2
    print(block)
    return 0


if __name__ == "__main__":
    sys.exit(main())
