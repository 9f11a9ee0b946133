import shutil
import sys

import pytest

from conftest import CASES, run_post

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


def test_swapped_write_files_fail_as_already_flipped(case):
    first, second = case / "readwrite_write_q.txt", case / "readwrite_write_qb.txt"
    texts = first.read_text(), second.read_text()
    first.write_text(texts[1])
    second.write_text(texts[0])
    result = post(case)
    assert result.returncode != 0
    assert "BL sweep: the cell has flipped at the sweep's first point" in result.stderr


def test_supply_other_than_the_sweep_fails():
    result = post(CASE, vdd="1.2")
    assert result.returncode != 0
    assert "sweep runs from 0 to 1.8 V, not 0 to 1.2 V" in result.stderr
