from dataclasses import dataclass, field

from .tech import DEVICES, RULES, snap, snap_up

R = RULES

# ROW GEOMETRY (um)
STRIP = R["licon.11"] * 2 + R["licon.1"]           # diffusion between two gates
LICON_PITCH = R["licon.1"] + R["licon.2"]
MCON_PITCH = R["ct.1"] + R["ct.2"]
LI_END = 0.09                                      # li beyond the last licon, li.5 with margin
GATE_LICON = 0.32                                  # diff edge to the poly licon row
TRACK0 = 0.95                                      # diff edge to the first bus centre
TRACK_PITCH = 0.42                                 # met2 bus, m2.2 and 0.02 um to spare
BUS_HALF = R["via.1a"] / 2 + R["m2.4"]
LANDING_X = R["via.1a"] / 2 + R["via.4a"]
LANDING_Y = R["via.1a"] / 2 + R["via.5a"]
COLUMN_HALF = R["ct.1"] / 2 + R["m1.4"]


@dataclass
class Gate:
    net: str
    side: str = "top"          # where its bar and contacts are


@dataclass
class Row:
    """Fingers left to right; strips[i] lies left of gates[i]."""
    device: str
    w: float
    l: float
    gates: list
    strips: list
    sides: dict                # S/D net -> "top" or "bottom"
    tie: str = None            # ring net, for dummies and end strips
    height: float = None       # diff top used for the top side, to line up rows of unequal W
    order: dict = None         # track order per side, shared by rows whose buses must line up
    strip: float = STRIP       # diffusion between two gates and beyond the end gates
    buses: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a row needs one more strip than gates")
        if self.height is None:
            self.height = self.w
        if self.height < self.w:
            raise ValueError("a row's height cannot be less than its W")
        if self.strip < STRIP:
            raise ValueError(f"strip = {self.strip} um is under the {STRIP} um that a licon column needs")
        self.dx = 0.0

    # X POSITIONS
    @property
    def pitch(self):
        return snap(self.l + self.strip)

    def strip_x(self, index):
        return snap(self.dx + index * self.pitch + self.strip / 2)

    def gate_x(self, index):
        return snap(self.dx + index * self.pitch + self.strip + self.l / 2)

    @property
    def length(self):
        return snap(len(self.gates) * self.pitch + self.strip)

    # JUNCTIONS
    def junctions(self):
        """(net, area, perimeter) of each gate's left and right diffusion, in um2 and um.

        A strip between two gates is split between them. Each perimeter takes
        in the gate edge, which the kit's models (permod = 1) subtract.
        """
        last = len(self.strips) - 1
        sides = []
        for index in range(len(self.gates)):
            pair = []
            for k in (index, index + 1):
                end = k in (0, last)
                share = 1.0 if end else 0.5
                perimeter = share * 2 * self.strip + self.w * (2 if end else 1)
                pair.append((self.strips[k], share * self.strip * self.w, perimeter))
            sides.append(tuple(pair))
        return sides

    def side_y(self, offset, side):
        return snap(self.height + offset) if side == "top" else snap(-offset)

    def span(self, canvas, layer, x0, x1, offset0, offset1, side, dy):
        y0 = self.side_y(offset0, side)
        y1 = self.side_y(offset1, side)
        return canvas.box(layer, x0, y0 + dy, x1, y1 + dy)

    # TRACKS
    def tracks(self, side):
        if self.order is not None:
            return list(self.order.get(side, []))
        names = []
        for gate in self.gates:
            if gate.net != self.tie and gate.side == side and gate.net not in names:
                names.append(gate.net)
        for net in self.strips:
            if net != self.tie and self.sides.get(net) == side and net not in names:
                names.append(net)
        return names

    def track_offset(self, net, side):
        return snap(TRACK0 + self.tracks(side).index(net) * TRACK_PITCH)

    def extent(self, side):
        """Distance from the diff edge to the outer edge of this side's shapes."""
        count = len(self.tracks(side))
        outer = GATE_LICON + R["licon.1"] + R["li.5"]
        if count:
            outer = max(outer, TRACK0 + (count - 1) * TRACK_PITCH + LANDING_Y)
        if side == "top":
            outer += self.height - self.w
        return snap(outer)

    # DRAWING
    def draw(self, canvas, dx=0.0, dy=0.0):
        spec = DEVICES[self.device]
        w = self.w
        self.dx = snap(dx)
        x0, x1 = self.dx, self.dx + self.length
        canvas.box("diff", x0, dy, x1, w + dy)
        enclose = R["nsd.5a"]
        canvas.box(spec["implant"], x0 - enclose, dy - enclose, x1 + enclose, w + dy + enclose)
        if spec["well"]:
            well = R["difftap.8"]
            canvas.box("nwell", x0 - well, dy - well, x1 + well, w + dy + well)

        self.buses = {}
        drops = {}
        self.draw_strips(canvas, dy, drops)
        self.draw_gates(canvas, dy, drops)
        self.draw_buses(canvas, dy, drops)

    def contact_rows(self, low, high, size, pitch):
        count = int((high - low - size) / pitch + 1e-6) + 1
        used = size + (count - 1) * pitch
        start = snap(low + (high - low - used) / 2)
        return [snap(start + k * pitch) for k in range(count)]

    def draw_strips(self, canvas, dy, drops):
        w = self.w
        licons = self.contact_rows(R["licon.5c"], w - R["licon.5c"], R["licon.1"], LICON_PITCH)
        li_low = licons[0] - LI_END
        li_high = licons[-1] + R["licon.1"] + LI_END
        mcons = self.contact_rows(li_low, li_high, R["ct.1"], MCON_PITCH)
        half = R["licon.1"] / 2
        for index, net in enumerate(self.strips):
            cx = self.strip_x(index)
            for y in licons:
                canvas.box("licon", cx - half, y + dy, cx + half, y + R["licon.1"] + dy)
            if net == self.tie:
                top = self.side_y(GATE_LICON + R["licon.1"], "top")
                canvas.box("li", cx - half, li_low + dy, cx + half, top + dy)
                continue
            canvas.box("li", cx - half, li_low + dy, cx + half, li_high + dy)
            for y in mcons:
                canvas.box("mcon", cx - half, y + dy, cx + half, y + R["ct.1"] + dy)
            side = self.sides[net]
            if side == "top":
                start = mcons[0] - R["m1.5"]
            else:
                start = mcons[-1] + R["ct.1"] + R["m1.5"]
            drops.setdefault(net, []).append((cx, start, side))

    def gate_groups(self):
        groups = []
        for index, gate in enumerate(self.gates):
            if groups and groups[-1]["net"] == gate.net and groups[-1]["side"] == gate.side \
                    and groups[-1]["last"] == index - 1:
                groups[-1]["last"] = index
            else:
                groups.append({"net": gate.net, "side": gate.side, "first": index, "last": index})
        return groups

    def draw_gates(self, canvas, dy, drops):
        w, l = self.w, self.l
        half_l = l / 2
        cut = R["licon.1"]
        bar_low = GATE_LICON - R["licon.8"]
        bar_high = GATE_LICON + cut + R["licon.8"]
        pad_low = GATE_LICON - R["licon.8a"]
        pad_high = GATE_LICON + cut + R["licon.8a"]

        gate_licons = {"top": {}, "bottom": {}}
        for group in self.gate_groups():
            side = group["side"]
            x0 = self.gate_x(group["first"]) - half_l
            x1 = self.gate_x(group["last"]) + half_l
            for index in range(group["first"], group["last"] + 1):
                gx = self.gate_x(index)
                if side == "top":
                    canvas.box("poly", gx - half_l, -R["poly.8"] + dy, gx + half_l,
                               self.side_y(bar_low, "top") + dy)
                else:
                    canvas.box("poly", gx - half_l, self.side_y(bar_low, "bottom") + dy,
                               gx + half_l, w + R["poly.8"] + dy)
            if group["first"] == group["last"]:
                centres = [self.gate_x(group["first"])]
                width = max(l, cut + 2 * R["licon.8"])
                if l >= cut + 2 * R["licon.8a"]:
                    self.span(canvas, "poly", centres[0] - width / 2, centres[0] + width / 2,
                              bar_low, bar_high, side, dy)
                else:
                    self.span(canvas, "poly", centres[0] - width / 2, centres[0] + width / 2,
                              pad_low, pad_high, side, dy)
            else:
                centres = [self.strip_x(index) for index in range(group["first"] + 1, group["last"] + 1)]
                self.span(canvas, "poly", x0, x1, bar_low, bar_high, side, dy)
            for cx in centres:
                self.span(canvas, "licon", cx - cut / 2, cx + cut / 2, GATE_LICON, GATE_LICON + cut, side, dy)
            gate_licons[side].setdefault(group["net"], []).extend(centres)

        for side, nets in gate_licons.items():
            if not nets:
                continue
            every = [x for xs in nets.values() for x in xs]
            enclose = R["npc.enc"]
            self.span(canvas, "npc", min(every) - cut / 2 - enclose, max(every) + cut / 2 + enclose,
                      GATE_LICON - enclose, GATE_LICON + cut + enclose, side, dy)
            for net, centres in nets.items():
                if net == self.tie:
                    self.draw_tie(canvas, centres, side, dy)
                    continue
                tap = self.gate_tap(net, side, centres)
                xs = centres + [tap]
                li_end = cut / 2 + R["li.5"]
                self.span(canvas, "li", min(xs) - li_end, max(xs) + li_end,
                          GATE_LICON, GATE_LICON + cut, side, dy)
                self.span(canvas, "mcon", tap - cut / 2, tap + cut / 2, GATE_LICON, GATE_LICON + cut, side, dy)
                drops.setdefault(net, []).append((tap, self.side_y(GATE_LICON - R["m1.5"], side), side))

    def gate_tap(self, net, side, centres):
        """Pick a strip free of met1 on this side, away from the row ends."""
        middle = sum(centres) / len(centres)
        candidates = []
        for index, strip in enumerate(self.strips):
            if strip == self.tie or self.sides.get(strip) == side:
                continue
            neighbours = [self.gates[k].net for k in (index - 1, index) if 0 <= k < len(self.gates)]
            if self.tie is not None and self.tie in neighbours:
                continue
            candidates.append(self.strip_x(index))
        if not candidates:
            raise ValueError(f"no free strip for the contact of gate {net}")
        return min(candidates, key=lambda x: (abs(x - middle), x))

    def draw_tie(self, canvas, centres, side, dy):
        cut = R["licon.1"]
        for cx in centres:
            if cx < self.dx + self.length / 2:
                x0, x1 = self.strip_x(0) - cut / 2, cx + cut / 2 + R["li.5"]
                edge = "left"
            else:
                x0, x1 = cx - cut / 2 - R["li.5"], self.strip_x(len(self.strips) - 1) + cut / 2
                edge = "right"
            box = self.span(canvas, "li", x0, x1, GATE_LICON, GATE_LICON + cut, side, dy)
            canvas.ties.append({"box": box, "edge": edge, "net": self.tie})

    def draw_buses(self, canvas, dy, drops):
        half_via = R["via.1a"] / 2
        for net, points in drops.items():
            side = points[0][2]
            offset = self.track_offset(net, side)
            y = self.side_y(offset, side) + dy
            xs = []
            for cx, start, _ in points:
                end = y + LANDING_Y if side == "top" else y - LANDING_Y
                canvas.box("met1", cx - COLUMN_HALF, start + dy, cx + COLUMN_HALF, end)
                canvas.box("met1", cx - LANDING_X, y - LANDING_Y, cx + LANDING_X, y + LANDING_Y)
                canvas.box("via", cx - half_via, y - half_via, cx + half_via, y + half_via)
                xs.append(cx)
            reach = half_via + R["m2.5"]
            box = canvas.box("met2", min(xs) - reach, y - BUS_HALF, max(xs) + reach, y + BUS_HALF)
            self.buses.setdefault(net, []).append(box)


def finger_junctions(rows, device, d, g, s):
    """AD, AS, PD and PS of one finger of a device as drawn in rows, with the number of its fingers.

    Every finger gets the mean over the device's fingers, so that its
    fingers stay alike and can be merged.
    """
    drain = source = 0.0
    drain_edge = source_edge = 0.0
    count = 0
    for row in rows:
        if row.device != device:
            continue
        for gate, (left, right) in zip(row.gates, row.junctions()):
            if gate.net != g:
                continue
            if (left[0], right[0]) == (d, s):
                near, far = left, right
            elif (left[0], right[0]) == (s, d):
                near, far = right, left
            else:
                continue
            drain += near[1]
            drain_edge += near[2]
            source += far[1]
            source_edge += far[2]
            count += 1
    if not count:
        raise ValueError(f"no {device} finger with D {d}, G {g} and S {s} is drawn")
    sizes = {"ad": drain / count, "as": source / count, "pd": drain_edge / count, "ps": source_edge / count}
    return sizes, count


def diffusion(device, w, l, fingers=1, strip=STRIP):
    """AD, AS, PD and PS of one finger of a device drawn as a row of its own, sources at both ends."""
    strips = ["D" if k % 2 else "S" for k in range(fingers + 1)]
    row = Row(device, w, l, [Gate("G") for _ in range(fingers)], strips, {"S": "bottom", "D": "top"}, strip=strip)
    return finger_junctions([row], device, "D", "G", "S")[0]


def stack(canvas, rows, gap):
    """Draw rows bottom to top, each clear of the one below by gap."""
    y = 0.0
    for index, row in enumerate(rows):
        if index:
            y += rows[index - 1].extent("top") + gap + row.extent("bottom")
        row.draw(canvas, dy=y)
        y += row.w
