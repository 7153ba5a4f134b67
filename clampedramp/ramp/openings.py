"""Openings of the two samplers against the extremes they sample, from settle runs.

python3 -m clampedramp.ramp.openings [--doc FILE] FOLDER...
"""

import argparse
import pathlib
import sys

from .settling import SettlingError, place, read_post, row
from .tables import InputError, write_doc

BEGIN = "<!-- BEGIN OPENINGS: written by python3 -m clampedramp.ramp.openings -->"
END = "<!-- END OPENINGS -->"
# figure, heading, format
COLUMNS = (
    ("hs_open_after_peak_ns", "S_HS opens after the peak (ns)", "{:+.2f}"),
    ("hs_open_slope_mv_per_ns", "RAMP slope there (mV/ns)", "{:+.1f}"),
    ("held_peak_error_mv", "Held peak error (mV)", "{:+.1f}"),
    ("ls_open_after_valley_ns", "S_LS opens after the valley (ns)", "{:+.2f}"),
    ("ls_open_slope_mv_per_ns", "RAMP slope there (mV/ns)", "{:+.1f}"),
    ("held_valley_error_mv", "Held valley error (mV)", "{:+.1f}"),
)


def span(values, form):
    """The least and greatest of the measured periods' values."""
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"


def figures_of(folder):
    post = read_post(pathlib.Path(folder) / "post.log")
    missing = [name for name, _, _ in COLUMNS if not post.get(name)]
    if missing:
        raise SettlingError(f"{folder}: no {', '.join(missing)} in post.log")
    return post


def block(runs):
    """The marked section of the document, from [(folder, {figure: [values]})]."""
    names = ", ".join(f"`{folder}`" for folder, _ in runs)
    lines = [row(["Corner", "Extra delay (ns)"] + [heading for _, heading, _ in COLUMNS]),
             row(["---"] * (2 + len(COLUMNS)))]
    for folder, post in runs:
        corner, delay = place(folder)
        lines.append(row([corner, delay] + [span(post[name], form) for name, _, form in COLUMNS]))
    text = (f"Figures from `python3 -m clampedramp.ramp.openings` on the settle runs in {names}, each the range over the "
            "measured periods. An opening is the moment its control crosses half the supply, and the slope is taken "
            "over the 0.2 ns before it. A held error is the sampling capacitor's voltage where its share begins, "
            "less the extreme of RAMP.")
    return "\n".join([BEGIN, "", text, ""] + lines + ["", END])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.openings",
                                     description="Tabulate the samplers' openings against RAMP's extremes.")
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        runs = [(folder, figures_of(folder)) for folder in args.folders]
        text = block(runs)
        print(text)
        if args.doc:
            write_doc(args.doc, text, BEGIN, END)
    except (SettlingError, InputError) as error:
        print(f"openings failed: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
