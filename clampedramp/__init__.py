"""Parameterised sky130A analog layout primitives."""

from .fet import fet
from .mirror import mirror
from .moscap import moscap
from .pair import pair
from .ring import ring_cell, wrap
from .switch import switch

__all__ = ["fet", "mirror", "moscap", "pair", "ring_cell", "switch", "wrap"]
