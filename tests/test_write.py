import math

import pytest

from lapwing.measure import MeasureError
from lapwing.measure.butterfly import STEP_LIMIT, SWEEP_TOLERANCE
from lapwing.measure.write import FLOOR, trip, write_margin, write_sweep

VDD = 1.8
STEP = 0.005
SLOPE = 4.0


def bitline(top=VDD, bottom=FLOOR * VDD, step=STEP):
    points = round((top - bottom) / step)
    return [top - (top - bottom) * index / points for index in range(points + 1)]


def sweep(trip_at, sweep_points=None):
    """Nodes moving linearly around a trip between two sweep points, clipped to the rails."""
    points = bitline() if sweep_points is None else sweep_points
    high = [min(VDD, max(0.0, VDD / 2 + SLOPE * (value - trip_at))) for value in points]
    low = [min(VDD, max(0.0, VDD / 2 - SLOPE * (value - trip_at))) for value in points]
    return write_sweep(points, high, low)


def test_trip_between_sweep_points():
    assert trip("BL sweep", sweep(0.4625), VDD) == pytest.approx(0.4625, abs=1e-12)


def test_smaller_trip_is_the_margin_in_either_order():
    forward = write_margin(sweep(0.6125), sweep(0.4625), VDD)
    assert (forward.q, forward.qb) == pytest.approx((0.6125, 0.4625), abs=1e-12)
    assert forward.margin == pytest.approx(0.4625, abs=1e-12)
    assert forward.worst == "qb"
    reverse = write_margin(sweep(0.4625), sweep(0.6125), VDD)
    assert reverse.margin == pytest.approx(0.4625, abs=1e-12)
    assert reverse.worst == "q"


@pytest.mark.parametrize("trip_at", [-0.0025, -0.4125])
def test_trip_below_ground_is_a_negative_margin(trip_at):
    margins = write_margin(sweep(0.6125), sweep(trip_at), VDD)
    assert margins.margin == pytest.approx(trip_at, abs=1e-12)
    assert margins.margin < 0


def test_cell_that_never_trips_fails():
    # the nodes would only cross 2.5 mV past the sweep's end
    with pytest.raises(MeasureError, match="no trip with the bitline down to -0.9 V"):
        trip("BLB sweep", sweep(FLOOR * VDD - 0.0025), VDD)


def test_cell_flipped_at_the_first_point_fails():
    trip("BL sweep", sweep(VDD - 0.0025), VDD)
    with pytest.raises(MeasureError, match="flipped at the sweep's first point"):
        trip("BL sweep", sweep(VDD + 0.0025), VDD)


@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False)])
def test_nodes_at_one_point_hold_no_one(share, holds):
    # nodes split by share x the tolerance at the first point, as a cell that a read leaves at a single point
    start = sweep(VDD - share * SWEEP_TOLERANCE * VDD / (2 * SLOPE))
    assert start.high[0] - start.low[0] == pytest.approx(share * SWEEP_TOLERANCE * VDD, rel=1e-9)
    if holds:
        trip("BL sweep", start, VDD)
    else:
        with pytest.raises(MeasureError, match="flipped at the sweep's first point"):
            trip("BL sweep", start, VDD)


def test_cell_flipping_back_fails():
    tripped = sweep(0.4625)
    low = list(tripped.low)
    low[-10] = tripped.high[-10] - 0.001
    with pytest.raises(MeasureError, match="flips back at bitline"):
        trip("BL sweep", write_sweep(tripped.bitline, tripped.high, low), VDD)


TOLERANCE = SWEEP_TOLERANCE * VDD


@pytest.mark.parametrize("top, bottom", [(VDD - 1.01 * TOLERANCE, FLOOR * VDD),
                                         (VDD, FLOOR * VDD + 1.01 * TOLERANCE)])
def test_sweep_just_short_of_its_ends_fails(top, bottom):
    near_top = VDD - 0.99 * TOLERANCE if top < VDD else top
    near_bottom = FLOOR * VDD + 0.99 * TOLERANCE if bottom > FLOOR * VDD else bottom
    trip("BL sweep", sweep(0.4625, bitline(near_top, near_bottom)), VDD)
    with pytest.raises(MeasureError, match="bitline runs from"):
        trip("BL sweep", sweep(0.4625, bitline(top, bottom)), VDD)


def test_step_just_past_the_limit_fails():
    span = VDD - FLOOR * VDD
    limit = STEP_LIMIT * VDD
    trip("BL sweep", sweep(0.4625, bitline(step=span / math.ceil(span / (0.99 * limit)))), VDD)
    with pytest.raises(MeasureError, match="step of"):
        trip("BL sweep", sweep(0.4625, bitline(step=span / math.floor(span / (1.01 * limit)))), VDD)


def test_rising_bitline_fails():
    points = bitline()
    points[200], points[201] = points[201], points[200]
    with pytest.raises(MeasureError, match="does not fall between points 200 and 201"):
        trip("BL sweep", sweep(0.4625, points), VDD)


def test_columns_of_unequal_length_fail():
    tripped = sweep(0.4625)
    with pytest.raises(MeasureError, match="541 bitline, 541 high-node and 540 low-node points"):
        trip("BL sweep", write_sweep(tripped.bitline, tripped.high, tripped.low[:-1]), VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan")])
def test_supply_must_be_positive(vdd):
    with pytest.raises(MeasureError, match="not positive"):
        write_margin(sweep(0.6125), sweep(0.4625), vdd)
