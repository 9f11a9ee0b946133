"""Time of the batched evaluator against one ngspice run per candidate, corner and bench.

Both ways run on the same cores in one run, on a fixed-seed population drawn on the kit's grid.
The naive way runs the signoff benches alone (hold at nominal supply and at the retention supply,
readwrite at nominal supply) for the first few candidates only, and its time is scaled by their count.
"""

import argparse
import random
import shutil
import sys
import time
from pathlib import Path

from lapwing import kits, sim
from lapwing.measure import MeasureError
from lapwing.measure.bench import butterfly_curves, held_state, write_sweeps
from lapwing.measure.butterfly import butterfly
from lapwing.measure.leakage import standby
from lapwing.measure.write import write_margin
from lapwing.netlist import schematic
from lapwing.sizing.evaluate import ROOT, evaluate, specification

SEED = 1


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


def loading(kit, corners, folder):
    """Seconds that one process takes to start and load a corner's models, over every corner."""
    runs = [sim.Run(corner["name"], folder / corner["name"], "load.spice",
                    f"model loading at {corner['name']}\n{sim.header(kit, corner)}\nV1 a 0 1\nR1 a 0 1k\n"
                    f".control\nop\n.endc\n.end\n") for corner in corners]
    start = time.perf_counter()
    sim.run_all(kit, runs, 1)
    return (time.perf_counter() - start) / len(runs)


def bench(kit, count, subset, folder, workers):
    for part in ("naive", "loading"):
        shutil.rmtree(folder / part, ignore_errors=True)
    spec = specification(kit)
    corners = spec.corners
    candidates = population(kit, count)
    print(f"{kit.name}: {count} candidates at {len(corners)} corners, {workers} processes at once")

    start = time.perf_counter()
    evaluation = evaluate(kit, candidates, folder / "batched", workers=workers)
    batched = time.perf_counter() - start
    print(f"  batched, one process per corner: {batched:.1f} s, {len(evaluation.unmeasured())} figures unmeasured")

    start = time.perf_counter()
    runs, unmeasured = naive(kit, candidates[:subset], corners, spec.retention, folder / "naive", workers)
    single = time.perf_counter() - start
    scaled = single * count / subset
    print(f"  one process per candidate, corner and bench: {subset} of {count} candidates in {runs} processes, "
          f"{single:.1f} s, {unmeasured} figures unmeasured; scaled by {count}/{subset} to {scaled:.1f} s")

    load = loading(kit, corners, folder / "loading")
    print(f"  model loading: {load:.3f} s per process, one process at a time")
    print(f"  ratio, naive over batched: {scaled / batched:.2f}")
    return scaled / batched


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", action="append", choices=[kit.name for kit in kits.known()],
                        help="kit to time (default: every kit)")
    parser.add_argument("--candidates", type=int, default=32)
    parser.add_argument("--subset", type=int, default=4, help="candidates that the naive way runs")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench-sizing")
    arguments = parser.parse_args()
    if not 0 < arguments.subset <= arguments.candidates:
        parser.error("the subset must hold between 1 and all of the candidates")

    workers = sim.cores()
    for name in arguments.kit or [kit.name for kit in kits.known()]:
        kit = kits.get(name)
        bench(kit, arguments.candidates, arguments.subset, arguments.folder / kit.short_name, workers)


if __name__ == "__main__":
    sys.exit(main())
