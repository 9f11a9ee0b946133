import math

import pytest

from lapwing.measure import MeasureError, dnm

RECTANGULAR, TRIANGULAR, EXPONENTIAL = dnm.SHAPES
VDD = 0.6
SNM = 0.2


def entry(amplitude, duration, energy):
    return dnm.Entry(amplitude, duration, duration * 0.999, duration * 1.01, energy)


def row(index, amplitude, status, duration=None, energy=None):
    low, high = (dnm.FLOOR, dnm.CEILING) if status != dnm.CRITICAL else (duration * 0.999, duration)
    found = entry(amplitude, duration, energy) if status == dnm.CRITICAL else None
    return dnm.Row(dnm.Search(index, amplitude, status, low, high), found)


def critical_rows(grid, durations, energies):
    return [row(index, amplitude, dnm.CRITICAL, duration, energy)
            for index, (amplitude, duration, energy) in enumerate(zip(grid, durations, energies))]


# amplitude grid

def test_grid_runs_from_just_over_the_snm_to_vdd_as_the_peak():
    for pulse in dnm.SHAPES:
        grid = dnm.amplitudes(pulse, SNM, VDD)
        assert len(grid) == 10
        assert grid[0] * pulse.peak == pytest.approx(1.05 * SNM, rel=1e-5)
        assert grid[-1] * pulse.peak == pytest.approx(VDD, rel=1e-5)
        steps = [after - before for before, after in zip(grid, grid[1:])]
        assert max(steps) == pytest.approx(min(steps), rel=1e-4)


def test_exponential_peak_factor_is_the_waveform_maximum():
    times = [1e-4 * step for step in range(1, 100000)]
    peak = max(math.exp(-t / 5) - math.exp(-t) for t in times)
    assert EXPONENTIAL.peak == pytest.approx(peak, rel=1e-7)
    assert EXPONENTIAL.peak == pytest.approx(0.535, abs=5e-4)


def test_grid_values_survive_ngspice_six_digits():
    for value in dnm.amplitudes(EXPONENTIAL, 0.217146, VDD):
        assert float(f"{value:.6G}") == value


def test_amplitude_exactly_at_the_hold_snm_is_refused():
    with pytest.raises(MeasureError, match="not above the hold SNM"):
        dnm.check_above_snm(RECTANGULAR, [SNM], SNM)
    dnm.check_above_snm(RECTANGULAR, [SNM * 1.0001], SNM)


def test_snm_outside_the_supply_is_refused():
    for snm in (0.0, -0.1, VDD, 0.59):
        with pytest.raises(MeasureError):
            dnm.amplitudes(RECTANGULAR, snm, VDD)


# results file

RESULTS = """check rectangular 0.5 0.1 held
check rectangular 0.95 0.19 held
search rectangular 0 0.21 critical 2.5982E-06 2.60076E-06
search rectangular 1 0.6 floor 1E-12 1E-05
end rectangular
check triangular 0.5 0.1 held
check triangular 0.95 0.19 held
search triangular 0 0.21 no_flip 1E-12 1E-05
end triangular
check exponential 0.5 0.18 held
check exponential 0.95 0.35 flipped
end exponential
done 42
"""


def test_results_are_read_by_shape(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text(RESULTS)
    recorded = dnm.read_results(path)
    assert recorded.transients == 42
    rectangular = recorded.shapes["rectangular"]
    assert [search.status for search in rectangular.searches] == [dnm.CRITICAL, dnm.FLOOR_FLIP]
    assert rectangular.searches[0].high == 2.60076e-6
    assert recorded.shapes["exponential"].checks[1].outcome == "flipped"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("done 42\n", ""), "no 'done' line"),
    (lambda text: text.split("end triangular")[0], "no 'done' line"),
    (lambda text: text.replace("end exponential\n", ""), "exponential search has no end line"),
    (lambda text: text.replace("2.60076E-06", "2.6OO76E-06"), "is not a number"),
    (lambda text: text.replace("critical", "crit"), "cannot read"),
    (lambda text: text.replace("search rectangular 1", "search rectangular 3"), "out of order"),
    (lambda text: text.replace("rectangular 0.5", "square 0.5"), "cannot read"),
    (lambda text: text + "search rectangular 2 0.6 floor 1E-12 1E-05\n", "after 'done'"),
    (lambda text: text.replace("end rectangular\n", "end rectangular\nsearch rectangular 2 0.6 floor 1 1\n"),
     "continues after its end"),
    (lambda text: text.replace("1E-05\nend rectangular", "nan\nend rectangular"), "not finite"),
])
def test_garbled_results_are_refused(tmp_path, change, message):
    path = tmp_path / "results.txt"
    path.write_text(change(RESULTS))
    with pytest.raises(MeasureError, match=message):
        dnm.read_results(path)


def test_missing_results_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        dnm.read_results(tmp_path / "results.txt")


# flip time and energy

def test_flip_time_is_the_last_crossing():
    time = [0, 1, 2, 3, 4, 5]
    q = [0.0, 0.4, 0.2, 0.4, 0.6, 0.6]
    qb = [0.6, 0.3, 0.3, 0.2, 0.0, 0.0]
    # Q - QB: -0.6, 0.1, -0.1, 0.2, 0.6: last crossing between 2 and 3, a third of the way
    assert dnm.flip_time(time, q, qb, VDD, 0) == pytest.approx(2 + 0.1 / 0.3)


def test_flip_time_from_q_high():
    time = [0, 1, 2]
    assert dnm.flip_time(time, [0.6, 0.3, 0.0], [0.0, 0.2, 0.6], VDD, 1) == pytest.approx(1 + 0.1 / 0.7)


def test_a_cell_that_returns_has_no_flip_time():
    with pytest.raises(MeasureError, match="did not flip"):
        dnm.flip_time([0, 1, 2], [0.0, 0.4, 0.0], [0.6, 0.2, 0.6], VDD, 0)
    with pytest.raises(MeasureError, match="did not flip"):
        dnm.flip_time([0, 1, 2], [0.0, 0.4, 0.31], [0.6, 0.2, 0.1], VDD, 0)


def test_an_export_from_the_wrong_state_is_refused():
    with pytest.raises(MeasureError, match="not holding state 0"):
        dnm.flip_time([0, 1], [0.6, 0.6], [0.0, 0.0], VDD, 0)


def test_energy_of_a_trapezoid_is_exact():
    # 1 V for 1 s with 0.01 s edges: 1 - 2 x 0.01 / 3 with edges, integrated through
    time = [0, 0.01, 1.0, 1.01, 2.0]
    noise = [0, 1, 1, 0, 0]
    assert dnm.energy(time, noise, 2.0) == pytest.approx(1.0 - 0.01 + 2 * 0.01 / 3, rel=1e-12)


def test_energy_stops_at_the_flip_inside_a_segment():
    time = [0, 1, 2]
    noise = [0, 2, 0]
    # Vn = 2t on the first second: integral of 4 t^2 to 0.5 is 4 / 24
    assert dnm.energy(time, noise, 0.5) == pytest.approx(4 / 24, rel=1e-12)
    assert dnm.energy(time, noise, 2.0) == pytest.approx(8 / 3, rel=1e-12)


def test_energy_past_the_export_is_refused():
    with pytest.raises(MeasureError, match="outside the export"):
        dnm.energy([0, 1], [1, 1], 1.5)
    with pytest.raises(MeasureError, match="steps back"):
        dnm.energy([0, 1, 1, 2], [1, 1, 1, 1], 2)


# exports

def export_text(noise, q, qb, times=None):
    times = times or [index * 1e-9 for index in range(len(noise))]
    return "".join(f" {t:.6e} {n:.6e} {t:.6e} {a:.6e} {t:.6e} {b:.6e}\n"
                   for t, n, a, b in zip(times, noise, q, qb))


FLIPPING = export_text([0, 0.3, 0.3, 0, 0, 0], [0, 0.1, 0.25, 0.4, 0.6, 0.6], [0.6, 0.5, 0.35, 0.2, 0, 0])


def search(amplitude=0.3, status=dnm.CRITICAL):
    return dnm.Search(0, amplitude, status, 2.9e-9, 3e-9)


def test_entry_from_an_export(tmp_path):
    path = tmp_path / "rectangular_0.txt"
    path.write_text(FLIPPING)
    found = dnm.entry(path, RECTANGULAR, search(), VDD, 0)
    # Q - QB is -0.1 V at 2 ns and 0.2 V at 3 ns; the noise falls from 0.3 V to 0.2 V on the way
    assert found.flip == pytest.approx(2e-9 + 1e-9 / 3, rel=1e-6)
    expected = 1e-9 * (0.09 / 3 + 0.09) + 1e-9 / 3 * (0.09 + 0.06 + 0.04) / 3
    assert found.energy == pytest.approx(expected, rel=1e-6)
    assert found.duration == 3e-9


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (FLIPPING.rsplit("\n", 3)[0] + " 5e-9 0 5e-9\n", "columns"),
    (FLIPPING.replace("3.000000e-01", "x.3", 1), "not a number"),
    (FLIPPING.replace("3.000000e-01", "nan", 1), "non-finite"),
    (export_text([0, 0.3], [0, 0.6], [0.6, 0]), "too few"),
])
def test_truncated_or_garbled_export_is_refused(tmp_path, text, message):
    path = tmp_path / "rectangular_0.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        dnm.entry(path, RECTANGULAR, search(), VDD, 0)


def test_missing_export_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        dnm.entry(tmp_path / "rectangular_0.txt", RECTANGULAR, search(), VDD, 0)


def test_exponential_of_the_wrong_sign_is_refused(tmp_path):
    path = tmp_path / "exponential_0.txt"
    amplitude = 0.3 / EXPONENTIAL.peak
    path.write_text(export_text([0, -0.3, -0.3, -0.1, 0, 0], [0, 0.1, 0.25, 0.4, 0.6, 0.6],
                                [0.6, 0.5, 0.35, 0.2, 0, 0]))
    with pytest.raises(MeasureError, match="goes negative"):
        dnm.entry(path, EXPONENTIAL, search(amplitude), VDD, 0)


def test_noise_of_the_wrong_peak_is_refused(tmp_path):
    path = tmp_path / "rectangular_0.txt"
    path.write_text(FLIPPING)
    with pytest.raises(MeasureError, match="peaks at"):
        dnm.entry(path, RECTANGULAR, search(0.3 * 1.011), VDD, 0)
    dnm.entry(path, RECTANGULAR, search(0.3 * 1.009), VDD, 0)


# table

def test_floor_and_no_flip_rows_give_no_figure(tmp_path):
    results = dnm.Results([], [dnm.Search(0, 0.25, dnm.NO_FLIP, dnm.FLOOR, dnm.CEILING),
                               dnm.Search(1, 0.6, dnm.FLOOR_FLIP, dnm.FLOOR, dnm.CEILING)], True)
    rows = dnm.table(tmp_path, RECTANGULAR, results, VDD, 0)
    assert [each.entry for each in rows] == [None, None]
    assert rows[0].describe() == "0.25 V: no flip in 1e-05 s"
    assert rows[1].describe() == "0.6 V: flips at the 1e-12 s floor"
    with pytest.raises(MeasureError, match="no critical entry"):
        dnm.least(dnm.entries(rows))


def test_bracket_outside_the_search_is_refused(tmp_path):
    results = dnm.Results([], [dnm.Search(0, 0.25, dnm.CRITICAL, 1e-13, 1e-9)], True)
    with pytest.raises(MeasureError, match="not within"):
        dnm.table(tmp_path, RECTANGULAR, results, VDD, 0)


def test_least_entry_in_both_orders():
    first_least = [entry(0.3, 3e-9, 1.0e-12), entry(0.4, 2e-9, 2.0e-12), entry(0.5, 1e-9, 3.0e-12)]
    last_least = [entry(0.3, 3e-9, 3.0e-12), entry(0.4, 2e-9, 2.0e-12), entry(0.5, 1e-9, 1.0e-12)]
    assert dnm.least(first_least).amplitude == 0.3
    assert dnm.least(last_least).amplitude == 0.5
    assert dnm.least(list(reversed(first_least))).amplitude == 0.3
    assert dnm.least(list(reversed(last_least))).amplitude == 0.5


GRID = [0.3, 0.4, 0.5]


def test_a_full_falling_table_passes():
    rows = critical_rows(GRID, [3e-9, 2e-9, 1e-9], [3e-12, 2e-12, 1e-12])
    assert dnm.check_table(RECTANGULAR, rows, GRID, 1e-12) == []


def test_a_duration_that_rises_with_amplitude_fails():
    rows = critical_rows(GRID, [3e-9, 1e-9, 1.0001e-9], [3e-12, 2e-12, 1e-12])
    failures = dnm.check_table(RECTANGULAR, rows, GRID, 1e-12)
    assert len(failures) == 1 and "does not fall" in failures[0]
    rows = critical_rows(GRID, [3e-9, 1e-9, 1e-9], [3e-12, 2e-12, 1e-12])
    assert len(dnm.check_table(RECTANGULAR, rows, GRID, 1e-12)) == 1


def test_no_flip_above_a_critical_amplitude_fails():
    rows = [row(0, 0.3, dnm.CRITICAL, 3e-9, 3e-12), row(1, 0.4, dnm.NO_FLIP), row(2, 0.5, dnm.CRITICAL, 1e-9, 1e-12)]
    failures = dnm.check_table(RECTANGULAR, rows, GRID, 1e-12)
    assert len(failures) == 1 and "to 0.4 V: no flip" in failures[0]


def test_no_flips_below_and_floors_above_pass():
    grid = [0.2, 0.3, 0.4, 0.5, 0.6]
    rows = [row(0, 0.2, dnm.NO_FLIP), row(1, 0.3, dnm.NO_FLIP), row(2, 0.4, dnm.CRITICAL, 2e-9, 1e-12),
            row(3, 0.5, dnm.FLOOR_FLIP), row(4, 0.6, dnm.FLOOR_FLIP)]
    assert dnm.check_table(RECTANGULAR, rows, grid, 1e-12) == []


def test_a_short_table_fails():
    rows = critical_rows(GRID[:1], [3e-9], [3e-12])
    failures = dnm.check_table(RECTANGULAR, rows, GRID, 3e-12)
    assert len(failures) == 1 and "1 of the 3 amplitudes" in failures[0]


def test_a_table_off_the_grid_fails():
    rows = critical_rows([0.3, 0.41, 0.5], [3e-9, 2e-9, 1e-9], [3e-12, 2e-12, 1e-12])
    assert len(dnm.check_table(RECTANGULAR, rows, GRID, 1e-12)) == 1


def test_an_undecided_search_fails():
    rows = critical_rows(GRID[:2], [3e-9, 2e-9], [3e-12, 2e-12]) + [row(2, 0.5, dnm.UNDECIDED)]
    failures = dnm.check_table(RECTANGULAR, rows, GRID, 2e-12)
    assert len(failures) == 1 and "neither state held" in failures[0]


def test_a_dnm_that_is_not_the_least_entry_fails():
    rows = critical_rows(GRID, [3e-9, 2e-9, 1e-9], [3e-12, 2e-12, 1e-12])
    assert len(dnm.check_table(RECTANGULAR, rows, GRID, 3e-12)) == 1
    assert len(dnm.check_table(RECTANGULAR, rows, GRID, None)) == 1
    rows = critical_rows(GRID, [3e-9, 2e-9, 1e-9], [1e-12, 2e-12, 3e-12])
    assert len(dnm.check_table(RECTANGULAR, rows, GRID, 3e-12)) == 1
    assert dnm.check_table(RECTANGULAR, rows, GRID, 1e-12) == []


def test_a_table_without_a_critical_row_fails():
    rows = [row(0, 0.3, dnm.NO_FLIP), row(1, 0.4, dnm.NO_FLIP), row(2, 0.5, dnm.NO_FLIP)]
    failures = dnm.check_table(RECTANGULAR, rows, GRID, None)
    assert len(failures) == 1 and "no DNM" in failures[0]


# in-run checks

def test_rectangular_energy_within_one_percent_of_vn2_tn():
    closed = 0.5 ** 2 * 1e-9
    assert dnm.check_rectangular([entry(0.5, 1e-9, closed * 0.991)]) == []
    assert dnm.check_rectangular([entry(0.5, 1e-9, closed * 1.009)]) == []
    assert len(dnm.check_rectangular([entry(0.5, 1e-9, closed * 0.989)])) == 1
    assert len(dnm.check_rectangular([entry(0.5, 1e-9, closed * 1.011)])) == 1
    assert len(dnm.check_rectangular([entry(0.5, 1e-9, closed * 2)])) == 1


def test_sub_snm_amplitudes_must_hold():
    levels = dnm.check_amplitudes(TRIANGULAR, SNM)
    assert levels == [0.1, 0.19]
    held = [dnm.Check(0.5, levels[0], "held"), dnm.Check(0.95, levels[1], "held")]
    assert dnm.check_no_flip(TRIANGULAR, held, SNM) == []
    for outcome in ("flipped", "undecided"):
        checks = [held[0], dnm.Check(0.95, levels[1], outcome)]
        failures = dnm.check_no_flip(TRIANGULAR, checks, SNM)
        assert len(failures) == 1 and outcome in failures[0]
    assert len(dnm.check_no_flip(TRIANGULAR, held[:1], SNM)) == 1


LEVEL_HEADER = ["v(q)", "v(qb)", "v(oq)", "v(oqb)"]


def write_levels(folder, state, levels):
    text = " 0 " + " 0 ".join(f"{value:.9e}" for value in levels) + "\n"
    (folder / f"dnm_levels_{state}.txt").write_text(text)


def test_opened_levels_within_a_millivolt(tmp_path):
    write_levels(tmp_path, 0, [0.0, 0.6, 0.00099, 0.6])
    write_levels(tmp_path, 1, [0.6, 0.0, 0.6, 0.0])
    assert dnm.level_failures(tmp_path) == []
    write_levels(tmp_path, 1, [0.6, 0.0, 0.6, 0.00101])
    failures = dnm.level_failures(tmp_path)
    assert len(failures) == 1 and "state 1" in failures[0]
    write_levels(tmp_path, 0, [0.00101, 0.6, 0.0, 0.6])
    assert len(dnm.level_failures(tmp_path)) == 2


def test_missing_levels_are_refused(tmp_path):
    write_levels(tmp_path, 0, [0.0, 0.6, 0.0, 0.6])
    with pytest.raises(MeasureError, match="missing"):
        dnm.level_failures(tmp_path)
