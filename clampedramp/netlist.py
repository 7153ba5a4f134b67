"""SPICE subcircuits written from a primitive's arguments."""

from .tech import DEVICES


def fmt(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.counts = {}

    def mos(self, prefix, device, d, g, s, b, w, l):
        number = self.counts.get(prefix, 0) + 1
        self.counts[prefix] = number
        model = DEVICES[device]["model"]
        self.lines.append(f"X{prefix}{number} {d} {g} {s} {b} {model} L={fmt(l)} W={fmt(w)} nf=1")

    def render(self):
        head = f".subckt {self.name} {' '.join(self.ports)}"
        return "\n".join([head] + self.lines + [f".ends {self.name}", ""])
