"""The DNM search of a set of cells, each in run folders of its own.

For every cell we open the storage loop of its netlist, run the static deck for its hold SNM and
held levels, then the search deck of every pulse shape, and judge each shape's table by the same
checks. All static decks run first and then all searches, each batch over as many ngspice processes
as the caller allows, one thread each.
"""

import csv
import time
from dataclasses import dataclass, field
from pathlib import Path

from lapwing import sim
from lapwing.measure import MeasureError, dnm, tau
from lapwing.measure.bench import butterfly_curves
from lapwing.measure.butterfly import butterfly
from lapwing.netlist.dnm import RESULTS, search_deck, static_deck
from lapwing.netlist.opened import open_storage_loop
from lapwing.sizing import family

RANKED = ("triangular", "exponential")


@dataclass(frozen=True)
class Cell:
    label: str
    netlist: Path
    subcircuit: str
    folder: Path
    ratio: float = dnm.CELL_RATIO


@dataclass
class Measured:
    cell: Cell
    hold_snm: float
    disturbed: str
    grid: dict
    bisections: int
    transients: int = 0
    best: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def figures(self):
        """Each shape's DNM in V^2 ps, for the shapes that have one."""
        return {name: entry.energy * 1e12 for name, entry in self.best.items()}

    def summary(self):
        return {"label": self.cell.label, "netlist": str(self.cell.netlist), "hold_snm_v": self.hold_snm,
                "disturbed": self.disturbed, "bracket_ratio": self.cell.ratio, "bisections": self.bisections,
                "transients": self.transients, "check_failures": self.failures, "notes": self.notes,
                "shapes": {name: {"amplitude_v": entry.amplitude, "duration_s": entry.duration,
                                  "energy_v2ps": entry.energy * 1e12, "grid": self.grid[name],
                                  "at_top": entry.amplitude == self.grid[name][-1]}
                           for name, entry in self.best.items()}}


def plan(snm, vdd, top):
    grid = {pulse.name: dnm.amplitudes(pulse, snm, vdd, top=top) for pulse in dnm.SHAPES}
    checks = {pulse.name: dnm.check_amplitudes(pulse, snm) for pulse in dnm.SHAPES}
    return grid, checks


def write_table(path, pulse, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(dnm.TABLE_COLUMNS)
        for row in rows:
            each = row.entry
            figures = [f"{each.duration:.6g}", f"{each.low:.6g}", f"{each.flip:.6g}",
                       f"{each.energy * 1e12:.6g}"] if each else ["", "", "", ""]
            writer.writerow([f"{row.amplitude:.6g}", f"{row.amplitude * pulse.peak:.6g}", row.search.status, *figures])


def opened_name(cell):
    return f"{cell.subcircuit}_open"


def measure(kit, cells, header, vdd, workers=None, top=1.0, trtol=None):
    """Measured results of every cell, in the order given, with the batches' wall times in seconds.
    top is the grid's highest peak in units of VDD, and trtol, where given, ngspice's truncation tolerance
    in the searches."""
    cells = list(cells)
    header = Path(header).resolve()
    statics, opened = [], {}
    for cell in cells:
        cell.folder.mkdir(parents=True, exist_ok=True)
        opened[cell.label] = cell.folder.resolve() / "opened.spice"
        opened[cell.label].write_text(open_storage_loop(Path(cell.netlist).read_text(), kit.nfet, kit.pfet,
                                                        cell.subcircuit, opened_name(cell)))
        statics.append(sim.Run(f"dnm static {cell.label}", cell.folder / "static", "dnm_static.spice",
                               static_deck(header, Path(cell.netlist).resolve(), opened[cell.label],
                                           cell.subcircuit, opened_name(cell))))

    # hold SNM and the held levels at Vn = 0
    started = time.monotonic()
    sim.run_all(kit, statics, workers=workers)
    measured, searches = [], []
    for cell in cells:
        static = cell.folder / "static"
        lobes = butterfly(*butterfly_curves(static, "dnm"), vdd)
        grid, checks = plan(lobes.snm, vdd, top)
        result = Measured(cell, lobes.snm, lobes.worst, grid, dnm.bisections(cell.ratio))
        result.failures += dnm.level_failures(static)
        measured.append(result)

        # critical durations of every shape, disturbing the state with the smaller lobe
        state = 0 if lobes.worst == "q_low" else 1
        search = cell.folder / "search"
        search.mkdir(exist_ok=True)
        (search / RESULTS).unlink(missing_ok=True)
        searches.append(sim.Run(f"dnm search {cell.label}", search, "dnm_search.spice",
                                search_deck(header, opened[cell.label], vdd, state, grid, checks,
                                            opened_name(cell), result.bisections, trtol)))
    searched = time.monotonic()
    sim.run_all(kit, searches, workers=workers)
    seconds = {"static": round(searched - started, 1), "search": round(time.monotonic() - searched, 1)}

    for result in measured:
        judge(result, vdd)
    return measured, seconds


def judge(result, vdd):
    """Reads one cell's search, writes its tables and adds its failed checks."""
    cell = result.cell
    search = cell.folder / "search"
    state = 0 if result.disturbed == "q_low" else 1
    recorded = dnm.read_results(search / RESULTS)
    result.transients = recorded.transients
    for pulse in dnm.SHAPES:
        results = recorded.shapes[pulse.name]
        rows = dnm.table(search, pulse, results, vdd, state)
        found = dnm.entries(rows)
        best = dnm.least(found) if found else None
        result.rows[pulse.name] = rows
        write_table(cell.folder / f"dnm_{pulse.name}.csv", pulse, rows)
        result.failures += dnm.check_no_flip(pulse, results.checks, result.hold_snm)
        result.failures += dnm.check_table(pulse, rows, result.grid[pulse.name], best.energy if best else None)
        if pulse.name == "rectangular":
            result.failures += dnm.check_rectangular(found)
        result.notes += [f"{pulse.name} at {row.describe()}, no figure" for row in rows
                         if row.search.status in (dnm.NO_FLIP, dnm.FLOOR_FLIP)]
        if best is not None:
            result.best[pulse.name] = best


def failures(members, signed=None):
    """The failed checks of the signed-off cell, where there is one, and of every member, each member's
    named."""
    named = [f"{result.cell.label}: {failure}" for result in members for failure in result.failures]
    return (signed.failures if signed else []) + named


def variants(kit, netlists, folder):
    """The family's cells, each read from NAME.spice in the folder `netlists`, with run folders under
    folder/family."""
    cells = []
    for name in family.family(kit):
        netlist = Path(netlists) / f"{name}.spice"
        if not netlist.is_file():
            raise MeasureError(f"{netlist}: missing, so the family cannot be measured")
        cells.append(Cell(name, netlist, name, Path(folder) / "family" / name, dnm.FAMILY_RATIO))
    return cells


def family_summary(kit, measured):
    """The family's entries, with sizes, leakage, hold SNM and DNM of each shape, and Kendall's tau
    of each ranked shape against the rectangular DNM over the family. A tau is None where a member
    lacks a figure, and that member's failed checks say why."""
    members = family.family(kit)
    if [result.cell.label for result in measured] != list(members):
        raise MeasureError(f"the measured cells {[result.cell.label for result in measured]} are not the family "
                           f"{list(members)}")
    described = []
    for result in measured:
        point = members[result.cell.label]
        described.append({"name": result.cell.label, "trial": point["trial"], "sizes": point["sizes"],
                          "leakage_pa": point["leakage_pa"], **result.summary(),
                          "hold_snm_mv": result.hold_snm * 1e3,
                          **{f"{name}_v2ps": value for name, value in result.figures().items()}})
    taus = {f"tau_{name}": tau.against(described, "rectangular_v2ps", f"{name}_v2ps") for name in RANKED}
    chosen = [each["name"] for each in described if each["trial"] == family.chosen_trial(kit)]
    return {"family": described, "taus": taus, "chosen": chosen[0],
            "family_transients": sum(result.transients for result in measured)}
