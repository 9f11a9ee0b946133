"""Sizes of the precharge and the write driver from the column bench: the bench's deck at one corner, with
the extracted bitcells of a signoff run and each periphery cell drawn and extracted at the trial's sizes.

Each trial draws the cell at its sizes, extracts it with wire resistance by `signoff extract` in a small
project of its own, puts that netlist in place of the cell's subcircuit among the run's cells, runs the deck
in a folder of its own and measures it as the bench's post script does.
"""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from lapwing import kits, sim
from lapwing.cells import periphery_sizes, precharge, write_driver
from lapwing.sim.characterise import commit
from lapwing.measure import MeasureError
from lapwing.measure.column import measure, vector_names
from lapwing.measure.wrdata import read_vectors
from lapwing.netlist import schematic
from lapwing.netlist.opened import logical_lines, subcircuit

PERIPHERY = {"lw_precharge": precharge.cell, "lw_write_driver": write_driver.cell}
PORTS = {"lw_precharge": "BL BLB PRE_N VDD VSS", "lw_write_driver": "BL BLB DIN WE VDD VSS"}
SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)


def scaled(kit, scale, cell):
    """The cell's listed sizes with every width times scale, on a 10 nm step and no narrower than the kit's
    least. The step keeps clear of the SG13G2 PCells' trap of narrow fingers off 10 nm."""
    sizes = {}
    for device, (width, length) in periphery_sizes.SIZES[kit.name][cell].items():
        width = max(kit.min_width, round(width * scale * 100) / 100)
        sizes[device] = (round(width, 3), length)
    return sizes


def extracted(kit, cell, sizes, folder):
    """The cell drawn at sizes and extracted with wire resistance, as netlist text."""
    folder = Path(folder)
    limits = f"lapwing_{kit.short_name}.limits.toml"
    for part in ("signoff", f"build/gds/{kit.name}", f"build/spice/{kit.name}"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    shutil.copyfile(Path("signoff", limits), folder / "signoff" / limits)
    (folder / "signoff" / "trial.toml").write_text(
        f'include = "signoff/{limits}"\n[library]\ncells = ["{cell}"]\n'
        f'layout = "build/gds/{kit.name}/{{cell}}.gds"\nschematic = "build/spice/{kit.name}/{{cell}}.spice"\n'
        f'[[cell]]\nname = "{cell}"\nports = "{PORTS[cell]}"\nparasitics = "rc"\n')
    drawing, _ = PERIPHERY[cell](kit, sizes)
    drawing.write(folder / "build" / "gds" / kit.name / f"{cell}.gds")
    (folder / "build" / "spice" / kit.name / f"{cell}.spice").write_text(schematic(kit.name, cell, sizes))
    done = subprocess.run(["signoff", "extract", "signoff/trial.toml", cell], cwd=folder, capture_output=True,
                          text=True)
    netlist = folder / "build" / "extracted" / f"{cell}.spice"
    if done.returncode or not netlist.is_file():
        raise MeasureError(f"signoff extract of {cell} failed in {folder}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return netlist.read_text()


def cells_with(cells_text, replacements):
    """The run's cells with each named subcircuit replaced by the given netlist text."""
    lines = logical_lines(cells_text)
    for cell, text in replacements.items():
        start, end = subcircuit(lines, cell)
        new = logical_lines(text)
        first, last = subcircuit(new, cell)
        lines = lines[:start] + new[first:last + 1] + lines[end + 1:]
    return "\n".join(lines) + "\n"


def figures(kit, folder):
    time, vectors = read_vectors(folder / "column.txt", vector_names())
    found = measure(time, vectors, kit.supply)
    return {"errors": found.errors, "failures": found.failures, "write_ns": found.write_ns,
            "precharge_ns": found.precharge_ns, "split_near_50_mv": found.splits_mv.get(("near", 50))}


def sweep(kit, runs, folder, scales=SCALES, workers=None):
    """Every scale of one cell's widths with the other cell as the run drew it, at every corner given, one
    ngspice process for each of as many workers as there are cores."""
    folder = Path(folder)
    netlists = {}
    for cell in PERIPHERY:
        for scale in scales:
            netlists[cell, scale] = extracted(kit, cell, scaled(kit, scale, cell), folder / "cells" / f"{cell}_{scale:g}")
    trials, decks = [], []
    for corner, run in runs.items():
        for cell in PERIPHERY:
            for scale in scales:
                where = folder / corner / f"{cell}_{scale:g}"
                where.mkdir(parents=True, exist_ok=True)
                cells = cells_with((Path(run) / "cells.spice").read_text(), {cell: netlists[cell, scale]})
                (where / "cells.spice").write_text(cells)
                trials.append((corner, cell, scale, where))
                decks.append(sim.Run(f"{corner} {cell} x{scale:g}", where, "run.sp",
                                     (Path(run) / "run.sp").read_text()))
    sim.run_all(kit, decks, workers)
    return [{"corner": corner, "cell": cell, "scale": scale, "sizes": scaled(kit, scale, cell),
             **figures(kit, where)} for corner, cell, scale, where in trials]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.sim.periphery_sweep")
    parser.add_argument("kit")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--signoff", type=Path, default=Path("build", "signoff"))
    parser.add_argument("--folder", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        kit = kits.get(options.kit)
        run_name = commit()
        runs = {corner: options.signoff / f"lapwing_{kit.short_name}" / "spec" / "column" / corner
                for corner in options.corners}
        for corner, run in runs.items():
            for name in ("run.sp", "cells.spice"):
                if not (run / name).is_file():
                    raise MeasureError(f"{run / name}: missing; run signoff on the kit's configuration first")
        results = sweep(kit, runs, options.folder)
    except (MeasureError, sim.SimulationError, KeyError, ValueError, OSError) as error:
        print(f"periphery-sweep: {error}", file=sys.stderr)
        return 1
    options.folder.mkdir(parents=True, exist_ok=True)
    record = {"run": f"make periphery-sweep at {run_name}", "records": results}
    (options.folder / "sweep.json").write_text(json.dumps(record, indent=1) + "\n")
    for result in results:
        print(f"{result['corner']:8} {result['cell']:16} x{result['scale']:<5g} errors {result['errors']} "
              f"write {result['write_ns']} ns precharge {result['precharge_ns']} ns "
              f"split {result['split_near_50_mv']} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
