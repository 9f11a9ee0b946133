import math

import pytest

from lapwing.measure import MeasureError
from lapwing.measure.butterfly import (CROSSING_TOLERANCE, HELD_LEVELS, RISE_LIMIT, STEP_LIMIT, SWEEP_TOLERANCE,
                                       butterfly, find_crossings, transfer)

VDD = 1.8
STEP = 0.005


def inverter(start, end, high=VDD):
    """Output at `high` up to `start`, falling linearly to 0 at `end`."""
    gain = high / (end - start)
    return lambda vin: high if vin <= start else 0.0 if vin >= end else gain * (end - vin)


def grid(steps=round(VDD / STEP), top=VDD, bottom=0.0):
    return [bottom + (top - bottom) * index / steps for index in range(steps + 1)]


def curves(right, left, sweep=None):
    """Q-forced curve through the right inverter (Q to QB) and QB-forced curve through the left one."""
    sweep = grid() if sweep is None else sweep
    right, left = inverter(*right), inverter(*left)
    return (transfer(sweep, sweep, [right(value) for value in sweep]),
            transfer(sweep, sweep, [left(value) for value in sweep]))


def square(knee, knee_gain, foot, foot_gain):
    """Largest square in the Q-low lobe, below QB = R(Q) and right of Q = L(QB).

    R leaves VDD at its knee, Q = knee, falling with gain knee_gain, and L reaches 0 at its foot,
    QB = foot, falling there with gain foot_gain. When knee + foot <= VDD the square stands on the
    foot of L's vertical edge, (0, foot), and reaches R's slope: foot + s = VDD - knee_gain (s - knee).
    Otherwise it hangs from R's knee, (knee, VDD), and reaches L's slope:
    knee - s = foot_gain (foot - VDD + s). The Q-high lobe is the same with R and L exchanged.
    """
    if knee + foot <= VDD:
        return (VDD - foot + knee_gain * knee) / (knee_gain + 1)
    return (knee + foot_gain * (VDD - foot)) / (foot_gain + 1)


def closed_form(right, left):
    """Q-low lobe of two inverters that fall linearly from VDD to 0 between two input voltages."""
    (r1, r2), (l1, l2) = right, left
    return square(r1, VDD / (r2 - r1), l2, VDD / (l2 - l1))


# (right inverter, left inverter, Q-low lobe, Q-high lobe), in V
CASES = [
    ((0.54, 0.90), (0.81, 1.17), 0.555, 0.825),
    ((0.72, 1.08), (0.90, 1.26), 0.570, 0.750),
    ((0.60, 0.96), (0.81, 1.26), 0.552, 0.816),
    ((0.75, 1.05), (0.75, 1.05), 0.750, 0.750),
    # the square's far corner falls between samples of the other curve
    ((0.45, 0.90), (0.81, 1.17), 0.486, 0.825),
    ((0.81, 1.17), (0.45, 0.90), 0.825, 0.486),
]


@pytest.mark.parametrize("right, left, q_low, q_high", CASES)
def test_piecewise_linear_lobes_match_the_closed_form(right, left, q_low, q_high):
    assert closed_form(right, left) == pytest.approx(q_low, abs=1e-12)
    assert closed_form(left, right) == pytest.approx(q_high, abs=1e-12)
    lobes = butterfly(*curves(right, left), VDD)
    assert lobes.crossings == 3
    assert lobes.q_low.side == pytest.approx(q_low, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(q_high, abs=1e-9)
    assert lobes.snm == pytest.approx(min(q_low, q_high), abs=1e-9)


def test_square_corners_where_the_closed_form_puts_them():
    lobes = butterfly(*curves((0.54, 0.90), (0.81, 1.17)), VDD)
    assert (lobes.q_low.q, lobes.q_low.qb) == pytest.approx((0.0, 1.17), abs=1e-9)
    assert (lobes.q_high.q, lobes.q_high.qb) == pytest.approx((0.90, 0.0), abs=1e-9)


def test_smaller_lobe_is_reported_in_either_order():
    forward = butterfly(*curves((0.54, 0.90), (0.81, 1.17)), VDD)
    assert forward.worst == "q_low"
    assert forward.snm == pytest.approx(0.555, abs=1e-9)
    reverse = butterfly(*curves((0.81, 1.17), (0.54, 0.90)), VDD)
    assert reverse.worst == "q_high"
    assert reverse.snm == pytest.approx(0.555, abs=1e-9)
    assert reverse.q_low.side == pytest.approx(0.825, abs=1e-9)


def test_cell_holding_only_q_high_has_no_lobe():
    # The curves meet only at Q = VDD, QB = 0. The region that they enclose with the sweep's ends
    # on the Q-high side is open at its other end, so it is no lobe either.
    q_forced, qb_forced = curves((0.54, 0.90), (1.50, 1.70))
    weak = inverter(0.54, 0.90, high=1.2)
    q_forced = transfer(q_forced.sweep, q_forced.forced, [weak(value) for value in q_forced.forced])
    lobes = butterfly(q_forced, qb_forced, VDD)
    assert lobes.crossings == 1
    assert (lobes.q_low.side, lobes.q_high.side, lobes.snm) == (0.0, 0.0, 0.0)


def line(gain, centre=VDD / 2):
    return lambda vin: min(VDD, max(0.0, centre - gain * (vin - centre)))


def test_straight_curves_of_gain_below_one_have_no_lobe():
    sweep = grid()
    shallow = line(0.3)
    lobes = butterfly(transfer(sweep, sweep, [shallow(value) for value in sweep]),
                      transfer(sweep, sweep, [shallow(value) for value in sweep]), VDD)
    assert lobes.crossings == 1
    assert (lobes.q_low.side, lobes.q_high.side, lobes.snm) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("steep, other", [("right", "left"), ("left", "right")])
def test_lobe_of_a_few_millivolts_is_measured(steep, other):
    # A right inverter falling from VDD at 0 V to 0 at 20 mV leaves a Q-low lobe of
    # (VDD - 1.17) / (VDD / 0.02 + 1) = 6.92 mV beside the left inverter's foot.
    inverters = {steep: (0.0, 0.02), other: (0.81, 1.17)}
    small = closed_form(inverters[steep], inverters[other])
    large = closed_form(inverters[other], inverters[steep])
    assert small == pytest.approx(0.63 / 91, abs=1e-12)
    lobes = butterfly(*curves(inverters["right"], inverters["left"]), VDD)
    assert lobes.crossings == 3
    small_lobe, large_lobe = (lobes.q_low, lobes.q_high) if steep == "right" else (lobes.q_high, lobes.q_low)
    assert small_lobe.side == pytest.approx(small, abs=1e-9)
    assert large_lobe.side == pytest.approx(large, abs=1e-9)
    assert lobes.snm == pytest.approx(small, abs=1e-9)


def knots(*points):
    """A curve through the given (input, output) points, linear between them."""
    def curve(vin):
        for (start, low), (end, high) in zip(points, points[1:]):
            if start <= vin <= end:
                return low + (high - low) * (vin - start) / (end - start)
        raise ValueError(vin)
    return curve


def steps(knee, first, middle, second, fall, foot):
    """A read-disturbed inverter: VDD up to its knee, a steep fall to `middle` at `first`, a shallow
    part down to `fall` at `second`, and a steep fall to 0 at its foot."""
    return knots((0.0, VDD), (knee, VDD), (first, middle), (second, fall), (foot, 0.0), (VDD, 0.0))


def pair(right, left, sweep=None):
    sweep = grid() if sweep is None else sweep
    return (transfer(sweep, sweep, [right(value) for value in sweep]),
            transfer(sweep, sweep, [left(value) for value in sweep]))


def gap(right, left, offset):
    """Q on QB = R(Q) minus Q on Q = L(QB) along the line QB - Q = offset, found by bisection."""
    def solve(rising):
        low, high = 0.0, VDD
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if rising(middle) < 0 else (low, middle)
        return low
    on_right = solve(lambda q: q + offset - right(q))
    on_left = left(solve(lambda qb: qb - left(qb) - offset))
    return on_right - on_left


# Both inverters fall 0.6 V steeply into a shallow middle through about (0.9, 0.9), which gives five
# crossings: the two held states, two unstable points and a stable middle point. The right one leaves
# VDD sooner and reaches 0 later.
RIGHT_STEPS = (0.06, 0.16, 1.2, 1.6, 0.6, 1.72)
LEFT_STEPS = (0.10, 0.20, 1.2, 1.6, 0.6, 1.70)


def test_five_crossing_lobes_match_the_closed_form():
    # Q low: R's knee 0.06 with gain 6 and L's foot 1.70 with gain 6 sum to 1.76, so the square stands
    # on the foot, 0.46 / 7 V. Q high: L's knee 0.10 with gain 6 and R's foot 1.72 with gain 5 sum to
    # 1.82, so it hangs from the knee, 0.5 / 6 V.
    assert square(0.06, 6, 1.70, 6) == pytest.approx(0.46 / 7, abs=1e-12)
    assert square(0.10, 6, 1.72, 5) == pytest.approx(0.5 / 6, abs=1e-12)


@pytest.mark.parametrize("right, left, q_low, q_high", [
    (RIGHT_STEPS, LEFT_STEPS, 0.46 / 7, 0.5 / 6),
    (LEFT_STEPS, RIGHT_STEPS, 0.5 / 6, 0.46 / 7),
], ids=["smaller_lobe_at_q_low", "smaller_lobe_at_q_high"])
def test_five_crossings_measure_the_outer_lobes_not_the_larger_middle_loops(right, left, q_low, q_high):
    right, left = steps(*right), steps(*left)
    lobes = butterfly(*pair(right, left), VDD)
    assert lobes.crossings == 5
    assert lobes.q_low.side == pytest.approx(q_low, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(q_high, abs=1e-9)
    assert lobes.snm == pytest.approx(min(q_low, q_high), abs=1e-9)
    assert lobes.worst == ("q_low" if q_low < q_high else "q_high")

    # On the lines through the knots at (1.6, 0.6) and (0.6, 1.6) alone, each loop around the middle
    # point is over 4 times the larger lobe
    middle = [point for point in lobes.points if abs(point[0] - point[1]) < 0.1]
    assert len(middle) == 1
    for offset in (-1.0, 1.0):
        assert abs(gap(right, left, offset)) > 4 * max(q_low, q_high)


def test_mid_rail_stable_point_at_an_end_holds_no_state():
    # The left inverter tops out at 1.2 V, so the Q-high state and its unstable point are gone. The
    # first crossing is the middle point, whose levels differ by 14 mV. The loop beside it spans 412 mV
    # on the line through the left inverter's knot at (0.6, 1.6), and the Q-low lobe stays at 0.46 / 7 V.
    right = steps(*RIGHT_STEPS)
    capped = knots((0.0, 1.2), (0.2, 1.2), (1.6, 0.6), (1.7, 0.0), (VDD, 0.0))
    lobes = butterfly(*pair(right, capped), VDD)
    assert lobes.crossings == 3
    q, qb = lobes.points[0]
    assert 0 < q - qb < 0.1
    assert lobes.q_low.side == pytest.approx(0.46 / 7, abs=1e-9)
    assert (lobes.q_high.side, lobes.snm) == (0.0, 0.0)
    assert gap(right, capped, 1.0) == pytest.approx(-7 / 17, abs=1e-9)

    mirrored = butterfly(*pair(capped, right), VDD)
    assert mirrored.crossings == 3
    assert mirrored.q_high.side == pytest.approx(0.46 / 7, abs=1e-9)
    assert (mirrored.q_low.side, mirrored.snm) == (0.0, 0.0)


def shifted(shift):
    """Inverters of gain 16 / 11 outside and 2 / 3 in the middle, with the left one's middle raised by
    shift. The loop between the right unstable point and the middle point then spans
    (1.35 - 16 shift) / 27 V on the line through the left inverter's knee at (1.0 + shift, 0.75)."""
    right = knots((0.0, VDD), (0.2, VDD), (0.75, 1.0), (1.05, 0.8), (1.6, 0.0), (VDD, 0.0))
    left = knots((0.0, VDD), (0.2, VDD), (0.75, 1.0 + shift), (1.05, 0.8 + shift), (1.6, 0.0), (VDD, 0.0))
    return right, left


@pytest.mark.parametrize("loop, crossings", [(0.99, 4), (1.01, 5)])
def test_loop_within_the_tolerance_merges_two_crossings_and_the_lobes_are_measured(loop, crossings):
    # Both lobes run from the foot at 1.6 V to the knee at 0.2 V, 200 mV, whatever the middle does
    loop *= CROSSING_TOLERANCE * VDD
    right, left = shifted((1.35 - 27 * loop) / 16)
    assert gap(right, left, -0.25 - (1.35 - 27 * loop) / 16) == pytest.approx(loop, abs=1e-9)
    lobes = butterfly(*pair(right, left), VDD)
    assert lobes.crossings == crossings
    assert lobes.q_low.side == pytest.approx(0.2, abs=1e-9)
    assert lobes.q_high.side == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("share, held", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("weak", ["right", "left"])
def test_end_crossing_just_past_half_the_supply_holds_its_state(share, held, weak):
    # The weak inverter tops out at `high`, so the end crossing on its side lies at levels `high` apart
    high = share * HELD_LEVELS * VDD
    strong, other = inverter(0.54, 0.85), inverter(0.81, 1.17, high=high)
    right, left = (other, strong) if weak == "right" else (strong, other)
    lobes = butterfly(*pair(right, left), VDD)
    assert lobes.crossings == 3
    end = lobes.points[-1] if weak == "right" else lobes.points[0]
    assert abs(end[0] - end[1]) == pytest.approx(high, abs=1e-9)
    weak_lobe, strong_lobe = (lobes.q_low, lobes.q_high) if weak == "right" else (lobes.q_high, lobes.q_low)
    assert strong_lobe.side > 0.3
    if held:
        assert weak_lobe.side > 0.1
    else:
        assert (weak_lobe.side, lobes.snm) == (0.0, 0.0)


NEAR = 0.99 * CROSSING_TOLERANCE * VDD
FAR = 1.01 * CROSSING_TOLERANCE * VDD
LOBE = 0.005


@pytest.mark.parametrize("sides, expected", [
    # both stable crossings just short of the ends, as the sampled curves of a held cell leave them
    ([NEAR, -LOBE, -4 * LOBE, -LOBE, LOBE, 4 * LOBE, LOBE, -NEAR], [(-1, 1), (3, 4), (6, 8)]),
    ([-NEAR, -LOBE, LOBE, NEAR], [(-1, 1), (1, 2), (2, 4)]),
    # an end just past the tolerance on the lobe's side is no crossing, on the other side it is one
    ([-FAR, -LOBE, LOBE, NEAR], [(1, 2), (2, 4)]),
    ([FAR, -LOBE, LOBE, -FAR], [(0, 1), (1, 2), (2, 3)]),
    # a wobble inside the tolerance is one crossing, and so is an exact zero between two sides
    ([LOBE, NEAR, -NEAR, NEAR, -LOBE], [(0, 4)]),
    ([LOBE, 0.0, -LOBE], [(0, 2)]),
    ([LOBE, 2 * LOBE, LOBE], []),
])
def test_crossings_on_the_lines(sides, expected):
    assert find_crossings(sides, CROSSING_TOLERANCE * VDD) == expected


def test_six_crossings_hold_only_the_stable_end_and_read_0():
    # Q = VDD - QB + w(QB) against QB = VDD - Q, with w = 0.05 sin(5 pi QB / VDD), crosses at six
    # zeros of w. On each line of slope +1 the gap in Q is w / 2, so the Q-high lobe beside the stable
    # end at (VDD, 0) is 25 mV. At (0, VDD) w rises towards the end, which makes that crossing
    # unstable, and the region before it has the curves the other way round, so it holds no Q-low state.
    sweep = grid()
    wavy = [VDD - value + 0.05 * math.sin(2 * math.pi * 2.5 * value / VDD) for value in sweep]
    lobes = butterfly(transfer(sweep, sweep, [VDD - value for value in sweep]), transfer(sweep, sweep, wavy), VDD)
    assert lobes.crossings == 6
    assert lobes.q_high.side == pytest.approx(0.025, abs=1e-12)
    assert (lobes.q_low.side, lobes.snm) == (0.0, 0.0)


def bumped(curve, index, rise):
    read = list(curve.read)
    read[index] += rise
    return transfer(curve.sweep, curve.forced, read)


@pytest.mark.parametrize("side", ["q_forced", "qb_forced"])
def test_rise_just_past_the_limit_fails(side):
    pair = dict(zip(["q_forced", "qb_forced"], curves((0.54, 0.90), (0.81, 1.17))))
    limit = RISE_LIMIT * VDD
    pair[side] = bumped(pair[side], 20, 0.99 * limit)
    butterfly(pair["q_forced"], pair["qb_forced"], VDD)
    pair[side] = bumped(pair[side], 20, 0.02 * limit)
    with pytest.raises(MeasureError, match="not monotone decreasing"):
        butterfly(pair["q_forced"], pair["qb_forced"], VDD)


def test_rising_curve_fails():
    q_forced, qb_forced = curves((0.54, 0.90), (0.81, 1.17))
    swapped = transfer(q_forced.sweep, q_forced.forced, q_forced.forced)
    with pytest.raises(MeasureError, match="Q-forced curve: not monotone decreasing"):
        butterfly(swapped, qb_forced, VDD)


def test_step_just_past_the_limit_fails():
    fine = round(1 / STEP_LIMIT) + 1
    butterfly(*curves((0.54, 0.90), (0.81, 1.17), grid(fine)), VDD)
    with pytest.raises(MeasureError, match="step of"):
        butterfly(*curves((0.54, 0.90), (0.81, 1.17), grid(fine - 2)), VDD)


@pytest.mark.parametrize("top, bottom", [(VDD * (1 - 1.01 * SWEEP_TOLERANCE), 0.0),
                                         (VDD, 1.01 * SWEEP_TOLERANCE * VDD)])
def test_sweep_just_short_of_the_rails_fails(top, bottom):
    near_top = top + 0.02 * SWEEP_TOLERANCE * VDD if top < VDD else top
    near_bottom = bottom - 0.02 * SWEEP_TOLERANCE * VDD if bottom > 0 else bottom
    butterfly(*curves((0.54, 0.90), (0.81, 1.17), grid(360, near_top, near_bottom)), VDD)
    with pytest.raises(MeasureError, match="sweep runs from"):
        butterfly(*curves((0.54, 0.90), (0.81, 1.17), grid(360, top, bottom)), VDD)


def test_curves_over_different_sweeps_fail():
    q_forced, _ = curves((0.54, 0.90), (0.81, 1.17))
    _, coarse = curves((0.54, 0.90), (0.81, 1.17), grid(180))
    with pytest.raises(MeasureError, match="do not span the same sweep"):
        butterfly(q_forced, coarse, VDD)

    sweep = grid()
    shifted = list(sweep)
    shifted[100] += 1.01 * SWEEP_TOLERANCE * VDD
    _, moved = curves((0.54, 0.90), (0.81, 1.17), shifted)
    with pytest.raises(MeasureError, match="do not span the same sweep"):
        butterfly(q_forced, moved, VDD)


def test_forced_node_off_its_sweep_fails():
    q_forced, qb_forced = curves((0.54, 0.90), (0.81, 1.17))
    for share, fails in [(0.99, False), (1.01, True)]:
        forced = list(q_forced.forced)
        forced[100] += share * SWEEP_TOLERANCE * VDD
        off = transfer(q_forced.sweep, forced, q_forced.read)
        if fails:
            with pytest.raises(MeasureError, match="does not follow the sweep"):
                butterfly(off, qb_forced, VDD)
        else:
            butterfly(off, qb_forced, VDD)


def test_curve_folding_across_a_diagonal_fails():
    sweep = grid()
    sweep.insert(101, sweep[100] + 0.0005)
    q_forced, qb_forced = curves((0.54, 0.90), (0.81, 1.17), sweep)
    butterfly(q_forced, qb_forced, VDD)
    with pytest.raises(MeasureError, match="folds back across a diagonal"):
        butterfly(q_forced, bumped(qb_forced, 101, 0.001), VDD)


def test_repeated_sweep_point_fails():
    sweep = grid()
    sweep.insert(100, sweep[100])
    with pytest.raises(MeasureError, match="does not rise"):
        butterfly(*curves((0.54, 0.90), (0.81, 1.17), sweep), VDD)


def test_columns_of_unequal_length_fail():
    q_forced, qb_forced = curves((0.54, 0.90), (0.81, 1.17))
    short = transfer(q_forced.sweep, q_forced.forced, q_forced.read[:-1])
    with pytest.raises(MeasureError, match="361 sweep, 361 forced and 360 read points"):
        butterfly(short, qb_forced, VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_supply_must_be_positive(vdd):
    with pytest.raises(MeasureError, match="not positive"):
        butterfly(*curves((0.54, 0.90), (0.81, 1.17)), vdd)


def test_empty_curve_fails():
    _, qb_forced = curves((0.54, 0.90), (0.81, 1.17))
    with pytest.raises(MeasureError, match="Q-forced curve: 0 points"):
        butterfly(transfer([], [], []), qb_forced, VDD)
