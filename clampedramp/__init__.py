"""Parameterised sky130A analog layout primitives."""

from .fet import fet
from .mim import mim
from .mirror import mirror
from .moscap import moscap
from .pair import pair
from .resistor import resistor
from .ring import ring_cell, wrap
from .switch import switch

__all__ = ["fet", "mim", "mirror", "moscap", "pair", "resistor", "ring_cell", "switch", "wrap"]
