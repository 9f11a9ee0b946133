"""Writes the made-up signoff runs in dnm_report/ for the DNM report tests."""

import csv
import json
import math
from pathlib import Path

CASE = Path(__file__).resolve().parent / "dnm_report"
WHERE = "tt vdd=0.6"
VDD = 0.6
# peak factors of the rectangular, triangular and double exponential pulses
PEAKS = {"rectangular": 1.0, "triangular": 1.0, "exponential": 0.8 * 5 ** -0.25}
# hold SNM, and the critical duration at the lowest and at the top peak of each shape, in seconds
KITS = {
    "sky130": (0.2171, {"rectangular": (2.6e-6, 3.8e-8), "triangular": (None, 1.3e-7), "exponential": (1.5e-6, 1.2e-8)}),
    "ihp": (0.2553, {"rectangular": (5.3e-8, 3.6e-10), "triangular": (8.5e-7, 1.7e-9), "exponential": (2.8e-8, 1.3e-10)}),
}
ENERGY = {"rectangular": 1.0, "triangular": 1 / 3, "exponential": 4 / 3}


def grid(snm, peak):
    lowest, highest = 1.05 * snm / peak, VDD / peak
    return [float(f"{lowest + index * (highest - lowest) / 9:.5e}") for index in range(10)]


def write_run(kit, snm, durations):
    run = CASE / f"run_{kit}"
    folder = run / "spec" / "dnm" / "tt_vdd_0.6"
    folder.mkdir(parents=True, exist_ok=True)
    least, shapes = {}, {}
    for name, (first, last) in durations.items():
        amplitudes = grid(snm, PEAKS[name])
        rows = []
        for index, amplitude in enumerate(amplitudes):
            if first is None and index == 0:
                rows.append([f"{amplitude:.6g}", f"{amplitude * PEAKS[name]:.6g}", "no_flip", "", "", "", ""])
                continue
            start = first if first is not None else last * 40
            duration = math.exp(math.log(start) + (math.log(last) - math.log(start)) * index / 9)
            energy = ENERGY[name] * amplitude ** 2 * duration * 1e12
            rows.append([f"{amplitude:.6g}", f"{amplitude * PEAKS[name]:.6g}", "critical", f"{duration:.6g}",
                         f"{duration / 1.001:.6g}", f"{duration * 1.01:.6g}", f"{energy:.6g}"])
        with open(folder / f"dnm_{name}.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["amplitude_v", "peak_v", "status", "duration_s", "bracket_low_s", "flip_s", "energy_v2ps"])
            writer.writerows(rows)
        best = min((row for row in rows if row[2] == "critical"), key=lambda row: float(row[6]))
        least[name] = float(best[6])
        shapes[name] = {"amplitude_v": float(best[0]), "duration_s": float(best[3]), "energy_v2ps": float(best[6]),
                        "grid": amplitudes}
    notes = [f"triangular at {grid(snm, 1.0)[0]:.6g} V: no flip in 1e-05 s, no figure"] if kit == "sky130" else []
    (folder / "dnm.json").write_text(json.dumps({
        "hold_snm_v": snm, "disturbed": "q_low", "transients": 471 if kit == "sky130" else 486,
        "check_failures": [], "notes": notes, "shapes": shapes}, indent=1) + "\n")
    with open(run / "spec" / "values.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["hold_snm_retention_corners", WHERE, f"{snm * 1e3:.3f}", "mV", "layout"])
        for name in PEAKS:
            writer.writerow([f"dnm_{name}", WHERE, f"{least[name]:g}", "V^2 ps", "layout"])
        writer.writerow(["dnm_checks", WHERE, "0.0", "", "layout"])
    (run / "report.json").write_text(json.dumps({
        "version": "1.6c", "name": f"lapwing_{kit}", "verdict": "OPEN", "inputs": {}}, indent=1) + "\n")


if __name__ == "__main__":
    for kit, (snm, durations) in KITS.items():
        write_run(kit, snm, durations)
