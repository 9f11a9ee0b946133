"""Analog layout primitives: matched and cross-coupled pairs, current mirrors, tap and guard rings."""

from .arrangement import ArrangementError
from .mirror import current_mirror
from .pairs import cross_coupled_pair, matched_pair
from .rings import guard_ring, tap_ring

__all__ = ["ArrangementError", "cross_coupled_pair", "current_mirror", "guard_ring", "matched_pair", "tap_ring"]
