"""Static figures of a population of bitcell sizings at the kit's corners.

Every candidate is rendered from the lw_bitcell template under a name of its own, and a group of
them shares one deck per corner for the butterflies and the standby current, since a forced node
leaves every other node one solution. The write sweeps cannot be shared, so each candidate gets a
small write deck of its own at each corner, run by the same runner. The figures are measured by the
same code as the signed-off benches, and each figure's worst corner is picked by
lapwing.measure.corners.
"""

import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lapwing import kits, sim
from lapwing.devices import DeviceSizeError, check_size
from lapwing.measure import MeasureError
from lapwing.measure.bench import butterfly_curves, held_state, write_sweeps
from lapwing.measure.butterfly import butterfly
from lapwing.measure.corners import worst_corner
from lapwing.measure.leakage import standby
from lapwing.measure.write import FLOOR, write_margin
from lapwing.netlist import environment, schematic

ROOT = Path(__file__).resolve().parent.parent.parent
HOLD_BENCH = ROOT / "benches" / "hold.spice"
DECK = "population.spice"

# Candidates in one population deck. Each point of a shared sweep iterates until its slowest cell
# converges, so larger groups cost more per candidate: at SKY130 tt a candidate took 0.29 s of core
# time in groups of 4, 0.35 s in groups of 8 and 1.29 s in one group of 64, in a probe at 7fd964f.
GROUP = 4
WRITE_DECK = "write.spice"

DEVICES = ("pd", "pu", "pg")
SKEWED = ("pd_right", "pu_right", "pg_right")


class EvaluationError(ValueError):
    """An evaluation that was refused or could not finish."""


@dataclass(frozen=True)
class Figure:
    name: str
    row: str
    unit: str
    scale: float


# Each figure follows a row of the specification, which gives its sense and, for the retention
# figures, its supply.
FIGURES = {figure.name: figure for figure in (
    Figure("hold_snm", "hold_snm", "mV", 1e3),
    Figure("read_snm", "read_snm", "mV", 1e3),
    Figure("write_margin", "write_margin", "mV", 1e3),
    Figure("retention_snm", "hold_snm_retention_corners", "mV", 1e3),
    Figure("leakage", "standby_leakage", "pA", 1e12),
)}
FIGURE_NAMES = tuple(FIGURES)


@dataclass(frozen=True)
class Unmeasured:
    """A figure that a candidate's own curves do not give, such as the write margin of a cell
    that reading destroys. It is never a number."""
    reason: str


@dataclass(frozen=True)
class Specification:
    corners: tuple
    rows: dict
    retention: float

    def sense(self, figure):
        row = self.rows[figure.row]
        found = [key for key in ("min", "max") if key in row]
        if len(found) != 1:
            raise EvaluationError(f"row {figure.row} has no single limit to give its sense")
        return found[0]


def specification(kit):
    """Corners and rows of the kit's locked limits file."""
    path = ROOT / "signoff" / f"lapwing_{kit.short_name}.limits.toml"
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise EvaluationError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise EvaluationError(f"{path}: {error}") from None
    corners = tuple(table.get("corner", []))
    if not corners:
        raise EvaluationError(f"{path} names no corner")
    rows = {row["name"]: row for row in table.get("spec", [])}
    missing = sorted({figure.row for figure in FIGURES.values()} - set(rows))
    if missing:
        raise EvaluationError(f"{path} has no row {', '.join(missing)}")
    supplies = {rows[FIGURES[name].row].get("at", {}).get("vdd") for name in ("retention_snm", "leakage")}
    if len(supplies) != 1 or None in supplies:
        raise EvaluationError(f"{path}: the retention rows do not share one supply")
    return Specification(corners, rows, supplies.pop())


def bench_settings():
    """The hold bench's solver options and sweep step, which every candidate shares. The bench lowers
    gmin for the leakage figure, so a deck with the default would read about 0.6 pA high at 0.6 V."""
    text = HOLD_BENCH.read_text()
    options = re.findall(r"(?m)^\.option .*$", text)
    steps = set(re.findall(r"(?m)^dc vq\S* 0 \S+ (\S+)$", text))
    if len(options) != 1 or len(steps) != 1:
        raise EvaluationError(f"{HOLD_BENCH}: expected one .option line and one sweep step")
    return options[0], steps.pop()


def check_candidate(kit, index, candidate):
    if not isinstance(candidate, dict):
        raise EvaluationError(f"candidate {index}: {candidate!r} is not a mapping of device to size")
    unknown = sorted(set(candidate) - set(DEVICES) - set(SKEWED))
    missing = [device for device in DEVICES if device not in candidate]
    if unknown or missing:
        raise EvaluationError(f"candidate {index}: " + "; ".join(
            [f"unknown device {', '.join(unknown)}"] * bool(unknown) + [f"no size for {', '.join(missing)}"] * bool(missing)))
    for device, size in candidate.items():
        if not (isinstance(size, (tuple, list)) and len(size) == 2):
            raise EvaluationError(f"candidate {index}: {device} size {size!r} is not a width and a length")
        try:
            check_size(kit, *size)
        except DeviceSizeError as error:
            raise EvaluationError(f"candidate {index}: {device}: {error}") from None


def select_corners(kit, spec, names):
    if names is None:
        return spec.corners
    known = {corner["name"]: corner for corner in spec.corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise EvaluationError(f"{kit.name} has no corner {', '.join(map(repr, unknown))}; "
                              f"its corners are {', '.join(known)}")
    if len(set(names)) != len(names) or not names:
        raise EvaluationError(f"corners {names!r}: each at most once, and at least one")
    return tuple(known[name] for name in names)


def number(value):
    return f"{value:.6g}"


def cell_name(index):
    return f"lw_bitcell_{index}"


def deck(kit, candidates, corner, retention, first=0):
    """The butterflies and standby currents of a group of candidates at one corner, numbered from first."""
    options, step = bench_settings()
    indices = range(first, first + len(candidates))
    cells = [schematic(kit.name, "lw_bitcell", candidate, cell_name(index)).rstrip("\n")
             for index, candidate in zip(indices, candidates)]
    return environment().get_template("population.spice.j2").render(
        indices=indices, corner=corner, header=sim.header(kit, corner), options=options, cells=cells,
        nominal=number(corner["vdd"]), retention=number(retention), step=step)


def write_deck(kit, index, candidate, corner):
    """Both write sweeps of one candidate at one corner, as the readwrite bench runs them."""
    options, step = bench_settings()
    nominal = corner["vdd"]
    return environment().get_template("write.spice.j2").render(
        index=index, corner=corner, header=sim.header(kit, corner), options=options,
        cell=schematic(kit.name, "lw_bitcell", candidate, cell_name(index)).rstrip("\n"),
        nominal=number(nominal), floor=number(FLOOR * nominal), step=step)


def group_folder(corner_folder, index):
    return Path(corner_folder) / f"group{index // GROUP}"


def write_folder(corner_folder, index):
    return Path(corner_folder) / f"write{index}"


@dataclass(frozen=True)
class Evaluation:
    kit: kits.Kit
    candidates: tuple
    corners: tuple
    senses: dict
    values: dict  # {(candidate index, corner name): {figure name: value or Unmeasured}}

    def at(self, index, figure):
        """{corner: value} of one candidate's figure; fails if any corner left it unmeasured."""
        found = {corner["name"]: self.values[(index, corner["name"])][figure] for corner in self.corners}
        missed = {name: value.reason for name, value in found.items() if isinstance(value, Unmeasured)}
        if missed:
            raise MeasureError(f"candidate {index}: no {figure} at " +
                               "; ".join(f"{name} ({reason})" for name, reason in missed.items()))
        return found

    def worst(self, index, figure):
        """(corner, value) where a candidate's figure is worst."""
        return worst_corner(self.at(index, figure), self.senses[figure])

    def unmeasured(self):
        return [(index, corner, figure, value.reason) for (index, corner), figures in self.values.items()
                for figure, value in figures.items() if isinstance(value, Unmeasured)]


def failed_read(run_folder, error):
    """A file that could not be read, with the end of the log of the run that wrote it."""
    log = run_folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else f"(no {log})"
    return EvaluationError(f"{error}\n{sim.tail(text)}")


def candidate_figures(folder, index, nominal, retention):
    """One candidate's figures at one corner. A file that is missing or cannot be read fails the
    whole evaluation; a figure that the candidate's own curves do not give is recorded as unmeasured."""
    prefix = f"c{index}"
    group = group_folder(folder, index)
    try:
        curves = {name: butterfly_curves(group, f"{prefix}_{name}") for name in ("hold", "read", "retention")}
        states = [held_state(group / f"{prefix}_state{state}.txt") for state in (0, 1)]
    except MeasureError as error:
        raise failed_read(group, error) from None
    try:
        sweeps = write_sweeps(write_folder(folder, index), prefix)
    except MeasureError as error:
        raise failed_read(write_folder(folder, index), error) from None

    figures = {}
    for name, compute in (
            ("hold_snm", lambda: butterfly(*curves["hold"], nominal).snm),
            ("read_snm", lambda: butterfly(*curves["read"], nominal).snm),
            ("write_margin", lambda: write_margin(*sweeps, nominal).margin),
            ("retention_snm", lambda: butterfly(*curves["retention"], retention).snm),
            ("leakage", lambda: standby(*states, retention).current)):
        try:
            figures[name] = compute() * FIGURES[name].scale
        except MeasureError as error:
            figures[name] = Unmeasured(str(error))
    return figures


def measure(kit, candidates, corners, folder, retention):
    """Every candidate's figures from the corner folders under folder."""
    values = {}
    for corner in corners:
        corner_folder = Path(folder) / corner["name"]
        for index in range(len(candidates)):
            try:
                values[(index, corner["name"])] = candidate_figures(corner_folder, index, corner["vdd"], retention)
            except EvaluationError as error:
                raise EvaluationError(f"{corner['name']}: {error}") from None
    return values


def evaluate(kit, candidates, folder, corners=None, workers=None):
    """Every figure of every candidate at the given corners (default: all of the kit's), with one
    population deck per group of candidates and corner in folder/CORNER/groupNUMBER and one write deck
    per candidate and corner in folder/CORNER/writeINDEX."""
    if isinstance(kit, str):
        kit = kits.get(kit)
    candidates = tuple(candidates)
    if not candidates:
        raise EvaluationError("no candidate to evaluate")
    for index, candidate in enumerate(candidates):
        check_candidate(kit, index, candidate)
    spec = specification(kit)
    chosen_corners = select_corners(kit, spec, None if corners is None else list(corners))
    senses = {name: spec.sense(figure) for name, figure in FIGURES.items()}

    # The population decks are the longest runs, so they start first
    runs, write_runs = [], []
    for corner in chosen_corners:
        corner_folder = Path(folder) / corner["name"]
        if corner_folder.exists():
            shutil.rmtree(corner_folder)
        for first in range(0, len(candidates), GROUP):
            runs.append(sim.Run(f"{corner['name']}/group{first // GROUP}", group_folder(corner_folder, first), DECK,
                                deck(kit, candidates[first:first + GROUP], corner, spec.retention, first)))
        write_runs += [sim.Run(f"{corner['name']}/write{index}", write_folder(corner_folder, index), WRITE_DECK,
                               write_deck(kit, index, candidate, corner)) for index, candidate in enumerate(candidates)]
    runs += write_runs
    try:
        sim.run_all(kit, runs, workers)
    except sim.SimulationError as error:
        raise EvaluationError(str(error)) from None

    values = measure(kit, candidates, chosen_corners, folder, spec.retention)
    return Evaluation(kit, candidates, chosen_corners, senses, values)
