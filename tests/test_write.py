import math

import pytest

from lapwing.measure import MeasureError
from lapwing.measure.butterfly import STEP_LIMIT, SWEEP_TOLERANCE
from lapwing.measure.write import FLOOR, AlreadyFlipped, trip, write_margin, write_sweep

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
    with pytest.raises(AlreadyFlipped, match="flipped at the sweep's first point"):
        trip("BL sweep", sweep(VDD + 0.0025), VDD)


def at_one_point(share):
    """Nodes split by share x the tolerance at the first point, as a cell that a read leaves at a single point."""
    start = sweep(VDD - share * SWEEP_TOLERANCE * VDD / (2 * SLOPE))
    assert start.high[0] - start.low[0] == pytest.approx(share * SWEEP_TOLERANCE * VDD, rel=1e-9)
    return start


@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False)])
def test_nodes_at_one_point_hold_no_one(share, holds):
    start = at_one_point(share)
    if holds:
        trip("BL sweep", start, VDD)
    else:
        with pytest.raises(AlreadyFlipped, match="flipped at the sweep's first point"):
            trip("BL sweep", start, VDD)


def test_cell_destroyed_by_a_read_fails_as_already_flipped_on_both_sides():
    # nodes equal at the first point, then the node meant to hold 1 falls with the bitline
    destroyed = sweep(VDD)
    assert destroyed.high[0] == destroyed.low[0]
    with pytest.raises(AlreadyFlipped) as raised:
        write_margin(destroyed, destroyed, VDD)
    assert str(raised.value) == ("BL sweep: the cell has flipped at the sweep's first point, bitline at 1.8 V, "
                                 "so it holds no 1 to write; BLB sweep: the cell has flipped at the sweep's "
                                 "first point, bitline at 1.8 V, so it holds no 1 to write")


@pytest.mark.parametrize("flipped_side", ["BL sweep", "BLB sweep"])
def test_one_side_flipped_at_the_first_point_fails_as_already_flipped(flipped_side):
    sweeps = [sweep(0.4625), sweep(0.4625)]
    names = ["BL sweep", "BLB sweep"]
    sweeps[names.index(flipped_side)] = sweep(VDD + 0.0025)
    with pytest.raises(AlreadyFlipped) as raised:
        write_margin(*sweeps, VDD)
    assert str(raised.value).startswith(f"{flipped_side}: the cell has flipped at the sweep's first point")
    assert ";" not in str(raised.value)


@pytest.mark.parametrize("flipped_side", ["BL sweep", "BLB sweep"])
@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False)])
def test_write_margin_at_one_point_just_past_the_tolerance(flipped_side, share, holds):
    sweeps = [sweep(0.4625), sweep(0.4625)]
    sweeps[["BL sweep", "BLB sweep"].index(flipped_side)] = at_one_point(share)
    if holds:
        assert write_margin(*sweeps, VDD).margin == pytest.approx(0.4625, abs=1e-12)
    else:
        with pytest.raises(AlreadyFlipped, match=f"^{flipped_side}: "):
            write_margin(*sweeps, VDD)


def never_tripping():
    return sweep(FLOOR * VDD - 0.0025)


def cut_short():
    tripped = sweep(0.4625)
    return write_sweep(tripped.bitline, tripped.high, tripped.low[:-1])


@pytest.mark.parametrize("garbled, message", [(never_tripping, "no trip with the bitline down to -0.9 V"),
                                              (cut_short, "541 bitline, 541 high-node and 540 low-node points")])
@pytest.mark.parametrize("flipped_first", [True, False])
def test_other_fault_wins_over_a_flipped_start(garbled, message, flipped_first):
    flipped = sweep(VDD)
    sweeps = (flipped, garbled()) if flipped_first else (garbled(), flipped)
    with pytest.raises(MeasureError, match=message) as raised:
        write_margin(*sweeps, VDD)
    assert not isinstance(raised.value, AlreadyFlipped)


@pytest.mark.parametrize("share, swapped", [(0.99, False), (1.01, True)])
def test_flipped_start_that_later_holds_one_fails(share, swapped):
    # the node meant to hold 1 rises past the other by share x the tolerance halfway down the sweep
    destroyed = sweep(VDD)
    high = list(destroyed.high)
    high[270] = destroyed.low[270] + share * SWEEP_TOLERANCE * VDD
    garbled = write_sweep(destroyed.bitline, high, destroyed.low)
    if swapped:
        with pytest.raises(MeasureError, match="holds 1 at bitline 0.45 V, which a falling bitline cannot do") as raised:
            trip("BL sweep", garbled, VDD)
        assert not isinstance(raised.value, AlreadyFlipped)
    else:
        with pytest.raises(AlreadyFlipped):
            trip("BL sweep", garbled, VDD)


def test_swapped_sweeps_fail():
    # a Q-holding sweep read with its nodes the wrong way round starts flipped and ends holding 1
    tripped = sweep(0.4625)
    with pytest.raises(MeasureError, match="holds no 1 at the sweep's first point but holds 1 at bitline") as raised:
        write_margin(write_sweep(tripped.bitline, tripped.low, tripped.high), sweep(0.6125), VDD)
    assert not isinstance(raised.value, AlreadyFlipped)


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
