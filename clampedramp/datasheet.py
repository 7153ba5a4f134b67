"""Characterisation tables of the primitives, held to their hand calculations.

python3 -m clampedramp.datasheet VALUES_CSV [--doc doc/primitives.md]
"""

import argparse
import csv
import sys

from . import hand
from .library import CELLS, build
from .mim import mim_capacitance
from .moscap import oxide_capacitance
from .resistor import resistance
from .switch import ron_hand

BEGIN = "<!-- BEGIN FIGURES: written by python3 -m clampedramp.datasheet from signoff's spec/values.csv -->"
END = "<!-- END FIGURES -->"
BAND = (0.67, 1.5)                 # simulated over hand, narrow enough to catch a factor of two
PASSIVE_BAND = (0.95, 1.05)        # passives against the kit's own model terms
SOURCE = "signoff run signoff/primitives.toml"


class InputError(Exception):
    pass


def read_values(path):
    """Return {(row, where): (value, unit, netlist)} from signoff's values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise InputError(f"{path}: not a values table (columns row, where, value, unit, netlist)")
            values = {}
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: unreadable value in {line}") from None
                key = (line["row"], line["where"])
                if key in values:
                    raise InputError(f"{path}: {line['row']} at {line['where']} is given twice")
                values[key] = (value, line["unit"], line["netlist"])
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not text") from None
    return values


def figure(values, row, where):
    if (row, where) not in values:
        raise InputError(f"no figure for row {row} at {where}")
    value, unit, netlist = values[(row, where)]
    if netlist != "layout":
        raise InputError(f"row {row} at {where} was simulated on the {netlist} netlist, not the extracted one")
    return value, unit


# COMPARISONS
MC = "tt, sigma of 30 samples"


RESISTORS = (
    ("res_rb", "res_rb_r", "0p69", 26.0, 10, "series"),
    ("res_wide", "res_wide_r", "5p73", 20.0, 4, "parallel"),
    ("res_min", "res_min_r", "0p35", 0.51, 1, "series"),
)
CAPACITORS = (
    ("mim_0p1", "mim_0p1_c", 2),
    ("mim_ct", "mim_ct_c", 15),
    ("mim_large", "mim_large_c", 80),
)
MIM_UNIT = 4.85
CORNERS = ("tt", "ss_cold", "ff_hot")
CAP_CORNER = {"tt": "nom", "ss_cold": "high", "ff_hot": "low"}


def passive_comparisons(values):
    rows = []
    for cell, row, width, length, units, connect in RESISTORS:
        for corner in CORNERS:
            rows.append((f"{cell} resistance, {corner}", figure(values, row, corner)[0],
                         resistance(width, length, units, connect, corner) / 1000, "kOhm",
                         "sheet and head terms of the kit's model", PASSIVE_BAND))
    for cell, row, units in CAPACITORS:
        for corner in CORNERS:
            rows.append((f"{cell} capacitance, {corner}", figure(values, row, corner)[0],
                         mim_capacitance(MIM_UNIT, MIM_UNIT, units, CAP_CORNER[corner]) * 1e15, "fF",
                         "area and fringe terms of the kit's model", PASSIVE_BAND))
    return rows


def comparisons(values):
    """(what, simulated, hand, unit, hand formula, band) for each kind of figure."""
    return [row + (BAND,) for row in active_comparisons(values)] + passive_comparisons(values)


def mirror_fingers(name):
    """Device, W, L and the finger counts of a mirror cell's reference and first output, from its netlist."""
    arguments = CELLS[name][1]
    drains = [line.split()[1] for line in build(name)[1].splitlines() if line.startswith("X")]
    return (arguments["device"], arguments["w"], arguments["l"], drains.count("REF"), drains.count("OUT1"))


def active_comparisons(values):
    sink_gm_id = figure(values, "sink_ref_gm_id", "tt")[0]
    charge_gm_id = figure(values, "charge_ref_gm_id", "tt")[0]
    moscap = CELLS["moscap_1p5"][1]
    return [
        ("switch_nfet_sampler on-resistance at 0.9 V, tt", figure(values, "ron_sampler_0v9_tt", "tt vin=0.9")[0],
         ron_hand("nfet", 3.0, 0.15, 0.9, fingers=4, corrected=True) / 1000, "kOhm",
         "BSIM4 effective overdrive and mobility, kit Vth"),
        ("switch_tg_hold on-resistance at 1.2 V, tt", figure(values, "ron_hold_1v2_tt", "tt vin=1.2")[0],
         ron_hand("tg", 2.0, 0.15, 1.2, fingers=2, corrected=True) / 1000, "kOhm",
         "BSIM4 effective overdrive and mobility, kit Vth"),
        ("moscap_1p5 capacitance at V_G = 1.2 V, tt", figure(values, "moscap_1p5_cv", "tt vg=1.2")[0],
         oxide_capacitance(moscap["w"], moscap["l"], moscap["columns"] * moscap["rows"]) * 1e12, "pF",
         "Cox W L, toxe 4.148 nm"),
        ("1:30 sink mirror ratio error sigma", figure(values, "sink_ratio_sigma", MC)[0],
         hand.pelgrom_ratio_sigma_pct(*mirror_fingers("mirror_nfet_sink"), sink_gm_id), "%",
         f"Pelgrom, vth0 only, gm/Id {sink_gm_id:.1f} /V"),
        ("1:3 charge mirror ratio error sigma", figure(values, "charge_ratio_sigma", MC)[0],
         hand.pelgrom_ratio_sigma_pct(*mirror_fingers("mirror_pfet_charge"), charge_gm_id), "%",
         f"Pelgrom, vth0 only, gm/Id {charge_gm_id:.1f} /V"),
    ]


def judge(rows):
    problems = []
    for what, simulated, expected, _, _, band in rows:
        if not expected > 0:
            problems.append(f"{what}: hand value {expected} is not positive")
            continue
        ratio = simulated / expected
        if not band[0] <= ratio <= band[1]:
            problems.append(f"{what}: simulated {simulated:.4g} over hand {expected:.4g} is {ratio:.3f}, "
                            f"outside {band[0]} to {band[1]}")
    return problems


# TABLES
def number(value):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.3g}"


def tables(values, rows):
    corners = ["tt", "ss_cold", "ff_hot"]
    lines = [BEGIN, "", f"Figures from `{SOURCE}` on the extracted netlists.", ""]
    lines += ["| Mirror | Ratio error sigma, tt, 30 seeds (%) | " + " | ".join(f"Systematic error, {c} (%)" for c in corners) + " |",
              "| --- | --- | " + " | ".join("---" for _ in corners) + " |"]
    for label, prefix in (("mirror_nfet_sink (1:30)", "sink"), ("mirror_pfet_charge (1:3)", "charge")):
        cells = [number(figure(values, f"{prefix}_ratio_sigma", MC)[0])]
        cells += [number(figure(values, f"{prefix}_ratio_error", c)[0]) for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", "| Switch | V_IN (V) | tt (kOhm) | ss_cold (kOhm) |", "| --- | --- | --- | --- |"]
    for label, prefix in (("switch_nfet_sampler", "sampler"), ("switch_tg_hold", "hold")):
        for code, voltage in (("0v9", "0.9"), ("1v2", "1.2")):
            cells = [number(figure(values, f"ron_{prefix}_{code}_{c}", f"{c} vin={voltage}")[0]) for c in ("tt", "ss_cold")]
            lines.append(f"| {label} | {voltage} | " + " | ".join(cells) + " |")

    lines += ["", "| Resistor | " + " | ".join(f"{c} (kOhm)" for c in corners) + " |",
              "| --- | " + " | ".join("---" for _ in corners) + " |"]
    for cell, row, *_ in RESISTORS:
        lines.append(f"| {cell} | " + " | ".join(number(figure(values, row, c)[0]) for c in corners) + " |")

    lines += ["", "| MIM array | " + " | ".join(f"{c} (fF)" for c in corners) + " |",
              "| --- | " + " | ".join("---" for _ in corners) + " |"]
    for cell, row, _ in CAPACITORS:
        lines.append(f"| {cell} | " + " | ".join(number(figure(values, row, c)[0]) for c in corners) + " |")

    voltages = ["0.6", "0.7", "0.8", "0.9", "1.0", "1.1", "1.2", "1.3"]
    lines += ["", "| V_G (V) | " + " | ".join(f"moscap_1p5, {c} (pF)" for c in corners) + " |",
              "| --- | " + " | ".join("---" for _ in corners) + " |"]
    for voltage in voltages:
        cells = [f"{figure(values, 'moscap_1p5_cv', f'{c} vg={voltage}')[0]:.3f}" for c in corners]
        lines.append(f"| {voltage} | " + " | ".join(cells) + " |")
    lines += ["", "| Figure | Simulated | Hand | Unit | Simulated / hand | Band | Hand formula |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for what, simulated, expected, unit, formula, band in rows:
        lines.append(f"| {what} | {number(simulated)} | {number(expected)} | {unit} | "
                     f"{simulated / expected:.3f} | {band[0]} to {band[1]} | {formula} |")
    lines += ["", END]
    return "\n".join(lines)


def splice(document, block):
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise InputError("the document needs exactly one figures block")
    head = document[:document.index(BEGIN)]
    tail = document[document.index(END) + len(END):]
    return head + block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.datasheet")
    parser.add_argument("values")
    parser.add_argument("--doc", help="rewrite the figures block of this document")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        rows = comparisons(values)
        problems = judge(rows)
        block = tables(values, rows)
        if args.doc and not problems:
            with open(args.doc, encoding="utf-8") as stream:
                document = stream.read()
            with open(args.doc, "w", encoding="utf-8") as stream:
                stream.write(splice(document, block))
    except (InputError, ValueError) as error:
        problems = [str(error)]
    for problem in problems:
        print(problem)
    print("HAND FAIL" if problems else "HAND PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
