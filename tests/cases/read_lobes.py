"""Writes the read butterflies of read_lobes/ from the readwrite bench run on SKY130 schematics.

Usage: python tests/cases/read_lobes.py RUN_FOLDER (ngspice runs there, two at a time).
"""

import shutil
import sys
from pathlib import Path

from lapwing import kits, sim
from lapwing.netlist import schematic
from lapwing.sizing.evaluate import ROOT, specification

KIT = kits.get("sky130")
BENCH = ROOT / "benches" / "readwrite.spice"
OUTPUT = Path(__file__).resolve().parent / "read_lobes"

# name: (corner, sizes as (width, length) in um)
CASES = {
    # the cell that a read destroys at tt, alone and with a weaker right pull-down
    "fs_hot_read_destroyed": ("fs_hot", {"pd": (0.84, 0.45), "pu": (0.42, 0.45), "pg": (1.68, 0.15)}),
    "fs_hot_skewed": ("fs_hot", {"pd": (0.84, 0.45), "pu": (0.42, 0.45), "pg": (1.68, 0.15),
                                 "pd_right": (0.72, 0.45)}),
    "sf_cold_merged": ("sf_cold", {"pd": (0.945, 0.15), "pu": (0.42, 0.15), "pg": (0.705, 0.155),
                                   "pd_right": (0.84, 0.15)}),
    # candidates 8 and 26 of benchmarks/sizing_eval.py's population of 32 on SKY130
    "sf_cold_candidate8": ("sf_cold", {"pd": (0.965, 0.18), "pu": (0.475, 0.19), "pg": (0.82, 0.2)}),
    "sf_cold_candidate26": ("sf_cold", {"pd": (0.945, 0.15), "pu": (0.425, 0.2), "pg": (0.705, 0.155)}),
}


def runs(folder, cases):
    corners = {corner["name"]: corner for corner in specification(KIT).corners}
    found = []
    for name, (corner, sizes) in cases.items():
        run_folder = Path(folder) / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "lw_bitcell.spice").write_text(schematic(KIT.name, "lw_bitcell", sizes))
        text = sim.bench_deck(KIT, corners[corner], BENCH, corners[corner]["vdd"], "lw_bitcell.spice")
        found.append(sim.Run(name, run_folder, "readwrite.spice", text))
    return found


def main():
    folder = Path(sys.argv[1])
    sim.run_all(KIT, runs(folder, CASES), 2)
    OUTPUT.mkdir(exist_ok=True)
    for name in CASES:
        for side in ("q_forced", "qb_forced"):
            shutil.copy(folder / name / f"readwrite_{side}.txt", OUTPUT / f"{name}_{side}.txt")


if __name__ == "__main__":
    main()
