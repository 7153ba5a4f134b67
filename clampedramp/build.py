"""Write every library cell's GDS and netlist: python3 -m clampedramp.build OUT."""

import argparse
import pathlib
import sys

from .library import CELLS, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.build")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    (args.out / "gds").mkdir(parents=True, exist_ok=True)
    (args.out / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas, spice = build(name)
        canvas.write(args.out / "gds" / f"{name}.gds")
        (args.out / "spice" / f"{name}.spice").write_text(spice)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
