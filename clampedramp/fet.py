"""The FET drawer: nfet_01v8 and pfet_01v8 fingers with shared diffusion."""

from .canvas import Canvas
from .netlist import Subckt
from .ring import wrap
from .row import Gate, Row
from .tech import DEVICES, L_MAX, L_MIN, W_MAX, W_MIN

RING_OF = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}
MAX_FINGERS = 200


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device must be one of {sorted(DEVICES)}, not {device!r}")


def check_size(w, l):
    if not W_MIN <= w <= W_MAX:
        raise ValueError(f"W = {w} um is outside the range {W_MIN} to {W_MAX} um")
    if not L_MIN <= l <= L_MAX:
        raise ValueError(f"L = {l} um is outside the range {L_MIN} to {L_MAX} um")


def check_count(value, name, most, least=1):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if not least <= value <= most:
        raise ValueError(f"{name} = {value} is outside the range {least} to {most}")


def check_fingers(fingers, multiple=1, name="fingers"):
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise ValueError(f"{name} must be a whole number, not {fingers!r}")
    if not 1 <= fingers <= MAX_FINGERS:
        raise ValueError(f"{name} = {fingers} is outside the range 1 to {MAX_FINGERS}")
    if fingers % multiple:
        raise ValueError(f"{name} = {fingers} must be a multiple of {multiple}")


def fet(name, device="nfet_01v8", w=1.0, l=0.15, fingers=1, ring=True):
    """A single FET with ports D, G, S and B."""
    check_device(device)
    check_size(w, l)
    check_fingers(fingers)

    strips = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    row = Row(device, w, l, [Gate("G", "top") for _ in range(fingers)], strips,
              {"S": "bottom", "D": "top"})
    core = Canvas(f"{name}_core" if ring else name)
    row.draw(core)
    for net in ("D", "G", "S"):
        core.pin("met2", net, row.buses[net][0])

    cell = wrap(core, RING_OF[device], "B", name) if ring else core
    netlist = Subckt(name, ["D", "G", "S", "B"])
    for finger in range(fingers):
        netlist.mos("M", device, "D", "G", "S", "B", w, l, [row])
    return cell, netlist
