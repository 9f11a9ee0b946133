import pytest

from lapwing import kits
from lapwing.sizing import __main__ as command_line
from lapwing.sizing import study
from lapwing.sizing.evaluate import Evaluation, Unmeasured, specification
from lapwing.sizing.study import Range, Settings, StudyError

SKY130 = kits.get("sky130")
IHP = kits.get("ihp-sg13g2")


def replaced(ranges, name, **change):
    return tuple(Range(**dict(vars(item), **change)) if item.name == name else item for item in ranges)


# Ranges

def test_the_default_ranges_follow_the_kit_minimum():
    ranges = {item.name: item for item in study.default_ranges(SKY130)}
    assert ranges["pd_width"] == Range("pd", "width", 840, 1680, 20)
    assert ranges["pg_width"] == Range("pg", "width", 420, 1680, 10)
    assert ranges["pu_length"] == Range("pu", "length", 150, 450, 5)
    ranges = {item.name: item for item in study.default_ranges(IHP)}
    assert ranges["pd_width"] == Range("pd", "width", 300, 600, 20)
    assert ranges["pu_width"] == Range("pu", "width", 150, 600, 10)
    assert ranges["pg_length"] == Range("pg", "length", 130, 390, 5)
    for kit in (SKY130, IHP):
        study.check_ranges(kit, study.default_ranges(kit))


@pytest.mark.parametrize("kit, least", [(SKY130, 835), (IHP, 295)])
def test_a_pd_range_under_twice_the_kit_minimum_is_refused(kit, least):
    ranges = replaced(study.default_ranges(kit), "pd_width", least=least)
    with pytest.raises(StudyError, match="pd_width range starts at .* twice the kit's minimum width"):
        study.check_ranges(kit, ranges)


@pytest.mark.parametrize("name, change, words", [
    ("pu_width", {"least": 415}, "pu_width range starts at 0.415 um, under 0.42 um"),
    ("pg_length", {"least": 145}, "pg_length range starts at 0.145 um, under 0.15 um"),
    ("pu_length", {"least": 152}, "off the 0.005 um grid"),
    ("pg_width", {"most": 1675}, "does not step by 10 nm"),
    ("pg_width", {"most": 410}, "does not step"),
    ("pd_width", {"least": 845, "most": 1685}, "a halved PD .* would be off the grid"),
])
def test_a_range_off_the_kit_is_refused(name, change, words):
    with pytest.raises(StudyError, match=words):
        study.check_ranges(SKY130, replaced(study.default_ranges(SKY130), name, **change))


def test_a_missing_range_is_refused():
    with pytest.raises(StudyError, match="must give each of"):
        study.check_ranges(SKY130, study.default_ranges(SKY130)[1:])


def test_the_first_index_of_every_range_is_the_starting_point():
    ranges = study.default_ranges(IHP)
    assert study.sizes(ranges, {item.name: 0 for item in ranges}) == {
        "pd": (0.3, 0.13), "pu": (0.15, 0.13), "pg": (0.15, 0.13)}
    assert study.sizes(ranges, {item.name: item.count - 1 for item in ranges}) == {
        "pd": (0.6, 0.39), "pu": (0.6, 0.39), "pg": (0.6, 0.39)}


@pytest.mark.parametrize("width, half", [(0.84, 0.42), (1.18, 0.59), (0.34, 0.17), (1.68, 0.84)])
def test_halving_keeps_the_length_and_the_other_devices(width, half):
    candidate = {"pd": (width, 0.365), "pu": (0.42, 0.24), "pg": (0.6, 0.175)}
    assert study.halved(candidate) == {"pd": (half, 0.365), "pu": (0.42, 0.24), "pg": (0.6, 0.175)}


# Pareto set

def point(trial, feasible=True, **figures):
    return dict({"trial": trial, "feasible": feasible, "leakage_pa": 3.9, "area_um2": 11.39, "hold_snm_mv": 630.7,
                 "read_snm_mv": 321.7, "write_margin_mv": 468.3}, **figures)


@pytest.mark.parametrize("field, better", [("leakage_pa", 0.2), ("area_um2", 11.0), ("hold_snm_mv", 640.0),
                                           ("read_snm_mv", 330.0), ("write_margin_mv", 470.0)])
def test_a_dominated_point_leaves_the_set_in_both_orders(field, better):
    worse, best = point(1), point(2, **{field: better})
    assert study.pareto([worse, best]) == [best]
    assert study.pareto([best, worse]) == [best]


def test_points_that_trade_stay_in_the_set():
    small, quiet = point(1, area_um2=11.0), point(2, leakage_pa=0.2)
    assert study.pareto([small, quiet]) == [small, quiet]
    assert study.pareto([quiet, small]) == [quiet, small]


def test_equal_points_both_stay():
    assert study.pareto([point(1), point(2)]) == [point(1), point(2)]


def test_an_infeasible_point_neither_joins_nor_dominates():
    infeasible, feasible = point(1, feasible=False, leakage_pa=0.1), point(2)
    assert study.pareto([infeasible, feasible]) == [feasible]
    assert study.pareto([feasible, infeasible]) == [feasible]


# Constraints and objectives

SPEC = specification(SKY130)
MET = {"hold_snm_mv": 250.0, "read_snm_mv": 100.0, "write_margin_mv": 150.0, "retention_snm_mv": 50.0,
       "leakage_pa": 200.0, "area_um2": 16.0}


def test_figures_at_their_limits_meet_every_row():
    assert all(value == 0 for value in study.violations(SPEC, MET).values())


@pytest.mark.parametrize("field, past, row", [
    ("hold_snm_mv", 249.9, "hold_snm"), ("read_snm_mv", 99.9, "read_snm"), ("write_margin_mv", 149.9, "write_margin"),
    ("retention_snm_mv", 49.9, "hold_snm_retention_corners"), ("leakage_pa", 200.1, "standby_leakage"),
    ("area_um2", 16.01, "cell_area")])
def test_a_figure_just_past_its_limit_violates_only_its_row(field, past, row):
    found = study.violations(SPEC, dict(MET, **{field: past}))
    assert found[row] > 0
    assert all(value <= 0 for name, value in found.items() if name != row)


def test_an_unmeasured_figure_violates_its_row_and_enters_at_its_limit():
    figures = {name: value for name, value in MET.items() if name != "write_margin_mv"}
    assert study.violations(SPEC, figures)["write_margin"] == 1.0
    assert study.objective_values(SPEC, figures) == [200.0, 16.0, 250.0, 100.0, 150]


def test_a_summary_takes_each_worst_corner_and_lists_what_is_unmeasured():
    corners = tuple(corner for corner in SPEC.corners if corner["name"] in ("tt", "ff_hot", "fs_hot"))
    values = {(0, "tt"): {"hold_snm": 700.0, "read_snm": 330.0, "write_margin": 500.0, "retention_snm": 210.0,
                          "leakage": 3.9},
              (0, "ff_hot"): {"hold_snm": 640.0, "read_snm": 340.0, "write_margin": Unmeasured("flipped"),
                              "retention_snm": 150.0, "leakage": 4900.0},
              (0, "fs_hot"): {"hold_snm": 650.0, "read_snm": 320.0, "write_margin": 470.0, "retention_snm": 104.5,
                              "leakage": 9650.0}}
    senses = {"hold_snm": "min", "read_snm": "min", "write_margin": "min", "retention_snm": "min", "leakage": "max"}
    figures, unmeasured = study.summary(SPEC, Evaluation(SKY130, ({},), corners, senses, values), 0)
    assert figures == {"hold_snm_mv": 640.0, "hold_snm_corner": "ff_hot", "read_snm_mv": 320.0,
                       "read_snm_corner": "fs_hot", "retention_snm_mv": 104.5, "retention_snm_corner": "fs_hot",
                       "leakage_pa": 3.9, "leakage_ff_hot_pa": 4900.0, "leakage_fs_hot_pa": 9650.0}
    assert len(unmeasured) == 1 and unmeasured[0].startswith("write_margin_mv: candidate 0: no write_margin at ff_hot")


# Settings and the module

@pytest.mark.parametrize("settings, words", [
    (Settings(1, 1, 2), "population 1 must be at least 2"),
    (Settings(1, 8, 0), "generations 0 must be a whole number of at least 1"),
    (Settings(-1, 8, 2), "seed -1 must be a whole number"),
    (Settings(1, True, 2), "population True must be a whole number"),
])
def test_bad_settings_are_refused_before_any_simulation(tmp_path, settings, words):
    with pytest.raises(StudyError, match=words):
        study.run(SKY130, settings, tmp_path)
    assert not any(tmp_path.iterdir())


def test_the_module_names_its_command_seed_and_counts_and_reads_back():
    entry = dict(point(3), generation=0, sizes={"pd": (0.84, 0.15), "pu": (0.42, 0.2), "pg": (0.42, 0.15)},
                 pitch_um2=6.88, hold_snm_corner="sf_hot", read_snm_corner="sf_hot", write_margin_corner="fs_hot",
                 retention_snm_mv=104.5, retention_snm_corner="fs_hot", read_snm_halved_pd_mv=189.6,
                 read_snm_halved_pd_corner="sf_hot", leakage_ff_hot_pa=4900.0, leakage_fs_hot_pa=9650.0)
    text = study.module(SKY130, Settings(7, 8, 2), [entry, point(4, feasible=False)], [entry], entry)
    assert text.splitlines()[0] == ("# Generated by `python3 -m lapwing.sizing study sky130 --seed 7 --population 8 "
                                    "--generations 2` (seed 7, 8 candidates a generation, 2 generations); do not edit.")
    names = {}
    exec(text, names)
    assert (names["TRIALS"], names["FEASIBLE"], names["CHOSEN_TRIAL"]) == (2, 1, 3)
    assert names["CHOSEN"] == entry["sizes"]
    assert names["PARETO"] == [{field: entry[field] for field in study.FIELDS}]


def test_the_command_line_refuses_an_unknown_kit(capsys):
    with pytest.raises(SystemExit):
        command_line.main(["study", "nokit", "--seed", "1", "--population", "8", "--generations", "2"])
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_the_command_line_fails_on_refused_settings(tmp_path, capsys):
    assert command_line.main(["study", "sky130", "--seed", "1", "--population", "1", "--generations", "2",
                              "--folder", str(tmp_path / "run"), "--output", str(tmp_path / "points.py")]) == 1
    assert "population 1 must be at least 2" in capsys.readouterr().err
    assert not (tmp_path / "points.py").exists()


# The chosen point picked again from a committed module

def module_entry(trial, leakage, area, pd=(0.84, 0.15)):
    return dict(point(trial, leakage_pa=leakage, area_um2=area), generation=0,
                sizes={"pd": pd, "pu": (0.42, 0.15), "pg": (0.42, 0.15)}, pitch_um2=6.88,
                hold_snm_corner="sf_hot", read_snm_corner="sf_hot", write_margin_corner="fs_hot",
                retention_snm_mv=104.5, retention_snm_corner="fs_hot", read_snm_halved_pd_mv=189.6,
                read_snm_halved_pd_corner="sf_hot", leakage_ff_hot_pa=4900.0, leakage_fs_hot_pa=9650.0)


def committed(tmp_path, front, chosen):
    path = tmp_path / "points_sky130.py"
    path.write_text(study.module(SKY130, Settings(1, 8, 2), front + [point(9, feasible=False)], front, chosen))
    return path


def test_choosing_again_rewrites_the_chosen_point_and_says_so(tmp_path):
    small, tight = module_entry(1, 3.92, 11.39), module_entry(2, 0.077, 12.26, pd=(0.92, 0.17))
    path = committed(tmp_path, [small, tight], small)
    study.choose_again(SKY130, path, log=lambda line: None)
    names = {}
    exec(path.read_text(), names)
    assert names["CHOSEN_TRIAL"] == 2 and names["CHOSEN"]["pd"] == (0.92, 0.17)
    assert (names["TRIALS"], names["FEASIBLE"]) == (3, 2)
    assert [entry["trial"] for entry in names["PARETO"]] == [2, 1]
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by `python3 -m lapwing.sizing study sky130 --seed 1 --population 8 ")
    assert lines[1] == ("# The chosen point was then picked again from this Pareto set by "
                        "`python3 -m lapwing.sizing choose sky130`.")


def test_choosing_again_twice_gives_the_same_bytes(tmp_path):
    path = committed(tmp_path, [module_entry(1, 3.92, 11.39), module_entry(2, 0.077, 12.26)],
                     module_entry(1, 3.92, 11.39))
    first = study.choose_again(SKY130, path, log=lambda line: None)
    assert study.choose_again(SKY130, path, log=lambda line: None) == first


def test_choosing_again_refuses_another_kits_module(tmp_path):
    path = committed(tmp_path, [module_entry(1, 3.92, 11.39)], module_entry(1, 3.92, 11.39))
    with pytest.raises(StudyError, match="holds a study of sky130, not of ihp-sg13g2"):
        study.choose_again(IHP, path)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("# Generated by", "# Written by", 1), "is not the header of a generated sizing"),
    (lambda text: text.replace("FEASIBLE = 1", ""), "has no FEASIBLE"),
    (lambda text: text.replace("'area_um2': 11.39,", "", 1), "PARETO trial 1 has no area_um2"),
    (lambda text: text.replace("TRIALS = 2", "TRIALS = two"), "TRIALS is not a literal"),
])
def test_choosing_again_fails_on_a_garbled_module(tmp_path, change, words):
    path = committed(tmp_path, [module_entry(1, 3.92, 11.39)], module_entry(1, 3.92, 11.39))
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError, match=words):
        study.choose_again(SKY130, path)


def test_choosing_again_fails_on_a_missing_module(tmp_path, capsys):
    assert command_line.main(["choose", "sky130", "--module", str(tmp_path / "points.py")]) == 1
    assert "points.py is missing" in capsys.readouterr().err
