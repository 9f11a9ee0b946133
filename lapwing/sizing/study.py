"""NSGA-II sizing of the bitcell over the kit's corners.

Optuna's NSGA-II sampler proposes a generation of PD, PU and PG sizes on the kit's grid. The evaluator
simulates the whole generation at every corner, and the bitcell generator draws each candidate for its
area. After the last generation every feasible candidate that no other dominates joins the Pareto set,
whose read SNM with PD halved is simulated once more, and lapwing.sizing.choose picks the chosen point.
The result is written as a Python module that the generator and the benches then use.
"""

import ast
import functools
import pprint
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import optuna

from lapwing import kits
from lapwing.cells.bitcell import bitcell
from lapwing.measure import MeasureError
from lapwing.measure.corners import AT_LEAST
from lapwing.sizing import choose as chooser
from lapwing.sizing.evaluate import evaluate, specification

DEVICES = ("pd", "pu", "pg")
DIMENSIONS = ("width", "length")

# Widths step by two grid points, since the SG13G2 PCells draw a finger under 0.3 um only on a 10 nm
# step, and PD by four, so that a halved PD keeps to that step.
WIDTH_STEP = 2
PD_WIDTH_STEP = 4
LENGTH_STEP = 1

# Objectives and their senses, in the order that the sampler sees them
OBJECTIVES = (
    ("leakage_pa", "minimize"),
    ("area_um2", "minimize"),
    ("hold_snm_mv", "maximize"),
    ("read_snm_mv", "maximize"),
    ("write_margin_mv", "maximize"),
)

# Constraints: every locked static row that the evaluator's figures can judge
CONSTRAINED = {
    "hold_snm_mv": "hold_snm",
    "read_snm_mv": "read_snm",
    "write_margin_mv": "write_margin",
    "retention_snm_mv": "hold_snm_retention_corners",
    "leakage_pa": "standby_leakage",
    "area_um2": "cell_area",
}

# Figures taken at each figure's worst corner
WORST = {"hold_snm_mv": "hold_snm", "read_snm_mv": "read_snm", "write_margin_mv": "write_margin",
         "retention_snm_mv": "retention_snm"}
HOT_CORNERS = ("ff_hot", "fs_hot")


class StudyError(ValueError):
    """A study that was refused or could not finish."""


@dataclass(frozen=True)
class Range:
    """The sizes of one dimension of one device, in nm."""
    device: str
    dimension: str
    least: int
    most: int
    step: int

    @property
    def name(self):
        return f"{self.device}_{self.dimension}"

    @property
    def count(self):
        return (self.most - self.least) // self.step + 1

    def size(self, index):
        return (self.least + index * self.step) / 1000


def nanometres(value):
    return round(value * 1000)


def default_ranges(kit):
    """Widths from the kit minimum (PD from twice it) to four times it, lengths from the minimum to three
    times it."""
    grid = nanometres(kit.grid)
    width, length = nanometres(kit.min_width), nanometres(kit.min_length)
    ranges = []
    for device in DEVICES:
        least = 2 * width if device == "pd" else width
        step = PD_WIDTH_STEP if device == "pd" else WIDTH_STEP
        ranges.append(Range(device, "width", least, 4 * width, step * grid))
        ranges.append(Range(device, "length", length, 3 * length, LENGTH_STEP * grid))
    return tuple(ranges)


def check_ranges(kit, ranges):
    """Refuse ranges that leave the kit's sizes, put PD under twice the minimum width, or that a halved PD
    would take off the grid."""
    grid = nanometres(kit.grid)
    names = [(item.device, item.dimension) for item in ranges]
    expected = [(device, dimension) for device in DEVICES for dimension in DIMENSIONS]
    if sorted(names) != sorted(expected):
        raise StudyError(f"ranges {names} must give each of {expected} once")
    for item in ranges:
        least = nanometres(kit.min_width if item.dimension == "width" else kit.min_length)
        if item.device == "pd" and item.dimension == "width":
            least *= 2
        if item.least < least:
            raise StudyError(f"{kit.name} {item.name} range starts at {item.least / 1000:g} um, under "
                             f"{least / 1000:g} um" + (", twice the kit's minimum width, so that a halved PD "
                                                         "stays a legal device" if item.name == "pd_width" else ""))
        if item.least % grid or item.most % grid or item.step % grid:
            raise StudyError(f"{item.name} range is off the {kit.grid:g} um grid")
        if item.most < item.least or item.step <= 0 or (item.most - item.least) % item.step:
            raise StudyError(f"{item.name} range {item.least}..{item.most} nm does not step by {item.step} nm")
        if item.name == "pd_width" and (item.least % (2 * grid) or item.step % (2 * grid)):
            raise StudyError(f"a halved PD from range {item.least}..{item.most} nm would be off the grid")


def sizes(ranges, indices):
    """{device: (width, length)} in um from one index into each range."""
    found = {device: [None, None] for device in DEVICES}
    for item in ranges:
        found[item.device][DIMENSIONS.index(item.dimension)] = item.size(indices[item.name])
    return {device: tuple(size) for device, size in found.items()}


def key(candidate):
    return tuple(value for device in DEVICES for value in candidate[device])


def halved(candidate):
    width, length = candidate["pd"]
    return dict(candidate, pd=(nanometres(width) / 2000, length))


def drawn(kit, candidate):
    """The bounding box and the pitch of the drawn cell, in um2."""
    drawing, box = bitcell(kit, candidate)
    return round(drawing.bounding_box_um2(), 6), round(box["width"] * box["height"] * 1e-6, 6)


def summary(spec, evaluation, index):
    """One candidate's figures and the list of those that its curves did not give."""
    figures, unmeasured = {}, []
    for field, figure in WORST.items():
        try:
            corner, value = evaluation.worst(index, figure)
        except MeasureError as error:
            unmeasured.append(f"{field}: {error}")
            continue
        figures[field], figures[field.replace("_mv", "_corner")] = round(value, 3), corner
    corners = [spec.rows["standby_leakage"]["corners"][0], *HOT_CORNERS]
    for field, corner in zip(("leakage_pa", *(f"leakage_{corner}_pa" for corner in HOT_CORNERS)), corners):
        value = evaluation.values[(index, corner)]["leakage"]
        if not isinstance(value, (int, float)):
            unmeasured.append(f"{field}: {value.reason}")
            continue
        figures[field] = round(value, 4)
    return figures, unmeasured


def row_limit(spec, name):
    row = spec.rows[name]
    senses = [sense for sense in ("min", "max") if sense in row]
    if len(senses) != 1:
        raise StudyError(f"row {name} has no single limit")
    return senses[0], row[senses[0]]


def violations(spec, figures):
    """Each constrained row's shortfall in units of its limit; zero or less meets it. A figure that was not
    measured falls short by its whole limit."""
    found = {}
    for field, name in CONSTRAINED.items():
        sense, limit = row_limit(spec, name)
        if field not in figures:
            found[name] = 1.0
        elif sense == AT_LEAST:
            found[name] = (limit - figures[field]) / abs(limit)
        else:
            found[name] = (figures[field] - limit) / abs(limit)
    return found


def objective_values(spec, figures):
    """The sampler's objectives. A figure that was not measured enters at its row's limit, since the
    candidate is infeasible and NSGA-II then ranks it by its violations alone."""
    return [figures[field] if field in figures else row_limit(spec, CONSTRAINED[field])[1]
            for field, _ in OBJECTIVES]


def dominates(first, second):
    """Whether first is no worse than second in every objective and better in one."""
    better = False
    for field, direction in OBJECTIVES:
        a, b = first[field], second[field]
        if direction == "maximize":
            a, b = -a, -b
        if a > b:
            return False
        better |= a < b
    return better


def pareto(points):
    """The feasible points that no other feasible point dominates, in the order given."""
    feasible = [point for point in points if point["feasible"]]
    return [point for point in feasible if not any(dominates(other, point) for other in feasible)]


@dataclass(frozen=True)
class Settings:
    seed: int
    population: int
    generations: int

    def check(self):
        for name in ("seed", "population", "generations"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < (0 if name == "seed" else 1):
                raise StudyError(f"{name} {value!r} must be a whole number"
                                 + ("" if name == "seed" else " of at least 1"))
        if self.population < 2:
            raise StudyError(f"population {self.population} must be at least 2 for NSGA-II")


def run(kit, settings, folder, ranges=None, workers=None, log=functools.partial(print, flush=True)):
    """Every evaluated point, the Pareto set with its halved-PD read SNM, and the chosen point."""
    if isinstance(kit, str):
        kit = kits.get(kit)
    settings.check()
    ranges = tuple(ranges or default_ranges(kit))
    check_ranges(kit, ranges)
    spec = specification(kit)
    judged = chooser.limits(spec.rows)
    folder = Path(folder)

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.NSGAIISampler(population_size=settings.population, seed=settings.seed)
    study = optuna.create_study(directions=[direction for _, direction in OBJECTIVES], sampler=sampler)
    # The first candidate is the plan's starting point, the least of every range.
    study.enqueue_trial({item.name: 0 for item in ranges})

    points, known = [], {}
    for generation in range(settings.generations):
        trials = [study.ask() for _ in range(settings.population)]
        candidates = [sizes(ranges, {item.name: trial.suggest_int(item.name, 0, item.count - 1) for item in ranges})
                      for trial in trials]
        new = []
        for candidate in candidates:
            if key(candidate) not in known and key(candidate) not in map(key, new):
                new.append(candidate)
        if new:
            run_folder = folder / f"generation{generation}"
            evaluation = evaluate(kit, new, run_folder, workers=workers)
            for index, candidate in enumerate(new):
                figures, unmeasured = summary(spec, evaluation, index)
                figures["area_um2"], figures["pitch_um2"] = drawn(kit, candidate)
                known[key(candidate)] = (figures, unmeasured)
            # A full study leaves gigabytes of curves, and every figure is read by now
            shutil.rmtree(run_folder)

        for trial, candidate in zip(trials, candidates):
            figures, unmeasured = known[key(candidate)]
            found = violations(spec, figures)
            for name, value in found.items():
                trial.set_constraint(name, value)
            study.tell(trial, objective_values(spec, figures))
            points.append(dict({"trial": trial.number, "generation": generation, "sizes": candidate}, **figures,
                               feasible=all(value <= 0 for value in found.values()), unmeasured=unmeasured))
        log(f"{kit.name}: generation {generation + 1} of {settings.generations}, {len(new)} new candidates, "
            f"{sum(point['feasible'] for point in points)} feasible of {len(points)}")

    # Pareto set, each sizing once
    front, seen = [], set()
    for point in pareto(points):
        if key(point["sizes"]) not in seen:
            seen.add(key(point["sizes"]))
            front.append(point)
    front.sort(key=chooser.order)
    if front:
        evaluation = evaluate(kit, [halved(point["sizes"]) for point in front], folder / "halved_pd", workers=workers)
        for index, point in enumerate(front):
            try:
                corner, value = evaluation.worst(index, "read_snm")
            except MeasureError as error:
                raise StudyError(f"trial {point['trial']} with PD halved: {error}") from None
            point["read_snm_halved_pd_mv"], point["read_snm_halved_pd_corner"] = round(value, 3), corner
    try:
        chosen = chooser.choose(front, judged)
    except chooser.ChoiceError as error:
        raise StudyError(f"{kit.name}: {error}") from None
    return points, front, chosen


# Fields of a Pareto point in the module, in order
FIELDS = ("trial", "generation", "sizes", "area_um2", "pitch_um2", "leakage_pa", "hold_snm_mv", "hold_snm_corner",
          "read_snm_mv", "read_snm_corner", "write_margin_mv", "write_margin_corner", "retention_snm_mv",
          "retention_snm_corner", "read_snm_halved_pd_mv", "read_snm_halved_pd_corner",
          *(f"leakage_{corner}_pa" for corner in HOT_CORNERS))


def command(kit, settings):
    return (f"python3 -m lapwing.sizing study {kit.name} --seed {settings.seed} --population {settings.population} "
            f"--generations {settings.generations}")


def choose_command(kit):
    return f"python3 -m lapwing.sizing choose {kit.name}"


# Second line of a module whose chosen point was picked again from its committed Pareto set
CHOSEN_AGAIN = re.compile(r"# The chosen point was then picked again from this Pareto set by `(?P<command>[^`]+)`\.")


def module(kit, settings, points, front, chosen):
    """The text of the generated sizing module."""
    return module_text(kit, settings, len(points), sum(point["feasible"] for point in points), front, chosen,
                       rechosen=False)


def module_text(kit, settings, trials, feasible, front, chosen, rechosen):
    entries = [{field: point[field] for field in FIELDS} for point in front]
    lines = [
        f"# Generated by `{command(kit, settings)}` (seed {settings.seed}, {settings.population} candidates a "
        f"generation, {settings.generations} generations); do not edit.",
        *([f"# The chosen point was then picked again from this Pareto set by `{choose_command(kit)}`."]
          if rechosen else []),
        "# Widths and lengths in um, SNM and write margins in mV at their worst corner, standby currents in pA",
        "# at the retention supply (at tt, then at each hot corner), areas in um2.",
        "",
        f"TRIALS = {trials}",
        f"FEASIBLE = {feasible}",
        "",
        "PARETO = " + pprint.pformat(entries, width=118, sort_dicts=False),
        "",
        f"CHOSEN_TRIAL = {chosen['trial']}",
        "CHOSEN = " + pprint.pformat(dict(chosen["sizes"]), width=118, sort_dicts=False),
        "",
    ]
    return "\n".join(lines)


def write(kit, settings, folder, output, workers=None, log=functools.partial(print, flush=True)):
    if isinstance(kit, str):
        kit = kits.get(kit)
    points, front, chosen = run(kit, settings, folder, workers=workers, log=log)
    text = module(kit, settings, points, front, chosen)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    log(f"{kit.name}: {len(front)} Pareto points, chosen trial {chosen['trial']}, written to {output}")
    return text


STUDY_HEADER = re.compile(r"# Generated by `python3 -m lapwing\.sizing study (?P<kit>\S+) --seed (?P<seed>\d+) "
                          r"--population (?P<population>\d+) --generations (?P<generations>\d+)` .*; do not edit\.")


def assignments(text, path):
    """The names that a generated module assigns, with their literal values."""
    try:
        tree = ast.parse(text, str(path))
    except SyntaxError as error:
        raise StudyError(f"{path}:{error.lineno}: {error.msg}") from None
    found = {}
    for node in tree.body:
        if not (isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name)):
            raise StudyError(f"{path}:{node.lineno}: not an assignment to one name")
        name = node.targets[0].id
        if name in found:
            raise StudyError(f"{path}:{node.lineno}: {name} assigned twice")
        try:
            found[name] = ast.literal_eval(node.value)
        except ValueError:
            raise StudyError(f"{path}:{node.lineno}: {name} is not a literal") from None
    return found


def read_module(path):
    """The study settings named in a sizing module's header, and the names that it assigns."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    first = text.split("\n", 1)[0]
    header = STUDY_HEADER.fullmatch(first)
    if header is None:
        raise StudyError(f"{path}:1: '{first}' is not the header of a generated sizing module")
    found = assignments(text, path)
    for name in ("TRIALS", "FEASIBLE", "PARETO"):
        if name not in found:
            raise StudyError(f"{path} has no {name}")
    settings = Settings(*(int(header[name]) for name in ("seed", "population", "generations")))
    return header["kit"], settings, found


def choose_again(kit, path, log=functools.partial(print, flush=True)):
    """Apply the chosen-point rule to a module's committed Pareto set and rewrite the module."""
    if isinstance(kit, str):
        kit = kits.get(kit)
    named, settings, found = read_module(path)
    if named != kit.name:
        raise StudyError(f"{path} holds a study of {named}, not of {kit.name}")
    front = list(found["PARETO"])
    for point in front:
        missing = [field for field in FIELDS if field not in point]
        if missing:
            raise StudyError(f"{path}: PARETO trial {point.get('trial', '?')} has no {', '.join(missing)}")
        point["sizes"] = {device: tuple(size) for device, size in point["sizes"].items()}
    try:
        chosen = chooser.choose(front, chooser.limits(specification(kit).rows))
    except chooser.ChoiceError as error:
        raise StudyError(f"{kit.name}: {error}") from None
    front.sort(key=chooser.order)
    text = module_text(kit, settings, found["TRIALS"], found["FEASIBLE"], front, chosen, rechosen=True)
    Path(path).write_text(text)
    log(f"{kit.name}: chosen trial {chosen['trial']} of {len(front)} Pareto points, written to {path}")
    return text
