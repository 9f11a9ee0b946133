import pytest

from lapwing.primitives.arrangement import ArrangementError, centroid, columns, common_centroid, interdigitated


@pytest.mark.parametrize("fingers, order", [(2, "ABBA"), (4, "AABBBBAA"), (6, "ABBAABBAABBA"),
                                            (8, "AABBBBAAAABBBBAA")])
def test_common_centroid_orders(fingers, order):
    assert "".join(common_centroid(fingers)) == order


@pytest.mark.parametrize("fingers", range(2, 22, 2))
def test_both_devices_share_one_centroid(fingers):
    order = common_centroid(fingers)
    assert order.count("A") == order.count("B") == fingers
    found = centroid(order)
    assert found["A"] == found["B"]


@pytest.mark.parametrize("fingers", [1, 3, 5, 0, -2])
def test_odd_or_no_fingers_refused(fingers):
    with pytest.raises(ArrangementError, match="even number of fingers"):
        common_centroid(fingers)


@pytest.mark.parametrize("fingers", [4.5, "4", None])
def test_finger_count_that_is_no_whole_number_refused(fingers):
    with pytest.raises(ArrangementError, match="not a whole number"):
        common_centroid(fingers)


def test_columns_of_finger_pairs_start_and_end_on_the_source():
    assert columns(list("AABBBBAA")) == ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]


def test_columns_of_single_fingers_end_on_the_drains():
    assert columns(list("ABBA")) == ["DA", "S", "DB", "S", "DA"]


@pytest.mark.parametrize("order", ["ABBAB", "AABA", "ABAB"])
def test_unlike_fingers_on_both_sides_of_a_drain_refused(order):
    with pytest.raises(ArrangementError, match="both sides of a drain"):
        columns(list(order))


def test_empty_row_refused():
    with pytest.raises(ArrangementError):
        columns([])


@pytest.mark.parametrize("reference, ratio, order", [(2, 4, "OOOORROOOO"), (2, 1, "ROOR"), (4, 1, "RROOOORR"),
                                                     (2, 2, "OORROO")])
def test_mirror_orders(reference, ratio, order):
    assert "".join(interdigitated(reference, ratio)) == order


@pytest.mark.parametrize("reference, ratio", [(2, 4), (2, 1), (4, 1), (2, 3), (4, 3), (6, 2)])
def test_mirror_orders_are_symmetric_with_whole_counts(reference, ratio):
    order = interdigitated(reference, ratio)
    assert order == order[::-1]
    assert order.count("R") == reference
    assert order.count("O") == reference * ratio
    columns(order)


@pytest.mark.parametrize("ratio", [2.5, 1.01, "4"])
def test_ratio_that_is_no_whole_number_refused(ratio):
    with pytest.raises(ArrangementError, match="not a whole number"):
        interdigitated(2, ratio)


def test_whole_ratio_as_a_float_is_taken():
    assert interdigitated(2, 4.0) == interdigitated(2, 4)


@pytest.mark.parametrize("reference, ratio", [(0, 4), (2, 0)])
def test_mirror_without_fingers_refused(reference, ratio):
    with pytest.raises(ArrangementError, match="at least one reference finger"):
        interdigitated(reference, ratio)


@pytest.mark.parametrize("reference, ratio", [(1, 1), (1, 2)])
def test_mirror_without_a_symmetric_order_refused(reference, ratio):
    # one reference finger between outputs would need a drain on both of its sides
    with pytest.raises(ArrangementError, match="no symmetric order"):
        interdigitated(reference, ratio)
