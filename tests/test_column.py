import os
import subprocess
import sys
from pathlib import Path

import pytest

from lapwing.measure import MeasureError
from lapwing.measure.column import EDGE_NS, SCHEDULE, crossing, measure, value_at, vector_names

VDD = 1.8
NS = 1e-9
STEP = 1e-12
TIME = [index * STEP for index in range(round(SCHEDULE["stop"] * NS / STEP) + 1)]


def ramp(moment, start_level, end_level, width=EDGE_NS * NS):
    """A level that moves linearly from start_level to end_level from moment on, over width."""
    def level(time):
        if time <= moment:
            return start_level
        if time >= moment + width:
            return end_level
        return start_level + (end_level - start_level) * (time - moment) / width
    return level


def column(value, write_ps=60, precharge_ps=150, split_slope=3.0, end_high=VDD, lost=False, read_bump=0.0,
           read_flip=False, precharge_top=VDD, wrong_read=False):
    """Waveforms of one column that writes value: the storage nodes cross write_ps after the word line's
    50% point, the low bitline returns within 10% of the supply precharge_ps after PRE_N's 50% point, and
    the read pulls one bitline down at split_slope mV a ps after the read word line's 50% point."""
    at = {name: moment * NS for name, moment in SCHEDULE.items()}
    half_edge = EDGE_NS * NS / 2
    cross = at["write_word_on"] + half_edge + write_ps * 1e-12
    rising = ramp(cross - 10e-12, 0.0, end_high, 20e-12)
    falling = ramp(cross - 10e-12, VDD, 0.0, 20e-12)
    if lost:
        back = ramp(at["precharge_on"] + 100e-12, end_high, 0.0)
        high = lambda time: min(rising(time), back(time))  # noqa: E731
    else:
        high = rising
    written = "blb" if value else "bl"
    reach = at["precharge_on"] + half_edge + precharge_ps * 1e-12
    # the written bitline falls with the write and rises linearly to 0.9 VDD at reach
    low_start = at["precharge_on"] + half_edge

    def written_bitline(time):
        if time < at["enable_on"]:
            return VDD
        if time < low_start:
            return 0.0
        if time < reach:
            return min(precharge_top, 0.9 * VDD * (time - low_start) / (reach - low_start))
        return min(precharge_top, 0.9 * VDD + (time - reach) * 1e9)

    read_start = at["read_word_on"] + half_edge
    read_side = "bl" if (value == 0) != wrong_read else "blb"

    def read_bitline(base):
        def level(time):
            drop = max(0.0, time - read_start) * 1e12 * split_slope * 1e-3
            return max(0.0, base(time) - drop)
        return level

    read_end = at["read_word_off"] + EDGE_NS * NS

    def disturbed(low):
        def level(time):
            if read_flip and time > read_end:
                return VDD
            if read_start < time < read_end:
                return low(time) + read_bump
            return low(time)
        return level

    waves = {"q": high if value else disturbed(falling), "qb": disturbed(falling) if value else high,
             written: written_bitline}
    other = "bl" if written == "blb" else "blb"
    waves[other] = lambda time: VDD
    waves[read_side] = read_bitline(waves[read_side])
    return {node: [wave(time) for time in TIME] for node, wave in waves.items()}


def vectors(**overrides):
    found = {"v(wl_one_0)": [], "v(pre_n)": []}
    word = [ramp(SCHEDULE[name] * NS, *levels) for name, levels in
            (("write_word_on", (0, VDD)), ("write_word_off", (VDD, 0)), ("read_word_on", (0, VDD)),
             ("read_word_off", (VDD, 0)))]
    precharge = [ramp(SCHEDULE[name] * NS, *levels) for name, levels in
                 (("precharge_off", (0, VDD)), ("precharge_on", (VDD, 0)), ("precharge_end", (0, VDD)))]
    for time in TIME:
        found["v(wl_one_0)"].append(word[0](time) if time < SCHEDULE["write_word_off"] * NS
                                    else word[1](time) if time < SCHEDULE["read_word_on"] * NS
                                    else word[2](time) if time < SCHEDULE["read_word_off"] * NS else word[3](time))
        found["v(pre_n)"].append(precharge[0](time) if time < SCHEDULE["precharge_on"] * NS
                                 else precharge[1](time) if time < SCHEDULE["precharge_end"] * NS
                                 else precharge[2](time))
    for copy, value in (("one", 1), ("zero", 0)):
        for name in ("far", "near"):
            waves = column(value, **overrides.get(f"{copy}_{name}", {}))
            for node, wave in waves.items():
                found[f"v({node}_{copy}_{name})"] = wave
    return found


def test_every_exported_vector_is_read():
    assert set(vectors()) == set(vector_names())


def test_a_clean_column_has_no_errors_and_the_planted_times():
    figures = measure(TIME, vectors(), VDD)
    assert figures.errors == 0 and figures.write_failures == [] and figures.failures == []
    assert figures.write_ns == pytest.approx(0.060, abs=0.002)
    assert figures.precharge_ns == pytest.approx(0.150, abs=0.002)
    assert figures.splits_mv[("far", 20)] == pytest.approx(60, abs=2)
    assert figures.splits_mv[("near", 100)] == pytest.approx(300, abs=2)
    assert figures.far_short_pct == pytest.approx(0, abs=0.5)


def test_a_write_that_ends_just_under_the_held_level_is_an_error():
    weak = measure(TIME, vectors(one_far={"end_high": 0.89 * VDD}), VDD)
    assert weak.errors == 1
    assert any("one far: write of 1 failed" in failure for failure in weak.write_failures)
    assert weak.failures == []
    strong = measure(TIME, vectors(one_far={"end_high": 0.91 * VDD}), VDD)
    assert strong.errors == 0


@pytest.mark.parametrize("slow", ["one_far", "zero_near"])
def test_the_slowest_write_and_precharge_are_printed_whichever_column_is_slow(slow):
    figures = measure(TIME, vectors(**{slow: {"write_ps": 200, "precharge_ps": 400}}), VDD)
    assert figures.write_ns == pytest.approx(0.200, abs=0.002)
    assert figures.precharge_ns == pytest.approx(0.400, abs=0.002)


@pytest.mark.parametrize("weak", ["one_far", "zero_far"])
def test_the_least_split_is_printed_whichever_copy_reads_less(weak):
    figures = measure(TIME, vectors(**{weak: {"split_slope": 2.0}}), VDD)
    assert figures.splits_mv[("far", 50)] == pytest.approx(100, abs=2)
    assert figures.splits_mv[("near", 50)] == pytest.approx(150, abs=2)
    assert figures.far_short_pct == pytest.approx(100 / 3, abs=1)


def test_a_far_column_that_reads_more_than_the_near_one_gives_a_negative_shortfall():
    figures = measure(TIME, vectors(one_near={"split_slope": 2.0}, zero_near={"split_slope": 2.0}), VDD)
    assert figures.far_short_pct == pytest.approx(-50, abs=1)


def test_a_precharge_that_misses_the_window_is_a_failure():
    figures = measure(TIME, vectors(zero_near={"precharge_ps": 900}), VDD)
    assert any("zero near: bitlines not within 10%" in failure for failure in figures.failures)


@pytest.mark.parametrize("top, failed", [(0.89 * VDD, True), (0.91 * VDD, False)])
def test_a_precharge_that_stops_just_under_the_level_is_a_failure(top, failed):
    figures = measure(TIME, vectors(one_near={"precharge_top": top}), VDD)
    assert any("one near: bitlines not within 10%" in failure for failure in figures.failures) is failed


def test_a_cell_that_loses_its_value_in_the_precharge_is_a_failure():
    figures = measure(TIME, vectors(one_near={"lost": True}), VDD)
    assert any("one near: cell lost its value" in failure for failure in figures.failures)


def test_a_low_node_that_rises_in_the_read_and_recovers_is_no_failure():
    figures = measure(TIME, vectors(one_far={"read_bump": 0.15 * VDD}, zero_near={"read_bump": 0.15 * VDD}), VDD)
    assert figures.failures == []


def test_a_read_that_flips_the_cell_is_a_failure():
    figures = measure(TIME, vectors(zero_far={"read_flip": True}), VDD)
    assert any("zero far: the read destroyed the cell" in failure for failure in figures.failures)


@pytest.mark.parametrize("wrong", ["one_far", "zero_near"])
def test_a_read_that_splits_the_wrong_way_is_a_failure_and_a_negative_split(wrong):
    figures = measure(TIME, vectors(**{wrong: {"wrong_read": True}}), VDD)
    copy, column = wrong.split("_")
    assert any(f"{copy} {column}: the bitlines split the wrong way" in failure for failure in figures.failures)
    assert figures.splits_mv[(column, 50)] == pytest.approx(-150, abs=2)
    other = "near" if column == "far" else "far"
    assert figures.splits_mv[(other, 50)] == pytest.approx(150, abs=2)


def test_a_missing_vector_fails():
    found = vectors()
    del found["v(qb_zero_far)"]
    with pytest.raises(MeasureError, match="no v\\(qb_zero_far\\)"):
        measure(TIME, found, VDD)


def test_a_word_line_that_never_rises_fails():
    found = vectors()
    found["v(wl_one_0)"] = [0.0] * len(TIME)
    with pytest.raises(MeasureError, match="no write word line edge"):
        measure(TIME, found, VDD)


def test_crossing_and_value_at_on_a_short_ramp():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert crossing(time, values, 0.5, True, 0.0, 2.0) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, False, 0.0, 2.0) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, True, 0.6, 2.0) is None
    assert value_at(time, values, 1.5) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        value_at(time, values, 2.5)


def write_table(path, found):
    rows = []
    for index, time in enumerate(TIME[::5]):
        row = []
        for name in vector_names():
            row += [f"{time:.6e}", f"{found[name][index * 5]:.6e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


def post(folder):
    script = Path(__file__).resolve().parent.parent / "benches" / "column_post.py"
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD)))


def test_post_script_prints_the_figures(tmp_path):
    write_table(tmp_path / "column.txt", vectors(one_far={"end_high": 0.5 * VDD}))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["errors"] == "1"
    assert printed["check_failures"] == "0"
    assert float(printed["split_near_20_mv"]) == pytest.approx(60, abs=3)
    assert "write of 1 failed" in result.stderr


def test_post_script_fails_on_a_garbled_table(tmp_path):
    write_table(tmp_path / "column.txt", vectors())
    text = (tmp_path / "column.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "column.txt").write_text("\n".join(text) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
