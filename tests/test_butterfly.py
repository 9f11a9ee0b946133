import pytest

from lapwing.measure import MeasureError
import math

from lapwing.measure.butterfly import (CROSSING_TOLERANCE, RISE_LIMIT, STEP_LIMIT, SWEEP_TOLERANCE, butterfly,
                                       find_crossings, transfer)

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


def closed_form(right, left):
    """Largest square in the Q-low lobe, below QB = R(Q) and right of Q = L(QB).

    R falls from VDD to 0 between r1 and r2 with gain gr = VDD / (r2 - r1), and L likewise. When
    r1 + l2 <= VDD the square stands on the foot of L's vertical edge, (0, l2), and reaches R's slope:
    l2 + s = gr (r2 - s). Otherwise it hangs from R's knee, (r1, VDD), and reaches L's slope:
    r1 - s = gl (l2 - VDD + s). The Q-high lobe is the same with R and L exchanged.
    """
    (r1, r2), (l1, l2) = right, left
    gain_right, gain_left = VDD / (r2 - r1), VDD / (l2 - l1)
    if r1 + l2 <= VDD:
        return (gain_right * r2 - l2) / (gain_right + 1)
    return (r1 + gain_left * (VDD - l2)) / (gain_left + 1)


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


def test_curves_crossing_more_than_three_times_fail():
    sweep = grid()
    wavy = [VDD - value + 0.05 * math.sin(2 * math.pi * 2.5 * value / VDD) for value in sweep]
    with pytest.raises(MeasureError, match="cross 6 times"):
        butterfly(transfer(sweep, sweep, [VDD - value for value in sweep]), transfer(sweep, sweep, wavy), VDD)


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
