"""Write trip of a bitcell from a bitline swept down with the word line high.

The bitline on the side that holds 1 falls from VDD while the other stays at VDD, and the trip is the
bitline voltage at which the node holding 1 falls through the other node. A cell that only flips with
the bitline below ground trips at a negative voltage, which is its margin. A cell that has flipped at
the sweep's first point holds no 1 to write, and one that never trips gives no figure, so both fail.
The first fails with its own error, so that a bench can still print the read SNM of a cell that
reading destroys.
"""

from dataclasses import dataclass

from . import MeasureError
from .butterfly import SWEEP_TOLERANCE, check_ends, check_steps

# The sweep's far end, as a fraction of VDD
FLOOR = -0.5


class AlreadyFlipped(MeasureError):
    """A sweep whose cell has flipped at its first point, so it holds no 1 to write."""


@dataclass(frozen=True)
class WriteSweep:
    bitline: tuple
    high: tuple
    low: tuple


@dataclass(frozen=True)
class WriteMargin:
    q: float
    qb: float

    @property
    def margin(self):
        return min(self.q, self.qb)

    @property
    def worst(self):
        return "q" if self.q <= self.qb else "qb"


def write_sweep(bitline, high, low):
    return WriteSweep(tuple(bitline), tuple(high), tuple(low))


def check(name, sweep, vdd):
    points = len(sweep.bitline)
    if points < 2:
        raise MeasureError(f"{name}: {points} points")
    if len(sweep.high) != points or len(sweep.low) != points:
        raise MeasureError(f"{name}: {points} bitline, {len(sweep.high)} high-node and {len(sweep.low)} low-node points")

    check_ends(name, "bitline", sweep.bitline, vdd, FLOOR * vdd, vdd)
    check_steps(name, "bitline", sweep.bitline, vdd, rising=False)


def trip(name, sweep, vdd):
    """The bitline voltage where the node holding 1 falls through the other one."""
    check(name, sweep, vdd)
    split = [high - low for high, low in zip(sweep.high, sweep.low)]
    # A cell that reading leaves at a single point sits there with the nodes equal to within the
    # solver's tolerance, which is no held 1 either.
    tolerance = SWEEP_TOLERANCE * vdd
    if not split[0] > tolerance:
        # A falling bitline only pulls the node meant to hold 1 further down, so a 1 later in the
        # sweep comes from a garbled or swapped file, not from a flipped cell.
        held = next((index for index in range(1, len(split)) if split[index] > tolerance), None)
        if held is not None:
            raise MeasureError(f"{name}: the cell holds no 1 at the sweep's first point but holds 1 at "
                               f"bitline {sweep.bitline[held]:.6g} V, which a falling bitline cannot do")
        raise AlreadyFlipped(f"{name}: the cell has flipped at the sweep's first point, bitline at "
                             f"{sweep.bitline[0]:.6g} V, so it holds no 1 to write")
    flipped = next((index for index, value in enumerate(split) if value <= 0), None)
    if flipped is None:
        raise MeasureError(f"{name}: no trip with the bitline down to {sweep.bitline[-1]:.6g} V")
    back = next((index for index in range(flipped, len(split)) if split[index] > 0), None)
    if back is not None:
        raise MeasureError(f"{name}: the cell flips back at bitline {sweep.bitline[back]:.6g} V")

    before, after = split[flipped - 1], split[flipped]
    share = before / (before - after)
    return sweep.bitline[flipped - 1] + share * (sweep.bitline[flipped] - sweep.bitline[flipped - 1])


def write_margin(q_side, qb_side, vdd):
    """Both trips: BL swept with Q holding 1, then BLB swept with QB holding 1."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} V is not positive")

    # Both sides are measured before a flipped start is reported, so that any other fault wins.
    trips, flipped = [], []
    for name, sweep in (("BL sweep", q_side), ("BLB sweep", qb_side)):
        try:
            trips.append(trip(name, sweep, vdd))
        except AlreadyFlipped as error:
            flipped.append(str(error))
    if flipped:
        raise AlreadyFlipped("; ".join(flipped))
    return WriteMargin(*trips)
