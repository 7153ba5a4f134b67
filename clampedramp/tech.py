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
    "li.1": 0.17,         # width
    "li.3": 0.17,         # spacing
    "li.5": 0.08,         # enclosure of licon on two opposite sides
    "li.6": 0.0561,       # area
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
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
    "lu.2": 15.0,         # n+ diff to p-tap, latch-up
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
