import math

import pytest

from lapwing.measure import MeasureError
from lapwing.measure.corners import AT_LEAST, AT_MOST, worst_corner


@pytest.mark.parametrize("sense, expected", [(AT_LEAST, ("sf_hot", 321.7)), (AT_MOST, ("tt", 416.6))])
def test_unequal_values_in_both_orders(sense, expected):
    values = [("tt", 416.6), ("sf_hot", 321.7)]
    assert worst_corner(dict(values), sense) == expected
    assert worst_corner(dict(values[::-1]), sense) == expected


@pytest.mark.parametrize("sense, expected", [(AT_LEAST, ("ss_cold", -12.5)), (AT_MOST, ("ff_hot", 4655.0))])
def test_worst_of_many_lies_in_the_middle(sense, expected):
    values = {"tt": 3.9, "ss_cold": -12.5, "ff_hot": 4655.0, "fs_hot": 1232.0}
    assert worst_corner(values, sense) == expected


@pytest.mark.parametrize("sense, other", [(AT_LEAST, 217.1), (AT_MOST, 1.0)])
def test_a_tie_goes_to_the_first_corner_given(sense, other):
    values = [("fs_hot", 104.5), ("tt", other), ("sf_cold", 104.5)]
    assert worst_corner(dict(values), sense) == ("fs_hot", 104.5)
    assert worst_corner(dict(values[::-1]), sense) == ("sf_cold", 104.5)


def test_one_corner_is_its_own_worst():
    assert worst_corner({"tt": 3.87}, AT_MOST) == ("tt", 3.87)


@pytest.mark.parametrize("sense", [AT_LEAST, AT_MOST])
def test_a_nan_fails(sense):
    with pytest.raises(MeasureError, match="fs_hot"):
        worst_corner({"tt": 400.0, "fs_hot": math.nan, "sf_hot": 300.0}, sense)


@pytest.mark.parametrize("value", [None, "321.7", True])
def test_a_value_that_is_no_number_fails(value):
    with pytest.raises(MeasureError, match="not a figure"):
        worst_corner({"tt": 400.0, "sf_hot": value}, AT_LEAST)


def test_an_empty_set_fails():
    with pytest.raises(MeasureError, match="no corner"):
        worst_corner({}, AT_LEAST)


@pytest.mark.parametrize("sense", ["at least", "MIN", None, "typ"])
def test_an_unknown_sense_fails(sense):
    with pytest.raises(MeasureError, match="unknown sense"):
        worst_corner({"tt": 1.0, "sf_hot": 2.0}, sense)
