"""Guard-ring check: every MOS gate sits in a closed tap ring of the matching type, contacted and on a port.

With --row, the check for row cells instead: every MOS gate lies within the
latch-up reach of a contacted tap of the matching type, on a port.
"""

import math
import os
import sys

import klayout.db as kdb

from clampedramp.tech import LAYERS, RULES

GDS_HEADER = b"\x00\x06\x00\x02"

# Rings drawn by clampedramp.ring keep every tap point within 0.29 um of a
# licon. This limit lets a ring miss two contacts in a row but not three.
CONTACT_REACH = 0.5     # um of tap from the nearest licon under li

# Leave diff and poly out of the stack, since a merged diff runs through the
# channel and would join a source to its drain.
STACK = ["tap", "licon", "li", "mcon", "met1", "via", "met2"]
LABELS = {"li": "li.label", "met1": "met1.label", "met2": "met2.label"}

# Row cells: latch-up reach from every point of a gate to a tap
REACH = RULES["lu.2"]
DISC_POINTS = 512


class InputError(Exception):
    pass


def _one_line(error):
    return " ".join(str(error).split())


def _read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise InputError(f"{gds_path}: no such file")

    # Require the GDS header record before reading, since KLayout guesses the
    # format from the content and would also read OASIS, DXF or CIF.
    with open(gds_path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise InputError(f"{gds_path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise InputError(f"{gds_path}: unreadable GDS ({_one_line(error)})") from error
    return layout


def _top_cell(layout, cell_name):
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"cell {cell_name} not found")
        return cell

    tops = layout.top_cells()
    if not tops:
        raise InputError("layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"more than one top cell ({names}); name the cell to check")
    return tops[0]


def _layer(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _rings(taps):
    # Keep corner-touching tap shapes apart, so that a ring joined only at a
    # corner does not count as closed.
    return kdb.Region([polygon for polygon in taps.merged(True, 0).each() if polygon.holes() > 0])


def _holes(rings):
    holes = kdb.Region()
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def _texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Texts()
    return kdb.Texts(cell.begin_shapes_rec(index))


def _contact_problems(ring, contacts, reach, kind, dbu):
    mine = contacts.inside(ring)
    if mine.is_empty():
        return [f"{kind} ring around {_places(ring, dbu)[0]} um carries no licon under li"]
    uncovered = (ring - mine.sized(reach)).merged()
    return [f"{kind} ring tap at {place} um lies farther than {reach * dbu:.2f} um from a licon under li"
            for place in _places(uncovered, dbu)]


def _tied(ring, stack, labels):
    reached = {name: kdb.Region() for name in STACK}
    reached["tap"] = ring
    previous = -1
    while True:
        for index, name in enumerate(STACK):
            neighbours = kdb.Region()
            for other in STACK[max(index - 1, 0):index + 2]:
                neighbours += reached[other]
            reached[name] = stack[name].interacting(neighbours)
        count = sum(region.count() for region in reached.values())
        if count == previous:
            break
        previous = count
    return any(not reached[metal].interacting(texts).is_empty() for metal, texts in labels.items())


def _places(gates, dbu):
    centers = sorted((polygon.bbox().center() for polygon in gates.each()), key=lambda p: (p.x, p.y))
    return [f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in centers]


def check_rings(gds_path, cell_name=None):
    # INPUT
    try:
        layout = _read_layout(os.fspath(gds_path))
        cell = _top_cell(layout, cell_name)
    except InputError as error:
        return [str(error)]

    def layer(name):
        return _layer(layout, cell, name)

    # LAYERS
    nwell = layer("nwell")
    tap = layer("tap")
    gates = layer("poly") & layer("diff")
    p_rings = _rings((tap & layer("psdm")) - nwell)
    n_rings = _rings(tap & layer("nsdm") & nwell)
    p_holes = _holes(p_rings)
    n_holes = _holes(n_rings)
    dbu = layout.dbu

    # RING CONTACTS AND NETS
    stack = {name: layer(name) for name in STACK}
    labels = {metal: _texts(layout, cell, name) for metal, name in LABELS.items()}
    contacts = stack["licon"].inside(stack["li"])
    reach = round(CONTACT_REACH / dbu)
    ring_problems = []
    for kind, rings in (("p-tap", p_rings), ("n-tap", n_rings)):
        for polygon in rings.each():
            ring = kdb.Region(polygon)
            ring_problems += _contact_problems(ring, contacts, reach, kind, dbu)
            if not _tied(ring, stack, labels):
                ring_problems.append(f"{kind} ring around {_places(ring, dbu)[0]} um reaches no port label "
                                     "through licon, li, mcon, met1, via and met2")

    # Let a ring cell alone pass, so that ring generators can be checked
    # before any device is placed in them.
    if gates.is_empty():
        if p_rings.is_empty() and n_rings.is_empty():
            return [f"cell {cell.name}: no MOS gate and no ring found"]
        return ring_problems

    # GATE TYPES
    nmos = gates.outside(nwell)
    pmos = gates.inside(nwell)
    straddling = gates - nmos - pmos

    # NMOS IN P-TAP RINGS
    nmos_open = nmos.not_inside(p_holes)
    nmos_wrong = nmos_open.inside(n_holes)
    nmos_bare = nmos_open - nmos_wrong

    # PMOS IN N-TAP RINGS
    # The n-tap ring has to sit in the same nwell as the gate, since a ring
    # in another well does not bias it.
    pmos_open = kdb.Region()
    for well in nwell.each():
        well_region = kdb.Region(well)
        well_holes = _holes(n_rings.inside(well_region))
        pmos_open += pmos.inside(well_region).not_inside(well_holes)
    pmos_other_well = pmos_open.inside(n_holes)
    pmos_wrong = (pmos_open - pmos_other_well).inside(p_holes)
    pmos_bare = pmos_open - pmos_other_well - pmos_wrong

    # REPORT
    messages = [
        (straddling, "MOS gate at {} um straddles the nwell edge"),
        (nmos_bare, "NMOS gate at {} um is not inside a closed p-tap ring"),
        (nmos_wrong, "NMOS gate at {} um lies inside an n-tap ring only"),
        (pmos_bare, "PMOS gate at {} um is not inside a closed n-tap ring"),
        (pmos_wrong, "PMOS gate at {} um lies inside a p-tap ring only"),
        (pmos_other_well, "PMOS gate at {} um lies inside an n-tap ring of another nwell only"),
    ]
    problems = []
    for region, message in messages:
        problems += [message.format(place) for place in _places(region, dbu)]
    return problems + ring_problems


def _disc(radius):
    # The points are rounded towards the centre, so the disc lies inside the
    # true circle: no gate past the reach passes, but one within two database
    # units of it on a diagonal may fail.
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(kdb.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon(points)


def _zone(taps, disc):
    return taps.minkowski_sum(disc).merged()


def _reach_problems(gates, taps, tap_name, contacts, stack, labels, disc):
    """(gates, message) pairs for the gates not within reach of a tap that counts, by the reason."""
    counted, bare, floating = kdb.Region(), kdb.Region(), kdb.Region()
    for polygon in taps.each():
        tap = kdb.Region(polygon)
        if contacts.inside(tap).is_empty():
            bare += tap
        elif not _tied(tap, stack, labels):
            floating += tap
        else:
            counted += tap

    # A gate short of the taps that count but within reach of taps that do
    # not is blamed on those taps; a gate no reason covers is reported as far.
    short = gates.not_inside(_zone(counted, disc))
    reach = _zone(taps, disc)
    near = short.inside(reach)
    bare_reach = _zone(bare, disc)
    floating_reach = _zone(floating, disc)
    far = short.not_inside(reach) + near.not_overlapping(bare_reach + floating_reach)
    return [
        (far, f"is not within {REACH:.2f} um of {tap_name}"),
        (near.overlapping(bare_reach), f"relies on {tap_name} that carries no licon under li"),
        (near.overlapping(floating_reach), f"relies on {tap_name} that reaches no port label "
                                           "through licon, li, mcon, met1, via and met2"),
    ]


def check_row_taps(gds_path, cell_name=None):
    # INPUT
    try:
        layout = _read_layout(os.fspath(gds_path))
        cell = _top_cell(layout, cell_name)
    except InputError as error:
        return [str(error)]

    def layer(name):
        return _layer(layout, cell, name)

    # LAYERS
    nwell = layer("nwell")
    tap = layer("tap")
    gates = layer("poly") & layer("diff")
    p_taps = (tap & layer("psdm")) - nwell
    n_taps = tap & layer("nsdm") & nwell
    dbu = layout.dbu
    if gates.is_empty():
        return [f"cell {cell.name}: no MOS gate found"]

    # TAP CONTACTS AND NETS
    stack = {name: layer(name) for name in STACK}
    labels = {metal: _texts(layout, cell, name) for metal, name in LABELS.items()}
    contacts = stack["licon"].inside(stack["li"])
    disc = _disc(round(REACH / dbu))

    # GATE TYPES
    nmos = gates.outside(nwell)
    pmos = gates.inside(nwell)
    straddling = gates - nmos - pmos
    found = [("MOS", straddling, "straddles the nwell edge")]

    # NMOS NEAR P-TAPS
    for region, message in _reach_problems(nmos, p_taps, "a p-tap", contacts, stack, labels, disc):
        found.append(("NMOS", region, message))

    # PMOS NEAR N-TAPS OF THEIR NWELL
    for well in nwell.each():
        well_region = kdb.Region(well)
        well_pmos = pmos.inside(well_region)
        well_taps = n_taps.inside(well_region)
        if well_pmos.is_empty():
            continue
        if well_taps.is_empty():
            found.append(("PMOS", well_pmos, "lies in an nwell that holds no n-tap"))
            continue
        for region, message in _reach_problems(well_pmos, well_taps, "an n-tap", contacts, stack, labels, disc):
            found.append(("PMOS", region, message))

    # REPORT
    problems = []
    for kind, region, message in found:
        problems += [f"{kind} gate at {place} um {message}" for place in _places(region, dbu)]
    return problems


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    row = "--row" in args
    args = [arg for arg in args if arg != "--row"]
    check, verdict = (check_row_taps, "ROW TAPS") if row else (check_rings, "RINGS")
    if len(args) not in (1, 2):
        print("usage: python3 -m clampedramp.checks.rings [--row] GDS [CELL]")
        print(f"{verdict} FAIL")
        return 2

    try:
        problems = check(*args)
    except Exception as error:
        problems = [f"check stopped: {type(error).__name__}: {_one_line(error)}"]

    # VERDICT
    for problem in problems:
        print(problem)
    print(f"{verdict} FAIL" if problems else f"{verdict} PASS")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
