"""Parameterised sky130A analog layout primitives."""

from .fet import fet
from .pair import pair
from .ring import ring_cell, wrap

__all__ = ["fet", "pair", "ring_cell", "wrap"]
