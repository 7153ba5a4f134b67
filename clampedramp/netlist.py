"""SPICE subcircuits written from a primitive's arguments."""

from .row import finger_junctions
from .tech import DEVICES


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def junction_words(sizes):
    return " ".join(f"{key}={fmt(sizes[key])}" for key in ("ad", "as", "pd", "ps"))


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.counts = {}
        self.fingers = {}

    def mos(self, prefix, device, d, g, s, b, w, l, rows):
        """One finger, its junctions taken from the rows that draw it."""
        number = self.counts.get(prefix, 0) + 1
        self.counts[prefix] = number
        sizes, drawn = finger_junctions(rows, device, d, g, s)
        key = (device, d, g, s)
        written, _ = self.fingers.get(key, (0, drawn))
        self.fingers[key] = (written + 1, drawn)
        model = DEVICES[device]["model"]
        self.lines.append(f"X{prefix}{number} {d} {g} {s} {b} {model} L={fmt(l)} W={fmt(w)} nf=1 {junction_words(sizes)}")

    def render(self):
        for (device, d, g, s), (written, drawn) in self.fingers.items():
            if written != drawn:
                raise ValueError(f"{self.name} writes {written} {device} fingers with D {d}, G {g} and S {s}, "
                                 f"and its rows draw {drawn}")
        head = f".subckt {self.name} {' '.join(self.ports)}"
        return "\n".join([head] + self.lines + [f".ends {self.name}", ""])
