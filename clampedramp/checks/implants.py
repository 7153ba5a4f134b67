import os
import sys

import klayout.db as kdb

from clampedramp.checks.rings import InputError, _layer, _one_line, _read_layout, _top_cell
from clampedramp.tech import RULES

# (active layer, implant, opposite implant, rule)
ENCLOSURES = [
    ("diff", "nsdm", "psdm", "nsd.5a"),
    ("diff", "psdm", "nsdm", "psd.5a"),
    ("tap", "nsdm", "psdm", "nsd.5b"),
    ("tap", "psdm", "nsdm", "psd.5b"),
]
DOPING = {"nsdm": "n+", "psdm": "p+"}
BUTTING = {"diff": "tap", "tap": "diff"}


def _place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _polygon_places(region, dbu):
    centers = sorted((polygon.bbox().center() for polygon in region.each()), key=lambda p: (p.x, p.y))
    return [_place(center, dbu) for center in centers]


def check_implants(gds_path, cell_name=None):
    # INPUT
    try:
        layout = _read_layout(os.fspath(gds_path))
        cell = _top_cell(layout, cell_name)
    except InputError as error:
        return [str(error)]

    layers = {name: _layer(layout, cell, name) for name in ("diff", "tap", "nsdm", "psdm")}
    if layers["diff"].is_empty() and layers["tap"].is_empty():
        return [f"cell {cell.name}: no diff or tap found"]

    # COVERAGE
    dbu = layout.dbu
    problems = []
    for active in ("diff", "tap"):
        region = layers[active]
        bare = region - layers["nsdm"] - layers["psdm"]
        doubled = region & layers["nsdm"] & layers["psdm"]
        problems += [f"{active} at {place} um is under no implant" for place in _polygon_places(bare, dbu)]
        problems += [f"{active} at {place} um is under both nsdm and psdm" for place in _polygon_places(doubled, dbu)]

    # ENCLOSURE
    # An edge where diff butts tap of the opposite doping needs no enclosure,
    # since the opposite implant starts there.
    for active, implant, opposite, rule in ENCLOSURES:
        doped = layers[active] & layers[implant]
        butted = layers[BUTTING[active]] & layers[opposite]
        edges = doped.edges() - (doped.edges() & butted.edges())
        limit = round(RULES[rule] / dbu)
        short = edges.enclosed_check(layers[implant].edges(), limit)
        found = sorted(((pair.first.bbox().center(), pair.distance()) for pair in short.each()),
                       key=lambda item: (item[0].x, item[0].y, item[1]))
        for center, distance in found:
            problems.append(
                f"{DOPING[implant]} {active} edge at {_place(center, dbu)} um: {implant} encloses it by "
                f"{distance * dbu:.3f} um, {rule} asks {RULES[rule]:.3f} um"
            )
    return list(dict.fromkeys(problems))


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python3 -m clampedramp.checks.implants GDS [CELL]")
        print("IMPLANTS FAIL")
        return 2

    try:
        problems = check_implants(*args)
    except Exception as error:
        problems = [f"check stopped: {type(error).__name__}: {_one_line(error)}"]

    # VERDICT
    for problem in problems:
        print(problem)
    print("IMPLANTS FAIL" if problems else "IMPLANTS PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
