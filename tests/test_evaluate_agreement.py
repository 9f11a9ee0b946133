"""The batched evaluator against the hold and readwrite benches run alone on each candidate's schematic."""

import json
import os
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import BENCHES, CASES as CASE_FILES, ROOT, lobes, printed, run_post
from lapwing import kits, sim
from lapwing.netlist import schematic
from lapwing.sizing import chosen
from lapwing.sizing.evaluate import Unmeasured, evaluate, specification

# Read-worst and write-worst skew corners of the chosen points in the signoff runs of 0e77b02. The two
# candidates closest in write trip differ only in PG width. At the write-worst corner they trip 15 mV
# apart on SKY130 and within 0.1 mV on SG13G2.
CASES = {
    "sky130": {
        "corners": ["tt", "sf_hot", "fs_hot"],
        "write_worst": "fs_hot",
        "candidates": [
            None,
            {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.84, 0.15)},
            {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.42, 0.15), "pd_right": (0.63, 0.15)},
            {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.50, 0.15)},
            {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.52, 0.15)},
        ],
    },
    "ihp-sg13g2": {
        "corners": ["tt", "fs_hot", "sf_cold"],
        "write_worst": "sf_cold",
        "candidates": [
            None,
            {"pd": (0.30, 0.13), "pu": (0.15, 0.13), "pg": (0.30, 0.13)},
            {"pd": (0.30, 0.13), "pu": (0.15, 0.13), "pg": (0.15, 0.13), "pd_right": (0.22, 0.13)},
            {"pd": (0.30, 0.13), "pu": (0.15, 0.13), "pg": (0.18, 0.13)},
            {"pd": (0.30, 0.13), "pu": (0.15, 0.13), "pg": (0.19, 0.13)},
        ],
    },
}
UNEQUAL = 2
CLOSE_TRIPS = (3, 4)

# evaluator figure: (bench, supply, printed figure)
SOURCES = {
    "hold_snm": ("hold", "nominal", "snm_mv"),
    "retention_snm": ("hold", "retention", "snm_mv"),
    "leakage": ("hold", "retention", "leakage_pa"),
    "read_snm": ("readwrite", "nominal", "read_snm_mv"),
    "write_margin": ("readwrite", "nominal", "write_margin_mv"),
}
MARGIN_TOLERANCE_MV = 1.0
LEAKAGE_TOLERANCE = 0.01


def candidates(kit):
    return [size or chosen(kit) for size in CASES[kit.name]["candidates"]]


def alone(kit, folder):
    """Every candidate's benches, each run alone at each corner, and the figures that their post
    scripts print, by (candidate, corner, bench, supply)."""
    spec = specification(kit)
    corners = {corner["name"]: corner for corner in spec.corners}
    runs, points = [], {}
    for index, candidate in enumerate(candidates(kit)):
        for name in CASES[kit.name]["corners"]:
            corner = corners[name]
            supplies = {"nominal": corner["vdd"], "retention": spec.retention}
            for bench, supply in {(bench, supply) for bench, supply, _ in SOURCES.values()}:
                run_folder = folder / f"c{index}_{name}_{bench}_{supply}"
                run_folder.mkdir(parents=True)
                (run_folder / "lw_bitcell.spice").write_text(schematic(kit.name, "lw_bitcell", candidate))
                text = sim.bench_deck(kit, corner, BENCHES / f"{bench}.spice", supplies[supply], "lw_bitcell.spice")
                runs.append(sim.Run(run_folder.name, run_folder, f"{bench}.spice", text))
                points[(index, name, bench, supply)] = (run_folder, supplies[supply])
    sim.run_all(kit, runs)

    figures = {}
    for key, (run_folder, vdd) in points.items():
        result = run_post(f"{key[2]}_post.py", run_folder, f"{vdd:g}")
        assert result.returncode == 0, f"{run_folder}: {result.stdout}{result.stderr}"
        figures[key] = printed(result.stdout)
    return figures, points


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    """Both ways of running each kit's cases, made once for the module when first asked for."""
    made = {}

    def compare(name):
        if name not in made:
            kit = kits.get(name)
            folder = tmp_path_factory.mktemp(kit.short_name)
            evaluation = evaluate(kit, candidates(kit), folder / "batched", CASES[name]["corners"])
            figures, points = alone(kit, folder / "alone")
            made[name] = (kit, evaluation, figures, points)
        return made[name]
    return compare


@pytest.fixture(params=sorted(CASES), ids=str)
def compared(request, comparisons):
    return comparisons(request.param)


def misses(kit, evaluation, figures, figure):
    bench, supply, name = SOURCES[figure]
    found = []
    for index in range(len(evaluation.candidates)):
        for corner in CASES[kit.name]["corners"]:
            batched = evaluation.values[(index, corner)][figure]
            single = figures[(index, corner, bench, supply)][name]
            if isinstance(batched, Unmeasured):
                found.append(f"candidate {index} at {corner}: unmeasured ({batched.reason}), {single:.4f} alone")
                continue
            tolerance = LEAKAGE_TOLERANCE * abs(single) if figure == "leakage" else MARGIN_TOLERANCE_MV
            if not abs(batched - single) <= tolerance:
                found.append(f"candidate {index} at {corner}: {batched:.4f} batched, {single:.4f} alone")
    return found


@pytest.mark.parametrize("figure", sorted(SOURCES))
def test_batched_figures_agree_with_the_benches_run_alone(compared, figure):
    kit, evaluation, figures, _ = compared
    found = misses(kit, evaluation, figures, figure)
    assert not found, "\n".join(found)


# Each planted case runs the evaluator from a copy of the package with the patch applied, in a
# process of its own, and prints its read and write figures as JSON.
EVALUATE_COPY = """
import json, sys
from lapwing.sizing.evaluate import Unmeasured, evaluate
kit, folder, corners, candidates = json.loads(sys.argv[1])
evaluation = evaluate(kit, [{device: tuple(size) for device, size in candidate.items()} for candidate in candidates],
                      folder, corners)
print(json.dumps([[index, corner, {figure: value.reason if isinstance(value, Unmeasured) else value
                                   for figure, value in figures.items() if figure in ("read_snm", "write_margin")}]
                  for (index, corner), figures in evaluation.values.items()]))
"""


def evaluated_copy(kit, tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lapwing", copy / "lapwing", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    shutil.copytree(ROOT / "benches", copy / "benches")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASE_FILES / patch)], cwd=copy, check=True)
    argument = json.dumps([kit.name, str(tmp_path / "batched"), CASES[kit.name]["corners"], candidates(kit)])
    result = subprocess.run([sys.executable, "-c", EVALUATE_COPY, argument], cwd=copy, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(copy)))
    assert result.returncode == 0, result.stderr
    values = {(index, corner): {figure: Unmeasured(value) if isinstance(value, str) else value
                                for figure, value in figures.items()}
              for index, corner, figures in json.loads(result.stdout)}
    return SimpleNamespace(candidates=candidates(kit), values=values)


@pytest.mark.parametrize("name", sorted(CASES))
def test_a_shared_write_sweep_is_caught(comparisons, tmp_path, name):
    kit, _, figures, _ = comparisons(name)
    evaluation = evaluated_copy(kit, tmp_path, "shared_write_sweep.patch")
    assert misses(kit, evaluation, figures, "write_margin")
    assert not misses(kit, evaluation, figures, "read_snm")


@pytest.mark.parametrize("name", sorted(CASES))
def test_a_false_start_in_the_write_deck_is_refused(comparisons, tmp_path, name):
    kit, _, figures, _ = comparisons(name)
    evaluation = evaluated_copy(kit, tmp_path, "write_false_start.patch")
    refused = [figures_of["write_margin"] for figures_of in evaluation.values.values()]
    assert refused and all(isinstance(value, Unmeasured) and "flipped at the sweep's first point" in value.reason
                           for value in refused)
    assert not misses(kit, evaluation, figures, "read_snm")


def test_the_skewed_candidate_has_unequal_lobes(compared):
    kit, _, _, points = compared
    for corner in CASES[kit.name]["corners"]:
        run_folder, vdd = points[(UNEQUAL, corner, "readwrite", "nominal")]
        butterfly = lobes(run_folder, vdd, "readwrite")
        assert abs(butterfly.q_low.side - butterfly.q_high.side) > 0.005, corner


def test_two_candidates_trip_within_50_mv_at_the_write_worst_corner(compared):
    kit, _, figures, _ = compared
    corner = CASES[kit.name]["write_worst"]
    first, second = (figures[(index, corner, "readwrite", "nominal")]["write_margin_mv"] for index in CLOSE_TRIPS)
    assert abs(first - second) < 50
