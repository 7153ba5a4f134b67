"""sky130A layers and the periphery rule values used by the drawing code."""

KIT = "sky130A"
DBU = 0.001
GRID = 0.005

# LAYERS (gds layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.pin": (67, 16),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "met4.label": (71, 5),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly.res": (66, 13),
    "pwell.label": (64, 59),
    "nwell.label": (64, 5),
}

# RULES (um), named as in the kit's periphery rules
RULES = {
    "nwell.1": 0.84,      # width
    "nwell.2a": 1.27,     # spacing
    "difftap.1": 0.15,    # diff or tap width
    "difftap.2": 0.42,    # transistor width
    "difftap.3": 0.27,    # diff or tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # n+ diff to nwell
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap to nwell
    "poly.1a": 0.15,      # width, also the shortest gate
    "poly.2": 0.21,       # spacing
    "poly.4": 0.075,      # field poly to diff
    "poly.7": 0.25,       # diff extension beyond gate
    "poly.8": 0.13,       # poly extension beyond diff
    "licon.1": 0.17,      # size
    "licon.2": 0.17,      # spacing
    "licon.4": 0.09,      # licon on diff to npc
    "licon.5a": 0.04,     # diff enclosure
    "licon.5c": 0.06,     # diff enclosure on two opposite sides
    "licon.7": 0.12,      # tap enclosure on two opposite sides
    "licon.8": 0.05,      # poly enclosure
    "licon.8a": 0.08,     # poly enclosure on two opposite sides
    "licon.9": 0.11,      # poly licon to psdm
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diff
    "npc.1": 0.27,        # width
    "npc.2": 0.27,        # spacing
    "npc.enc": 0.10,      # npc enclosure of poly licon
    "nsd.1": 0.38,        # implant width
    "nsd.2": 0.38,        # implant spacing
    "nsd.5a": 0.125,      # implant enclosure of diff
    "psd.5a": 0.125,      # psdm enclosure of p+ diff
    "nsd.5b": 0.125,      # nsdm enclosure of n+ tap
    "psd.5b": 0.125,      # psdm enclosure of p+ tap
    "li.1": 0.17,         # width
    "li.3": 0.17,         # spacing
    "li.5": 0.08,         # enclosure of licon on two opposite sides
    "li.6": 0.0561,       # area
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "ct.4": 0.0,          # li enclosure of mcon
    "m1.1": 0.14,         # width
    "m1.2": 0.14,         # spacing
    "m1.4": 0.03,         # mcon enclosure
    "m1.5": 0.06,         # mcon enclosure on two opposite sides
    "m1.6": 0.083,        # area
    "via.1a": 0.15,       # size
    "via.2": 0.17,        # spacing
    "via.4a": 0.055,      # met1 enclosure
    "via.5a": 0.085,      # met1 enclosure on two opposite sides
    "m2.1": 0.14,         # width
    "m2.2": 0.14,         # spacing
    "m2.4": 0.055,        # via enclosure
    "m2.5": 0.085,        # via enclosure on two opposite sides
    "m2.6": 0.0676,       # area
    "via2.1a": 0.20,      # size
    "via2.2": 0.20,       # spacing
    "via2.4": 0.04,       # met2 enclosure
    "via2.5": 0.085,      # met2 enclosure on two opposite sides
    "m3.1": 0.30,         # width
    "m3.2": 0.30,         # spacing
    "m3.4": 0.065,        # via2 enclosure
    "m3.6": 0.24,         # area
    "via3.1": 0.20,       # size
    "via3.2": 0.20,       # spacing
    "via3.4": 0.06,       # met3 enclosure
    "via3.5": 0.09,       # met3 enclosure on two adjacent sides
    "m4.1": 0.30,         # width
    "m4.2": 0.30,         # spacing
    "m4.3": 0.065,        # via3 enclosure
    "m4.4a": 0.24,        # area
    "m4.5ab": 0.40,       # spacing to met4 wider than 3 um
    "capm.1": 1.0,        # width
    "capm.2a": 0.84,      # spacing
    "capm.2b": 1.2,       # spacing of separate bottom plates
    "capm.3": 0.14,       # met3 enclosure
    "capm.4": 0.14,       # enclosure of via3
    "capm.5": 0.14,       # spacing to via3
    "capm.8": 0.14,       # spacing to via2
    "capm.11": 0.5,       # spacing to unrelated met3; Magic asks 1.34, capm.2b plus capm.3
    "lu.2": 15.0,         # n+ diff to p-tap, latch-up
    "poly.9": 0.48,       # poly resistor to poly, diff or tap
    "licon.1b": 0.19,     # licon width in a poly resistor
    "licon.1c": 2.0,      # licon length in a poly resistor
    "licon.2c": 0.51,     # slotted licon spacing, long edges facing
    "rpm.1a": 1.27,       # rpm or urpm width (urpm.1a in the KLayout deck)
    "rpm.1b": 0.35,       # precision resistor widths
    "rpm.1c": 0.69,
    "rpm.1d": 1.41,
    "rpm.1e": 2.85,
    "rpm.1f": 5.73,
    "rpm.1g": 1,          # licons in one terminal of a 0.35 um resistor (a count)
    "rpm.1h": 1,          # of 0.69 um
    "rpm.1i": 2,          # of 1.41 um
    "rpm.1j": 4,          # of 2.85 um
    "rpm.1k": 8,          # of 5.73 um
    "rpm.3": 0.20,        # rpm or urpm enclosure of a precision resistor
    "rpm.4": 0.11,        # psdm enclosure of a precision resistor
    "rpm.5": 0.095,       # npc enclosure of a precision resistor
}

# DEVICES
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": None},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": "nwell"},
}
W_MIN = RULES["difftap.2"]
L_MIN = RULES["poly.1a"]
W_MAX = 100.0
L_MAX = 20.0


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    import math
    return round(math.ceil(steps) * GRID, 6)
