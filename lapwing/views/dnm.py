"""The dynamic noise margin report of the bitcell on both kits, written from existing signoff runs.

For each kit we take the three DNM rows and dnm_checks from the run's spec/values.csv, and the
tables and summary that the dnm bench left in its run folder. Nothing is written unless every file
that a run read is unchanged in the project, every table holds its whole amplitude grid, and each
DNM row equals the least critical energy of its table.
"""

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from matplotlib import style
from matplotlib.figure import Figure

from lapwing import kits
from lapwing.measure import MeasureError, dnm
from lapwing.views.stability import (AGREEMENT_MV, DPI, KIT_TITLES, NETLISTS, ReportError, check_inputs, collect,
                                     configuration, figure_block, folder_name, heading, number, paragraph, png,
                                     read_report, read_values, report_outputs, table, work_tree)

ROWS = {pulse.name: f"dnm_{pulse.name}" for pulse in dnm.SHAPES}
CHECK_ROW = "dnm_checks"
HOLD_ROW = "hold_snm_retention_corners"
SUMMARY_KEYS = ("hold_snm_v", "disturbed", "transients", "check_failures", "notes", "shapes")

# Published minimum DNMs of the stability paper's Table 1, in V^2 ps (10^-12 V^2 s)
PAPER_LEAST = {"rectangular": 1.36, "triangular": 1.15, "exponential": 1.22}

# The bench prints energies to six significant digits
AGREEMENT = 1e-5

FIGURE_SIZE = (5.5, 4)
STATUS_WORDS = {dnm.NO_FLIP: "no flip within the 10 us ceiling", dnm.FLOOR_FLIP: "a flip at the 1 ps floor",
                dnm.UNDECIDED: "a transient that ended with neither state held"}


@dataclass(frozen=True)
class TableRow:
    amplitude: float
    peak: float
    status: str
    duration: Optional[float]
    low: Optional[float]
    flip: Optional[float]
    energy: Optional[float]


@dataclass(frozen=True)
class KitRun:
    kit: object
    name: str
    report: dict
    netlist: str
    figures: dict
    check_failures: float
    where: str
    summary: dict
    tables: dict


# Inputs

def optional_number(text, path, line):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}:{line}: '{text}' is not finite")
    return value


def read_table(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make signoff again")
    rows = []
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != dnm.TABLE_COLUMNS:
            raise ReportError(f"{path}:1: header {header}, expected {','.join(dnm.TABLE_COLUMNS)}")
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(dnm.TABLE_COLUMNS):
                raise ReportError(f"{path}:{line}: {len(fields)} fields, expected {len(dnm.TABLE_COLUMNS)}")
            amplitude, peak, status, *figures = fields
            if status not in dnm.STATUSES:
                raise ReportError(f"{path}:{line}: status '{status}' is none of {', '.join(dnm.STATUSES)}")
            values = [optional_number(text, path, line) for text in figures]
            if (status == dnm.CRITICAL) != all(value is not None for value in values) or (
                    status != dnm.CRITICAL and any(value is not None for value in values)):
                raise ReportError(f"{path}:{line}: a {status} row must have {'all' if status == dnm.CRITICAL else 'no'} "
                                  f"figures")
            rows.append(TableRow(optional_number(amplitude, path, line), optional_number(peak, path, line), status,
                                 *values))
    if not rows:
        raise ReportError(f"{path} holds no amplitude")
    return rows


def read_summary(path):
    try:
        summary = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; run make signoff again") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    for key in SUMMARY_KEYS:
        if key not in summary:
            raise ReportError(f"{path} has no '{key}'")
    return summary


def check_hold_snm(path, values, where, summary):
    """The bench's own hold SNM is the hold bench's figure at the same point, from which it plans its grid."""
    found = [value for value in values if value.row == HOLD_ROW and value.where == where]
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} values of {HOLD_ROW} at {where}, expected one")
    hold = number(found[0], path)
    if not abs(hold - summary["hold_snm_v"] * 1e3) <= AGREEMENT_MV:
        raise ReportError(f"the dnm bench measured a hold SNM of {summary['hold_snm_v'] * 1e3:.4f} mV, where "
                          f"{HOLD_ROW} at {where} gives {hold:g} mV")


def check_table(path, pulse, rows, grid, figure):
    """The table holds the whole grid, and the DNM row is its least critical energy."""
    amplitudes = [row.amplitude for row in rows]
    if len(amplitudes) != len(grid) or any(abs(a - b) > AGREEMENT * b for a, b in zip(amplitudes, grid)):
        raise ReportError(f"{path} holds amplitudes {amplitudes} V, not the grid {grid} V")
    energies = [row.energy for row in rows if row.status == dnm.CRITICAL]
    if not energies:
        raise ReportError(f"{path} has no critical entry")
    if abs(min(energies) - figure) > AGREEMENT * figure:
        raise ReportError(f"{path}: the least energy {min(energies):g} V^2 ps is not the {ROWS[pulse.name]} row, "
                          f"{figure:g} V^2 ps")


def kit_run(project, kit, run):
    if not run.is_dir():
        raise ReportError(f"{run}: no signoff run there; run make signoff first")
    settings = configuration(project, kit.short_name)
    report = read_report(run)
    if report["name"] != settings.name:
        raise ReportError(f"{run / 'report.json'} is a run of {report['name']}, not of {settings.name}")
    check_inputs(report, run, project)

    path = run / "spec" / "values.csv"
    values = read_values(path)
    rows = {name: collect(values, name, settings, path) for name in [*ROWS.values(), CHECK_ROW]}
    for name, row in rows.items():
        if len(row.points) != 1:
            raise ReportError(f"{path}: {len(row.points)} points of {name}, where the report shows one")
    wheres = {row.points[0].where for row in rows.values()}
    if len(wheres) != 1:
        raise ReportError(f"{path}: the DNM rows lie at {', '.join(sorted(wheres))}, where the bench runs once")
    where = wheres.pop()
    netlists = {value.netlist for value in values if value.row in rows}
    if len(netlists) != 1:
        raise ReportError(f"{path}: the DNM rows come from netlists {', '.join(sorted(netlists))}")

    folder = run / "spec" / "dnm" / folder_name(where)
    summary = read_summary(folder / "dnm.json")
    check_hold_snm(path, values, where, summary)
    vdd = rows[CHECK_ROW].points[0].supply
    try:
        grids = {pulse.name: dnm.amplitudes(pulse, summary["hold_snm_v"], vdd) for pulse in dnm.SHAPES}
    except (TypeError, MeasureError) as error:
        raise ReportError(f"{folder / 'dnm.json'}: no amplitude grid from its hold SNM: {error}") from None
    if len(summary["check_failures"]) != rows[CHECK_ROW].points[0].value:
        raise ReportError(f"{folder / 'dnm.json'} lists {len(summary['check_failures'])} failed checks where the "
                          f"{CHECK_ROW} row gives {rows[CHECK_ROW].points[0].value:g}")
    tables, figures = {}, {}
    for pulse in dnm.SHAPES:
        figures[pulse.name] = rows[ROWS[pulse.name]].points[0].value
        tables[pulse.name] = read_table(folder / f"dnm_{pulse.name}.csv")
        check_table(folder / f"dnm_{pulse.name}.csv", pulse, tables[pulse.name],
                    grids[pulse.name], figures[pulse.name])
    return KitRun(kit, settings.name, report, netlists.pop(), figures, rows[CHECK_ROW].points[0].value, where,
                  summary, tables)


# Plots

def plot(run, quantity):
    """Critical duration (s) or critical energy (V^2 ps) against the pulse's peak, for every shape."""
    title = KIT_TITLES.get(run.kit.name, run.kit.name)
    with style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
        axes = figure.add_subplot()
        for pulse, marker in zip(dnm.SHAPES, "osd"):
            critical = [row for row in run.tables[pulse.name] if row.status == dnm.CRITICAL]
            axes.plot([row.peak for row in critical], [getattr(row, quantity) for row in critical], marker=marker,
                      label=pulse.name)
        axes.axvline(run.summary["hold_snm_v"], color="grey", linestyle=":", label="hold SNM")
        axes.set_yscale("log")
        axes.set_xlabel("pulse peak (V)")
        axes.set_ylabel({"duration": "critical duration tn (s)", "energy": "critical energy (V^2 ps)"}[quantity])
        axes.set_title(f"{title} bitcell at {point_text(run.where)}")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
        figure.tight_layout()
        return png(figure)


# Document

def shown(value):
    # four significant digits, never in exponent form
    return f"{float(f'{value:.4g}'):g}" if value < 1e6 else f"{value:.4g}"


def seconds(value):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if value >= scale:
            return f"{shown(value / scale)} {unit}"
    return f"{value:.3g} s"


def point_text(where):
    corner, *conditions = where.split()
    supplies = [condition.split("=", 1)[1] for condition in conditions if condition.startswith("vdd=")]
    return f"{corner} and {supplies[0]} V" if len(conditions) == 1 and supplies else where


def place(rows, least):
    index = rows.index(least)
    if index == len(rows) - 1:
        return "top end"
    if index == 0:
        return "bottom end"
    return "inside"


def kit_section(run, folder):
    title = KIT_TITLES.get(run.kit.name, run.kit.name)
    summary = run.summary
    disturbed = {"q_low": "Q low", "q_high": "Q high"}.get(summary["disturbed"], summary["disturbed"])
    lines = heading(title, "-")
    lines += paragraph(
        f"The run ``{run.name}`` (signoff {run.report['version']}, verdict {run.report['verdict']}) ran the bench "
        f"on {NETLISTS.get(run.netlist, f'the {run.netlist}')} at {point_text(run.where)}. The closed cell's hold "
        f"SNM there is "
        f"{summary['hold_snm_v'] * 1e3:.1f} mV, and the smaller lobe belongs to the state with {disturbed}, "
        f"so that is the state the noise pushes. The search took {summary['transients']} transients, and "
        f"``{CHECK_ROW}`` counted {run.check_failures:g} failed checks.")

    body = []
    for pulse in dnm.SHAPES:
        rows = run.tables[pulse.name]
        least = min((row for row in rows if row.status == dnm.CRITICAL), key=lambda row: row.energy)
        body.append([pulse.name, shown(run.figures[pulse.name]), f"{least.amplitude:.4g} ({least.peak:.4g})",
                     seconds(least.duration), place(rows, least)])
    lines += table(["Shape", "DNM (V^2 ps)", "at amplitude, peak (V)", "critical tn", "where in the grid"], body)

    missing = [(pulse.name, row) for pulse in dnm.SHAPES for row in run.tables[pulse.name]
               if row.status != dnm.CRITICAL]
    if missing:
        lines += paragraph("Some amplitudes gave no critical duration and so no figure: " + "; ".join(
            f"{name} at {row.amplitude:.4g} V (peak {row.peak:.4g} V), {STATUS_WORDS[row.status]}"
            for name, row in missing) + ".")
        rectangle = run.tables["rectangular"][0]
        if rectangle.status == dnm.CRITICAL and any(
                name != "rectangular" and row.status == dnm.NO_FLIP for name, row in missing):
            lines += paragraph(
                f"A triangular or double exponential pulse stays above the hold SNM for only part of its length, "
                f"and at the bottom of the grid only by 5%, so it needs a far longer pulse than a rectangle of the "
                f"same peak, which flips the cell at {rectangle.peak:.4g} V in {seconds(rectangle.duration)}.")
    else:
        lines += paragraph("Every amplitude of every grid found its critical duration.")
    for failure in summary["check_failures"]:
        lines += paragraph(f"Failed check: {failure}.")

    short = run.kit.short_name
    lines += figure_block(f"{folder}/{short}_duration.png", f"Critical duration against peak, {title}",
                          f"Critical duration against the pulse's peak for the three shapes on {title}, from "
                          f"``spec/dnm`` of the run ``{run.name}``.")
    lines += figure_block(f"{folder}/{short}_energy.png", f"Critical energy against peak, {title}",
                          f"Critical energy against the pulse's peak on {title}, from the same run. The least "
                          f"point of each curve is its DNM.")
    return lines


def document(runs, tree, folder):
    head, changed = tree
    lines = heading("Dynamic noise margin of the bitcell", "=")
    lines += paragraph(
        "We measure how much transient noise the 6T cell ``lw_bitcell`` survives in retention, at 0.6 V and tt, by "
        "the energy method of the paper \"SRAM Stability Metric under Transient Noise\" (Vătăjelu and others, "
        "sections II and III). The ``dnm`` bench opens the "
        "storage loop of the extracted cell and puts equal and opposite noise sources at the two inverter inputs, "
        "so that the noise pushes the held state towards a flip, just as the static SNM is defined. For a pulse "
        "shape and an amplitude Vn, a bisection on the duration factor tn finds the shortest pulse that flips the "
        "cell. Its critical energy is the integral of the noise squared from the pulse start to the moment when Q "
        "and QB cross for good. The DNM of a shape is the least critical energy over ten amplitudes, which run "
        "from 1.05 times the hold SNM to VDD as the pulse's peak.")
    lines += paragraph(
        f"This file is generated by ``make report`` from the signoff runs {', '.join(f'``{run.name}``' for run in runs)} "
        f"with the work tree at commit ``{head}``{' with uncommitted changes' if changed else ''}, so regenerate "
        f"it with ``make report`` rather than editing it. The figures are stretch rows of the specification and "
        f"gate nothing, while ``{CHECK_ROW}`` is binding.")

    lines += heading("Pulses and search", "-")
    lines += table(["Shape", "Waveform", "Peak over Vn"], [
        ["rectangular", "Vn for tn at half height, with edges of 1% of tn", "1"],
        ["triangular", "rising to Vn over tn/2 and back over tn/2", "1"],
        ["exponential", "Vn (exp(-t/5tn) - exp(-t/tn))", f"{dnm.SHAPES[2].peak:.3f}, at t = 1.25 ln5 tn"]])
    lines += paragraph(
        "Each amplitude's bracket runs from 1 ps to 10 us. Both ends are simulated first, and a bracket that does "
        "not flip at 10 us, or flips at 1 ps, is recorded and gives no figure. Otherwise 14 bisections on a "
        "logarithmic scale narrow it to a ratio of 1.001. Every transient runs for the pulse plus 5 tn and at "
        f"least {dnm.SHORTEST_RUN * 1e6:g} us, because at 0.6 V a cell left near its saddle point settles in a "
        "time set by its leakage-level currents, tens of microseconds for a low-leakage cell. The pulse itself "
        "is sampled at a hundred points at least, and the solver runs at reltol 1e-5, since the default 1e-3 "
        "moves the critical duration by about 2%. The whole search runs in one ngspice control script, so the "
        "models load once.")
    lines += paragraph(
        "The same run counts its failed checks. Amplitudes at 0.5 and 0.95 times the hold SNM must hold the cell "
        "through a 10 us pulse, the critical duration must fall as the amplitude rises, the rectangular energy "
        "from the exported waveform must equal Vn^2 tn within 1%, each table must hold its ten amplitudes, each "
        "DNM must be the least entry of its table, and the opened cell at Vn = 0 must hold the closed cell's "
        "levels within 1 mV.")

    for run in runs:
        lines += kit_section(run, folder)

    lines += heading("Against the paper", "-")
    ours = {run.kit.name: min(run.figures.values()) for run in runs}
    spread = " and ".join(f"{shown(value)} V^2 ps on {KIT_TITLES.get(name, name)}" for name, value in ours.items())
    low, high = min(ours.values()) / max(PAPER_LEAST.values()), max(ours.values()) / min(PAPER_LEAST.values())
    lines += paragraph(
        f"Table 1 of the paper gives least DNMs of {min(PAPER_LEAST.values()):g} to {max(PAPER_LEAST.values()):g} "
        f"x 10^-12 V^2 s, that is V^2 ps, for cells in a 45 nm predictive model with their thresholds varied. Our "
        f"least figures are {spread}, about {shown(float(f'{low:.2g}'))} to {shown(float(f'{high:.2g}'))} times "
        f"as large. The two are not comparable cells. Ours hold their data at 0.6 V, a third of the SKY130 supply "
        f"and half of the SG13G2 one, where the devices carry far less current and the cells respond in "
        f"nanoseconds rather than picoseconds. The paper offers the metric for ranking cells under one setup, not "
        f"as an absolute figure.")
    return "\n".join(lines).rstrip("\n") + "\n"


def generate(signoff, output, project=None):
    """Check both kits' runs and write the report; returns the paths written."""
    project = Path.cwd() if project is None else Path(project)
    signoff, output = Path(signoff), Path(output)
    runs = [kit_run(project, kit, signoff / f"lapwing_{kit.short_name}") for kit in kits.known()]

    folder = output / "dnm"
    target = output / "dnm.rst"
    plots = {f"{run.kit.short_name}_{quantity}.png": plot(run, quantity)
             for run in runs for quantity in ("duration", "energy")}
    tree = work_tree(project, report_outputs(output))
    text = document(runs, tree, "dnm")

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in plots.items():
        (folder / name).write_bytes(data)
        written.append(folder / name)
    target.write_text(text)
    return [target, *written]


def main():
    parser = argparse.ArgumentParser(prog="python -m lapwing.views.dnm",
                                     description="Write the DNM report of existing signoff runs of both kits.")
    parser.add_argument("signoff", help="the folder of the signoff runs, as build/signoff")
    parser.add_argument("output", help="folder for the document and its plots, as doc")
    arguments = parser.parse_args()
    try:
        written = generate(arguments.signoff, arguments.output)
    except ReportError as error:
        sys.exit(f"dnm report: {error}")
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
