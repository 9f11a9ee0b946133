import shutil

import pytest

from conftest import CASES, run_post
from lapwing.measure import MeasureError
from lapwing.measure.offset import balance

CASE = CASES / "offset_sweep"
SWEEP = "offset_sweep.txt"


def post(folder, kit="sky130", **changes):
    return run_post("pair_offset_post.py", folder, "1.8", arguments=[kit] if kit else [], **changes)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def rows(folder):
    return [[float(word) for word in line.split()] for line in (folder / SWEEP).read_text().splitlines()]


def write(folder, table):
    (folder / SWEEP).write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in table))


# the hand-written case

@pytest.mark.parametrize("kit, ratio", [("sky130", "0.18563"), ("ihp-sg13g2", "0.19861")])
def test_figures_from_the_hand_written_case(kit, ratio):
    # I(DA) - I(DB) is +1.0 uA at 0 and -4.0 uA at 10 mV, so the currents cross 1/5 of the way, at 2.0 mV.
    # Pelgrom's estimate is 10.7741 mV on SKY130 and 10.0698 mV on SG13G2.
    result = post(CASE, kit)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"offset_mv = 2.0000\npelgrom_ratio = {ratio}\n"


def test_swapped_drains_give_the_same_offset(case):
    write(case, [[row[0], row[3], row[2], row[1]] for row in rows(case)])
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("offset_mv = 2.0000\n")


def test_mirrored_sweep_gives_the_opposite_offset(case):
    write(case, [[-row[0], row[1], -row[2], row[3]] for row in reversed(rows(case))])
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "offset_mv = -2.0000\npelgrom_ratio = -0.18563\n"


# inputs that must fail

def test_missing_sweep_fails(case):
    (case / SWEEP).unlink()
    result = post(case)
    assert result.returncode != 0
    assert f"{SWEEP}: missing" in result.stderr
    assert result.stdout == ""


def test_truncated_sweep_fails(case):
    lines = (case / SWEEP).read_text().splitlines(keepends=True)
    lines[-1] = lines[-1][:30] + "\n"
    (case / SWEEP).write_text("".join(lines))
    result = post(case)
    assert result.returncode != 0
    assert SWEEP in result.stderr
    assert result.stdout == ""


def test_file_of_words_fails(case):
    (case / SWEEP).write_text("Error: no such vector i(vdb)\n")
    result = post(case)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_sweep_without_a_crossing_fails(case):
    write(case, [row for row in rows(case) if row[0] <= 0])
    result = post(case)
    assert result.returncode != 0
    assert "the currents do not cross between -0.03 and 0 V" in result.stderr
    assert result.stdout == ""


def test_sweep_with_two_crossings_fails(case):
    table = rows(case)
    table.append([0.04, table[0][1], 0.04, table[0][3]])
    write(case, table)
    result = post(case)
    assert result.returncode != 0
    assert "the currents cross 2 times, after 0, 0.03 V" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("kit, message", [(None, "usage: pair_offset_post.py KIT"), ("nokit", "unknown kit 'nokit'")])
def test_kit_must_be_named_and_known(kit, message):
    result = post(CASE, kit)
    assert result.returncode != 0
    assert message in result.stderr


def test_run_folder_must_be_set():
    result = post(CASE, SIGNOFF_DIR=None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# the crossing

@pytest.mark.parametrize("first, second", [([5, 4, 1, 0], [0, 1, 2, 6]), ([0, 1, 2, 6], [5, 4, 1, 0])])
def test_crossing_in_both_orders(first, second):
    # differences 5, 3, -1, -6 (or their negatives): 3/4 of the way from 1 to 2
    found = balance([0, 1, 2, 3], first, second)
    assert found.voltage == pytest.approx(1.75)
    assert found.current == pytest.approx(first[1] + 0.75 * (first[2] - first[1]))


@pytest.mark.parametrize("first, second, voltage", [
    ([1.0, 0.0], [0.9, 0.9], 0.1), ([0.9, 0.9], [1.0, 0.0], 0.1),
    ([1.0, 0.0], [0.1, 0.1], 0.9), ([0.1, 0.1], [1.0, 0.0], 0.9),
])
def test_crossing_near_each_end_of_the_step(first, second, voltage):
    assert balance([0, 1], first, second).voltage == pytest.approx(voltage)


def test_point_exactly_at_the_crossing_counts_once():
    found = balance([-1, 0, 1], [-1, 0, 1], [0, 0, 0])
    assert found.voltage == 0


def test_two_points_are_enough_and_one_is_not():
    assert balance([0, 1], [0, 2], [1, 1]).voltage == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="fewer than two points"):
        balance([0], [0], [0])


@pytest.mark.parametrize("sweep", [[0, 1, 1], [0, 2, 1]])
def test_sweep_must_rise(sweep):
    with pytest.raises(MeasureError, match="does not rise"):
        balance(sweep, [0, 1, 2], [1, 1, 1])


def test_lengths_must_agree():
    with pytest.raises(MeasureError, match="sweep of 3 points"):
        balance([0, 1, 2], [0, 1], [1, 1, 1])
