import dataclasses
import re
import shutil

import pytest

from lapwing import kits, sim
from lapwing.measure import MeasureError
from lapwing.sizing import chosen, evaluate as evaluator
from lapwing.sizing.evaluate import (FIGURE_NAMES, EvaluationError, Unmeasured, evaluate, measure, specification)
from test_butterfly_cells import READ_DESTROYED

SKY130 = kits.get("sky130")
IHP = kits.get("ihp-sg13g2")


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("a simulation was started")
    monkeypatch.setattr(sim, "run_all", refuse)


# Refused before any simulation

@pytest.mark.parametrize("kit, device, size, words", [
    (SKY130, "pd", (0.415, 0.15), "under the minimum"),
    (SKY130, "pg", (0.42, 0.145), "under the minimum"),
    (IHP, "pu", (0.145, 0.13), "under the minimum"),
    (IHP, "pd", (0.30, 0.125), "under the minimum"),
    (SKY130, "pu", (0.423, 0.15), "off the 0.005 um grid"),
    (IHP, "pg", (0.15, 0.131), "off the 0.005 um grid"),
    (IHP, "pd_right", (0.302, 0.13), "off the 0.005 um grid"),
])
def test_a_size_under_the_minimum_or_off_the_grid_is_refused(no_simulation, tmp_path, kit, device, size, words):
    candidate = dict(chosen(kit), **{device: size})
    with pytest.raises(EvaluationError, match=f"candidate 1: {device}: .*{words}"):
        evaluate(kit, [chosen(kit), candidate], tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("change, words", [
    ({"pn": (0.84, 0.15)}, "unknown device pn"),
    ({"pg": (0.42,)}, "not a width and a length"),
    ({"pg": "0.42/0.15"}, "not a width and a length"),
    ({"pd": (float("nan"), 0.15)}, "not a size in um"),
])
def test_a_garbled_candidate_is_refused(no_simulation, tmp_path, change, words):
    with pytest.raises(EvaluationError, match=words):
        evaluate(SKY130, [dict(chosen(SKY130), **change)], tmp_path)


def test_a_candidate_without_a_device_is_refused(no_simulation, tmp_path):
    candidate = {device: size for device, size in chosen(SKY130).items() if device != "pu"}
    with pytest.raises(EvaluationError, match="no size for pu"):
        evaluate(SKY130, [candidate], tmp_path)


def test_no_candidate_is_refused(no_simulation, tmp_path):
    with pytest.raises(EvaluationError, match="no candidate"):
        evaluate(SKY130, [], tmp_path)


@pytest.mark.parametrize("corners, words", [
    (["tt", "sf_warm"], "sky130 has no corner 'sf_warm'"),
    (["tt", "tt"], "each at most once"),
    ([], "at least one"),
])
def test_a_corner_that_the_kit_does_not_have_is_refused(no_simulation, tmp_path, corners, words):
    with pytest.raises(EvaluationError, match=words):
        evaluate(SKY130, [chosen(SKY130)], tmp_path, corners)


@pytest.mark.parametrize("kit", [SKY130, IHP], ids=lambda kit: kit.name)
def test_corners_and_retention_supply_come_from_the_locked_limits(kit):
    spec = specification(kit)
    assert [corner["name"] for corner in spec.corners] == [
        "tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
    assert spec.retention == kit.retention


# Runs that fail

@pytest.fixture(scope="module")
def evaluated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("evaluated")
    candidates = [chosen(SKY130), READ_DESTROYED]
    return folder, candidates, evaluate(SKY130, candidates, folder, ["tt", "fs_hot"])


def test_every_figure_of_every_candidate_at_every_corner(evaluated):
    _, candidates, evaluation = evaluated
    assert set(evaluation.values) == {(index, corner) for index in range(2) for corner in ("tt", "fs_hot")}
    for figures in evaluation.values.values():
        assert tuple(figures) == FIGURE_NAMES


def test_a_cell_that_reading_destroys_has_no_write_margin(evaluated):
    _, _, evaluation = evaluated
    figures = evaluation.values[(1, "tt")]
    assert figures["read_snm"] == 0
    assert isinstance(figures["write_margin"], Unmeasured)
    assert "flipped at the sweep's first point" in figures["write_margin"].reason
    with pytest.raises(MeasureError, match="candidate 1: no write_margin at tt"):
        evaluation.worst(1, "write_margin")


# At fs hot the fast pull-ups give the same cell five fixed points under a read: a held state at each
# end with a 16.3 mV lobe, and loops of 59 mV around the middle point, which hold no data. The read
# figure is the outer lobes, as the readwrite bench alone gives it.
def test_a_read_butterfly_with_five_crossings_is_measured_on_its_outer_lobes(evaluated):
    _, _, evaluation = evaluated
    figures = evaluation.values[(1, "fs_hot")]
    assert figures["read_snm"] == pytest.approx(16.31, abs=0.01)
    assert figures["write_margin"] > 0
    assert [entry[:3] for entry in evaluation.unmeasured()] == [(1, "tt", "write_margin")]


def copied(evaluated, tmp_path):
    folder, candidates, evaluation = evaluated
    shutil.copytree(folder, tmp_path / "copy")
    return tmp_path / "copy", candidates, evaluation.corners


def test_a_missing_output_file_fails_the_evaluation(evaluated, tmp_path):
    folder, candidates, corners = copied(evaluated, tmp_path)
    (folder / "fs_hot" / "group0" / "c1_state1.txt").unlink()
    with pytest.raises(EvaluationError, match=r"(?s)^fs_hot: .*c1_state1.txt: missing.*Note: Simulation executed"):
        measure(SKY130, candidates, corners, folder, 0.6)


def test_a_missing_write_sweep_fails_with_the_log_of_its_own_deck(evaluated, tmp_path):
    folder, candidates, corners = copied(evaluated, tmp_path)
    (folder / "fs_hot" / "write1" / "c1_write_qb.txt").unlink()
    with pytest.raises(EvaluationError, match=r"(?s)^fs_hot: .*write1/c1_write_qb.txt: missing.*"
                                              r"write sweeps of lw_bitcell_1 at fs_hot"):
        measure(SKY130, candidates, corners, folder, 0.6)


def test_each_candidate_has_a_write_deck_of_its_own_at_each_corner(evaluated):
    folder, candidates, _ = evaluated
    for corner in ("tt", "fs_hot"):
        decks = sorted(path.relative_to(folder / corner) for path in (folder / corner).glob("write*/write.spice"))
        assert [str(path) for path in decks] == ["write0/write.spice", "write1/write.spice"]
        for index in range(2):
            text = (folder / corner / f"write{index}" / "write.spice").read_text()
            assert re.findall(r"(?m)^\.subckt (\S+)", text) == [f"lw_bitcell_{index}"]
        assert "dc vbl" not in (folder / corner / "group0" / "population.spice").read_text()


def test_candidates_share_population_decks_in_groups_numbered_from_the_first(tmp_path, monkeypatch, no_simulation):
    monkeypatch.setattr(evaluator, "GROUP", 2)
    candidates = [chosen(SKY130)] * 5
    text = evaluator.deck(SKY130, candidates[4:], specification(SKY130).corners[0], 0.6, 4)
    assert re.findall(r"(?m)^\.subckt (\S+)", text) == ["lw_bitcell_4"]
    assert "wrdata c4_state1.txt v(q4) v(qb4)" in text
    assert [evaluator.group_folder(tmp_path, index).name for index in range(5)] == [
        "group0", "group0", "group1", "group1", "group2"]


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2].rsplit(" ", 1)[0],
    lambda text: text.replace("e-", "e-x", 1),
    lambda text: "",
])
def test_a_garbled_output_file_fails_the_evaluation(evaluated, tmp_path, garble):
    folder, candidates, corners = copied(evaluated, tmp_path)
    path = folder / "tt" / "group0" / "c0_hold_q_forced.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(EvaluationError, match=r"^tt: .*c0_hold_q_forced.txt"):
        measure(SKY130, candidates, corners, folder, 0.6)


def test_a_corner_whose_run_fails_stops_the_evaluation(tmp_path):
    def models(root, process):
        lines = SKY130.model_lines(root, process)
        return lines + [f".include {tmp_path}/missing.spice"] if process == "fs" else lines
    broken = dataclasses.replace(SKY130, model_lines=models)
    with pytest.raises(EvaluationError, match=r"(?s)^fs_hot/(group|write)0: .*missing.spice"):
        evaluate(broken, [chosen(SKY130)], tmp_path / "run", ["tt", "fs_hot"])


# Inputs the evaluator reads

def limits_copy(tmp_path, monkeypatch, change):
    source = evaluator.ROOT / "signoff" / "lapwing_sky130.limits.toml"
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / source.name).write_text(change(source.read_text()))
    monkeypatch.setattr(evaluator, "ROOT", tmp_path)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('name = "write_margin"', 'name = "write_trip"'), "has no row write_margin"),
    (lambda text: text.replace("[[corner]]", "[[kit_corner]]"), "names no corner"),
    (lambda text: text.replace('at = {vdd = 0.6}\nsamples = 40\nabout = "standby', 'at = {vdd = 0.7}\nsamples = 40\nabout = "standby'),
     "do not share one supply"),
    (lambda text: text[:len(text) // 3] + "[[spec\n", "lapwing_sky130.limits.toml: "),
])
def test_a_garbled_limits_file_fails(tmp_path, monkeypatch, no_simulation, change, words):
    limits_copy(tmp_path, monkeypatch, change)
    with pytest.raises(EvaluationError, match=words):
        evaluate(SKY130, [chosen(SKY130)], tmp_path / "run")


def test_a_row_without_a_single_limit_has_no_sense(tmp_path, monkeypatch, no_simulation):
    limits_copy(tmp_path, monkeypatch, lambda text: text.replace('figure = "readwrite.read_snm_mv"\nmin = 100',
                                                                 'figure = "readwrite.read_snm_mv"\nmin = 100\nmax = 900'))
    with pytest.raises(EvaluationError, match="row read_snm has no single limit"):
        evaluate(SKY130, [chosen(SKY130)], tmp_path / "run")


def test_a_missing_limits_file_fails(tmp_path, monkeypatch, no_simulation):
    monkeypatch.setattr(evaluator, "ROOT", tmp_path)
    with pytest.raises(EvaluationError, match="lapwing_sky130.limits.toml is missing"):
        evaluate(SKY130, [chosen(SKY130)], tmp_path / "run")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".option gmin=1e-15 reltol=1e-4\n", ""),
    lambda text: text.replace("dc vqb 0 $&vsup 0.005", "dc vqb 0 $&vsup 0.01"),
])
def test_a_hold_bench_without_one_option_line_and_step_fails(tmp_path, monkeypatch, change):
    bench = tmp_path / "hold.spice"
    bench.write_text(change(evaluator.HOLD_BENCH.read_text()))
    monkeypatch.setattr(evaluator, "HOLD_BENCH", bench)
    with pytest.raises(EvaluationError, match="one .option line and one sweep step"):
        evaluator.bench_settings()


def test_the_deck_takes_the_hold_benchs_options_and_step():
    options, step = evaluator.bench_settings()
    assert (options, step) == (".option gmin=1e-15 reltol=1e-4", "0.005")
    for bench in ("hold", "readwrite"):
        text = (evaluator.ROOT / "benches" / f"{bench}.spice").read_text()
        assert options in text.splitlines()
        assert set(re.findall(r"(?m)^dc v\S+ \S+ \S+ -?(\S+)$", text)) == {step}
