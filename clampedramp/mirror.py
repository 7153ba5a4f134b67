"""Current mirrors: unit finger pairs interdigitated by ratio, dummy fingers at both ends."""

from .canvas import Canvas
from .fet import RING_OF, check_device, check_size
from .netlist import Subckt
from .ring import wrap
from .row import Gate, Row

UNIT_FINGERS = 2                   # a unit is S g D g S, so neighbours share a source
MAX_UNITS = 128


def outputs(count):
    return [f"OUT{k}" for k in range(1, count + 1)]


def check_ratios(ratios):
    if not isinstance(ratios, (tuple, list)) or len(ratios) < 2:
        raise ValueError("ratios must list the reference and at least one output, e.g. (1, 3)")
    for value in ratios:
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"ratios must be whole numbers of at least 1, not {value!r}")
    if sum(ratios) > MAX_UNITS:
        raise ValueError(f"ratios add up to {sum(ratios)} units, more than the {MAX_UNITS} a row holds")


def arrangement(ratios):
    """Unit order along the row, symmetric about its centre.

    A symmetric order needs at most one odd count, so otherwise every count
    is doubled; the ratio holds and each device grows twofold.
    """
    counts = list(ratios)
    if sum(1 for count in counts if count % 2) > 1:
        counts = [2 * count for count in counts]
    middle = [k for k, count in enumerate(counts) if count % 2]
    halves = [count // 2 for count in counts]

    slots = []
    for device, half in enumerate(halves):
        slots += [((j + 0.5) / half, device) for j in range(half)]
    left = [device for _, device in sorted(slots)]
    return left + middle + left[::-1], counts


def mirror(name, device="nfet_01v8", w=1.0, l=1.0, ratios=(1, 1), ring=True):
    """REF is the diode-connected reference; OUTk carries ratios[k] / ratios[0] of its current."""
    check_device(device)
    check_size(w, l)
    check_ratios(ratios)
    order, counts = arrangement(ratios)
    drains = ["REF"] + outputs(len(ratios) - 1)

    gates = [Gate("B", "top")]
    strips = ["B", "S"]
    for unit in order:
        gates += [Gate("REF", "top") for _ in range(UNIT_FINGERS)]
        strips += [drains[unit], "S"]
    gates.append(Gate("B", "top"))
    strips.append("B")
    sides = {net: "top" for net in drains}
    sides["S"] = "bottom"
    row = Row(device, w, l, gates, strips, sides, tie="B")

    core = Canvas(f"{name}_core" if ring else name)
    row.draw(core)
    for net in drains + ["S"]:
        core.pin("met2", net, row.buses[net][0])

    cell = wrap(core, RING_OF[device], "B", name) if ring else core
    netlist = Subckt(name, drains + ["S", "B"])
    for drain, count in zip(drains, counts):
        for _ in range(count * UNIT_FINGERS):
            netlist.mos(drain, device, drain, "REF", "S", "B", w, l, [row])
    for _ in range(2):
        netlist.mos("DUM", device, "B", "B", "S", "B", w, l, [row])
    return cell, netlist
