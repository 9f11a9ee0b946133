import shutil

import pytest

from conftest import CASES, run_post

CASE = CASES / "hold_pwl"


def post(folder, vdd="0.6", **changes):
    return run_post("hold_post.py", folder, vdd, **changes)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_figures_from_the_piecewise_linear_case():
    # Q-low lobe (5 x 0.30 - 0.39) / 6 = 185 mV, Q-high lobe (5 x 0.39 - 0.30) / 6 = 275 mV;
    # the second state draws 6.0 + 0.4 + 1.6 pA, the first 5.5 + 1.25 + 0.5 pA
    result = post(CASE)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 185.000\nleakage_pa = 8.0000\n"


def test_file_of_words_fails(case):
    (case / "hold_state1.txt").write_text("Error: no such vector i(vblb)\n")
    result = post(case)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_two_operating_points_in_a_state_file_fail(case):
    path = case / "hold_state0.txt"
    path.write_text(path.read_text() * 2)
    result = post(case)
    assert result.returncode != 0
    assert "2 rows, expected one operating point" in result.stderr


def test_swapped_state_files_give_the_same_figures(case):
    first, second = case / "hold_state0.txt", case / "hold_state1.txt"
    texts = first.read_text(), second.read_text()
    first.write_text(texts[1])
    second.write_text(texts[0])
    result = post(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "snm_mv = 185.000\nleakage_pa = 8.0000\n"


def test_one_state_written_twice_fails(case):
    shutil.copy(case / "hold_state0.txt", case / "hold_state1.txt")
    result = post(case)
    assert result.returncode != 0
    assert "both states hold Q = 0" in result.stderr


def test_metastable_state_fails(case):
    (case / "hold_state1.txt").write_text(" 6.0e-01  3.0e-01  6.0e-01  3.0e-01  6.0e-01 -5.0e-10"
                                          "  6.0e-01 -1.0e-11  6.0e-01 -1.0e-11 \n")
    result = post(case)
    assert result.returncode != 0
    assert "no state is held" in result.stderr


def test_supply_other_than_the_sweep_fails():
    result = post(CASE, vdd="1.8")
    assert result.returncode != 0
    assert "sweep runs from 0 to 0.6" in result.stderr
