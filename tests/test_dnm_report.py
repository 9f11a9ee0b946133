import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from lapwing.views import dnm as report
from lapwing.views.stability import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "dnm_report"
GIT = ["git", "-c", "user.name=test", "-c", "user.email=test@invalid"]
POINT = Path("spec") / "dnm" / "tt_vdd_0.6"


@pytest.fixture
def project(tmp_path):
    """A committed project with the signoff configurations, and beside it the case runs."""
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    for name in ("lapwing_sky130.toml", "lapwing_sky130.limits.toml", "lapwing_ihp.toml", "lapwing_ihp.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    for kit in ("sky130", "ihp"):
        shutil.copytree(CASE / f"run_{kit}", tmp_path / "signoff" / f"lapwing_{kit}")
    for arguments in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "configurations"]):
        subprocess.run([*GIT, *arguments], cwd=folder, check=True, capture_output=True)
    return folder


def run_of(project, kit):
    return project.parent / "signoff" / f"lapwing_{kit}"


def generate(project):
    output = project.parent / "doc"
    written = report.generate(project.parent / "signoff", output, project)
    return (output / "dnm.rst").read_text(), written


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_report_from_both_runs(project):
    text, written = generate(project)
    text = " ".join(text.split())
    assert len(written) == 5 and all(path.is_file() for path in written)
    assert "``lapwing_sky130``" in text and "``lapwing_ihp``" in text
    assert "13680" in text and "128.4" not in text
    assert "triangular at 0.228 V (peak 0.228 V), no flip within the 10 us ceiling" in text
    assert "Every amplitude of every grid found its critical duration." in text
    assert text.count("top end") == 6
    assert "The two are not comparable cells" in text


def test_least_entry_at_the_bottom_is_named(project):
    table = run_of(project, "ihp") / POINT / "dnm_rectangular.csv"
    rows = table.read_text().splitlines()
    first = rows[1].split(",")
    first[6] = "1.5"
    rows[1] = ",".join(first)
    table.write_text("\n".join(rows) + "\n")
    values = run_of(project, "ihp") / "spec" / "values.csv"
    lines = [line if not line.startswith("dnm_rectangular") else "dnm_rectangular,tt vdd=0.6,1.5,V^2 ps,layout"
             for line in values.read_text().splitlines()]
    values.write_text("\n".join(lines) + "\n")
    text, _ = generate(project)
    assert "bottom end" in text


def test_a_dnm_row_that_is_not_the_least_entry_is_refused(project):
    values = run_of(project, "sky130") / "spec" / "values.csv"
    edit(values, "dnm_rectangular,tt vdd=0.6,13680,", "dnm_rectangular,tt vdd=0.6,13681,")
    with pytest.raises(ReportError, match="least energy"):
        generate(project)


def test_a_short_table_is_refused(project):
    table = run_of(project, "sky130") / POINT / "dnm_exponential.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(ReportError, match="not the grid"):
        generate(project)


@pytest.mark.parametrize("old, new, message", [
    (",critical,", ",kritical,", "status 'kritical'"),
    (",critical,1", ",critical,x", "not a number"),
    (",no_flip,,,,", ",no_flip,1e-5,,,", "must have no figures"),
])
def test_a_garbled_table_is_refused(project, old, new, message):
    edit(run_of(project, "sky130") / POINT / "dnm_triangular.csv", old, new)
    with pytest.raises(ReportError, match=message):
        generate(project)


# The hold bench prints to 1 uV and the report allows 2 uV between the two hold SNMs
@pytest.mark.parametrize("printed, passes", [("217.1015", True), ("217.0985", True), ("217.1025", False),
                                             ("217.0975", False)])
def test_the_bench_hold_snm_must_be_the_hold_row(project, printed, passes):
    edit(run_of(project, "sky130") / "spec" / "values.csv", "tt vdd=0.6,217.100,", f"tt vdd=0.6,{printed},")
    if passes:
        generate(project)
    else:
        with pytest.raises(ReportError, match="measured a hold SNM"):
            generate(project)


def test_a_missing_hold_row_is_refused(project):
    edit(run_of(project, "ihp") / "spec" / "values.csv", "hold_snm_retention_corners,", "hold_snm,")
    with pytest.raises(ReportError, match="0 values of hold_snm_retention_corners"):
        generate(project)


def test_a_missing_summary_is_refused(project):
    (run_of(project, "ihp") / POINT / "dnm.json").unlink()
    with pytest.raises(ReportError, match="dnm.json is missing"):
        generate(project)


def test_check_count_must_match_the_row(project):
    path = run_of(project, "ihp") / POINT / "dnm.json"
    summary = json.loads(path.read_text())
    summary["check_failures"] = ["made-up failure"]
    path.write_text(json.dumps(summary))
    with pytest.raises(ReportError, match="lists 1 failed checks"):
        generate(project)


def test_a_changed_input_is_refused(project):
    path = run_of(project, "sky130") / "report.json"
    recorded = json.loads(path.read_text())
    configuration = project / "signoff" / "lapwing_sky130.toml"
    recorded["inputs"] = {"signoff/lapwing_sky130.toml": hashlib.sha256(configuration.read_bytes()).hexdigest()}
    path.write_text(json.dumps(recorded))
    generate(project)
    configuration.write_text(configuration.read_text() + "\n")
    with pytest.raises(ReportError, match="changed since the signoff run"):
        generate(project)


def test_a_missing_run_is_refused(project):
    shutil.rmtree(run_of(project, "ihp"))
    with pytest.raises(ReportError, match="no signoff run there"):
        generate(project)
