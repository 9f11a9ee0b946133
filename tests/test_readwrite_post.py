import shutil
import sys

import pytest

from conftest import CASES, run_post
from lapwing.measure.butterfly import SWEEP_TOLERANCE

sys.path.insert(0, str(CASES))
import readwrite_pwl  # noqa: E402

CASE = CASES / "readwrite_pwl"


def post(folder, vdd="1.8", **changes):
    return run_post("readwrite_post.py", folder, vdd, **changes)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_figures_from_the_piecewise_linear_case():
    # Q-low lobe (5 x 0.90 - 1.17) / 6 = 555 mV, Q-high lobe 825 mV; trips at 612.5 and 462.5 mV
    result = post(CASE)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 555.000\nwrite_margin_mv = 462.500\n"


def test_cell_written_only_below_ground_prints_a_negative_margin(case):
    (case / "readwrite_write_qb.txt").write_text(readwrite_pwl.write_rows(-0.2125, q_holds_one=False))
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 555.000\nwrite_margin_mv = -212.500\n"


def test_cell_never_written_fails(case):
    (case / "readwrite_write_q.txt").write_text(readwrite_pwl.write_rows(-0.9025, q_holds_one=True))
    result = post(case)
    assert result.returncode != 0
    assert "BL sweep: no trip with the bitline down to -0.9 V" in result.stderr
    assert result.stdout == ""


def test_swapped_write_files_fail(case):
    first, second = case / "readwrite_write_q.txt", case / "readwrite_write_qb.txt"
    texts = first.read_text(), second.read_text()
    first.write_text(texts[1])
    second.write_text(texts[0])
    result = post(case)
    assert result.returncode != 0
    assert ("BL sweep: the cell holds no 1 at the sweep's first point but holds 1 at bitline 0.46 V"
            in result.stderr)
    assert result.stdout == ""


FILES = {"BL sweep": ("readwrite_write_q.txt", True), "BLB sweep": ("readwrite_write_qb.txt", False)}


def flip_at_start(folder, side, trip=readwrite_pwl.VDD):
    """A write sweep whose trip lies at or above its first point, so its nodes start at one point or flipped."""
    name, q_holds_one = FILES[side]
    (folder / name).write_text(readwrite_pwl.write_rows(trip, q_holds_one))


def destroyed_butterfly(folder):
    # Both read inverters' low levels sit at 1.0 V, which is past either one's input threshold, so
    # the curves cross once, at Q = QB = 1.0 V.
    vdd, step = readwrite_pwl.VDD, readwrite_pwl.STEP
    sweep = [index * step for index in range(round(vdd / step) + 1)]

    def read(value):
        return max(1.0, readwrite_pwl.inverter(0.54, 0.90)(value))

    (folder / "readwrite_q_forced.txt").write_text("".join(readwrite_pwl.row(value, value, read(value))
                                                           for value in sweep))
    (folder / "readwrite_qb_forced.txt").write_text("".join(readwrite_pwl.row(value, read(value), value)
                                                            for value in sweep))


def test_cell_destroyed_by_a_read_prints_a_read_snm_of_zero_and_no_write_figure(case):
    destroyed_butterfly(case)
    for side in FILES:
        flip_at_start(case, side)
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 0.000\n"
    assert "BL sweep: the cell has flipped at the sweep's first point, bitline at 1.8 V" in result.stderr
    assert "BLB sweep: the cell has flipped at the sweep's first point, bitline at 1.8 V" in result.stderr


@pytest.mark.parametrize("side", list(FILES))
def test_one_side_flipped_at_the_start_prints_no_write_figure(case, side):
    flip_at_start(case, side, readwrite_pwl.VDD + 0.0025)
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "read_snm_mv = 555.000\n"
    assert f"{side}: the cell has flipped at the sweep's first point" in result.stderr
    other = next(name for name in FILES if name != side)
    assert f"{other}:" not in result.stderr


@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False)])
def test_nodes_at_one_point_just_past_the_tolerance(case, share, holds):
    # nodes split by share x the tolerance at the first point of the BL sweep
    vdd = readwrite_pwl.VDD
    flip_at_start(case, "BL sweep", vdd - share * SWEEP_TOLERANCE * vdd / (2 * readwrite_pwl.SLOPE))
    result = post(case)
    assert result.returncode == 0, result.stderr
    if holds:
        assert result.stdout == "read_snm_mv = 555.000\nwrite_margin_mv = 462.500\n"
    else:
        assert result.stdout == "read_snm_mv = 555.000\n"
        assert "BL sweep: the cell has flipped at the sweep's first point" in result.stderr


def never_written(folder, side):
    name, q_holds_one = FILES[side]
    (folder / name).write_text(readwrite_pwl.write_rows(-0.9025, q_holds_one))
    return f"{side}: no trip with the bitline down to -0.9 V"


def rows_missing(folder, side):
    path = folder / FILES[side][0]
    rows = path.read_text().splitlines(keepends=True)
    path.write_text("".join(rows[:100] + rows[110:]))
    return f"{side}: step of 55 mV between points 99 and 100"


@pytest.mark.parametrize("garble", [never_written, rows_missing])
@pytest.mark.parametrize("flipped_side", list(FILES))
def test_sweep_flipped_at_the_start_and_the_other_garbled_fails(case, garble, flipped_side):
    destroyed_butterfly(case)
    flip_at_start(case, flipped_side)
    message = garble(case, next(name for name in FILES if name != flipped_side))
    result = post(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "flipped at the sweep's first point" not in result.stderr
    assert result.stdout == ""


def test_supply_other_than_the_sweep_fails():
    result = post(CASE, vdd="1.2")
    assert result.returncode != 0
    assert "sweep runs from 0 to 1.8 V, not 0 to 1.2 V" in result.stderr
