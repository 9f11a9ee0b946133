import pytest

from lapwing.measure import MeasureError
from lapwing.sim.column_slope import agrees, bench_slope, expected_slope, header, printed, supply


def test_expected_slope_is_current_over_capacitance_in_mv_per_ps():
    # 100 uA into 10 fF moves the bitline 10 mV in each ps
    assert expected_slope(100, 10) == pytest.approx(10)
    assert expected_slope(125.56, 12.73) == pytest.approx(9.863, abs=0.001)


@pytest.mark.parametrize("read_ua, capacitance_ff", [(0, 10), (100, 0), (-5, 10)])
def test_expected_slope_refuses_a_non_positive_input(read_ua, capacitance_ff):
    with pytest.raises(MeasureError):
        expected_slope(read_ua, capacitance_ff)


@pytest.mark.parametrize("measured, agreed", [(12.9, True), (13.1, False), (7.1, True), (6.9, False)])
def test_agreement_within_thirty_percent_either_way(measured, agreed):
    assert agrees(measured, 10) is agreed


def test_bench_slope_from_the_near_column_between_20_and_50_ps(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("errors = 0\nsplit_near_20_mv = 120.0\nsplit_near_50_mv = 360.0\nsplit_far_50_mv = 1.0\n")
    assert bench_slope(log) == pytest.approx(8.0)


def test_a_figure_printed_twice_or_never_fails():
    with pytest.raises(MeasureError, match="2 times"):
        printed("a = 1\na = 2\n", "a")
    with pytest.raises(MeasureError, match="0 times"):
        printed("b = 1\n", "a")


def test_header_needs_the_cells_include_and_a_supply(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    lines = header(deck)
    assert lines[-1] == ".param vdd=1.8" and supply(lines) == 1.8
    deck.write_text("title\n.param vdd=1.8\n")
    with pytest.raises(MeasureError, match="cells.spice"):
        header(deck)
    with pytest.raises(MeasureError, match="no .param vdd"):
        supply(["title", ".temp 27"])
