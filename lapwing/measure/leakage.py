"""Standby current of a bitcell from its operating point in each stored state.

The current drawn is what VDD and both bitlines deliver together, in the state that draws more. A
symmetric cell left to itself converges to its metastable point, where it draws far more, so each
state must hold full levels and the two states must be opposite.
"""

from dataclasses import dataclass

from . import MeasureError

# Smallest split between the storage nodes of a held state, as a fraction of VDD
HELD_SPLIT = 0.9


@dataclass(frozen=True)
class HeldState:
    q: float
    qb: float
    sources: dict

    @property
    def drawn(self):
        # ngspice gives a source's current as negative when the source delivers it
        return -sum(self.sources.values())

    @property
    def stored(self):
        return 0 if self.q < self.qb else 1


@dataclass(frozen=True)
class Standby:
    current: float
    state: HeldState


def check(name, state, vdd):
    split = abs(state.q - state.qb)
    if not split >= HELD_SPLIT * vdd:
        raise MeasureError(f"{name}: Q at {state.q:.6g} V and QB at {state.qb:.6g} V differ by {split:.6g} V, "
                           f"less than {HELD_SPLIT:g} VDD ({HELD_SPLIT * vdd:.6g} V), so no state is held")
    if not state.drawn > 0:
        raise MeasureError(f"{name}: the supplies deliver {state.drawn:.6g} A, not a positive current")


def standby(first, second, vdd):
    """The larger current drawn over two opposite held states."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} V is not positive")
    check("first state", first, vdd)
    check("second state", second, vdd)
    if first.stored == second.stored:
        raise MeasureError(f"both states hold Q = {first.stored}; the two states must be opposite")
    worst = first if first.drawn >= second.drawn else second
    return Standby(worst.drawn, worst)
