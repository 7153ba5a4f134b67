"""Extracted res_xhigh_po bodies against the schematic's, since signoff's lvs does not compare them."""

import re
import sys

from .ports import InputError, read_subckt

MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
GRID_UM = 0.005
RELATIVE = 0.001                   # a body within 0.1% or one grid step of its schematic


def length_um(text, where):
    """A length as SPICE writes it: a bare number is in um (the kit's scale), a suffixed one in m."""
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"{where}: unreadable length {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value = value * SUFFIXES[suffix.lower()] * 1e6
    elif 0 < value < 1e-3:
        value *= 1e6
    if not value > 0:
        raise InputError(f"{where}: length {text!r} is not positive")
    return value


def bodies(path):
    """Every res_xhigh_po of the only subcircuit in a netlist, as sorted (W, L) in um."""
    _, _, lines = read_subckt(path)
    found = []
    for line in lines:
        words = line.split()
        models = [word for word in words[1:] if "=" not in word and MODEL.match(word)]
        if not models:
            continue
        match = MODEL.match(models[-1])
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        where = f"{path}: {words[0]}"
        if "l" not in parameters:
            raise InputError(f"{where}: no body length")
        if "w" in parameters:
            width = length_um(parameters["w"], where)
        elif match.group(1):
            width = float(f"{match.group(1)}.{match.group(2)}")
        else:
            raise InputError(f"{where}: no body width")
        count = parameters.get("mult", parameters.get("m", "1"))
        try:
            copies = int(float(count))
        except ValueError:
            raise InputError(f"{where}: unreadable mult {count!r}") from None
        if copies < 1 or copies != float(count):
            raise InputError(f"{where}: mult {count!r} is not a whole number of at least 1")
        found += [(round(width, 4), round(length_um(parameters["l"], where), 4))] * copies
    return sorted(found)


def close(drawn, wanted):
    return abs(drawn - wanted) <= max(GRID_UM, RELATIVE * wanted) + 1e-9


def compare(schematic_path, extracted_path):
    try:
        wanted = bodies(schematic_path)
        drawn = bodies(extracted_path)
    except (InputError, UnicodeDecodeError) as error:
        return [str(error)]

    if not wanted and not drawn:
        return ["neither netlist holds a res_xhigh_po, so there is nothing to compare"]
    if len(wanted) != len(drawn):
        return [f"the schematic has {len(wanted)} res_xhigh_po bodies and the layout {len(drawn)}"]
    problems = []
    for (want_w, want_l), (drawn_w, drawn_l) in zip(wanted, drawn):
        if not (close(drawn_w, want_w) and close(drawn_l, want_l)):
            problems.append(f"body W x L = {drawn_w} x {drawn_l} um in the layout, "
                            f"{want_w} x {want_l} um in the schematic")
    return problems


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m clampedramp.checks.resistors SCHEMATIC EXTRACTED")
        print("RESISTORS FAIL")
        return 2
    problems = compare(*args)
    for problem in problems:
        print(problem)
    print("RESISTORS FAIL" if problems else "RESISTORS PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
