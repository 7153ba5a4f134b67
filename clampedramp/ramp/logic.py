"""The ramp's logic cells: one height, abutting on shared rails, drawn from the sizes of ramp/sizing.toml."""


from ..canvas import Canvas
from ..netlist import Subckt
from ..row import LI_END, STRIP, Gate, Row
from ..tech import DEVICES, RULES, snap, snap_up

R = RULES
DEVICE = {"n": "nfet_01v8", "p": "pfet_01v8"}
PORTS = ("VDD", "VSS")

# Each topology lists its strips left to right, its devices in the order the
# schematic has always written them, and the net of every gate.
TOPOLOGIES = {
    "inv": {"inputs": ["A"], "n": ["VSS", "Y"], "p": ["VDD", "Y"],
            "devices": [("p", "Y", "A", "VDD"), ("n", "Y", "A", "VSS")]},
    "nand2": {"inputs": ["A", "B"], "n": ["Y", "mid", "VSS"], "p": ["Y", "VDD", "Y"],
              "devices": [("p", "Y", "A", "VDD"), ("p", "Y", "B", "VDD"), ("n", "Y", "A", "mid"),
                          ("n", "mid", "B", "VSS")]},
    "nor2": {"inputs": ["A", "B"], "n": ["VSS", "Y", "VSS"], "p": ["VDD", "mid", "Y"],
             "devices": [("p", "mid", "A", "VDD"), ("p", "Y", "B", "mid"), ("n", "Y", "A", "VSS"),
                         ("n", "Y", "B", "VSS")]},
}

# cell: (topology, n size, p size) in the [logic] table
BASE = {
    "ramp_inv": ("inv", "n", "p"),
    "ramp_nand2": ("nand2", "n", "p"),
    "ramp_inv_fast": ("inv", "fast_n", "fast_p"),
    "ramp_nand2_fast": ("nand2", "fast_n", "fast_p"),
    "ramp_inv_slow": ("inv", "delay_n", "delay_p"),
    "ramp_nor2": ("nor2", "n", "p"),
}

# GEOMETRY (um)
# Diff and tap stop short of the cell's sides by the n-well's enclosure, so
# that the well, the implants and every cut stay inside the cell and two cells
# abut with the spacing rules met across the joint.
END = R["difftap.8"]
RAIL = 0.48                                         # met1 and li rails, centred on y = 0 and y = HEIGHT
TAP = R["licon.1"] + 2 * R["licon.7"]
CUT = R["licon.1"]
PAD_X = CUT + 2 * R["licon.8"]                      # poly pad of a gate contact
PAD_Y = CUT + 2 * R["licon.8a"]
LI_PAD = CUT / 2 + 0.085                            # li over a gate contact, li.5 with margin, li.6 met
MET1_X = R["ct.1"] / 2 + R["m1.4"]
MET1_Y = R["ct.1"] / 2 + R["m1.5"]



def licon_rows(w):
    """Bottom edges of the licons of a diff strip of width w, as the row drawer places them."""
    pitch = R["licon.1"] + R["licon.2"]
    low, high = R["licon.5c"], w - R["licon.5c"]
    count = int((high - low - CUT) / pitch + 1e-6) + 1
    start = snap(low + (high - low - CUT - (count - 1) * pitch) / 2)
    return [snap(start + k * pitch) for k in range(count)]


class Frame:
    """The vertical plan shared by every cell of the library, set by its widest devices."""

    def __init__(self, wn, wp):
        self.wn, self.wp = wn, wp
        self.n_bottom = snap(TAP / 2 + R["difftap.3"])
        n_li_top = self.n_bottom + licon_rows(wn)[-1] + CUT + LI_END
        self.pad = snap_up(max(self.n_bottom + wn + R["licon.14"], n_li_top + R["li.3"] + LI_PAD - CUT / 2))
        self.pad_y = snap(self.pad + CUT / 2)
        pad_top = self.pad + CUT
        self.implant_split = snap(pad_top + R["licon.9"])
        p_li_offset = licon_rows(wp)[0] - LI_END
        self.p_bottom = snap_up(max(self.implant_split + R["psd.5a"], pad_top + R["licon.14"],
                                    self.pad_y + LI_PAD + R["li.3"] - p_li_offset,
                                    self.n_bottom + wn + R["difftap.9"] + R["difftap.8"]))
        self.p_top = self.p_bottom + wp
        self.height = snap_up(self.p_top + R["difftap.3"] + TAP / 2)
        self.well_bottom = snap(self.n_bottom + wn + R["difftap.9"])

    def diff_y(self, kind, w):
        """Bottom of a diff: n rows sit on the VSS side, p rows hang from the VDD side."""
        return self.n_bottom if kind == "n" else snap(self.p_top - w)

    def mcon_y(self, kind, w):
        """Centre of the mcon that joins a strip's li to met1."""
        return snap(self.diff_y(kind, w) + w / 2)


def frame_of(sizes):
    logic = sizes["logic"]
    wn = max(logic[key]["w"] for key in ("n", "fast_n", "delay_n"))
    wp = max(logic[key]["w"] for key in ("p", "fast_p", "delay_p"))
    return Frame(wn, wp)


# ROWS AND NETLIST
def rows_of(topology, n, p):
    if n["l"] != p["l"]:
        raise ValueError(f"the n and p devices of a logic cell share their gates, so their L must agree "
                         f"({n['l']} and {p['l']} um)")
    spec = TOPOLOGIES[topology]
    gates = [Gate(net) for net in spec["inputs"]]
    return {kind: Row(DEVICE[kind], size["w"], size["l"], list(gates), list(spec[kind]), {})
            for kind, size in (("n", n), ("p", p))}


def base_netlist(name, sizes):
    topology, n_key, p_key = BASE[name]
    n, p = sizes["logic"][n_key], sizes["logic"][p_key]
    rows = rows_of(topology, n, p)
    spec = TOPOLOGIES[topology]
    netlist = Subckt(name, spec["inputs"] + ["Y", "VDD", "VSS"])
    for kind, d, g, s in spec["devices"]:
        size = n if kind == "n" else p
        body = "VSS" if kind == "n" else "VDD"
        netlist.mos("M", DEVICE[kind], d, g, s, body, size["w"], size["l"], [rows[kind]])
    return netlist.render()


def composites(sizes):
    """Cells built by abutting base cells, each joined output to next input."""
    stages = sizes["logic"]["delay_stages"]
    return {"ramp_and2": ["ramp_nand2", "ramp_inv"],
            "ramp_and2_fast": ["ramp_nand2_fast", "ramp_inv_fast"],
            "ramp_delay": ["ramp_inv_slow"] * (2 * stages)}


def composite_netlist(name, parts):
    inputs = TOPOLOGIES[BASE[parts[0]][0]]["inputs"]
    lines = [f".subckt {name} {' '.join(inputs + ['Y', 'VDD', 'VSS'])}"]
    node = list(inputs)
    for index, part in enumerate(parts):
        out = "Y" if index == len(parts) - 1 else (f"n{index}" if name == "ramp_delay" else "YB")
        lines.append(f"X{index + 1} {' '.join(node)} {out} VDD VSS {part}")
        node = [out]
    return "\n".join(lines + [f".ends {name}", ""])


def netlists(sizes):
    """{cell: subcircuit text} of every logic cell, base cells first."""
    texts = {name: base_netlist(name, sizes) for name in BASE}
    for name, parts in composites(sizes).items():
        texts[name] = composite_netlist(name, parts)
    return texts


def cell_spice(name, sizes):
    """A cell's subcircuit with the subcircuits it instantiates."""
    texts = netlists(sizes)
    parts = composites(sizes).get(name, [])
    used = list(dict.fromkeys(parts))
    return "".join(texts[part] for part in used) + texts[name]


# DRAWING
class Drawn:
    """A base cell on a canvas, with what a composite needs to join it to the next."""

    def __init__(self, canvas, width, rows, pads, output_drop):
        self.canvas, self.width, self.rows = canvas, width, rows
        self.pads = pads                                # input net -> li pad box
        self.output_drop = output_drop                  # x where the output may come down to the pad band


def pad_centres(row):
    """x of each gate's contact; two contacts closer than poly.2 allows are pushed apart."""
    centres = [row.gate_x(index) for index in range(len(row.gates))]
    width = max(PAD_X, row.l)
    need = width + R["poly.2"]
    for index in range(1, len(centres)):
        gap = centres[index] - centres[index - 1]
        if gap < need:
            shift = snap_up((need - gap) / 2)
            centres[index - 1] -= shift
            centres[index] += shift
    return [snap(x) for x in centres]


def draw_rails(canvas, frame, width):
    for y, kind, net in ((0.0, "ptap", "VSS"), (frame.height, "ntap", "VDD")):
        canvas.box("tap", END, y - TAP / 2, width - END, y + TAP / 2)
        canvas.box("li", 0, y - RAIL / 2, width, y + RAIL / 2)
        rail = canvas.box("met1", 0, y - RAIL / 2, width, y + RAIL / 2)
        canvas.pin("met1", net, rail)
        for x in spread(END + R["licon.7"], width - END - R["licon.7"], CUT, CUT + R["licon.2"]):
            canvas.box("licon", x, y - CUT / 2, x + CUT, y + CUT / 2)
        margin = R["ct.2"] / 2
        for x in spread(margin, width - margin, R["ct.1"], R["ct.1"] + R["ct.2"]):
            canvas.box("mcon", x, y - R["ct.1"] / 2, x + R["ct.1"], y + R["ct.1"] / 2)

    # IMPLANTS AND WELL
    tap_implant = TAP / 2 + R["psd.5b"]
    canvas.box("psdm", 0, -tap_implant, width, tap_implant)
    canvas.box("nsdm", 0, tap_implant, width, frame.implant_split)
    canvas.box("psdm", 0, frame.implant_split, width, frame.height - tap_implant)
    canvas.box("nsdm", 0, frame.height - tap_implant, width, frame.height + tap_implant)
    canvas.box("nwell", 0, frame.well_bottom, width, frame.height + TAP / 2 + R["difftap.10"])


def spread(low, high, size, pitch):
    """Left edges of cuts of one size at one pitch, centred in [low, high]."""
    count = int((high - low - size) / pitch + 1e-6) + 1
    if count < 1:
        return []
    start = snap(low + (high - low - size - (count - 1) * pitch) / 2)
    return [snap(start + k * pitch) for k in range(count)]


def draw_row(canvas, frame, row, kind):
    """Diff, licons and the li of each contacted strip; rail strips run their li onto the rail."""
    y0 = frame.diff_y(kind, row.w)
    canvas.box("diff", row.dx, y0, row.dx + row.length, y0 + row.w)
    licons = [y0 + y for y in licon_rows(row.w)]
    rail = "VSS" if kind == "n" else "VDD"
    for index, net in enumerate(row.strips):
        if net == "mid":
            continue
        cx = row.strip_x(index)
        for y in licons:
            canvas.box("licon", cx - CUT / 2, y, cx + CUT / 2, y + CUT)
        low, high = licons[0] - LI_END, licons[-1] + CUT + LI_END
        if net == rail:
            low, high = (0.0, high) if kind == "n" else (low, frame.height)
        canvas.box("li", cx - CUT / 2, low, cx + CUT / 2, high)


def draw_gates(canvas, frame, rows):
    n, p = rows["n"], rows["p"]
    bottom = frame.diff_y("n", n.w) - R["poly.8"]
    top = frame.p_top + R["poly.8"]
    pads = {}
    centres = pad_centres(n)
    for index, gate in enumerate(n.gates):
        gx = n.gate_x(index)
        canvas.box("poly", gx - n.l / 2, bottom, gx + n.l / 2, top)
        cx = centres[index]
        half = max(PAD_X, n.l) / 2
        canvas.box("poly", min(cx - half, gx - n.l / 2), frame.pad_y - PAD_Y / 2,
                   max(cx + half, gx + n.l / 2), frame.pad_y + PAD_Y / 2)
        canvas.box("licon", cx - CUT / 2, frame.pad, cx + CUT / 2, frame.pad + CUT)
        pad = canvas.box("li", cx - CUT / 2, frame.pad_y - LI_PAD, cx + CUT / 2, frame.pad_y + LI_PAD)
        pads[gate.net] = pad
    enclose = R["npc.enc"]
    canvas.box("npc", 0, frame.pad - enclose, 2 * END + n.length, frame.pad + CUT + enclose)
    return pads


def mcon(canvas, x, y):
    canvas.box("mcon", x - R["ct.1"] / 2, y - R["ct.1"] / 2, x + R["ct.1"] / 2, y + R["ct.1"] / 2)


def draw_output(canvas, frame, rows, topology, label):
    """Join the output strips on met1; the bar over the p row carries the Y pin."""
    n, p = rows["n"], rows["p"]
    yn, yp = frame.mcon_y("n", n.w), frame.mcon_y("p", p.w)
    n_strips = [n.strip_x(k) for k, net in enumerate(n.strips) if net == "Y"]
    p_strips = [p.strip_x(k) for k, net in enumerate(p.strips) if net == "Y"]
    for x in n_strips:
        mcon(canvas, x, yn)
    for x in p_strips:
        mcon(canvas, x, yp)
    riser = n_strips[0]
    canvas.box("met1", riser - MET1_X, yn - MET1_Y, riser + MET1_X, yp + MET1_Y)
    xs = p_strips + [riser]
    bar = canvas.box("met1", min(xs) - MET1_X, yp - MET1_Y, max(xs) + MET1_X, yp + MET1_Y)
    if label:
        canvas.pin("met1", "Y", bar)
    if topology == "inv":
        return riser
    # Come down right of the last input's pad, clear of it in li.
    drop = snap(pad_centres(n)[-1] + CUT / 2 + R["li.3"] + R["ct.1"] / 2)
    canvas.box("met1", max(xs) - MET1_X, yp - MET1_Y, drop + MET1_X, yp + MET1_Y)
    return drop


def draw_base(name, sizes, layout=None, inputs=True, output=True):
    topology, n_key, p_key = BASE[name]
    logic = sizes["logic"]
    frame = frame_of(sizes)
    rows = rows_of(topology, logic[n_key], logic[p_key])
    canvas = Canvas(name, layout)
    width = snap(2 * END + rows["n"].length)
    for kind, row in rows.items():
        row.dx = END
        draw_row(canvas, frame, row, kind)
    pads = draw_gates(canvas, frame, rows)
    drop = draw_output(canvas, frame, rows, topology, output)
    draw_rails(canvas, frame, width)
    if inputs:
        for net, box in pads.items():
            canvas.pin("li", net, box)
    return Drawn(canvas, width, rows, pads, drop)


def draw_composite(name, parts, sizes):
    """Base cells side by side, each output brought down to the pad band and across in li to the next input."""
    frame = frame_of(sizes)
    canvas = Canvas(name)
    x = 0.0
    previous = None
    for index, part in enumerate(parts):
        drawn = draw_base(part, sizes, canvas.layout, inputs=False, output=index == len(parts) - 1)
        canvas.place(drawn.canvas, x, 0.0)
        if index == 0:
            for net, box in drawn.pads.items():
                canvas.pin("li", net, box)
        if previous is not None:
            drop_x, yp = previous
            target = drawn.pads["A"]
            canvas.box("met1", drop_x - MET1_X, frame.pad_y - MET1_Y, drop_x + MET1_X, yp + MET1_Y)
            mcon(canvas, drop_x, frame.pad_y)
            canvas.box("li", drop_x - CUT / 2, frame.pad_y - LI_PAD, target[2] + x, frame.pad_y + LI_PAD)
        previous = (x + drawn.output_drop, frame.mcon_y("p", drawn.rows["p"].w))
        x = snap(x + drawn.width)
    return canvas


def draw(name, sizes):
    if name in BASE:
        return draw_base(name, sizes).canvas
    parts = composites(sizes).get(name)
    if parts is None:
        raise ValueError(f"no logic cell {name}; the cells are {', '.join(cell_names(sizes))}")
    return draw_composite(name, parts, sizes)


def cell_names(sizes):
    return list(BASE) + list(composites(sizes))
