"""DNM characterisation outside CI: the family on its extracted netlists, and the chosen cell on an
amplitude grid that runs past VDD.

Both runs read the models and the extracted cell of the last `signoff run` of the kit's
configuration, so that they simulate what the dnm bench simulated, and write a dnm.json of the same
form as the bench's.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lapwing import kits, sim
from lapwing.measure import MeasureError
from lapwing.netlist.dnm import CELL
from lapwing.netlist.opened import NetlistError
from lapwing.sim import dnm as search
from lapwing.sizing import family

VDD = 0.6
BEYOND = 2.0
# At ngspice's default trtol of 7 one transient of the SG13G2 run stopped with a time step too small, so
# this run alone tightens it; the bench keeps the default.
BEYOND_TRTOL = 1
DNM_RUN = Path("spec", "dnm", "tt_vdd_0.6")


def configuration(kit):
    return Path("signoff", f"lapwing_{kit.short_name}.toml")


def signoff_run(kit, signoff):
    """The dnm run folder of the kit's last signoff run, with its header and extracted cell."""
    folder = Path(signoff) / configuration(kit).stem / DNM_RUN
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name}: missing; run signoff on {configuration(kit)} first")
    return folder


def commit():
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True)
    if tree.returncode or changed.returncode:
        raise MeasureError("git cannot name the commit of this run")
    return tree.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def extract(kit, folder):
    """The variants' netlists from `signoff extract`, copied out of its shared build/extracted."""
    names = list(family.family(kit))
    done = subprocess.run(["signoff", "extract", str(configuration(kit)), *names], capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"signoff extract failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    netlists = Path(folder) / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for name in names:
        source = Path("build", "extracted", f"{name}.spice")
        if not source.is_file():
            raise MeasureError(f"{source}: signoff extract wrote no netlist")
        shutil.copyfile(source, netlists / f"{name}.spice")
    return netlists


def empty(folder):
    """The run folder, made where it is missing. One that holds anything is refused rather than
    cleared, so that a mistyped folder loses nothing."""
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise MeasureError(f"{folder} is not an empty folder; remove it or name another")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write(folder, record):
    (Path(folder) / "dnm.json").write_text(json.dumps(record, indent=1) + "\n")


def extracted_family(kit, signoff, folder):
    run = signoff_run(kit, signoff)
    folder = empty(folder)
    netlists = extract(kit, folder)
    started = time.monotonic()
    measured, seconds = search.measure(kit, search.variants(kit, netlists, folder), run / "header.spice", VDD)
    seconds["whole"] = round(time.monotonic() - started, 1)
    failures = search.failures(measured)
    write(folder, {"run": f"make tau-extracted at {commit()}", "netlists": "extracted by signoff extract",
                   "seconds": seconds, "check_failures": failures, **search.family_summary(kit, measured)})
    return failures


def beyond_grid(kit, signoff, folder):
    run = signoff_run(kit, signoff)
    folder = empty(folder)
    cell = search.Cell(CELL, run / "cells.spice", CELL, folder)
    started = time.monotonic()
    measured, seconds = search.measure(kit, [cell], run / "header.spice", VDD, top=BEYOND, trtol=BEYOND_TRTOL)
    seconds["whole"] = round(time.monotonic() - started, 1)
    (result,) = measured
    write(folder, {"run": f"make dnm-beyond at {commit()}", "netlists": "the extracted cell of the last signoff run",
                   "top_over_vdd": BEYOND, "trtol": BEYOND_TRTOL, "seconds": seconds, **result.summary()})
    return result.failures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.sim.characterise")
    parser.add_argument("run", choices=["tau-extracted", "beyond"])
    parser.add_argument("kit")
    parser.add_argument("--signoff", type=Path, default=Path("build", "signoff"))
    parser.add_argument("--folder", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        kit = kits.get(options.kit)
        work = extracted_family if options.run == "tau-extracted" else beyond_grid
        failures = work(kit, options.signoff, options.folder)
    except (MeasureError, NetlistError, sim.SimulationError, kits.KitError, family.FamilyError, KeyError,
            OSError) as error:
        print(f"{options.run}: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"{options.run}: check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
