"""Run our checks and the kit's KLayout deck on the same planted cases and print what each reported.

We draw one layout for LU.b and one for the wide-metal rules under build/rules/compare, one case
every 150 um along x, and count each tool's markers by case. The kit deck runs only the tables
that hold the compared rules, and its log must show that each compared rule was executed.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "rules" / "compare"
PITCH = 150.0
VIOLATION = re.compile(r"^(\S+)  .+?  \((\S+), (\S+)\) to \((\S+), (\S+)\) um  ")

# layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def tie(cell, layout, x, contact=True):
    box(cell, layout, ACTIV, x, 0, x + 2, 2)
    box(cell, layout, PSD, x - 0.2, -0.2, x + 2.2, 2.2)
    if contact:
        box(cell, layout, CONT, x + 0.92, 0.92, x + 1.08, 1.08)


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def n_plus_beyond(cell, layout, x):
    tie(cell, layout, x)
    box(cell, layout, ACTIV, x + 22.1, 0, x + 23.1, 1)


def n_plus_strip(cell, layout, x):
    tie(cell, layout, x)
    box(cell, layout, ACTIV, x + 12, 0, x + 42, 1)


def n_plus_off_axis(cell, layout, x):
    tie(cell, layout, x)
    box(cell, layout, ACTIV, x + 21.4, 10.035, x + 21.6, 10.235)


def tie_without_contact(cell, layout, x):
    tie(cell, layout, x, contact=False)
    box(cell, layout, ACTIV, x + 7, 0, x + 8, 1)


def lines(layer, left_width, space, right_width, length):
    def draw(cell, layout, x):
        box(cell, layout, layer, x, 0, x + left_width, length)
        box(cell, layout, layer, x + left_width + space, 0, x + left_width + space + right_width, length)
    return draw


LAYOUTS = {
    "lu_b": {
        "tables": ["latchup"],
        "rules": ["LU.b"],
        "cases": [
            ("N+ square 20.1 to 21.1 um from a tie", n_plus_beyond),
            ("N+ strip 10 to 40 um from a tie", n_plus_strip),
            ("N+ 0.2 um square 21.0 um from a tie's corner, off the axes", n_plus_off_axis),
            ("N+ square 5 um from P+ Activ without a Cont", tie_without_contact),
        ],
    },
    "wide_metal": {
        "tables": ["metal1", "metaln", "topmetal2"],
        "rules": ["M1.e", "M2.e", "M5.f", "TM2.bR"],
        "cases": [
            ("Metal1 0.2 um line 0.215 um from a 0.31 um line, run 5 um", lines(METAL1, 0.31, 0.215, 0.2, 5)),
            ("two 0.31 um Metal1 lines 0.215 um apart, run 5 um", lines(METAL1, 0.31, 0.215, 0.31, 5)),
            ("Metal2 0.2 um line 0.235 um from a 0.4 um line, run 5 um", lines(METAL2, 0.4, 0.235, 0.2, 5)),
            ("Metal5 0.2 um line 0.595 um from a 10.1 um line, run 20 um", lines(METAL5, 10.1, 0.595, 0.2, 20)),
            ("TopMetal2 2 um line 4.95 um from a 5.1 um line, run 60 um", lines(TOPMETAL2, 5.1, 4.95, 2.0, 60)),
        ],
    },
}


class NotRun(Exception):
    pass


def draw(name, cases):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name.upper())
    for index, (_, drawing) in enumerate(cases):
        drawing(top, layout, index * PITCH)
    path = FOLDER / f"{name}.gds"
    layout.write(str(path))
    return path, top.name


def by_case(markers, count):
    found = [[] for _ in range(count)]
    for rule, x in markers:
        index = int(x // PITCH)
        if not 0 <= index < count:
            raise NotRun(f"a {rule} marker at x = {x} um lies outside every case")
        found[index].append(rule)
    return found


def run_ours(name, layout, count):
    report = FOLDER / f"{name}.txt"
    command = [sys.executable, str(ROOT / "rules" / f"{name}.py"), str(layout), str(report)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode not in (0, 1):
        raise NotRun(f"rules/{name}.py did not check {layout}: {result.stderr.strip()}")
    markers = []
    for line in report.read_text().splitlines():
        match = VIOLATION.match(line)
        if match:
            left, right = float(match.group(2)), float(match.group(4))
            markers.append((match.group(1), (left + right) / 2))
    return command, by_case(markers, count)


def run_kit(name, layout, top, tables, rules, count):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not kit.is_file():
        raise NotRun(f"the kit deck {kit} does not exist (is PDK_ROOT set?)")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    run_folder = FOLDER / f"kit_{name}"
    shutil.rmtree(run_folder, ignore_errors=True)
    command = [python, str(kit), f"--path={layout}", f"--topcell={top}", f"--run_dir={run_folder}",
               "--run_mode=flat"] + [f"--table={table}" for table in tables]

    # run_drc.py exits with 1 both for violations and for its own errors, so we read its files instead.
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "run.out").write_text(result.stdout + result.stderr)
    databases = list(run_folder.glob("*.lyrdb"))
    logs = list(run_folder.glob(f"{layout.stem}_*.log"))
    if len(databases) != 1 or len(logs) != 1:
        raise NotRun(f"the kit deck left {len(databases)} result databases and {len(logs)} deck logs in "
                     f"{run_folder} (exit {result.returncode})")
    log = logs[0].read_text()
    for rule in rules:
        if f"Executing rule {rule}" not in log:
            raise NotRun(f"the kit deck's log {logs[0]} does not show rule {rule} executed")

    database = rdb.ReportDatabase("")
    database.load(str(databases[0]))
    markers = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name().strip("'")
        for value in item.each_value():
            if value.is_edge_pair():
                markers.append((rule, value.edge_pair().bbox().center().x))
            elif value.is_polygon():
                markers.append((rule, value.polygon().bbox().center().x))
            elif value.is_box():
                markers.append((rule, value.box().center().x))
            elif value.is_edge():
                markers.append((rule, value.edge().bbox().center().x))
            else:
                raise NotRun(f"a {rule} marker in {databases[0]} is of a kind we do not read")
    return command, by_case(markers, count)


def shown(rules):
    if not rules:
        return "none"
    return ", ".join(f"{rule} x{rules.count(rule)}" for rule in sorted(set(rules)))


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for name, plan in LAYOUTS.items():
            cases = plan["cases"]
            layout, top = draw(name, cases)
            command, ours = run_ours(name, layout, len(cases))
            print("ran:", " ".join(command))
            command, kit = run_kit(name, layout, top, plan["tables"], plan["rules"], len(cases))
            print("ran:", " ".join(command))
            rows += [(case, shown(mine), shown(theirs)) for (case, _), mine, theirs in zip(cases, ours, kit)]
    except (NotRun, OSError, subprocess.TimeoutExpired) as failure:
        print(f"compare_with_kit.py: not compared: {failure}", file=sys.stderr)
        return 2

    width = max(len(case) for case, _, _ in rows)
    print(f"{'case':{width}}  {'ours':12}  kit deck")
    for case, mine, theirs in rows:
        print(f"{case:{width}}  {mine:12}  {theirs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
