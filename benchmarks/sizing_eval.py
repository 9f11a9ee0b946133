"""Core time of the batched evaluator against one ngspice run per candidate, corner and bench.

Core time is the user and system CPU seconds of the finished ngspice processes, read from this
process's resource usage of its children before and after each flow. The batched evaluator runs
on fixed-seed populations of several sizes, and the naive way runs the signoff benches alone on one
of them, on SKY130 also with every deck loading the combined model library by a .lib card.
"""

import argparse
import csv
import dataclasses
import random
import resource
import shutil
import sys
import time
from pathlib import Path

from lapwing import kits, sim
from lapwing.kits import sky130
from lapwing.measure import MeasureError
from lapwing.measure.bench import butterfly_curves, held_state, write_sweeps
from lapwing.measure.butterfly import butterfly
from lapwing.measure.leakage import standby
from lapwing.measure.write import write_margin
from lapwing.netlist import schematic
from lapwing.sizing.evaluate import ROOT, evaluate, specification

SEED = 1
LOADS_PER_CORNER = 3
PARTS = ("batched", "naive", "loading", "conventional", "conventional_loading")
RESULTS = "figures.csv"

# Goals on core time
GROWTH = 1.2
SIMULATION_SHARE = 1.25


def population(kit, count):
    """Widths from 2 to 4 times the kit minimum for PD, 1 to 1.5 times for PU and 1 to 2 times for PG,
    lengths from the minimum to 0.05 um above it, all on the grid."""
    draw = random.Random(SEED)

    def size(low, high, least):
        steps = round((high - low) * least / kit.grid)
        return round(low * least + kit.grid * draw.randint(0, steps), 3)

    found = []
    for _ in range(count):
        length = {device: size(1, 1 + 0.05 / kit.min_length, kit.min_length) for device in ("pd", "pu", "pg")}
        found.append({"pd": (size(2, 4, kit.min_width), length["pd"]),
                      "pu": (size(1, 1.5, kit.min_width), length["pu"]),
                      "pg": (size(1, 2, kit.min_width), length["pg"])})
    return found


def children_core():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(call):
    """A call's result, the core seconds of the child processes it waited for, and its wall seconds."""
    core, start = children_core(), time.perf_counter()
    result = call()
    return result, children_core() - core, time.perf_counter() - start


def naive(kit, candidates, corners, retention, folder, workers):
    """Every bench of every candidate at every corner in a process of its own, and their figures."""
    runs, points = [], []
    for index, candidate in enumerate(candidates):
        for corner in corners:
            base = folder / f"c{index}_{corner['name']}"
            base.mkdir(parents=True, exist_ok=True)
            (base / "lw_bitcell.spice").write_text(schematic(kit.name, "lw_bitcell", candidate))
            for bench, supply in (("hold", corner["vdd"]), ("hold", retention), ("readwrite", corner["vdd"])):
                run_folder = base / f"{bench}_{supply:g}"
                text = sim.bench_deck(kit, corner, ROOT / "benches" / f"{bench}.spice", supply, "../lw_bitcell.spice")
                runs.append(sim.Run(str(run_folder.relative_to(folder)), run_folder, f"{bench}.spice", text))
            points.append((base, corner["vdd"]))
    sim.run_all(kit, runs, workers)

    # A file that is missing or cannot be read fails the benchmark; only the figures count as unmeasured
    unmeasured = 0
    for base, nominal in points:
        hold, retained, read = (base / f"hold_{nominal:g}", base / f"hold_{retention:g}", base / f"readwrite_{nominal:g}")
        curves = [(butterfly_curves(hold, "hold"), nominal), (butterfly_curves(retained, "hold"), retention),
                  (butterfly_curves(read, "readwrite"), nominal)]
        states = [held_state(retained / f"hold_state{state}.txt") for state in (0, 1)]
        sweeps = write_sweeps(read, "readwrite")
        for compute in [lambda pair=pair: butterfly(*pair[0], pair[1]) for pair in curves] + [
                lambda: standby(*states, retention), lambda: write_margin(*sweeps, nominal)]:
            try:
                compute()
            except MeasureError:
                unmeasured += 1
    return len(runs), unmeasured


def loading(kit, corners, folder, workers):
    """Core seconds that one process takes to start and load a corner's models, over a few runs at
    every corner."""
    runs = []
    for corner in corners:
        for repeat in range(LOADS_PER_CORNER):
            name = f"{corner['name']}_{repeat}"
            runs.append(sim.Run(name, folder / name, "load.spice",
                                f"model loading at {corner['name']}\n{sim.header(kit, corner)}\nV1 a 0 1\nR1 a 0 1k\n"
                                f".control\nop\n.endc\n.end\n"))
    _, core, _ = timed(lambda: sim.run_all(kit, runs, workers))
    return core / len(runs)


def library_kit(kit, corners):
    """SKY130 with every deck loading its process's section of the combined model library by a .lib
    card, where the kit module writes out the section's cards. Returns the kit and the library."""
    library = kits.pdk_root() / sky130.LIBRARY
    for process in sorted({corner["process"] for corner in corners}):
        sky130.section(library, process)
    return dataclasses.replace(kit, model_lines=lambda root, process: [f".lib {library} {process}"]), library


class Table:
    def __init__(self):
        self.rows = []

    def add(self, figure, value, unit="", wall=None, goal="", met=None):
        self.rows.append({"figure": figure, "value": shown(value), "unit": unit,
                          "wall s": "" if wall is None else shown(wall), "goal": goal,
                          "met": "" if met is None else ("yes" if met else "no")})

    def print(self):
        columns = list(self.rows[0])
        widths = {column: max(len(column), *(len(row[column]) for row in self.rows)) for column in columns}
        for line in [dict(zip(columns, columns))] + self.rows:
            print("  " + "  ".join(line[column].ljust(widths[column]) if column == "figure"
                                   else line[column].rjust(widths[column]) for column in columns).rstrip())

    def write(self, path, note):
        with path.open("w", newline="") as stream:
            stream.write(f"# {note}\n")
            writer = csv.DictWriter(stream, fieldnames=list(self.rows[0]))
            writer.writeheader()
            writer.writerows(self.rows)


def shown(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}"


def bench(kit, counts, compare, subset, folder, workers, note):
    for part in PARTS:
        shutil.rmtree(folder / part, ignore_errors=True)
    (folder / RESULTS).unlink(missing_ok=True)
    spec = specification(kit)
    corners = spec.corners
    print(f"{kit.name}: {len(corners)} corners, {workers} processes at once")
    table = Table()

    # batched evaluator
    batched = {}
    for count in counts:
        evaluation, core, wall = timed(
            lambda: evaluate(kit, population(kit, count), folder / "batched" / f"n{count}", workers=workers))
        batched[count] = core
        table.add(f"batched core, {count} candidates", core, "s", wall)
        table.add(f"batched core per candidate, {count}", core / count, "s")
        table.add(f"batched figures unmeasured, {count}", len(evaluation.unmeasured()))
    least, most = min(counts), max(counts)
    growth = (batched[most] / most) / (batched[least] / least)
    table.add(f"per candidate at {most} over at {least}", growth, "", goal=f"at most {GROWTH:g}", met=growth <= GROWTH)

    # naive way
    candidates = population(kit, compare)
    (runs, unmeasured), naive_core, naive_wall = timed(
        lambda: naive(kit, candidates, corners, spec.retention, folder / "naive", workers))
    load = loading(kit, corners, folder / "loading", workers)
    work = naive_core - runs * load
    if work <= 0:
        raise SystemExit(f"{kit.name}: {runs} naive runs took {naive_core:.1f} core s, no more than their "
                         f"model loading at {load:.3f} s each, so the simulation work is not measured")
    share = batched[compare] / work
    table.add(f"naive core, {compare} candidates in {runs} processes", naive_core, "s", naive_wall)
    table.add("naive figures unmeasured", unmeasured)
    table.add(f"model loading core per process, {LOADS_PER_CORNER} per corner", load, "s")
    table.add("naive simulation work, less loading", work, "s")
    table.add(f"batched over naive simulation work, {compare}", share, "",
              goal=f"at most {SIMULATION_SHARE:g}", met=share <= SIMULATION_SHARE)
    table.add(f"naive over batched core, {compare}", naive_core / batched[compare], "", goal="ceiling about 1.5")

    # naive way loading the whole library
    if kit.name == sky130.KIT.name:
        whole, library = library_kit(kit, corners)
        (runs, unmeasured), core, wall = timed(
            lambda: naive(whole, candidates[:subset], corners, spec.retention, folder / "conventional", workers))
        scaled = core * compare / subset
        sections = ", ".join(sorted({corner["process"] for corner in corners}))
        note += f"; .lib {library} with sections {sections}"
        print(f"  .lib naive runs load {library}, sections {sections}")
        table.add(f".lib naive core, {subset} of {compare} candidates in {runs} processes", core, "s", wall)
        table.add(".lib naive figures unmeasured", unmeasured)
        table.add(f".lib naive core scaled to {compare}", scaled, "s")
        table.add(f".lib model loading core per process, {LOADS_PER_CORNER} per corner",
                  loading(whole, corners, folder / "conventional_loading", workers), "s")
        table.add(f".lib naive over batched core, {compare}", scaled / batched[compare], "",
                  goal="ceiling about 20 to 29")

    table.print()
    table.write(folder / RESULTS, f"{kit.name}, {note}")
    print(f"  figures written to {folder / RESULTS}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", action="append", choices=[kit.name for kit in kits.known()],
                        help="kit to time (default: every kit)")
    parser.add_argument("--counts", type=int, nargs="+", default=[8, 32, 64],
                        help="population sizes that the batched evaluator runs")
    parser.add_argument("--compare", type=int,
                        help="population size at which the naive way runs, one of the counts (default: the middle one)")
    parser.add_argument("--subset", type=int, default=4,
                        help="candidates that the naive way with .lib cards runs, its time scaled by their count")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench-sizing")
    arguments = parser.parse_args()
    counts = sorted(set(arguments.counts))
    if len(counts) < 2 or counts[0] < 1:
        parser.error("give at least two different counts, each at least 1")
    compare = counts[(len(counts) - 1) // 2] if arguments.compare is None else arguments.compare
    if compare not in counts:
        parser.error(f"the naive way runs at one of the counts, not {compare}")
    if not 0 < arguments.subset <= compare:
        parser.error(f"the subset must hold between 1 and {compare} candidates")

    workers = sim.cores()
    note = (f"generated by benchmarks/sizing_eval.py --counts {' '.join(map(str, counts))} --compare {compare} "
            f"--subset {arguments.subset}, {workers} processes at once")
    for name in arguments.kit or [kit.name for kit in kits.known()]:
        kit = kits.get(name)
        bench(kit, counts, compare, arguments.subset, arguments.folder / kit.short_name, workers, note)


if __name__ == "__main__":
    sys.exit(main())
