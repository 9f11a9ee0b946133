import csv
import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from lapwing import kits
from lapwing.measure.tau import against
from lapwing.views import dnm as report
from lapwing.views.stability import ReportError

from conftest import table_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "stability_dynamic"
KIT = kits.get("sky130")
POINT = Path("spec") / "dnm" / "tt_vdd_0.6"


@pytest.fixture
def runs(tmp_path):
    """The made-up signoff run with its dnm bench folder, and the tau-extracted and dnm-beyond folders."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    values = (CASES / "stability_run" / "spec" / "values.csv").read_text() + (CASE / "values.csv").read_text()
    (run / "spec" / "values.csv").write_text(values)
    shutil.copytree(CASE / "bench", run / POINT)
    shutil.copytree(CASE / "tau-extracted", tmp_path / "extracted")
    shutil.copytree(CASE / "dnm-beyond", tmp_path / "beyond")
    return tmp_path


def read(runs):
    return report.read(ROOT, KIT, runs / "run", runs / "extracted", runs / "beyond")


def text_of(runs):
    return " ".join("\n".join(report.section(read(runs), "stability_sky130")).split())


def edit_json(path, edit):
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record, indent=1))


def member(record, name):
    return next(entry for entry in record["family"] if entry["name"] == name)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def rows_of(runs):
    return table_rows("\n".join(report.section(read(runs), "stability_sky130")))


def row_named(rows, label, length=None):
    found = [cells for cells in rows if cells[0] == label and length in (None, len(cells))]
    assert len(found) == 1, label
    return found[0]


def retau(runs):
    """The bench's taus from its family's figures, in dnm.json and values.csv alike."""
    path = runs / "run" / POINT / "dnm.json"
    record = json.loads(path.read_text())
    values = runs / "run" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    for shape in report.RANKED:
        key = f"tau_{shape}"
        record["taus"][key] = against(record["family"], "rectangular_v2ps", f"{shape}_v2ps")
        lines = [f"{key},tt vdd=0.6,{record['taus'][key]:.6g},,layout" if line.startswith(f"{key},") else line
                 for line in lines]
    path.write_text(json.dumps(record, indent=1))
    values.write_text("\n".join(lines) + "\n")


def set_energies(path, energies):
    """Sets the critical energies of a table, row by row from the first critical one."""
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    critical = [fields for fields in rows[1:] if fields[2] == "critical"]
    for fields, energy in zip(critical, energies):
        fields[6] = f"{energy:g}"
    with path.open("w", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerows(rows)


# The document

def test_part_from_the_three_runs(runs):
    text = text_of(runs)
    rows = rows_of(runs)
    assert row_named(rows, "lw_bitcell_v02, chosen", 10)[:7] == [
        "lw_bitcell_v02, chosen", "305", "0.92/0.17", "0.42/0.3", "0.44/0.175", "0.077", "252.90"]
    assert "The run ``lapwing_sky130`` ran the bench on the extracted layout of ``lw_bitcell``" in text
    assert "In CI the bench measures them on their schematic netlists, rendered by the same template" in text
    assert "12 bisections to a bracket ratio of 1.005" in text
    assert "Otherwise 14 bisections on a logarithmic scale narrow it to a ratio of 1.001" in text
    assert "triangular DNM against the rectangular one is 0.840, and of the double exponential DNM 0.901" in text
    assert row_named(rows, "tau_triangular") == ["tau_triangular", "0.840", "0.870"]
    assert "extracted, ``make tau-extracted at 1a2b3c4``" in text
    assert row_named(rows, "rectangular", 5)[:2] == ["rectangular", "31597.9"]
    assert row_named(rows, "rectangular", 6)[1] == "25058.0"
    assert "the run ``make dnm-beyond at 1a2b3c4``" in text
    assert "keep their grid up to VDD" in text
    assert "The hold SNMs differ from the schematic ones by up to 2.10 mV." in text


def test_schematic_against_extracted_ranking(runs):
    rows = rows_of(runs)
    # one swapped pair of 66 in the rectangular ranking, and the tie of v03 and v06 in both: 63 / 65
    assert [row_named(rows, shape, 2) for shape in report.ROWS] == [
        ["rectangular", f"{63 / 65:.3f}"], ["triangular", "1.000"], ["exponential", "1.000"]]


def test_spread_and_static_against_dynamic(runs):
    rows = rows_of(runs)
    assert row_named(rows, "hold SNM (mV)") == ["hold SNM (mV)", "223.00", "254.00", "252.90",
                                                f"{(254.0 - 223.0) / 252.9 * 100:.0f}%"]
    assert row_named(rows, "rectangular DNM (V^2 ps)")[1:4] == ["10044.0", "34560.0", "28980.0"]
    text = text_of(runs)
    assert "the DNM spreads 95% where the SNM spreads 10%" in text
    assert "So our cells agree with the paper" in text


@pytest.mark.parametrize("swap", [False, True])
def test_spread_least_and_greatest_in_either_order(runs, swap):
    # v01 holds the greatest rectangular DNM and v07 the least; swapped between them, the table stays
    path = runs / "run" / POINT / "dnm.json"
    if swap:
        def exchange(record):
            first, second = member(record, "lw_bitcell_v01"), member(record, "lw_bitcell_v07")
            for key in ("hold_snm_v", "hold_snm_mv"):
                first[key], second[key] = second[key], first[key]
            first["shapes"], second["shapes"] = second["shapes"], first["shapes"]
            for shape in report.ROWS:
                key = f"{shape}_v2ps"
                first[key], second[key] = second[key], first[key]
        edit_json(path, exchange)
    rows = rows_of(runs)
    assert row_named(rows, "rectangular DNM (V^2 ps)")[1:] == ["10044.0", "34560.0", "28980.0",
                                                               f"{(34560 - 10044) / 28980 * 100:.0f}%"]
    assert row_named(rows, "hold SNM (mV)")[1:3] == ["223.00", "254.00"]


@pytest.mark.parametrize("scales, verdict", [
    ({"rectangular": 0.01, "triangular": 0.01, "exponential": 0.01}, "do not agree with the paper"),
    ({"rectangular": 0.01, "triangular": 1.0, "exponential": 0.01}, "agree with the paper only for the triangular "
                                                                    "pulse."),
    ({"rectangular": 1.0, "triangular": 1.0, "exponential": 1.0}, "agree with the paper that the DNM tells"),
])
def test_spread_against_the_paper(runs, scales, verdict):
    # each DNM pulled towards the chosen point's by a factor, leaving its spread that factor of the fixture's
    part = read(runs)
    chosen = part.schematic.chosen_member()
    members = tuple(replace(member, figures={
        shape: chosen.figures[shape] + (value - chosen.figures[shape]) * scales[shape]
        for shape, value in member.figures.items()}) for member in part.schematic.members)
    part = replace(part, schematic=replace(part.schematic, members=members))
    text = " ".join("\n".join(report.spread_lines(part, "stability_sky130")).split())
    assert f"So our cells {verdict}" in text


@pytest.mark.parametrize("offsets, words", [
    ({}, "Each variant's hold SNM equals its schematic's to the printed digits."),
    ({0: 0.3, 11: -0.7}, "The hold SNMs differ from the schematic ones by up to 0.70 mV."),
    ({0: 0.7, 11: -0.3}, "The hold SNMs differ from the schematic ones by up to 0.70 mV."),
])
def test_extracted_hold_snm_against_the_schematic(runs, offsets, words):
    part = read(runs)
    members = tuple(replace(extracted, hold_snm=schematic.hold_snm + offsets.get(index, 0.0)) for index, (schematic,
                    extracted) in enumerate(zip(part.schematic.members, part.extracted.members)))
    part = replace(part, extracted=replace(part.extracted, members=members))
    assert words in " ".join("\n".join(report.extracted_lines(part)).split())


def test_the_tie_is_printed_and_named(runs):
    text = text_of(runs)
    rows = rows_of(runs)
    assert row_named(rows, "lw_bitcell_v03", 10)[7] == row_named(rows, "lw_bitcell_v06", 10)[7] == "25668.0"
    assert ("The rectangular DNMs of ``lw_bitcell_v03`` and ``lw_bitcell_v06`` are equal to six digits, 25668.0 V^2 "
            "ps. Both searches ended at 0.6 V in the same bracket of the quantised search") in text
    assert "The taus are tau-b, which counts ties, and every figure is ranked as printed, to six digits" in text


@pytest.mark.parametrize("scale, tied, triangular", [(1.0, True, 0.840), (1 + 1e-6, True, 0.840),
                                                     (1 + 2e-5, False, 0.818)])
def test_a_tie_is_a_tie_to_the_printed_digits(runs, scale, tied, triangular):
    path = runs / "run" / POINT / "dnm.json"

    def moved(record):
        energy = member(record, "lw_bitcell_v03")["rectangular_v2ps"] * scale
        member(record, "lw_bitcell_v06")["rectangular_v2ps"] = energy
        member(record, "lw_bitcell_v06")["shapes"]["rectangular"]["energy_v2ps"] = energy
    edit_json(path, moved)
    retau(runs)
    part = read(runs)
    text = " ".join("\n".join(report.tie_lines(part.schematic)).split())
    assert ("The rectangular DNMs of ``lw_bitcell_v03`` and ``lw_bitcell_v06`` are equal to six digits" in text) == tied
    assert part.schematic.taus["triangular"] == pytest.approx(triangular, abs=5e-4)


def test_every_dnm_at_the_top_states_the_hazard(runs):
    text = text_of(runs)
    assert "Every DNM of the family lies at the grid's top amplitude" in text
    assert "the ranking is a ranking of the cells' speed at full drive" in text
    assert "Every DNM of the extracted family lies at the grid's top amplitude" in text


@pytest.mark.parametrize("folder, edited, untouched", [
    ("run/spec/dnm/tt_vdd_0.6", "the family", "the extracted family"),
    ("extracted", "the extracted family", "the family")])
def test_one_dnm_inside_the_grid_drops_the_hazard(runs, folder, edited, untouched):
    def inside(record):
        entry = member(record, "lw_bitcell_v05")["shapes"]["triangular"]
        entry["amplitude_v"] = entry["grid"][-2]
        entry["at_top"] = False
    edit_json(runs / folder / "dnm.json", inside)
    text = text_of(runs)
    assert f"Every DNM of {untouched} lies at the grid's top amplitude" in text
    assert f"Every DNM of {edited} lies" not in text
    assert f"35 of the 36 DNMs of {edited} lie at the grid's top amplitude" in text
    assert text.count("speed at full drive") == 1


def test_an_at_top_flag_that_contradicts_the_amplitude_is_refused(runs):
    edit_json(runs / "extracted" / "dnm.json",
              lambda record: member(record, "lw_bitcell_v05")["shapes"]["triangular"].update(at_top=False))
    with pytest.raises(ReportError, match="says at_top False"):
        read(runs)


def test_beyond_grid_places(runs):
    rows = rows_of(runs)
    assert [row_named(rows, shape, 6)[4] for shape in report.ROWS] == ["inside", "top end", "inside"]
    text = text_of(runs)
    assert "The rectangular pulse's least energy lies inside the grid, at a peak of 0.7701 V or 1.28 VDD" in text
    assert "The triangular pulse's least energy lies at the top end of the grid, at a peak of 1.2 V or 2 VDD" in text


def test_beyond_least_at_the_top_for_every_shape(runs):
    for shape, least in (("rectangular", 25058.0), ("exponential", 144358)):
        set_energies(runs / "beyond" / f"dnm_{shape}.csv", [least * (10 - index) for index in range(8)] + [least])
    text = text_of(runs)
    assert "The least energy of every shape lies at the top end of this grid as well, a peak of 1.2 V" in text
    assert "pulse's least energy lies" not in text


@pytest.mark.parametrize("energies, place, peak", [
    ([9000, 8000, 7000, 6000, 5000, 4000, 3000, 2500, 2361.89], "top end", "1.2"),
    ([2361.89, 8000, 7000, 6000, 5000, 4000, 3000, 2500, 2400], "inside", "0.3402"),
    ([9000, 8000, 2361.89, 6000, 5000, 4000, 3000, 2500, 2400], "inside", "0.5551"),
])
def test_beyond_least_energy_in_either_order(runs, energies, place, peak):
    set_energies(runs / "beyond" / "dnm_triangular.csv", energies)
    row = row_named(rows_of(runs), "triangular", 6)
    assert row[1] == "2361.89"
    assert row[2].endswith(f"({peak})")
    assert row[4] == place


def test_beyond_least_at_the_bottom_of_its_table(runs):
    # the first amplitude flips too, and it holds the least energy
    path = runs / "beyond" / "dnm_triangular.csv"
    edit(path, "0.23268,0.23268,no_flip,,,,", "0.23268,0.23268,critical,9e-06,8.99e-06,9.1e-06,2361.89")
    set_energies(path, [2361.89, 9000, 8000, 7000, 6000, 5000, 4000, 3000, 2500, 2400])
    assert row_named(rows_of(runs), "triangular", 6)[4] == "bottom end"


def test_failed_checks_are_listed(runs):
    edit_json(runs / "extracted" / "dnm.json", lambda record: member(record, "lw_bitcell_v04")["check_failures"].append(
        "rectangular: the critical duration does not fall"))
    text = text_of(runs)
    assert ("The checks of the extracted variants failed 1 times: lw_bitcell_v04: rectangular: the critical duration "
            "does not fall.") in text
    assert "The checks of the variants found no failure." in text


# Missing and garbled inputs

@pytest.mark.parametrize("folder", ["run/spec/dnm/tt_vdd_0.6", "extracted", "beyond"])
def test_a_missing_summary_is_refused(runs, folder):
    (runs / folder / "dnm.json").unlink()
    with pytest.raises(ReportError, match=f"{folder}/dnm.json is missing"):
        read(runs)


@pytest.mark.parametrize("folder, advice", [("extracted", "run make tau-extracted"), ("beyond", "run make dnm-beyond")])
def test_a_missing_folder_is_refused(runs, folder, advice):
    shutil.rmtree(runs / folder)
    with pytest.raises(ReportError, match=f"{re.escape(str(runs / folder))}: no make .* run there, and the report "
                                          f"needs one; {advice}"):
        read(runs)


@pytest.mark.parametrize("folder, key", [("run/spec/dnm/tt_vdd_0.6", "family"), ("run/spec/dnm/tt_vdd_0.6", "taus"),
                                         ("extracted", "family"), ("extracted", "run"), ("beyond", "top_over_vdd")])
def test_a_missing_key_is_refused(runs, folder, key):
    edit_json(runs / folder / "dnm.json", lambda record: record.pop(key))
    with pytest.raises(ReportError, match=f"dnm.json has no '{key}'"):
        read(runs)


@pytest.mark.parametrize("folder", ["run/spec/dnm/tt_vdd_0.6", "extracted"])
def test_eleven_members_are_refused(runs, folder):
    edit_json(runs / folder / "dnm.json", lambda record: record["family"].pop())
    with pytest.raises(ReportError, match="the family has 11 members, not 12"):
        read(runs)


@pytest.mark.parametrize("folder", ["run/spec/dnm/tt_vdd_0.6", "extracted"])
def test_a_member_without_a_figure_is_refused(runs, folder):
    def drop(record):
        entry = member(record, "lw_bitcell_v08")
        entry.pop("exponential_v2ps")
        entry["shapes"].pop("exponential")
        entry["check_failures"].append("exponential: no amplitude has a critical duration, so there is no DNM")
        record["taus"]["tau_exponential"] = None
    edit_json(runs / folder / "dnm.json", drop)
    with pytest.raises(ReportError, match="lw_bitcell_v08 has no exponential DNM, so the family cannot be ranked "
                                          r"\(exponential: no amplitude"):
        read(runs)


@pytest.mark.parametrize("folder", ["run/spec/dnm/tt_vdd_0.6", "extracted", "beyond"])
def test_a_garbled_summary_is_refused(runs, folder):
    path = runs / folder / "dnm.json"
    path.write_text(path.read_text().replace('"hold_snm_v": ', '"hold_snm_v" ', 1))
    with pytest.raises(ReportError, match=f"{folder}/dnm.json: Expecting ':' delimiter"):
        read(runs)


def test_garbled_sizes_are_refused(runs):
    edit_json(runs / "extracted" / "dnm.json", lambda record: member(record, "lw_bitcell_v02")["sizes"].update(pd=0.92))
    with pytest.raises(ReportError, match="the sizes of lw_bitcell_v02 are"):
        read(runs)


def test_a_missing_tau_is_refused(runs):
    edit_json(runs / "extracted" / "dnm.json", lambda record: record["taus"].update(tau_triangular=None))
    with pytest.raises(ReportError, match="tau_triangular is None, not a figure"):
        read(runs)


def test_a_tau_that_is_not_the_figures_tau_is_refused(runs):
    edit_json(runs / "extracted" / "dnm.json", lambda record: record["taus"].update(tau_exponential=0.9))
    with pytest.raises(ReportError, match="gives tau_exponential = 0.9, where the family's figures give"):
        read(runs)


def test_a_tau_row_that_is_not_the_summarys_is_refused(runs):
    edit(runs / "run" / "spec" / "values.csv", "tau_triangular,tt vdd=0.6,0.839719,", "tau_triangular,tt vdd=0.6,0.8,")
    with pytest.raises(ReportError, match="tau_triangular is 0.8, where"):
        read(runs)


def test_another_family_is_refused(runs):
    edit_json(runs / "extracted" / "dnm.json", lambda record: member(record, "lw_bitcell_v09").update(trial=1))
    with pytest.raises(ReportError, match="lw_bitcell_v09 is trial 1 .* run make tau-extracted again"):
        read(runs)


def test_a_variant_measured_on_another_netlist_is_refused(runs):
    edit_json(runs / "run" / POINT / "dnm.json", lambda record: member(record, "lw_bitcell_v11").update(
        netlist="build/tau-extracted/sky130/netlists/lw_bitcell_v11.spice"))
    with pytest.raises(ReportError, match="measured lw_bitcell_v11 on .*, not on its schematic"):
        read(runs)


def test_another_chosen_point_is_refused(runs):
    edit_json(runs / "run" / POINT / "dnm.json", lambda record: record.update(chosen="lw_bitcell_v03"))
    with pytest.raises(ReportError, match="names 'lw_bitcell_v03' as the chosen point"):
        read(runs)


@pytest.mark.parametrize("change, message", [
    ({"hold_snm_v": 0.2236}, "so it ran on another cell; run make dnm-beyond again"),
    ({"top_over_vdd": 1.0}, "does not run past VDD"),
    ({"top_over_vdd": 1.5}, "not the grid"),
])
def test_a_beyond_run_of_another_cell_or_grid_is_refused(runs, change, message):
    edit_json(runs / "beyond" / "dnm.json", lambda record: record.update(change))
    with pytest.raises(ReportError, match=message):
        read(runs)


def test_a_dnm_row_that_is_not_the_least_entry_is_refused(runs):
    edit(runs / "run" / "spec" / "values.csv", "dnm_rectangular,tt vdd=0.6,31597.9,",
         "dnm_rectangular,tt vdd=0.6,31598.9,")
    with pytest.raises(ReportError, match="least energy"):
        read(runs)


@pytest.mark.parametrize("folder", ["run/spec/dnm/tt_vdd_0.6", "beyond"])
def test_a_short_table_is_refused(runs, folder):
    table = runs / folder / "dnm_exponential.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(ReportError, match="not the grid"):
        read(runs)


@pytest.mark.parametrize("old, new, message", [
    (",critical,", ",kritical,", "status 'kritical'"),
    (",critical,6", ",critical,x", "not a number"),
    (",no_flip,,,,", ",no_flip,1e-5,,,", "must have no figures"),
])
def test_a_garbled_table_is_refused(runs, old, new, message):
    edit(runs / "run" / POINT / "dnm_triangular.csv", old, new)
    with pytest.raises(ReportError, match=message):
        read(runs)


# The hold bench prints to 1 uV and the report allows 2 uV between the two hold SNMs
@pytest.mark.parametrize("printed, passes", [("221.6015", True), ("221.5985", True), ("221.6025", False),
                                             ("221.5975", False)])
def test_the_bench_hold_snm_must_be_the_hold_row(runs, printed, passes):
    edit(runs / "run" / "spec" / "values.csv", "hold_snm_retention_corners,tt vdd=0.6,221.6,",
         f"hold_snm_retention_corners,tt vdd=0.6,{printed},")
    if passes:
        read(runs)
    else:
        with pytest.raises(ReportError, match="measured a hold SNM"):
            read(runs)


def test_check_count_must_match_the_row(runs):
    edit_json(runs / "run" / POINT / "dnm.json", lambda record: record.update(check_failures=["made-up failure"]))
    with pytest.raises(ReportError, match="lists 1 failed checks"):
        read(runs)


def test_extraction_against_the_schematic_names_its_range_and_the_kit_difference(runs):
    part = read(runs)
    ratios = [extracted.figures["rectangular"] / schematic.figures["rectangular"]
              for schematic, extracted in zip(part.schematic.members, part.extracted.members)]
    assert min(ratios) < max(ratios)
    text = " ".join("\n".join(report.extracted_lines(part)).split())
    assert (f"The extracted rectangular DNM is {min(ratios):.2f} to {max(ratios):.2f} times the schematic one over "
            f"the twelve. The schematic devices carry no junction areas") in text
    assert "We have not measured which of these moves each figure." in text


def test_a_beyond_run_names_its_truncation_tolerance_only_where_it_set_one(runs):
    assert "trtol" not in text_of(runs)
    edit_json(runs / "beyond" / "dnm.json", lambda record: record.update(trtol=1))
    assert "truncation tolerance trtol at 1, where the bench keeps the default of 7" in text_of(runs)


def test_a_garbled_truncation_tolerance_is_refused(runs):
    edit_json(runs / "beyond" / "dnm.json", lambda record: record.update(trtol="tight"))
    with pytest.raises(ReportError, match="trtol is 'tight', not a figure"):
        read(runs)
