import pytest

from lapwing.measure import MeasureError
from lapwing.measure.leakage import HELD_SPLIT, HeldState, standby

VDD = 0.6


def held(q, qb, vdd=-5.0e-12, bl=-1.0e-12, blb=-0.5e-12):
    return HeldState(q, qb, {"i(vvdd)": vdd, "i(vbl)": bl, "i(vblb)": blb})


def test_current_drawn_from_all_three_sources():
    assert held(1e-6, 0.5999).drawn == pytest.approx(6.5e-12, rel=1e-12)


def test_larger_state_is_reported_in_either_order():
    low = held(1e-6, 0.5999, vdd=-4.0e-12)
    high = held(0.5999, 1e-6, vdd=-9.0e-12)
    for first, second in [(low, high), (high, low)]:
        result = standby(first, second, VDD)
        assert result.current == pytest.approx(10.5e-12, rel=1e-12)
        assert result.state.stored == 1
    low = held(1e-6, 0.5999, bl=-7.0e-12)
    for first, second in [(low, high), (high, low)]:
        result = standby(first, second, VDD)
        assert result.current == pytest.approx(12.5e-12, rel=1e-12)
        assert result.state.stored == 0


def test_swapped_state_files_give_the_same_figure():
    state0 = held(1.4e-6, 0.5999992, vdd=-5.689e-12, bl=-0.6186e-12, blb=-0.61e-12)
    state1 = held(0.5999992, 1.4e-6, vdd=-5.689e-12, bl=-0.61e-12, blb=-0.6186e-12)
    assert standby(state0, state1, VDD).current == standby(state1, state0, VDD).current


def split_state(split, high_side):
    low = 0.01
    return held(low + split, low) if high_side == "q" else held(low, low + split)


@pytest.mark.parametrize("high_side", ["q", "qb"])
@pytest.mark.parametrize("position", ["first", "second"])
def test_split_just_under_the_limit_fails(high_side, position):
    limit = HELD_SPLIT * VDD
    other = held(0.5999, 1e-6) if high_side == "qb" else held(1e-6, 0.5999)
    for share, fails in [(1 + 1e-6, False), (1 - 1e-6, True)]:
        state = split_state(share * limit, high_side)
        pair = (state, other) if position == "first" else (other, state)
        if fails:
            with pytest.raises(MeasureError, match=f"{position} state: .* less than 0.9 VDD"):
                standby(*pair, VDD)
        else:
            standby(*pair, VDD)


def test_metastable_point_fails():
    with pytest.raises(MeasureError, match="no state is held"):
        standby(held(0.3, 0.3, vdd=-519e-12), held(0.5999, 1e-6), VDD)


def test_states_must_be_opposite():
    state = held(1e-6, 0.5999)
    with pytest.raises(MeasureError, match="both states hold Q = 0"):
        standby(state, state, VDD)
    state = held(0.5999, 1e-6)
    with pytest.raises(MeasureError, match="both states hold Q = 1"):
        standby(state, state, VDD)


def test_current_of_the_wrong_sign_fails():
    delivered = held(1e-6, 0.5999, vdd=5.0e-12, bl=1.0e-12, blb=0.5e-12)
    with pytest.raises(MeasureError, match="not a positive current"):
        standby(delivered, held(0.5999, 1e-6), VDD)


@pytest.mark.parametrize("vdd", [0.0, -0.6, float("nan")])
def test_supply_must_be_positive(vdd):
    with pytest.raises(MeasureError, match="not positive"):
        standby(held(1e-6, 0.5999), held(0.5999, 1e-6), vdd)
