"""The dnm bench: dynamic noise margin of the extracted bitcell in retention, run by signoff as a command.

It opens the storage loop of the cell in $SIGNOFF_NETLIST, measures the hold SNM of the closed cell
and the held levels of both, then runs the critical-duration search of every pulse shape in one
ngspice process. It prints each shape's DNM in V^2 ps and the count of failed checks, and leaves
each shape's table in its run folder.
"""

import csv
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing import kits, sim  # noqa: E402
from lapwing.measure import MeasureError, dnm  # noqa: E402
from lapwing.measure.bench import butterfly_curves, environment, run_folder, supply  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.netlist.dnm import CELL, OPENED_CELL, RESULTS, search_deck, static_deck  # noqa: E402
from lapwing.netlist.opened import NetlistError, open_storage_loop  # noqa: E402


def plan(snm, vdd):
    grid = {pulse.name: dnm.amplitudes(pulse, snm, vdd) for pulse in dnm.SHAPES}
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


def main(kit_name):
    kit = kits.get(kit_name)
    folder = run_folder()
    vdd = supply()
    header = environment("SIGNOFF_HEADER")
    cells = Path(environment("SIGNOFF_NETLIST"))
    opened = folder / "opened.spice"
    opened.write_text(open_storage_loop(cells.read_text(), kit.nfet, kit.pfet, CELL, OPENED_CELL))

    # hold SNM and the held levels at Vn = 0
    static = folder / "static"
    started = time.monotonic()
    sim.run_all(kit, [sim.Run("dnm static", static, "dnm_static.spice", static_deck(header, cells, opened))],
                workers=1)
    lobes = butterfly(*butterfly_curves(static, "dnm"), vdd)
    failures = dnm.level_failures(static)

    # critical durations of every shape, disturbing the state with the smaller lobe
    state = 0 if lobes.worst == "q_low" else 1
    grid, checks = plan(lobes.snm, vdd)
    search = folder / "search"
    search.mkdir(exist_ok=True)
    (search / RESULTS).unlink(missing_ok=True)
    searched = time.monotonic()
    sim.run_all(kit, [sim.Run("dnm search", search, "dnm_search.spice",
                              search_deck(header, opened, vdd, state, grid, checks))], workers=1)
    seconds = {"static": round(searched - started, 1), "search": round(time.monotonic() - searched, 1)}
    recorded = dnm.read_results(search / RESULTS)

    figures, summary, notes = {}, {}, []
    for pulse in dnm.SHAPES:
        results = recorded.shapes[pulse.name]
        rows = dnm.table(search, pulse, results, vdd, state)
        found = dnm.entries(rows)
        best = dnm.least(found) if found else None
        write_table(folder / f"dnm_{pulse.name}.csv", pulse, rows)
        failures += dnm.check_no_flip(pulse, results.checks, lobes.snm)
        failures += dnm.check_table(pulse, rows, grid[pulse.name], best.energy if best else None)
        if pulse.name == "rectangular":
            failures += dnm.check_rectangular(found)
        notes += [f"{pulse.name} at {row.describe()}, no figure" for row in rows
                  if row.search.status in (dnm.NO_FLIP, dnm.FLOOR_FLIP)]
        if best is not None:
            figures[f"{pulse.name}_v2ps"] = best.energy * 1e12
            summary[pulse.name] = {"amplitude_v": best.amplitude, "duration_s": best.duration,
                                   "energy_v2ps": best.energy * 1e12, "grid": grid[pulse.name]}

    (folder / "dnm.json").write_text(json.dumps({
        "hold_snm_v": lobes.snm, "disturbed": lobes.worst, "transients": recorded.transients, "seconds": seconds,
        "check_failures": failures, "notes": notes, "shapes": summary}, indent=1) + "\n")
    for note in notes:
        print(f"dnm: note: {note}", file=sys.stderr)
    for failure in failures:
        print(f"dnm: check failed: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"check_failures = {len(failures)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dnm.py KIT")
    try:
        main(sys.argv[1])
    except (MeasureError, NetlistError, sim.SimulationError, kits.KitError, KeyError, OSError) as error:
        sys.exit(f"dnm: {error}")
