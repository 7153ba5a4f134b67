"""Write the GDS and netlist of every laid-out cell of the ramp: python3 -m clampedramp.ramp.cells OUT."""

import argparse
import pathlib
import sys
import tomllib

from ..library import SIZING


def read_sizes(sizing=SIZING):
    with open(sizing, "rb") as stream:
        return tomllib.load(stream)


def drawn(sizes):
    """(name, drawing function, subcircuit text) of each cell, logic cells first."""
    from . import comparator, gm, logic
    cells = [(name, lambda name=name: logic.draw(name, sizes), logic.cell_spice(name, sizes))
             for name in logic.cell_names(sizes)]
    cells.append((comparator.NAME, lambda: comparator.draw(sizes), comparator.netlist(sizes)))
    cells.append((gm.NAME, lambda: gm.draw(sizes), gm.spice(sizes)))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.cells")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING)
    args = parser.parse_args(argv)
    (args.out / "gds").mkdir(parents=True, exist_ok=True)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    for name, draw, spice in drawn(read_sizes(args.sizing)):
        draw().write(args.out / "gds" / f"{name}.gds")
        (args.out / "spice" / f"{name}.spice").write_text(spice)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
