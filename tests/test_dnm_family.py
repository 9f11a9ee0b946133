import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lapwing import kits, sim
from lapwing.measure import MeasureError, dnm
from lapwing.netlist.dnm import search_deck
from lapwing.sim import dnm as search
from lapwing.sizing import family

from conftest import ROOT, bitcell_netlist

SKY130 = kits.get("sky130")


def test_bracket_ratios_give_fourteen_and_twelve_bisections():
    assert dnm.bisections(dnm.CELL_RATIO) == 14
    assert dnm.bisections(dnm.FAMILY_RATIO) == 12


def test_a_ratio_just_past_twelve_bisections_needs_thirteen():
    twelve = (dnm.CEILING / dnm.FLOOR) ** (1 / 2 ** 12)
    assert dnm.bisections(twelve * 1.0001) == 12
    assert dnm.bisections(twelve * 0.9999) == 13


@pytest.mark.parametrize("ratio", [1.0, 0.5, float("nan")])
def test_a_ratio_not_above_one_is_refused(ratio):
    with pytest.raises(ValueError, match="is not above 1"):
        dnm.bisections(ratio)


def test_the_grid_reaches_twice_vdd_beyond_it():
    for pulse in dnm.SHAPES:
        grid = dnm.amplitudes(pulse, 0.25, 0.6, top=2.0)
        assert grid[-1] * pulse.peak == pytest.approx(1.2, rel=1e-5)
        assert grid[0] == dnm.amplitudes(pulse, 0.25, 0.6)[0]


def measured(label, energies, snm=0.25):
    cell = search.Cell(label, ROOT / "nowhere.spice", label, ROOT / "nowhere", dnm.FAMILY_RATIO)
    result = search.Measured(cell, snm, "q_low", {pulse.name: [0.3, 0.6] for pulse in dnm.SHAPES}, 12)
    for name, energy in energies.items():
        result.best[name] = dnm.Entry(0.6, energy / 0.36, energy / 0.36, energy / 0.36, energy)
    return result


def family_measured(change=None):
    members = []
    for index, name in enumerate(family.family(SKY130)):
        energies = {"rectangular": (index + 1) * 1e-12, "triangular": (index + 2) * 1e-12,
                    "exponential": (12 - index) * 1e-12}
        if change == name:
            del energies["rectangular"]
        members.append(measured(name, energies))
    return members


def test_family_taus_from_the_members_in_order():
    summary = search.family_summary(SKY130, family_measured())
    assert summary["taus"] == {"tau_triangular": pytest.approx(1.0), "tau_exponential": pytest.approx(-1.0)}
    assert [each["name"] for each in summary["family"]] == family.names()
    assert summary["chosen"] == "lw_bitcell_v02"
    assert summary["family"][4]["rectangular_v2ps"] == pytest.approx(5.0)


def test_a_member_without_a_dnm_leaves_no_tau():
    summary = search.family_summary(SKY130, family_measured(change="lw_bitcell_v07"))
    assert summary["taus"] == {"tau_triangular": None, "tau_exponential": None}
    assert "rectangular_v2ps" not in summary["family"][6]


def test_a_family_short_of_a_member_is_refused():
    with pytest.raises(MeasureError, match="are not the family"):
        search.family_summary(SKY130, family_measured()[1:])


def test_a_missing_variant_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="lw_bitcell_v01.spice: missing, so the family cannot be measured"):
        search.variants(SKY130, tmp_path, tmp_path)


def test_variants_take_the_family_ratio(tmp_path):
    for name in family.names():
        (tmp_path / f"{name}.spice").write_text("")
    cells = search.variants(SKY130, tmp_path, tmp_path / "run")
    assert [cell.label for cell in cells] == family.names()
    assert {cell.ratio for cell in cells} == {dnm.FAMILY_RATIO}
    assert cells[3].folder == tmp_path / "run" / "family" / "lw_bitcell_v04"


def characterise(*arguments):
    environment = dict(os.environ, PATH=os.environ.get("PATH", ""))
    return subprocess.run([sys.executable, "-m", "lapwing.sim.characterise", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("run", ["tau-extracted", "beyond"])
def test_characterisation_without_a_signoff_run_fails(tmp_path, run):
    done = characterise(run, "sky130", "--signoff", str(tmp_path / "none"), "--folder", str(tmp_path / "out"))
    assert done.returncode == 1
    assert "header.spice: missing; run signoff on signoff/lapwing_sky130.toml first" in done.stderr


def test_characterisation_of_an_unknown_kit_fails(tmp_path):
    done = characterise("beyond", "nokit", "--folder", str(tmp_path / "out"))
    assert done.returncode == 1
    assert "nokit" in done.stderr


def test_spread_is_against_the_chosen_point():
    from lapwing.measure.tau import spread
    assert spread([1.0, 3.0, 2.0], 2.0) == pytest.approx(1.0)
    assert spread([3.0, 1.0], 2.0) == spread([1.0, 3.0], 2.0)
    with pytest.raises(MeasureError, match="not above zero"):
        spread([1.0, 2.0], 0.0)
    with pytest.raises(MeasureError, match="no values"):
        spread([], 1.0)
    assert math.isclose(spread([5.0], 5.0), 0.0)


def test_a_failed_check_of_any_member_counts_with_its_name():
    signed = measured("lw_bitcell", {"rectangular": 1e-12})
    members = family_measured()
    members[9].failures.append("rectangular: no amplitude has a critical duration, so there is no DNM")
    assert search.failures(members, signed) == [
        "lw_bitcell_v10: rectangular: no amplitude has a critical duration, so there is no DNM"]
    signed.failures.append("state 0: levels")
    assert len(search.failures(members, signed)) == 2
    assert len(search.failures(members)) == 1


def test_every_deck_names_its_files_by_absolute_paths(tmp_path, monkeypatch):
    netlist = tmp_path / "lw_bitcell.spice"
    netlist.write_text(bitcell_netlist())
    (tmp_path / "header.spice").write_text("* models\n")
    captured = []

    def stop(kit, runs, workers=None):
        captured.extend(runs)
        raise sim.SimulationError("stopped by the test")

    monkeypatch.setattr(sim, "run_all", stop)
    monkeypatch.chdir(tmp_path)
    cell = search.Cell("lw_bitcell", Path("lw_bitcell.spice"), "lw_bitcell", Path("run"))
    with pytest.raises(sim.SimulationError, match="stopped by the test"):
        search.measure(SKY130, [cell], Path("header.spice"), 0.6)
    (static,) = captured
    included = re.findall(r"(?m)^\.include (\S+)$", static.text)
    assert len(included) == 3
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in included)


@pytest.mark.parametrize("run", ["tau-extracted", "beyond"])
def test_characterisation_into_a_folder_that_holds_anything_fails_and_keeps_it(tmp_path, run):
    point = tmp_path / "signoff" / "lapwing_sky130" / "spec" / "dnm" / "tt_vdd_0.6"
    point.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (point / name).write_text("* placeholder\n")
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "notes.txt").write_text("kept\n")
    done = characterise(run, "sky130", "--signoff", str(tmp_path / "signoff"), "--folder", str(folder))
    assert done.returncode == 1
    assert "out is not an empty folder; remove it or name another" in done.stderr
    assert (folder / "notes.txt").read_text() == "kept\n"


@pytest.mark.parametrize("trtol, option", [(None, ".option gmin=1e-15 reltol=1e-5\n"),
                                           (1, ".option gmin=1e-15 reltol=1e-5 trtol=1\n")])
def test_the_search_deck_sets_a_truncation_tolerance_only_where_given(trtol, option):
    grid = {pulse.name: [0.3, 0.4] for pulse in dnm.SHAPES}
    checks = {pulse.name: [0.1] for pulse in dnm.SHAPES}
    text = search_deck("header.spice", "opened.spice", 0.6, 0, grid, checks, trtol=trtol)
    assert option in text
    assert text.count("trtol") == (0 if trtol is None else 1)
