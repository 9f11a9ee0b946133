"""Our SG13G2 rule checks in rules/, on layouts drawn here at test time."""
import importlib.util
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
SCRIPTS = ["lu_b.py", "wide_metal.py"]
GRID = 0.005
PITCH = 150.0

# layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TopMetal2": (134, 0)}
INDUCTOR = (27, 0)

VIOLATION = re.compile(r"^(\S+)  (.+?)  \((\S+), (\S+)\) to \((\S+), (\S+)\) um  (.+)$")


class Drawing:
    def __init__(self, *cells):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        cells = [self.layout.create_cell(name) for name in cells or ["TOP"]]
        self.top = cells[0]

    def box(self, layer, left, bottom, right, top):
        for value in (left, bottom, right, top):
            assert abs(value / GRID - round(value / GRID)) < 1e-6, f"{value} is off the 5 nm grid"
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


def check(script, layout, report):
    return subprocess.run([sys.executable, str(RULES / script), str(layout), str(report)],
                          capture_output=True, text=True, timeout=60)


def read_report(path):
    """The violations in a report as (rule, box, detail), checked against its final count."""
    lines = path.read_text().splitlines()
    found = []
    for line in lines:
        match = VIOLATION.match(line)
        if match:
            left, bottom, right, top = (float(value) for value in match.group(3, 4, 5, 6))
            found.append((match.group(1), db.DBox(left, bottom, right, top), match.group(7)))
    count = re.fullmatch(r"violations: (\d+)", lines[-1])
    assert count, f"{path} ends without a count: {lines[-1]}"
    assert int(count.group(1)) == len(found)
    return found


@dataclass
class Case:
    name: str
    draw: object
    rule: str = None
    box: tuple = None
    detail: str = None


def run_cases(script, cases, folder):
    """Draw the clean cases into one layout and the flagged ones into another, one case every PITCH um
    along x, check both, and sort what was found by case."""
    results = {}
    for kind in ["clean", "flagged"]:
        selected = [case for case in cases if (case.rule is None) == (kind == "clean")]
        drawing = Drawing()
        for index, case in enumerate(selected):
            case.draw(drawing, index * PITCH)
        report = folder / f"{kind}.txt"
        result = check(script, drawing.write(folder / f"{kind}.gds"), report)
        found = read_report(report)
        for index, case in enumerate(selected):
            results[case.name] = (index * PITCH, [item for item in found if item[1].center().x // PITCH == index])
        stray = [item for item in found if not 0 <= item[1].center().x // PITCH < len(selected)]
        results[kind] = (result.returncode, len(found), stray)
    return results


def parameters(cases, misses):
    return [pytest.param(case, id=case.name, marks=[pytest.mark.xfail(reason=misses[case.name], strict=True)]
                         if case.name in misses else []) for case in cases]


def assert_case(results, case):
    origin, found = results[case.name]
    expected = [] if case.rule is None else [case.rule]
    assert [rule for rule, _, _ in found] == expected, found
    if case.box:
        box = found[0][1]
        assert (box.left - origin, box.bottom, box.right - origin, box.top) == pytest.approx(case.box, abs=1e-4)
    if case.detail:
        assert found[0][2].startswith(case.detail), found


def assert_statuses(results):
    assert results["clean"] == (0, 0, [])
    status, count, stray = results["flagged"]
    assert status == 1 and count > 0 and stray == []


# LU.b

def tie(drawing, x, contact=True):
    drawing.box(ACTIV, x, 0, x + 2, 2)
    drawing.box(PSD, x - 0.2, -0.2, x + 2.2, 2.2)
    if contact:
        drawing.box(CONT, x + 0.92, 0.92, x + 1.08, 1.08)


def far_edge(distance):
    """A 1 um N+ square whose far edge lies distance um right of a tie."""
    def draw(drawing, x):
        tie(drawing, x)
        drawing.box(ACTIV, x + 1 + distance, 0, x + 2 + distance, 1)
    return draw


def near_edge(distance):
    """A 1 um N+ square whose near edge lies distance um right of a tie."""
    return far_edge(distance + 1)


def diagonal(dx, dy):
    """N+ whose far corner lies dx right of and dy above the upper right corner of a tie."""
    def draw(drawing, x):
        tie(drawing, x)
        drawing.box(ACTIV, x + 1 + dx, 1 + dy, x + 2 + dx, 2 + dy)
    return draw


def between_ties(near, other, near_side):
    """N+ whose far edge lies near um from the tie on near_side, with another tie other um from its other edge."""
    def draw(drawing, x):
        tie(drawing, x)
        if near_side == "left":
            left = x + 1 + near
            tie(drawing, left + 1 + other)
        else:
            left = x + 2 + other
            tie(drawing, left + near)
        drawing.box(ACTIV, left, 0, left + 1, 1)
    return draw


def strip(drawing, x):
    tie(drawing, x)
    drawing.box(ACTIV, x + 12, 0, x + 42, 1)


def n_plus_in_nwell(drawing, x):
    drawing.box(NWELL, x, 0, x + 5, 5)
    drawing.box(ACTIV, x + 2, 2, x + 3, 3)


def p_plus_far(drawing, x):
    tie(drawing, x)
    drawing.box(ACTIV, x + 60, 0, x + 61, 1)
    drawing.box(PSD, x + 59.8, -0.2, x + 61.2, 1.2)


def tie_without_contact(drawing, x):
    tie(drawing, x, contact=False)
    drawing.box(ACTIV, x + 7, 0, x + 8, 1)


def tie_under_pwell_block(drawing, x):
    tie(drawing, x)
    drawing.box(PWELL_BLOCK, x - 0.5, -0.5, x + 2.5, 2.5)
    drawing.box(ACTIV, x + 7, 0, x + 8, 1)


LU_B_CASES = [
    Case("far edge 19.9 um from the tie", far_edge(19.9)),
    Case("far edge 20.1 um from the tie", far_edge(20.1), "LU.b", box=(22.0, 0.0, 22.1, 1.0)),
    Case("whole area 20.1 um from the tie", near_edge(20.1), "LU.b", box=(22.1, 0.0, 23.1, 1.0)),
    Case("diagonal 14.1 um each way", diagonal(14.1, 14.1)),
    Case("diagonal 14.2 um each way", diagonal(14.2, 14.2), "LU.b"),
    Case("21.0 um between axis and diagonal", diagonal(19.4, 8.035), "LU.b"),
    Case("19.95 um between axis and diagonal", diagonal(18.43, 7.635)),
    Case("diagonal 19.99 um", diagonal(14.135, 14.135)),
    Case("diagonal 20.01 um", diagonal(14.15, 14.15), "LU.b"),
    Case("near tie 19.9 um left, other 25 um right", between_ties(19.9, 25, "left")),
    Case("near tie 19.9 um right, other 25 um left", between_ties(19.9, 25, "right")),
    Case("near tie 20.1 um left, other 25 um right", between_ties(20.1, 25, "left"), "LU.b",
         box=(22.0, 0.0, 22.1, 1.0)),
    Case("near tie 20.1 um right, other 25 um left", between_ties(20.1, 25, "right"), "LU.b",
         box=(27.0, 0.0, 27.1, 1.0)),
    Case("strip from 10 to 40 um", strip, "LU.b", box=(22.0, 0.0, 42.0, 1.0)),
    Case("N+ inside an n-well", n_plus_in_nwell),
    Case("P+ far from ties", p_plus_far),
    Case("P+ without a Cont is no tie", tie_without_contact, "LU.b", box=(7.0, 0.0, 8.0, 1.0)),
    Case("tie under PWell:block is no tie", tie_under_pwell_block, "LU.b", box=(7.0, 0.0, 8.0, 1.0)),
]

LU_B_MISSES = {}


@pytest.fixture(scope="module")
def lu_b(tmp_path_factory):
    return run_cases("lu_b.py", LU_B_CASES, tmp_path_factory.mktemp("lu_b"))


@pytest.mark.parametrize("case", parameters(LU_B_CASES, LU_B_MISSES))
def test_lu_b(lu_b, case):
    assert_case(lu_b, case)


def test_lu_b_statuses(lu_b):
    assert_statuses(lu_b)


# wide metal

def lines(metal, left_width, space, right_width, left_length, right_length, inductor=False):
    """Two lines side by side from y = 0, the space between them."""
    def draw(drawing, x):
        right = x + left_width + space
        drawing.box(METAL[metal], x, 0, x + left_width, left_length)
        drawing.box(METAL[metal], right, 0, right + right_width, right_length)
        if inductor:
            drawing.box(INDUCTOR, x - 1, -1, x + left_width + 1, left_length + 1)
    return draw


def jogged(lower_space, upper_space):
    """A narrow Metal1 line beside a 0.31 um line, its lower half at one space and its upper half at another."""
    def draw(drawing, x):
        drawing.box(METAL[1], x, 0, x + 0.31, 5)
        drawing.box(METAL[1], x + 0.31 + lower_space, 0, x + 0.51 + lower_space, 2.5)
        drawing.box(METAL[1], x + 0.31 + upper_space, 2.5, x + 0.51 + upper_space, 5)
    return draw


TM2 = "TopMetal2"

WIDE_METAL_CASES = [
    Case("Metal1 space 0.225 beside 0.31", lines(1, 0.31, 0.225, 0.2, 5, 5)),
    Case("Metal1 space 0.215 beside 0.31", lines(1, 0.31, 0.215, 0.2, 5, 5), "M1.e", box=(0.31, 0, 0.525, 5),
         detail="space 0.215 um, needs 0.22 um"),
    Case("Metal1 space 0.225, wide line right", lines(1, 0.2, 0.225, 0.31, 5, 5)),
    Case("Metal1 space 0.215, wide line right", lines(1, 0.2, 0.215, 0.31, 5, 5), "M1.e", box=(0.2, 0, 0.415, 5)),
    Case("Metal1 width 0.30 at 0.2", lines(1, 0.30, 0.2, 0.2, 5, 5)),
    Case("Metal1 width 0.31 at 0.2", lines(1, 0.31, 0.2, 0.2, 5, 5), "M1.e"),
    Case("Metal1 run 1.0", lines(1, 0.31, 0.2, 0.2, 5, 1.0)),
    Case("Metal1 run 1.1", lines(1, 0.31, 0.2, 0.2, 5, 1.1), "M1.e"),
    Case("two wide Metal1 lines at 0.215", lines(1, 0.31, 0.215, 0.31, 5, 5), "M1.e", box=(0.31, 0, 0.525, 5)),
    Case("Metal1 jog at 0.205 below 0.215", jogged(0.205, 0.215), "M1.e", box=(0.31, 0, 0.525, 5),
         detail="space 0.205 um"),
    Case("Metal1 jog at 0.215 below 0.205", jogged(0.215, 0.205), "M1.e", box=(0.31, 0, 0.525, 5),
         detail="space 0.205 um"),
    Case("Metal1 run 10.0 beside 10.1", lines(1, 10.1, 0.55, 0.2, 20, 10.0)),
    Case("Metal1 run 10.1 beside 10.1", lines(1, 10.1, 0.55, 0.2, 20, 10.1), "M1.f"),
    Case("Metal2 width 0.39 at 0.23", lines(2, 0.39, 0.23, 0.2, 5, 5)),
    Case("Metal2 width 0.40 at 0.23", lines(2, 0.40, 0.23, 0.2, 5, 5), "M2.e"),
    Case("Metal2 width 10.0 at 0.55", lines(2, 10.0, 0.55, 0.2, 20, 20)),
    Case("Metal2 width 10.1 at 0.55", lines(2, 10.1, 0.55, 0.2, 20, 20), "M2.f"),
    Case("Metal3 space 0.245 beside 0.40", lines(3, 0.40, 0.245, 0.2, 5, 5)),
    Case("Metal3 space 0.235 beside 0.40", lines(3, 0.40, 0.235, 0.2, 5, 5), "M3.e"),
    Case("Metal4 run 1.0", lines(4, 0.40, 0.23, 0.2, 5, 1.0)),
    Case("Metal4 run 1.1", lines(4, 0.40, 0.23, 0.2, 5, 1.1), "M4.e"),
    Case("Metal5 width 0.40 at 0.23", lines(5, 0.40, 0.23, 0.2, 5, 5), "M5.e"),
    Case("Metal5 space 0.605 beside 10.1", lines(5, 10.1, 0.605, 0.2, 20, 20)),
    Case("Metal5 space 0.595 beside 10.1", lines(5, 10.1, 0.595, 0.2, 20, 20), "M5.f"),
    Case("TopMetal2 space 5.05 beside 5.1", lines(TM2, 5.1, 5.05, 2.0, 60, 60)),
    Case("TopMetal2 space 4.95 beside 5.1", lines(TM2, 5.1, 4.95, 2.0, 60, 60), "TM2.bR",
         box=(5.1, 0, 10.05, 60)),
    Case("TopMetal2 width 5.0 at 4.5", lines(TM2, 5.0, 4.5, 2.0, 60, 60)),
    Case("TopMetal2 width 5.1 at 4.5", lines(TM2, 5.1, 4.5, 2.0, 60, 60), "TM2.bR"),
    Case("TopMetal2 run 50.0", lines(TM2, 5.1, 4.5, 2.0, 60, 50.0)),
    Case("TopMetal2 run 50.5", lines(TM2, 5.1, 4.5, 2.0, 60, 50.5), "TM2.bR"),
    Case("TopMetal2 wide line under the inductor mark", lines(TM2, 5.1, 4.5, 2.0, 60, 60, inductor=True)),
]


@pytest.fixture(scope="module")
def wide_metal(tmp_path_factory):
    return run_cases("wide_metal.py", WIDE_METAL_CASES, tmp_path_factory.mktemp("wide_metal"))


@pytest.mark.parametrize("case", parameters(WIDE_METAL_CASES, {}))
def test_wide_metal(wide_metal, case):
    assert_case(wide_metal, case)


def test_wide_metal_statuses(wide_metal):
    assert_statuses(wide_metal)


# inputs that stop a check

def missing(folder):
    return folder / "missing.gds"


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_text("this is not a GDS file\n")
    return path


def truncated(folder):
    drawing = Drawing()
    far_edge(25)(drawing, 0)
    path = drawing.write(folder / "truncated.gds")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def two_top_cells(folder):
    return Drawing("TOP", "OTHER").write(folder / "two_top_cells.gds")


def no_cell(folder):
    layout = db.Layout()
    layout.write(str(folder / "no_cell.gds"))
    return folder / "no_cell.gds"


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("make", [missing, garbled, truncated, two_top_cells, no_cell])
def test_unusable_layout_fails(tmp_path, script, make):
    report = tmp_path / "report.txt"
    report.write_text("violations: 0\n")
    result = check(script, make(tmp_path), report)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "not checked" in result.stderr
    lines = report.read_text().splitlines()
    assert lines[-1].startswith("not checked: ")
    assert not any(line.startswith("violations:") for line in lines)


@pytest.mark.parametrize("script", SCRIPTS)
def test_unwritable_report_fails(tmp_path, script):
    layout = Drawing().write(tmp_path / "empty.gds")
    result = check(script, layout, tmp_path)
    assert result.returncode == 2
    assert "cannot write report" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_klayout_fails(tmp_path, script):
    layout = Drawing().write(tmp_path / "empty.gds")
    result = subprocess.run([sys.executable, "-S", str(RULES / script), str(layout), str(tmp_path / "report.txt")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stderr
    assert "not checked" in result.stderr


def test_missing_arguments_fail():
    result = subprocess.run([sys.executable, str(RULES / "lu_b.py")], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_crash_inside_a_check_fails(tmp_path):
    spec = importlib.util.spec_from_file_location("rules_report", RULES / "report.py")
    report = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(report)

    def broken(layout, top):
        raise ZeroDivisionError("drawn to fail")

    layout = Drawing().write(tmp_path / "empty.gds")
    status = report.run("broken check", broken, [str(layout), str(tmp_path / "report.txt")])
    assert status == report.FAILED
    text = (tmp_path / "report.txt").read_text()
    assert text.splitlines()[-1] == "not checked: the check crashed: ZeroDivisionError: drawn to fail"
