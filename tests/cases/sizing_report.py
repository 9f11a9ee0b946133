"""Writes the made-up sizing modules and signoff runs of sizing_report/ that tests/test_sizing_report.py reads.

The modules are written by lapwing.sizing.study.module, so they have the study's own format. Each run
holds the chosen point's rows, with every figure worst at the corner where the optimiser found it.
"""

import json
import random
import tomllib
from pathlib import Path

from lapwing import kits
from lapwing.sizing import study

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = Path(__file__).parent / "sizing_report"

SETTINGS = study.Settings(seed=1, population=4, generations=2)


def point(trial, generation, pd, pu, pg, area, pitch, leakage, hold, read, write, retention, halved, hot):
    return {"trial": trial, "generation": generation, "sizes": {"pd": pd, "pu": pu, "pg": pg},
            "area_um2": area, "pitch_um2": pitch, "leakage_pa": leakage,
            "hold_snm_mv": hold[0], "hold_snm_corner": hold[1], "read_snm_mv": read[0], "read_snm_corner": read[1],
            "write_margin_mv": write[0], "write_margin_corner": write[1],
            "retention_snm_mv": retention[0], "retention_snm_corner": retention[1],
            "read_snm_halved_pd_mv": halved[0], "read_snm_halved_pd_corner": halved[1],
            "leakage_ff_hot_pa": hot[0], "leakage_fs_hot_pa": hot[1]}


# Pareto sets in order of area. On SKY130 the smallest point misses the chosen-point rule's 20% on read
# SNM, so the second is chosen; on SG13G2 the starting point is.
PARETO = {
    "sky130": [
        point(5, 1, (0.84, 0.15), (0.42, 0.2), (0.52, 0.15), 11.62845, 7.0212, 1.2861, (618.204, "sf_hot"),
              (112.44, "sf_hot"), (402.127, "fs_hot"), (97.318, "fs_hot"), (61.03, "sf_hot"), (1835.402, 3310.718)),
        point(3, 0, (0.92, 0.17), (0.42, 0.17), (0.44, 0.15), 11.96, 7.35, 2.0417, (641.812, "sf_hot"),
              (341.09, "sf_hot"), (447.56, "fs_hot"), (121.774, "fs_hot"), (196.32, "sf_hot"), (2710.6621, 5402.3318)),
        point(7, 1, (1.24, 0.3), (0.5, 0.35), (0.48, 0.22), 14.2087, 9.1325, 0.2112, (668.3, "sf_cold"),
              (372.5, "sf_hot"), (371.2, "fs_cold"), (168.45, "sf_cold"), (240.61, "sf_hot"), (210.83, 188.42)),
    ],
    "ihp-sg13g2": [
        point(0, 0, (0.3, 0.13), (0.15, 0.13), (0.15, 0.13), 12.2031, 7.755, 7.4396, (422.682, "ff_hot"),
              (169.145, "fs_hot"), (322.989, "sf_cold"), (223.35, "fs_hot"), (141.281, "fs_hot"),
              (4655.9656, 1231.9812)),
        point(6, 1, (0.38, 0.16), (0.15, 0.305), (0.24, 0.2), 13.96605, 9.22425, 3.1187, (431.05, "ff_hot"),
              (155.12, "fs_hot"), (301.44, "sf_cold"), (230.61, "fs_hot"), (71.3, "fs_hot"), (1893.2, 620.7876)),
    ],
}
CHOSEN = {"sky130": 3, "ihp-sg13g2": 0}
FEASIBLE = {"sky130": 5, "ihp-sg13g2": 6}

# Signed-off figures of each chosen point: the worst corner's value, or the one value of the row. Both
# runs hold the fs hot row, which a configuration may lack.
SIGNOFF = {
    "sky130": {"hold_snm": 640.455, "read_snm": 338.72, "write_margin": 449.03, "hold_snm_retention_corners": 120.96,
               "standby_leakage": 11.8243, "cell_area": 11.96, "standby_leakage_hot": 2738.91,
               "standby_leakage_fs_hot": 5451.27},
    "ihp-sg13g2": {"hold_snm": 421.93, "read_snm": 168.02, "write_margin": 324.4, "hold_snm_retention_corners": 222.17,
                   "standby_leakage": 22.1862, "cell_area": 12.2031, "standby_leakage_hot": 4680.52,
                   "standby_leakage_fs_hot": 1240.37},
}
# Each row at every corner, and the field of the chosen point that names its worst corner
CORNER_ROWS = {"hold_snm": "hold_snm_corner", "read_snm": "read_snm_corner", "write_margin": "write_margin_corner",
               "hold_snm_retention_corners": "retention_snm_corner"}
SAMPLES = 40
WORST_SAMPLE = 17


def module(kit):
    front = PARETO[kit.name]
    trials = [{"feasible": index < FEASIBLE[kit.name]} for index in range(SETTINGS.population * SETTINGS.generations)]
    chosen = next(entry for entry in front if entry["trial"] == CHOSEN[kit.name])
    header, rest = study.module(kit, SETTINGS, trials, front, chosen).split("\n", 1)
    # the header names a study that never ran, so the next line says where the module comes from
    return (f"{header}\n# Made-up figures for tests/test_sizing_report.py, written by tests/cases/sizing_report.py "
            f"in the study's format.\n{rest}")


def values(kit, generator):
    corners = [corner["name"] for corner in
               tomllib.loads((ROOT / "signoff" / f"lapwing_{kit.short_name}.limits.toml").read_text())["corner"]]
    chosen = next(entry for entry in PARETO[kit.name] if entry["trial"] == CHOSEN[kit.name])
    figures = SIGNOFF[kit.name]
    lines = ["row,where,value,unit,netlist"]
    for row, field in CORNER_ROWS.items():
        suffix = " vdd=0.6" if row == "hold_snm_retention_corners" else ""
        for corner in corners:
            value = figures[row] if corner == chosen[field] else round(figures[row] * generator.uniform(1.02, 1.3), 3)
            lines.append(f"{row},{corner}{suffix},{value},mV,layout")
    lines.append(f"cell_area,the bounding box of lw_bitcell,{figures['cell_area']},um2,layout")
    for sample in range(1, SAMPLES + 1):
        value = figures["standby_leakage"] if sample == WORST_SAMPLE else round(
            figures["standby_leakage"] * generator.uniform(0.1, 0.95), 4)
        lines.append(f"standby_leakage,tt vdd=0.6 sample {sample},{value},pA,layout")
    lines.append(f"standby_leakage_hot,ff_hot vdd=0.6,{figures['standby_leakage_hot']},pA,layout")
    lines.append(f"standby_leakage_fs_hot,fs_hot vdd=0.6,{figures['standby_leakage_fs_hot']},pA,layout")
    return "\n".join(lines) + "\n"


def main():
    generator = random.Random(1)
    FOLDER.mkdir(exist_ok=True)
    for kit in kits.known():
        (FOLDER / f"points_{kit.short_name}.py").write_text(module(kit))
        run = FOLDER / f"run_{kit.short_name}"
        (run / "spec").mkdir(parents=True, exist_ok=True)
        (run / "spec" / "values.csv").write_text(values(kit, generator))
        report = {"version": "1.6c", "name": f"lapwing_{kit.short_name}", "verdict": "OPEN",
                  "figures": {f"spec.{row}": value for row, value in SIGNOFF[kit.name].items()}, "inputs": {}}
        (run / "report.json").write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
