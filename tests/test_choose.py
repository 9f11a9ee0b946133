import pytest

from lapwing import kits
from lapwing.sizing.choose import ChoiceError, choose, limits
from lapwing.sizing.evaluate import specification

JUDGED = limits(specification(kits.get("sky130")).rows)


def point(trial, area, leakage=3.9, pd=(0.84, 0.15), **figures):
    return dict({"trial": trial, "sizes": {"pd": pd, "pu": (0.42, 0.15), "pg": (0.42, 0.15)},
                 "area_um2": area, "leakage_pa": leakage, "hold_snm_mv": 630.7, "read_snm_mv": 321.7,
                 "write_margin_mv": 468.3, "retention_snm_mv": 104.5}, **figures)


def test_limits_come_from_the_locked_rows():
    assert JUDGED == {"hold_snm_mv": ("min", 250), "read_snm_mv": ("min", 100), "write_margin_mv": ("min", 150),
                      "retention_snm_mv": ("min", 50), "leakage_pa": ("max", 200), "area_um2": ("max", 16)}


def test_the_least_leakage_is_chosen_in_both_orders():
    leaky, tight = point(1, 11.39, leakage=3.92), point(2, 12.26, leakage=0.077)
    assert choose([leaky, tight], JUDGED) is tight
    assert choose([tight, leaky], JUDGED) is tight


def test_equal_leakage_goes_to_the_smaller_area_in_both_orders():
    large, small = point(1, 12.26, leakage=0.077), point(2, 11.7842, leakage=0.077)
    assert choose([large, small], JUDGED) is small
    assert choose([small, large], JUDGED) is small


def test_equal_leakage_and_areas_go_to_the_smaller_sizes_in_both_orders():
    first, second = point(1, 11.7842, pd=(0.84, 0.15)), point(2, 11.7842, pd=(0.84, 0.2))
    assert choose([second, first], JUDGED) is first
    assert choose([first, second], JUDGED) is first


def test_the_area_clears_its_limit_by_twenty_percent():
    admitted, refused = point(1, 12.79, leakage=0.5), point(2, 12.81, leakage=0.1)
    assert choose([refused, admitted], JUDGED) is admitted
    assert choose([admitted, refused], JUDGED) is admitted


@pytest.mark.parametrize("field", ["area_um2", "leakage_pa"])
def test_a_member_without_area_or_leakage_fails(field):
    member = point(2, 11.78)
    del member[field]
    with pytest.raises(ChoiceError, match=f"point 2 has no {field}, so it cannot be judged"):
        choose([point(1, 11.39), member], JUDGED)


@pytest.mark.parametrize("figure, inside, past", [
    ("read_snm_mv", 120.0, 119.99),
    ("write_margin_mv", 180.0, 179.99),
    ("hold_snm_mv", 300.0, 299.99),
    ("retention_snm_mv", 60.0, 59.99),
    ("leakage_pa", 160.0, 160.01),
])
def test_the_margin_is_twenty_percent_of_each_limit(figure, inside, past):
    cleared = point(2, 11.78, leakage=3.9, **{figure: inside})
    missed = point(1, 11.39, leakage=0.2, **{figure: past})
    assert choose([missed, cleared], JUDGED) is cleared
    assert choose([cleared, missed], JUDGED) is cleared
    with pytest.raises(ChoiceError, match=f"misses {figure}"):
        choose([missed], JUDGED)


def test_an_empty_pareto_set_fails():
    with pytest.raises(ChoiceError, match="the Pareto set is empty"):
        choose([], JUDGED)


def test_a_set_in_which_no_point_clears_the_margins_fails():
    points = [point(1, 11.39, read_snm_mv=119.0), point(2, 11.78, write_margin_mv=150.0, retention_snm_mv=55.0)]
    with pytest.raises(ChoiceError, match=r"none of the 2 Pareto points clears every limit by 20%; "
                                          r"the nearest, trial 1, misses read_snm_mv 119 against at least 120"):
        choose(points, JUDGED)


@pytest.mark.parametrize("value", [None, "321.7", float("nan"), True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ChoiceError, match="read_snm_mv is .*, not a figure"):
        choose([point(1, 11.39, read_snm_mv=value)], JUDGED)


def test_a_row_without_a_single_limit_fails():
    rows = dict(specification(kits.get("sky130")).rows)
    rows["read_snm"] = {"name": "read_snm", "min": 100, "max": 500}
    with pytest.raises(ChoiceError, match="read_snm has no single limit"):
        limits(rows)
    del rows["read_snm"]
    with pytest.raises(ChoiceError, match="no row read_snm"):
        limits(rows)
