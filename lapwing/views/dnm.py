"""The dynamic part of a kit's stability report, from the dnm bench of its signoff run and from the
runs of make tau-extracted and make dnm-beyond.

We check the signed-off cell's tables against its DNM rows, read the family of twelve sized variants
as the bench measured it on schematic netlists and as make tau-extracted measured it on extracted
ones, and read the signed-off cell's tables on a grid to twice VDD from make dnm-beyond. Each family
must be the project's, with every figure present and each tau equal to the tau of its figures, so
that the text never describes a partial, stale or inconsistent run.
"""

import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from matplotlib import style
from matplotlib.figure import Figure

from lapwing.measure import MeasureError, dnm, tau
from lapwing.sizing import chosen as chosen_sizes
from lapwing.sizing import family
from lapwing.views.stability import (AGREEMENT_MV, DPI, KIT_TITLES, NETLISTS, ReportError, collect, configuration,
                                     figure_block, folder_name, heading, number, paragraph, png, read_values, table)

ROWS = {pulse.name: f"dnm_{pulse.name}" for pulse in dnm.SHAPES}
RANKED = [pulse.name for pulse in dnm.SHAPES if pulse.name != "rectangular"]
TAUS = {name: f"tau_{name}" for name in RANKED}
CHECK_ROW = "dnm_checks"
HOLD_ROW = "hold_snm_retention_corners"

CELL_KEYS = ("label", "hold_snm_v", "disturbed", "bracket_ratio", "bisections", "transients", "check_failures",
             "notes", "shapes")
FAMILY_KEYS = ("family", "taus", "chosen", "family_transients")
BENCH_KEYS = (*CELL_KEYS, "seconds", *FAMILY_KEYS)
EXTRACTED_KEYS = ("run", "netlists", "seconds", "check_failures", *FAMILY_KEYS)
BEYOND_KEYS = ("run", "netlists", "top_over_vdd", "seconds", *CELL_KEYS)
MEMBER_KEYS = ("name", "trial", "sizes", "leakage_pa", "hold_snm_v", "hold_snm_mv", "bracket_ratio", "bisections",
               "transients", "check_failures", "shapes")
SHAPE_KEYS = ("amplitude_v", "duration_s", "energy_v2ps", "grid", "at_top")
DEVICES = ("pd", "pu", "pg")

ADVICE = {"bench": "run make signoff again", "extracted": "run make tau-extracted again",
          "beyond": "run make dnm-beyond again"}

# Published minimum DNMs of the stability paper's Table 1, in V^2 ps (10^-12 V^2 s)
PAPER_LEAST = {"rectangular": 1.36, "triangular": 1.15, "exponential": 1.22}
# How widely the DNM and the SNM spread over the stability paper's cells
PAPER_SPREAD = {"dnm": 0.95, "snm": 0.10}

# The bench prints energies to six significant digits
AGREEMENT = 1e-5
DIGITS = tau.DIGITS
DIGIT_WORDS = "six"
# Kendall's tau as the bench computed it and as we compute it again
TAU_AGREEMENT = 1e-9

# What an extracted netlist carries that the schematic does not, for each kit
NETLIST_DIFFERENCES = {
    "sky130": "The schematic devices carry no junction areas, so they have no diffusion capacitance, where the "
              "extracted ones carry their drawn areas and the wiring capacitance. ",
    "ihp-sg13g2": "The schematic devices run at the models' default pre_layout=1, which lengthens the gate overlap "
                  "to stand for the layout's parasitics, where the extracted ones run at pre_layout=0 with their "
                  "drawn junction areas and the wiring capacitance. ",
}

FIGURE_SIZE = (5.5, 4)
STATUS_WORDS = {dnm.NO_FLIP: "no flip within the 10 us ceiling", dnm.FLOOR_FLIP: "a flip at the 1 ps floor",
                dnm.UNDECIDED: "a transient that ended with neither state held"}
PLACE_WORDS = {"top end": "at the top end of the grid", "inside": "inside the grid",
               "bottom end": "at the bottom end of the grid"}
SUPPLY_WORDS = {2: "half", 3: "a third of", 4: "a quarter of"}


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
class Member:
    name: str
    trial: int
    sizes: dict
    leakage: float
    hold_snm: float  # mV
    figures: dict  # V^2 ps
    shapes: dict  # as dnm.json gives them


@dataclass(frozen=True)
class Family:
    path: Path
    run: str
    netlists: str
    members: tuple
    chosen: str
    taus: dict
    bisections: int
    ratio: float
    transients: int
    failures: list

    def chosen_member(self):
        return next(member for member in self.members if member.name == self.chosen)

    def at_top(self):
        return [(member, name) for member in self.members for name in ROWS if member.shapes[name]["at_top"]]


@dataclass(frozen=True)
class Beyond:
    path: Path
    run: str
    netlists: str
    top: float
    summary: dict
    tables: dict
    figures: dict


@dataclass(frozen=True)
class Part:
    kit: object
    name: str
    netlist: str
    where: str
    vdd: float
    nominal: float
    figures: dict
    check_failures: float
    summary: dict
    tables: dict
    schematic: Family
    extracted: Family
    beyond: Beyond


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


def read_table(path, advice=ADVICE["bench"]):
    if not path.is_file():
        raise ReportError(f"{path} is missing; {advice}")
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
                amount = "all" if status == dnm.CRITICAL else "no"
                raise ReportError(f"{path}:{line}: a {status} row must have {amount} figures")
            rows.append(TableRow(optional_number(amplitude, path, line), optional_number(peak, path, line), status,
                                 *values))
    if not rows:
        raise ReportError(f"{path} holds no amplitude")
    return rows


def read_json(path, keys, advice):
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing; {advice}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise ReportError(f"{path} holds no table of figures")
    for key in keys:
        if key not in record:
            raise ReportError(f"{path} has no '{key}'")
    return record


def finite(value, path, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {value!r}, not a figure")
    return float(value)


def close(first, second, tolerance=AGREEMENT):
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


def check_hold_snm(path, values, where, summary):
    """The bench's own hold SNM is the hold bench's figure at the same point, from which it plans its grid."""
    found = [value for value in values if value.row == HOLD_ROW and value.where == where]
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found)} values of {HOLD_ROW} at {where}, expected one")
    hold = number(found[0], path)
    if not abs(hold - summary["hold_snm_v"] * 1e3) <= AGREEMENT_MV:
        raise ReportError(f"the dnm bench measured a hold SNM of {summary['hold_snm_v'] * 1e3:.4f} mV, where "
                          f"{HOLD_ROW} at {where} gives {hold:g} mV")


def check_table(path, pulse, rows, grid, least, what):
    """The table holds the whole grid, and its least critical energy is the figure `what` names."""
    amplitudes = [row.amplitude for row in rows]
    if len(amplitudes) != len(grid) or any(abs(a - b) > AGREEMENT * b for a, b in zip(amplitudes, grid)):
        raise ReportError(f"{path} holds amplitudes {amplitudes} V, not the grid {grid} V")
    energies = [row.energy for row in rows if row.status == dnm.CRITICAL]
    if not energies:
        raise ReportError(f"{path} has no critical entry")
    if abs(min(energies) - least) > AGREEMENT * least:
        raise ReportError(f"{path}: the least energy {min(energies):g} V^2 ps is not {what}, {least:g} V^2 ps")


def grids(path, snm, vdd, top=1.0):
    try:
        return {pulse.name: dnm.amplitudes(pulse, snm, vdd, top=top) for pulse in dnm.SHAPES}
    except (TypeError, MeasureError) as error:
        raise ReportError(f"{path}: no amplitude grid from its hold SNM: {error}") from None


def read_member(path, entry, point, vdd, advice):
    """One variant of a family: the project's sizes and leakage, and a figure of every shape at the
    least entry of the standard grid."""
    if not isinstance(entry, dict):
        raise ReportError(f"{path}: a member of the family is {entry!r}, not a table")
    name = entry.get("name")
    for key in MEMBER_KEYS:
        if key not in entry:
            raise ReportError(f"{path}: {name} has no '{key}'")
    if not isinstance(entry["sizes"], dict) or any(not isinstance(size, list) or len(size) != 2
                                                   for size in entry["sizes"].values()):
        raise ReportError(f"{path}: the sizes of {name} are {entry['sizes']!r}, not W and L of each device")
    sizes = {device: tuple(size) for device, size in entry["sizes"].items()}
    project = (point["trial"], dict(point["sizes"]), point["leakage_pa"])
    if (entry["trial"], sizes, entry["leakage_pa"]) != project:
        raise ReportError(f"{path}: {name} is trial {entry['trial']} with {sizes}, where the project's family has "
                          f"trial {point['trial']} with {dict(point['sizes'])}; {advice}")
    snm = finite(entry["hold_snm_v"], path, f"the hold SNM of {name}")
    if not close(finite(entry["hold_snm_mv"], path, f"the hold SNM of {name}"), snm * 1e3, TAU_AGREEMENT):
        raise ReportError(f"{path}: {name} gives a hold SNM of {entry['hold_snm_mv']!r} mV and {snm!r} V")
    expected = grids(path, snm, vdd)
    figures, shapes = {}, {}
    for shape in ROWS:
        key = f"{shape}_v2ps"
        if key not in entry or shape not in entry["shapes"]:
            failures = "; ".join(entry["check_failures"]) or "it lists no failed check"
            raise ReportError(f"{path}: {name} has no {shape} DNM, so the family cannot be ranked ({failures})")
        found = entry["shapes"][shape]
        for field in SHAPE_KEYS:
            if field not in found:
                raise ReportError(f"{path}: the {shape} entry of {name} has no '{field}'")
        figures[shape] = finite(entry[key], path, f"the {shape} DNM of {name}")
        if figures[shape] != finite(found["energy_v2ps"], path, f"the {shape} energy of {name}"):
            raise ReportError(f"{path}: {name} gives a {shape} DNM of {entry[key]!r} and an energy of "
                              f"{found['energy_v2ps']!r} V^2 ps")
        grid = found["grid"]
        if len(grid) != len(expected[shape]) or any(not close(a, b) for a, b in zip(grid, expected[shape])):
            raise ReportError(f"{path}: the {shape} grid of {name} is {grid} V, not {expected[shape]} V from its "
                              f"hold SNM")
        if found["at_top"] is not (found["amplitude_v"] == grid[-1]):
            raise ReportError(f"{path}: the {shape} entry of {name} says at_top {found['at_top']!r} at "
                              f"{found['amplitude_v']!r} V, where the grid's top is {grid[-1]!r} V")
        shapes[shape] = found
    return Member(name, entry["trial"], sizes, float(entry["leakage_pa"]), float(entry["hold_snm_mv"]), figures,
                  shapes)


def read_family(path, record, kit, vdd, run, netlists, advice):
    """The twelve variants with their taus, checked against the project's family and each other."""
    entries = record["family"]
    if not isinstance(entries, list) or len(entries) != family.SIZE:
        count = len(entries) if isinstance(entries, list) else entries
        raise ReportError(f"{path}: the family has {count} members, not {family.SIZE}; {advice}")
    try:
        project, chosen_trial = family.family(kit), family.chosen_trial(kit)
    except family.FamilyError as error:
        raise ReportError(f"the project's family of {kit.name}: {error}") from None
    names = [entry.get("name") if isinstance(entry, dict) else entry for entry in entries]
    if names != list(project):
        raise ReportError(f"{path}: the family is {names}, not {list(project)}; {advice}")
    members = tuple(read_member(path, entry, project[entry["name"]], vdd, advice) for entry in entries)

    chosen = [member for member in members if member.trial == chosen_trial][0]
    if record["chosen"] != chosen.name:
        raise ReportError(f"{path} names {record['chosen']!r} as the chosen point, where trial {chosen_trial} is "
                          f"{chosen.name}")
    if chosen.sizes != chosen_sizes(kit):
        raise ReportError(f"{path}: the chosen point {chosen.name} has {chosen.sizes}, not the sizes of "
                          f"lw_bitcell, {chosen_sizes(kit)}")
    brackets = {(entry["bisections"], entry["bracket_ratio"]) for entry in entries}
    if len(brackets) != 1:
        raise ReportError(f"{path}: the members were searched with brackets {sorted(brackets)}, not one")
    (bisections, ratio), = brackets

    taus = {}
    for shape, key in TAUS.items():
        given = record["taus"].get(key) if isinstance(record["taus"], dict) else None
        given = finite(given, path, key)
        try:
            found = tau.kendall([tau.rounded(member.figures["rectangular"]) for member in members],
                                [tau.rounded(member.figures[shape]) for member in members])
        except MeasureError as error:
            raise ReportError(f"{path}: {key}: {error}") from None
        if abs(given - found) > TAU_AGREEMENT:
            raise ReportError(f"{path} gives {key} = {given!r}, where the family's figures give {found!r}")
        taus[shape] = given
    failures = [f"{entry['name']}: {failure}" for entry in entries for failure in entry["check_failures"]]
    return Family(path, run, netlists, members, record["chosen"], taus, bisections, ratio,
                  record["family_transients"], failures)


def read_bench(project, kit, run):
    """The signed-off cell's figures and tables and the schematic family, from the dnm bench of the run."""
    settings = configuration(project, kit.short_name)
    path = run / "spec" / "values.csv"
    values = read_values(path)
    names = [*ROWS.values(), *TAUS.values(), CHECK_ROW]
    rows = {name: collect(values, name, settings, path) for name in names}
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
    json_path = folder / "dnm.json"
    summary = read_json(json_path, BENCH_KEYS, ADVICE["bench"])
    finite(summary["hold_snm_v"], json_path, "the hold SNM")
    finite(summary["seconds"].get("whole") if isinstance(summary["seconds"], dict) else None, json_path,
           "the bench's whole time in seconds")
    check_hold_snm(path, values, where, summary)
    vdd = rows[CHECK_ROW].points[0].supply
    expected = grids(json_path, summary["hold_snm_v"], vdd)
    if len(summary["check_failures"]) != rows[CHECK_ROW].points[0].value:
        raise ReportError(f"{json_path} lists {len(summary['check_failures'])} failed checks where the "
                          f"{CHECK_ROW} row gives {rows[CHECK_ROW].points[0].value:g}")
    tables, figures = {}, {}
    for pulse in dnm.SHAPES:
        figures[pulse.name] = rows[ROWS[pulse.name]].points[0].value
        table_path = folder / f"dnm_{pulse.name}.csv"
        tables[pulse.name] = read_table(table_path)
        check_table(table_path, pulse, tables[pulse.name], expected[pulse.name], figures[pulse.name],
                    f"the {ROWS[pulse.name]} row")

    schematic = read_family(json_path, summary, kit, vdd, settings.name, "schematic netlists",
                            ADVICE["bench"])
    for entry in summary["family"]:
        if Path(entry.get("netlist", "")).parts[-3:] != ("spice", kit.name, f"{entry['name']}.spice"):
            raise ReportError(f"{json_path}: the bench measured {entry['name']} on {entry.get('netlist')!r}, not on "
                              f"its schematic in build/spice/{kit.name}")
    for shape, key in TAUS.items():
        if not close(rows[key].points[0].value, schematic.taus[shape]):
            raise ReportError(f"{path}: {key} is {rows[key].points[0].value:g}, where {json_path} gives "
                              f"{schematic.taus[shape]:.6g}")
    nominal = next(corner["vdd"] for corner in settings.corners if corner["name"] == where.split()[0])
    return dict(name=settings.name, netlist=netlists.pop(), where=where, vdd=vdd, nominal=nominal, figures=figures,
                check_failures=rows[CHECK_ROW].points[0].value, summary=summary, tables=tables, schematic=schematic)


def read_extracted(folder, kit, vdd, schematic):
    advice = ADVICE["extracted"]
    if not folder.is_dir():
        raise ReportError(f"{folder}: no make tau-extracted run there, and the report needs one; run make "
                          f"tau-extracted")
    path = folder / "dnm.json"
    record = read_json(path, EXTRACTED_KEYS, advice)
    extracted = read_family(path, record, kit, vdd, record["run"], record["netlists"], advice)
    if extracted.chosen != schematic.chosen:
        raise ReportError(f"{path} names {extracted.chosen} as the chosen point, where the bench names "
                          f"{schematic.chosen}")
    return extracted


def read_beyond(folder, vdd, summary):
    """The signed-off cell on grids to top_over_vdd times VDD, which must be the cell that the bench measured."""
    advice = ADVICE["beyond"]
    if not folder.is_dir():
        raise ReportError(f"{folder}: no make dnm-beyond run there, and the report needs one; run make dnm-beyond")
    path = folder / "dnm.json"
    record = read_json(path, BEYOND_KEYS, advice)
    top = finite(record["top_over_vdd"], path, "top_over_vdd")
    if record.get("trtol") is not None:
        finite(record["trtol"], path, "trtol")
    if not top > 1:
        raise ReportError(f"{path}: the grid's top is {top:g} VDD, which does not run past VDD")
    snm = finite(record["hold_snm_v"], path, "the hold SNM")
    if not abs(snm - summary["hold_snm_v"]) * 1e3 <= AGREEMENT_MV:
        raise ReportError(f"{path}: make dnm-beyond measured a hold SNM of {snm * 1e3:.4f} mV, where the dnm bench "
                          f"of the signoff run measured {summary['hold_snm_v'] * 1e3:.4f} mV, so it ran on another "
                          f"cell; {advice}")
    expected = grids(path, snm, vdd, top)
    tables, figures = {}, {}
    for pulse in dnm.SHAPES:
        entry = record["shapes"].get(pulse.name) if isinstance(record["shapes"], dict) else None
        if not isinstance(entry, dict) or "energy_v2ps" not in entry:
            raise ReportError(f"{path} gives no {pulse.name} DNM; {advice}")
        figures[pulse.name] = finite(entry["energy_v2ps"], path, f"the {pulse.name} DNM")
        table_path = folder / f"dnm_{pulse.name}.csv"
        tables[pulse.name] = read_table(table_path, advice)
        check_table(table_path, pulse, tables[pulse.name], expected[pulse.name], figures[pulse.name],
                    f"the {pulse.name} DNM of {path}")
    return Beyond(path, record["run"], record["netlists"], top, record, tables, figures)


def read(project, kit, run, extracted, beyond):
    """Every input of the dynamic part, checked, or a ReportError that names the file at fault."""
    bench = read_bench(Path(project), kit, Path(run))
    return Part(kit=kit, **bench,
                extracted=read_extracted(Path(extracted), kit, bench["vdd"], bench["schematic"]),
                beyond=read_beyond(Path(beyond), bench["vdd"], bench["summary"]))


# Plots

def critical(rows):
    return [row for row in rows if row.status == dnm.CRITICAL]


def least_row(rows):
    """The critical row of least energy, the first of equals."""
    found = critical(rows)
    best = found[0]
    for row in found[1:]:
        if row.energy < best.energy:
            best = row
    return best


def peak_plot(tables, quantity, title, marks):
    """Critical duration (s) or critical energy (V^2 ps) against the pulse's peak, for every shape,
    with vertical lines at the peaks that `marks` names."""
    with style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
        axes = figure.add_subplot()
        for pulse, marker in zip(dnm.SHAPES, "osd"):
            rows = critical(tables[pulse.name])
            axes.plot([row.peak for row in rows], [getattr(row, quantity) for row in rows], marker=marker,
                      label=pulse.name)
        for (label, peak), line in zip(marks, (":", "--")):
            axes.axvline(peak, color="grey", linestyle=line, label=label)
        axes.set_yscale("log")
        axes.set_xlabel("pulse peak (V)")
        axes.set_ylabel({"duration": "critical duration tn (s)", "energy": "critical energy (V^2 ps)"}[quantity])
        axes.set_title(title)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
        figure.tight_layout()
        return png(figure)


def family_plot(group, title):
    """Each shape's DNM against the hold SNM over the family, with the chosen point ringed."""
    with style.context("default"):
        figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
        axes = figure.add_subplot()
        chosen = group.chosen_member()
        for shape, marker in zip(ROWS, "osd"):
            axes.plot([member.hold_snm for member in group.members],
                      [member.figures[shape] for member in group.members], marker=marker, linestyle="none",
                      label=shape)
        axes.plot([chosen.hold_snm] * len(ROWS), [chosen.figures[shape] for shape in ROWS], marker="o",
                  markersize=13, markerfacecolor="none", markeredgecolor="black", linestyle="none",
                  label=f"chosen, {chosen.name}")
        axes.set_yscale("log")
        axes.set_xlabel("hold SNM at 0.6 V, tt (mV)")
        axes.set_ylabel("DNM (V^2 ps)")
        axes.set_title(title)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize="small")
        figure.tight_layout()
        return png(figure)


def plots(part):
    """{file name: PNG bytes} of the dynamic part."""
    title = KIT_TITLES.get(part.kit.name, part.kit.name)
    hold = [("hold SNM", part.summary["hold_snm_v"])]
    return {
        "dnm_duration.png": peak_plot(part.tables, "duration", f"{title} bitcell at {point_text(part.where)}", hold),
        "dnm_energy.png": peak_plot(part.tables, "energy", f"{title} bitcell at {point_text(part.where)}", hold),
        "dnm_family.png": family_plot(part.schematic, f"{title} variants, schematic, at {point_text(part.where)}"),
        "dnm_beyond.png": peak_plot(part.beyond.tables, "energy", f"{title} bitcell, peaks to {part.beyond.top:g} VDD",
                                    [*hold, ("VDD", part.vdd)]),
    }


# Document

def shown(value):
    # four significant digits, never in exponent form
    return f"{float(f'{value:.4g}'):g}" if value < 1e6 else f"{value:.4g}"


def digits(value, count=DIGITS):
    """A value to `count` significant digits, never in exponent form."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, count - 1 - math.floor(math.log10(abs(value))))}f}"


def seconds(value):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if value >= scale:
            return f"{shown(value / scale)} {unit}"
    return f"{value:.3g} s"


def percent(value):
    return f"{value * 100:.0f}%" if value >= 0.095 else f"{value * 100:.1f}%"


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


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def ties(group):
    """For each shape, the groups of members whose DNMs agree to the printed digits."""
    found = []
    for shape in ROWS:
        printed = {}
        for member in group.members:
            printed.setdefault(tau.rounded(member.figures[shape]), []).append(member)
        found += [(shape, members) for members in printed.values() if len(members) > 1]
    return found


def same_search(members, shape):
    """The amplitude and critical duration at which every member's least entry lies, or None."""
    searched = {(member.shapes[shape]["amplitude_v"], member.shapes[shape]["duration_s"]) for member in members}
    return searched.pop() if len(searched) == 1 else None


def tie_lines(group):
    groups = ties(group)
    if not groups:
        return paragraph(f"No two members share a DNM to {DIGIT_WORDS} digits. The taus are tau-b, which counts "
                         f"ties.")
    lines = []
    for shape, members in groups:
        names = listed(f"``{member.name}``" for member in members)
        text = (f"The {shape} DNMs of {names} are equal to {DIGIT_WORDS} digits, "
                f"{digits(members[0].figures[shape])} V^2 ps.")
        search = same_search(members, shape)
        if search:
            formula = {"rectangular": "Vn^2 tn", "triangular": "Vn^2 tn / 3"}.get(shape)
            text += (f" {'Both' if len(members) == 2 else 'All'} searches ended at {search[0]:.6g} V in the same "
                     f"bracket of the quantised search, with tn = {seconds(search[1])}")
            text += f", and the {shape} energy is {formula}." if formula else "."
        lines += paragraph(text)
    return lines + paragraph(
        f"The taus are tau-b, which counts ties, and every figure is ranked as printed, to {DIGIT_WORDS} digits, "
        f"so these members tie although the integrals of their own exported waveforms differ further down.")


def hazard_lines(group, what, onward=""):
    at_top = group.at_top()
    total = len(group.members) * len(ROWS)
    if len(at_top) == total:
        return paragraph(
            f"Every DNM of {what} lies at the grid's top amplitude, a peak of VDD. So the ranking is a ranking of "
            f"the cells' speed at full drive, not of a minimum inside the grid.{onward}")
    return paragraph(f"{len(at_top)} of the {total} DNMs of {what} lie at the grid's top amplitude, and the rest "
                     f"inside it.")


def failure_lines(failures, what):
    if not failures:
        return paragraph(f"The checks of {what} found no failure.")
    return paragraph(f"The checks of {what} failed {len(failures)} times: " + "; ".join(failures) + ".")


def family_table(group, sizes=True):
    header = ["Variant", "Trial"]
    if sizes:
        header += ["PD W/L (um)", "PU W/L (um)", "PG W/L (um)", "Leakage (pA)"]
    header += ["Hold SNM (mV)", *(f"{shape} DNM (V^2 ps)" for shape in ROWS)]
    body = []
    for member in group.members:
        cells = [f"{member.name}, chosen" if member.name == group.chosen else member.name, str(member.trial)]
        if sizes:
            cells += [f"{member.sizes[device][0]:g}/{member.sizes[device][1]:g}" for device in DEVICES]
            cells.append(f"{member.leakage:g}")
        cells.append(f"{member.hold_snm:.2f}")
        cells += [digits(member.figures[shape]) for shape in ROWS]
        body.append(cells)
    return table(header, body)


def method_lines(part):
    summary = part.summary
    lines = heading("Dynamic noise margin", "-")
    lines += paragraph(
        f"We measure how much transient noise the cell survives in retention, at {point_text(part.where)}, by the "
        f"energy method of the paper \"SRAM Stability Metric under Transient Noise\" (Vătăjelu and others, "
        f"sections II and III). The ``dnm`` bench opens the storage loop of the cell and puts equal and opposite "
        f"noise sources at the two inverter inputs, so that the noise pushes the held state towards a flip, just "
        f"as the static SNM is defined. For a pulse shape and an amplitude Vn, a bisection on the duration factor "
        f"tn finds the shortest pulse that flips the cell. Its critical energy is the integral of the noise "
        f"squared from the pulse start to the moment when Q and QB cross for good. The DNM of a shape is the least "
        f"critical energy over ten amplitudes, which run from 1.05 times the hold SNM to VDD as the pulse's peak. "
        f"The DNM figures are stretch rows of the specification and gate nothing, while ``{CHECK_ROW}`` is "
        f"binding.")
    lines += table(["Shape", "Waveform", "Peak over Vn"], [
        ["rectangular", "Vn for tn at half height, with edges of 1% of tn", "1"],
        ["triangular", "rising to Vn over tn/2 and back over tn/2", "1"],
        ["exponential", "Vn (exp(-t/5tn) - exp(-t/tn))", f"{dnm.SHAPES[2].peak:.3f}, at t = 1.25 ln5 tn"]])
    lines += paragraph(
        f"Each amplitude's bracket runs from 1 ps to 10 us. Both ends are simulated first, and a bracket that does "
        f"not flip at 10 us, or flips at 1 ps, is recorded and gives no figure. Otherwise {summary['bisections']} "
        f"bisections on a logarithmic scale narrow it to a ratio of {summary['bracket_ratio']:g}. Every transient "
        f"runs for the pulse plus 5 tn and at least {dnm.SHORTEST_RUN * 1e6:g} us, because at 0.6 V a cell left "
        f"near its saddle point settles in a time set by its leakage-level currents, tens of microseconds for a "
        f"low-leakage cell. The pulse itself is sampled at a hundred points at least, and the solver runs at "
        f"reltol 1e-5, since the default 1e-3 moves the critical duration by about 2%. The whole search of a cell "
        f"runs in one ngspice control script, so the models load once.")
    lines += paragraph(
        "The same run counts its failed checks. Amplitudes at 0.5 and 0.95 times the hold SNM must hold the cell "
        "through a 10 us pulse, the critical duration must fall as the amplitude rises, the rectangular energy "
        "from the exported waveform must equal Vn^2 tn within 1%, each table must hold its ten amplitudes, each "
        "DNM must be the least entry of its table, and the opened cell at Vn = 0 must hold the closed cell's "
        "levels within 1 mV.")
    return lines


def cell_lines(part, folder):
    title = KIT_TITLES.get(part.kit.name, part.kit.name)
    summary = part.summary
    run = f"``{part.name}``"
    disturbed = {"q_low": "Q low", "q_high": "Q high"}.get(summary["disturbed"], summary["disturbed"])
    lines = heading("DNM of the signed-off cell", "-")
    lines += paragraph(
        f"The run {run} ran the bench on {NETLISTS.get(part.netlist, f'the {part.netlist}')} of ``lw_bitcell`` "
        f"at {point_text(part.where)}. The closed cell's hold SNM there is {summary['hold_snm_v'] * 1e3:.1f} mV, "
        f"and the smaller lobe belongs to the state with {disturbed}, so that is the state the noise pushes. The "
        f"cell's search took {summary['transients']} transients, and the variants' searches below another "
        f"{part.schematic.transients}. The bench took {summary['seconds']['whole']:g} s in all, and "
        f"``{CHECK_ROW}`` counted {part.check_failures:g} failed checks over the cell and its variants.")

    body = []
    for pulse in dnm.SHAPES:
        rows = part.tables[pulse.name]
        least = least_row(rows)
        body.append([pulse.name, digits(part.figures[pulse.name]), f"{least.amplitude:.4g} ({least.peak:.4g})",
                     seconds(least.duration), place(rows, least)])
    lines += table(["Shape", "DNM (V^2 ps)", "at amplitude, peak (V)", "critical tn", "where in the grid"], body)

    missing = [(pulse.name, row) for pulse in dnm.SHAPES for row in part.tables[pulse.name]
               if row.status != dnm.CRITICAL]
    if missing:
        lines += paragraph("Some amplitudes gave no critical duration and so no figure: " + "; ".join(
            f"{name} at {row.amplitude:.4g} V (peak {row.peak:.4g} V), {STATUS_WORDS[row.status]}"
            for name, row in missing) + ".")
        rectangle = part.tables["rectangular"][0]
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

    lines += figure_block(f"{folder}/dnm_duration.png", f"Critical duration against peak, {title}",
                          f"Critical duration against the pulse's peak for the three shapes on {title}, from "
                          f"``spec/dnm`` of the run {run}.")
    lines += figure_block(f"{folder}/dnm_energy.png", f"Critical energy against peak, {title}",
                          f"Critical energy against the pulse's peak on {title}, from ``spec/dnm`` of the run {run}. "
                          f"The least point of each curve is its DNM.")

    lines += heading("Against the paper's Table 1", "-")
    ours = min(part.figures.values())
    rectangle = least_row(part.tables["rectangular"])
    share = part.nominal / part.vdd
    supply = SUPPLY_WORDS.get(round(share)) if abs(share - round(share)) < 1e-9 else None
    supply = supply or f"{1 / share:.2g} times"
    lines += paragraph(
        f"Table 1 of the paper gives least DNMs of {min(PAPER_LEAST.values()):g} to {max(PAPER_LEAST.values()):g} "
        f"x 10^-12 V^2 s, that is V^2 ps, for cells in a 45 nm predictive model with their thresholds varied. Our "
        f"least figure on {title} is {digits(ours)} V^2 ps from the run {run}, about "
        f"{shown(float(f'{ours / max(PAPER_LEAST.values()):.2g}'))} to "
        f"{shown(float(f'{ours / min(PAPER_LEAST.values()):.2g}'))} times as large. The two are not comparable "
        f"cells. Ours holds its data at {part.vdd:g} V, {supply} the {title} supply of "
        f"{part.nominal:g} V, where "
        f"the devices carry far less current, and its critical rectangular pulse at the DNM lasts "
        f"{seconds(rectangle.duration)}. The paper offers the metric for ranking cells under one setup, not as "
        f"an absolute figure.")
    return lines


def variant_lines(part):
    group = part.schematic
    run = f"``{part.name}``"
    lines = heading("Sized variants", "-")
    lines += paragraph(
        f"A DNM is worth most if it ranks cells, so the bench also measures twelve sized variants, "
        f"``lw_bitcell_v01`` to ``lw_bitcell_v12``, and we compare the rankings that the three shapes give. The "
        f"variants are picked from the sizing study's Pareto set by a fixed rule, the chosen point and eleven "
        f"more at evenly spaced ranks of standby leakage over the other members, from least to greatest, and "
        f"they are numbered in order of leakage. In CI the bench measures them on their schematic netlists, "
        f"rendered by the same template as the schematic of ``lw_bitcell``, and not on extracted layouts. Their "
        f"searches are coarser than the signed-off cell's, {group.bisections} bisections to a bracket ratio of "
        f"{group.ratio:g}.")
    lines += paragraph(
        f"The table gives each variant's sizes and its standby leakage at 0.6 V and tt from the sizing study, "
        f"and its hold SNM and DNMs at {point_text(part.where)} from ``spec/dnm`` of the run {run}. The chosen "
        f"point is ``{group.chosen}``, whose schematic is the signed-off cell's.")
    lines += family_table(group)
    lines += paragraph(
        f"Over the twelve, Kendall's tau of the triangular DNM against the rectangular one is "
        f"{group.taus['triangular']:.3f}, and of the double exponential DNM {group.taus['exponential']:.3f}. A tau "
        f"of 1 means that two shapes rank the cells alike, and 0 that one ranking says nothing of the other.")
    lines += tie_lines(group)
    lines += hazard_lines(group, "the family", " The grid past VDD below shows where the least energy of the "
                                                       "signed-off cell lies when the peak may rise further.")
    lines += failure_lines(group.failures, "the variants")
    return lines


def extracted_lines(part):
    schematic, extracted = part.schematic, part.extracted
    lines = heading("Extracted variants", "-")
    lines += paragraph(
        f"Since CI measures the variants on their schematics, ``make tau-extracted`` measures the same twelve "
        f"outside CI on netlists {extracted.netlists}, with the models of the last signoff run and the "
        f"search of the bench, {extracted.bisections} bisections to a ratio of {extracted.ratio:g}. Every figure "
        f"of this section comes from the run ``{extracted.run}``, and the sizes and leakage are those of the table "
        f"above.")
    lines += family_table(extracted, sizes=False)
    apart = max(abs(first.hold_snm - second.hold_snm) for first, second in zip(schematic.members, extracted.members))
    if apart < 0.005:
        lines += paragraph("Each variant's hold SNM equals its schematic's to the printed digits.")
    else:
        lines += paragraph(f"The hold SNMs differ from the schematic ones by up to {apart:.2f} mV.")
    ratios = [extracted_member.figures["rectangular"] / member.figures["rectangular"]
              for member, extracted_member in zip(schematic.members, extracted.members)]
    lines += paragraph(
        f"Extraction moves the DNMs themselves. The extracted rectangular DNM is {min(ratios):.2f} to "
        f"{max(ratios):.2f} times the schematic one over the twelve. {NETLIST_DIFFERENCES.get(part.kit.name, '')}"
        f"We have not measured which of these moves each figure.")
    lines += paragraph("The taus of the two families stand side by side below.")
    lines += table(["Tau against the rectangular DNM", f"schematic, ``{schematic.run}``",
                    f"extracted, ``{extracted.run}``"],
                   [[f"tau_{shape}", f"{schematic.taus[shape]:.3f}", f"{extracted.taus[shape]:.3f}"]
                    for shape in RANKED])
    body = []
    for shape in ROWS:
        try:
            found = tau.kendall([tau.rounded(member.figures[shape]) for member in schematic.members],
                                [tau.rounded(member.figures[shape]) for member in extracted.members])
        except MeasureError as error:
            raise ReportError(f"{extracted.path}: the {shape} rankings: {error}") from None
        body.append([shape, f"{found:.3f}"])
    lines += paragraph("For each shape, Kendall's tau between the schematic and the extracted ranking of the "
                       "twelve tells how far extraction reorders the cells.")
    lines += table(["Shape", "Tau, schematic against extracted"], body)
    lines += tie_lines(extracted)
    lines += hazard_lines(extracted, "the extracted family")
    lines += failure_lines(extracted.failures, "the extracted variants")
    return lines


def spread_lines(part, folder):
    group = part.schematic
    title = KIT_TITLES.get(part.kit.name, part.kit.name)
    run = f"``{part.name}``"
    chosen = group.chosen_member()
    members = group.members
    lines = heading("Static against dynamic", "-")
    lines += paragraph(
        f"The bench also gives the hold SNM at {point_text(part.where)} of the same twelve schematic netlists, "
        f"from the butterfly of each closed cell. We take the spread of a figure over the family as its greatest "
        f"less its least, over the chosen point's value. Every figure here comes from the run {run}.")
    figures = {"hold SNM (mV)": [member.hold_snm for member in members]}
    figures.update({f"{shape} DNM (V^2 ps)": [member.figures[shape] for member in members] for shape in ROWS})
    chosen_values = [chosen.hold_snm, *(chosen.figures[shape] for shape in ROWS)]
    spreads = {}
    body = []
    for (name, values), value in zip(figures.items(), chosen_values):
        try:
            spreads[name] = tau.spread(values, value)
        except MeasureError as error:
            raise ReportError(f"{group.path}: the spread of the {name}: {error}") from None
        shown_value = (lambda number: f"{number:.2f}") if name.startswith("hold") else digits
        body.append([name, shown_value(min(values)), shown_value(max(values)), shown_value(value),
                     percent(spreads[name])])
    lines += table(["Figure", "least", "greatest", "chosen point", "spread"], body)

    snm = spreads["hold SNM (mV)"]
    dnms = {shape: spreads[f"{shape} DNM (V^2 ps)"] for shape in ROWS}
    wider = [shape for shape, value in dnms.items() if value > snm]
    text = (f"The paper (section IV, its Fig. 5) finds that over a family of cells with other transistor widths "
            f"the DNM spreads {PAPER_SPREAD['dnm']:.0%} where the SNM spreads {PAPER_SPREAD['snm']:.0%}, "
            f"{PAPER_SPREAD['dnm'] / PAPER_SPREAD['snm']:.1f} times as widely, each as the greatest less the least "
            f"over the reference cell's figure, as we take it. "
            f"Over our family the hold SNM spreads {percent(snm)} and the DNM "
            f"{percent(min(dnms.values()))} to {percent(max(dnms.values()))}")
    if snm > 0:
        ratios = [value / snm for value in dnms.values()]
        text += f", {min(ratios):.1f} to {max(ratios):.1f} times as widely"
    if len(wider) == len(dnms):
        text += ". So our cells agree with the paper that the DNM tells cells apart far more than the SNM does."
    elif not wider:
        text += ". So our cells do not agree with the paper: no shape's DNM spreads more than the hold SNM."
    else:
        text += (f". So our cells agree with the paper only for the {listed(wider)} "
                 f"{'pulse' if len(wider) == 1 else 'pulses'}.")
    lines += paragraph(text)
    try:
        against = tau.kendall([tau.rounded(member.hold_snm) for member in members],
                              [tau.rounded(member.figures["rectangular"]) for member in members])
    except MeasureError as error:
        raise ReportError(f"{group.path}: hold SNM against rectangular DNM: {error}") from None
    lines += paragraph(
        f"Kendall's tau between the hold SNM and the rectangular DNM over the twelve is {against:.3f}, where 1 would "
        f"mean that the static figure ranks the cells as the dynamic one does.")
    lines += figure_block(f"{folder}/dnm_family.png", f"DNM against hold SNM of the variants, {title}",
                          f"Each shape's DNM against the hold SNM of the twelve variants' schematics on {title}, "
                          f"with the chosen point ringed, from ``spec/dnm`` of the run {run}.")
    return lines


def tolerance(record):
    """The sentence that names a truncation tolerance other than ngspice's default, if the run set one."""
    if record.get("trtol") is None:
        return ""
    return (f" Its searches run with ngspice's truncation tolerance trtol at {record['trtol']:g}, where the bench "
            f"keeps the default of 7, since at the default one transient of the SG13G2 run stopped with a time "
            f"step too small.")


def beyond_lines(part, folder):
    beyond = part.beyond
    title = KIT_TITLES.get(part.kit.name, part.kit.name)
    run = f"``{beyond.run}``"
    lines = heading("Beyond the grid", "-")
    lines += paragraph(
        f"The grid of every DNM above ends at VDD. To see where the least energy lies when the peak may rise "
        f"further, ``make dnm-beyond`` searches {beyond.netlists} again, on grids whose top peak is "
        f"{beyond.top:g} VDD, {beyond.top * part.vdd:g} V, with ten amplitudes each and the cell's search of "
        f"{beyond.summary['bisections']} bisections. Every figure of this section comes from the run {run}. The "
        f"specification's rows and the bench keep their grid up to VDD, so this run changes none of the figures "
        f"above.{tolerance(beyond.summary)}")
    body, places = [], []
    for pulse in dnm.SHAPES:
        rows = beyond.tables[pulse.name]
        least = least_row(rows)
        places.append((pulse.name, place(rows, least), least.peak))
        body.append([pulse.name, digits(beyond.figures[pulse.name]), f"{least.amplitude:.4g} ({least.peak:.4g})",
                     seconds(least.duration), places[-1][1], digits(part.figures[pulse.name])])
    lines += table(["Shape", "least energy (V^2 ps)", "at amplitude, peak (V)", "critical tn", "where in the grid",
                    "DNM to VDD (V^2 ps)"], body)
    lines += paragraph(beyond_text(places, part.vdd, beyond.top))
    missing = [(pulse.name, row) for pulse in dnm.SHAPES for row in beyond.tables[pulse.name]
               if row.status != dnm.CRITICAL]
    if missing:
        lines += paragraph("Some amplitudes gave no critical duration: " + "; ".join(
            f"{name} at a peak of {row.peak:.4g} V, {STATUS_WORDS[row.status]}" for name, row in missing) + ".")
    for failure in beyond.summary["check_failures"]:
        lines += paragraph(f"Failed check: {failure}.")
    lines += figure_block(f"{folder}/dnm_beyond.png", f"Critical energy against peak to {beyond.top:g} VDD, {title}",
                          f"Critical energy against the pulse's peak on grids to {beyond.top:g} VDD on {title}, "
                          f"from the run {run}.")
    return lines


def beyond_text(places, vdd, top):
    """Where each shape's least energy lies on the grid past VDD, from (shape, place, peak) of each."""
    if all(where == "top end" for _, where, _ in places):
        return (f"The least energy of every shape lies at the top end of this grid as well, a peak of {top * vdd:g} "
                f"V. So even up to {top:g} VDD no shape's least energy lies inside the grid, and each DNM on the grid "
                f"to VDD is set by where that grid ends.")
    words = [f"The {name} pulse's least energy lies {PLACE_WORDS[where]}, at a peak of {peak:.4g} V or "
             f"{peak / vdd:.3g} VDD." for name, where, peak in places]
    above = [name for name, _, peak in places if peak > vdd]
    if above:
        words.append(f"For the {listed(above)} {'pulse' if len(above) == 1 else 'pulses'} the least energy lies "
                     f"above VDD, so the DNM on the grid to VDD is set by where that grid ends.")
    return " ".join(words)


def section(part, folder):
    """The lines of the dynamic part, with its plots in the folder named `folder` beside the document."""
    return [*method_lines(part), *cell_lines(part, folder), *variant_lines(part), *extracted_lines(part),
            *spread_lines(part, folder), *beyond_lines(part, folder)]
