"""Static noise margin from the butterfly of two forced transfer curves.

The Q-forced curve gives QB against Q and the QB-forced curve gives Q against QB. Drawn in the
(Q, QB) plane they enclose a lobe beside each held state. The largest axis-aligned square in a lobe
has two opposite corners on the two curves, on one line of slope +1. Each monotone decreasing curve
crosses such a line once, the side of the square on that line is the distance in Q between the two
crossings, and with linear interpolation between samples the longest side lies on a line through a
sample of either curve, so we evaluate exactly those lines.

Lobes are chosen by position along those lines, never by the count of crossings. A held state is
an end crossing, the first (Q high) or the last (Q low), whose levels differ by at least VDD/2 that
way. Its lobe lies between it and the next crossing inward, on the lines where the curves lie in a
lobe's order, and a state that is not held reads 0. So one crossing reads 0, and so does a mid-rail
stable point at an end or an unstable end crossing, which has the curves the other way round. Loops
around a stable point in the middle hold no data and never count. Two crossings closer than the
crossing tolerance merge, so an even count is measured as well.
"""

from bisect import bisect_left
from dataclasses import dataclass
from typing import Optional

from . import MeasureError

# Limits as fractions of VDD
STEP_LIMIT = 0.02
SWEEP_TOLERANCE = 0.001

# A read node may rise by this fraction of VDD over the sweep and still count as decreasing. At
# the default reltol of 1e-3 ngspice takes a DC point as converged within about 0.6 mV at 0.6 V,
# which shows as small steps up on the flat part of a curve. A fold or a swapped column is far larger.
RISE_LIMIT = 0.002

# Curves closer than this on a line of slope +1 are taken to cross there. A stable crossing lies
# within a few tens of microvolts of a rail, where the sampled curves can end just short of meeting,
# and the sweep itself is only held to reach the rails within SWEEP_TOLERANCE.
CROSSING_TOLERANCE = 0.001

# An end crossing holds a state if its levels differ by this fraction of VDD
HELD_LEVELS = 0.5


@dataclass(frozen=True)
class Transfer:
    sweep: tuple
    forced: tuple
    read: tuple


@dataclass(frozen=True)
class Lobe:
    side: float
    q: Optional[float] = None
    qb: Optional[float] = None


@dataclass(frozen=True)
class Butterfly:
    q_low: Lobe
    q_high: Lobe
    crossings: int
    points: tuple = ()  # (Q, QB) of each crossing, Q falling

    @property
    def snm(self):
        return min(self.q_low.side, self.q_high.side)

    @property
    def worst(self):
        return "q_low" if self.q_low.side <= self.q_high.side else "q_high"


def transfer(sweep, forced, read):
    return Transfer(tuple(sweep), tuple(forced), tuple(read))


def check_ends(name, what, values, start, end, vdd):
    tolerance = SWEEP_TOLERANCE * vdd
    if abs(values[0] - start) > tolerance or abs(values[-1] - end) > tolerance:
        raise MeasureError(f"{name}: {what} runs from {values[0]:.6g} to {values[-1]:.6g} V, "
                           f"not {start:.6g} to {end:.6g} V")


def check_steps(name, what, values, vdd, rising=True):
    for index in range(len(values) - 1):
        step = values[index + 1] - values[index]
        if not rising:
            step = -step
        if step <= 0:
            raise MeasureError(f"{name}: {what} does not {'rise' if rising else 'fall'} "
                               f"between points {index} and {index + 1}")
        if step > STEP_LIMIT * vdd:
            raise MeasureError(f"{name}: step of {step * 1e3:.4g} mV between points {index} and {index + 1}, "
                               f"more than {STEP_LIMIT * vdd * 1e3:.4g} mV")


def check(name, curve, vdd):
    points = len(curve.sweep)
    if points < 2:
        raise MeasureError(f"{name}: {points} points")
    if len(curve.forced) != points or len(curve.read) != points:
        raise MeasureError(f"{name}: {points} sweep, {len(curve.forced)} forced and {len(curve.read)} read points")

    check_ends(name, "sweep", curve.sweep, 0.0, vdd, vdd)
    for index, (source, node) in enumerate(zip(curve.sweep, curve.forced)):
        if abs(node - source) > SWEEP_TOLERANCE * vdd:
            raise MeasureError(f"{name}: point {index}: forced node at {node:.6g} V does not follow the sweep at {source:.6g} V")
    check_steps(name, "forced node", curve.forced, vdd)

    lowest = curve.read[0]
    for index, value in enumerate(curve.read):
        if value - lowest > RISE_LIMIT * vdd:
            raise MeasureError(f"{name}: not monotone decreasing, read node rises {(value - lowest) * 1e3:.4g} mV "
                               f"by point {index}")
        lowest = min(lowest, value)

    # Each line of slope +1 must cross the curve once
    for index in range(points - 1):
        if curve.read[index + 1] - curve.forced[index + 1] >= curve.read[index] - curve.forced[index]:
            raise MeasureError(f"{name}: curve folds back across a diagonal between points {index} and {index + 1}")


def _crossing(offsets, positions, offset):
    """Q where a curve, given as Q against ascending QB - Q, meets the line QB - Q = offset."""
    index = bisect_left(offsets, offset)
    if index < len(offsets) and offsets[index] == offset:
        return positions[index]
    low, high = offsets[index - 1], offsets[index]
    share = (offset - low) / (high - low)
    return positions[index - 1] + share * (positions[index] - positions[index - 1])


def find_crossings(sides, tolerance):
    """Each crossing as the last line before it and the first line after it.

    A run of lines where the curves lie within tolerance is one crossing, and so is a change of side
    between two neighbouring lines.
    """
    found = []
    index = 0
    while index < len(sides):
        if abs(sides[index]) <= tolerance:
            start = index
            while index + 1 < len(sides) and abs(sides[index + 1]) <= tolerance:
                index += 1
            found.append((start - 1, index + 1))
        elif index + 1 < len(sides) and abs(sides[index + 1]) > tolerance and (sides[index] > 0) != (sides[index + 1] > 0):
            found.append((index, index + 1))
        index += 1
    return found


def crossing_point(squares, crossing):
    """(Q, QB) where the curves meet: the zero of the gap between two lines of opposite sides, or the
    line of least gap in a run within the tolerance."""
    before, after = crossing
    if after - before == 1:
        low, high = squares[before], squares[after]
        share = low[0] / (low[0] - high[0])
        between = [one + share * (other - one) for one, other in zip(low, high)]
    else:
        between = min(squares[before + 1:after], key=lambda square: abs(square[0]))
    _, on_q_forced, on_qb_forced, offset = between
    q = (on_q_forced + on_qb_forced) / 2
    return q, q + offset


def largest(squares, sign):
    """The largest square among lines whose gap has the given sign: positive where the Q-forced
    curve lies right of the other, which is the Q-low lobe."""
    lobe = Lobe(0.0)
    for side, on_q_forced, on_qb_forced, offset in squares:
        if sign * side > lobe.side:
            corner = on_qb_forced if sign > 0 else on_q_forced
            lobe = Lobe(sign * side, corner, corner + offset)
    return lobe


def butterfly(q_forced, qb_forced, vdd):
    """Both lobes from the Q-forced curve (QB read) and the QB-forced curve (Q read)."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} V is not positive")
    check("Q-forced curve", q_forced, vdd)
    check("QB-forced curve", qb_forced, vdd)
    if len(q_forced.sweep) != len(qb_forced.sweep) or any(
            abs(one - other) > SWEEP_TOLERANCE * vdd for one, other in zip(q_forced.sweep, qb_forced.sweep)):
        raise MeasureError("the two curves do not span the same sweep")

    # QB - Q along each curve, ascending
    forced_offsets = [qb - q for q, qb in zip(q_forced.forced, q_forced.read)][::-1]
    forced_positions = list(q_forced.forced)[::-1]
    read_offsets = [qb - q for qb, q in zip(qb_forced.forced, qb_forced.read)]
    read_positions = list(qb_forced.read)

    low = max(forced_offsets[0], read_offsets[0])
    high = min(forced_offsets[-1], read_offsets[-1])
    lines = sorted(offset for offset in set(forced_offsets + read_offsets) if low <= offset <= high)
    if not lines:
        raise MeasureError("the two curves share no line of slope +1")

    # squares on every line, positive where the Q-forced curve lies right of the other
    squares = []
    for offset in lines:
        on_q_forced = _crossing(forced_offsets, forced_positions, offset)
        on_qb_forced = _crossing(read_offsets, read_positions, offset)
        squares.append((on_q_forced - on_qb_forced, on_q_forced, on_qb_forced, offset))

    # held states at the ends, each with its lobe up to the next crossing inward
    crossings = find_crossings([side for side, *_ in squares], CROSSING_TOLERANCE * vdd)
    if not crossings:
        raise MeasureError("the curves do not cross")
    points = tuple(crossing_point(squares, crossing) for crossing in crossings)
    q_low = q_high = Lobe(0.0)
    if len(crossings) > 1:
        q, qb = points[0]
        if q - qb >= HELD_LEVELS * vdd:
            q_high = largest(squares[crossings[0][1]:crossings[1][0] + 1], -1)
        q, qb = points[-1]
        if qb - q >= HELD_LEVELS * vdd:
            q_low = largest(squares[crossings[-2][1]:crossings[-1][0] + 1], 1)
    return Butterfly(q_low, q_high, len(crossings), points)
