"""Writes the made-up signoff run of stability_run/ that tests/test_stability_report.py reads.

The hold butterfly at 1.8 V comes from piecewise-linear inverters, and the figures at the other worst
corners are those of the hold_pwl and readwrite_pwl cases, whose files the tests copy into the run.
"""

import hashlib
import json
import random
import tomllib
from pathlib import Path

from readwrite_pwl import VDD, inverter, row

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = Path(__file__).parent / "stability_run"
LIMITS = ROOT / "signoff" / "lapwing_sky130.limits.toml"

STEP = 0.005

# Input voltages where each output of the hold butterfly starts and ends its fall
RIGHT = (0.66, 0.96)  # reads Q, drives QB
LEFT = (0.84, 1.14)   # reads QB, drives Q

# Smaller lobes in closed form, as in tests/test_butterfly.py: hold at 1.8 V from RIGHT and LEFT,
# read and write from readwrite_pwl, hold at 0.6 V from hold_pwl
HOLD_SNM = 660.0
READ_SNM = 555.0
WRITE_MARGIN = 462.5
RETENTION_SNM = 185.0

# Per corner in the configuration's order, each row's smallest at its waveform's corner
CORNERS = {
    "hold_snm": [712.4, 731.9, 674.2, 745.0, 690.3, 709.8, 662.5, 668.1, HOLD_SNM, 770.6, 695.2],
    "read_snm": [601.3, 622.8, 580.4, 640.2, 598.7, 588.9, 566.1, 571.0, READ_SNM, 655.3, 612.9],
    "write_margin": [640.7, 651.2, 622.9, 590.4, 551.8, 699.3, 671.5, 805.6, 776.0, 497.3, WRITE_MARGIN],
    "hold_snm_retention_corners": [221.6, 240.3, 192.8, 251.7, 205.4, 230.1, 188.0, 218.9, 236.5, 196.2,
                                   RETENTION_SNM],
}

# Mean minus and plus 3 sigma
RETENTION = (168.43, 251.87)
AREA = 11.78415
STRETCH = {"standby_leakage_hot": ("ff_hot vdd=0.6", 4810.5), "standby_leakage_fs_hot": ("fs_hot vdd=0.6", 9402.7)}

# Project files that the tests copy into the run, standing for the files that signoff records
INPUTS = [f"tests/cases/hold_pwl/hold_{side}_forced.txt" for side in ("q", "qb")] + [
    f"tests/cases/readwrite_pwl/readwrite_{name}.txt" for name in ("q_forced", "qb_forced", "write_q", "write_qb")]


def main():
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    lines = ["row,where,value,unit,netlist"]
    for name, values in CORNERS.items():
        suffix = " vdd=0.6" if name == "hold_snm_retention_corners" else ""
        lines += [f"{name},{corner}{suffix},{value},mV,layout" for corner, value in zip(corners, values)]
    lines.append(f"cell_area,the bounding box of lw_bitcell,{AREA},um2,layout")
    lines += [f'hold_snm_retention,"tt vdd=0.6, 3sigma of 40 samples",{value},mV,layout' for value in RETENTION]
    generator = random.Random(130)
    leakage = [round(generator.uniform(0.8, 9.5), 4) for _ in range(40)]
    lines += [f"standby_leakage,tt vdd=0.6 sample {index},{value},pA,layout" for index, value in enumerate(leakage, 1)]
    lines += [f"{name},{where},{value},pA,layout" for name, (where, value) in STRETCH.items()]
    spec = FOLDER / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    figures = {f"spec.{name}": min(values) for name, values in CORNERS.items()}
    figures.update({"spec.cell_area": AREA, "spec.hold_snm_retention": min(RETENTION),
                    "spec.standby_leakage": max(leakage)})
    figures.update({f"spec.{name}": value for name, (_, value) in STRETCH.items()})
    inputs = {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest() for name in INPUTS}
    report = {"version": "1.6c", "name": "lapwing_sky130", "verdict": "OPEN", "figures": figures, "inputs": inputs}
    (FOLDER / "report.json").write_text(json.dumps(report, indent=1) + "\n")

    hold = spec / "hold" / "sf_hot"
    hold.mkdir(parents=True, exist_ok=True)
    sweep = [index * STEP for index in range(round(VDD / STEP) + 1)]
    right, left = inverter(*RIGHT), inverter(*LEFT)
    (hold / "hold_q_forced.txt").write_text("".join(row(value, value, right(value)) for value in sweep))
    (hold / "hold_qb_forced.txt").write_text("".join(row(value, left(value), value) for value in sweep))


if __name__ == "__main__":
    main()
