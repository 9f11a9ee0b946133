"""Second source for the column's bitline split: the selected cell's read current over the bitline's
capacitance, against the split's slope that the column bench measured.

The read current is a DC operating point of the extracted cell alone with BL at VDD and WL high. The
bitline's capacitance is summed over the column's parts, each from its own extracted netlist by a small
AC run at the read's bias: the selected cell, nine cells that hold, the precharge and the write driver.
Both decks use the models and extracted cells of the column's tt run in the last signoff run.
"""

import argparse
import json
import re
import sys
from pathlib import Path

from lapwing import kits, sim
from lapwing.measure import MeasureError
from lapwing.sim.characterise import commit

CORNER = "tt"
FREQUENCY = 1e6
HOLDING = 9
EARLY_PS, LATE_PS = 20, 50
TOLERANCE = 0.3

PARTS = {
    "selected": "x{name} bl_{name} blb_{name} vdd q_{name} qb_{name} vdd 0 lw_bitcell",
    "holding": "x{name} bl_{name} blb_{name} 0 q_{name} qb_{name} vdd 0 lw_bitcell",
    "precharge": "x{name} bl_{name} blb_{name} vdd vdd 0 lw_precharge",
    "write": "x{name} bl_{name} blb_{name} 0 0 vdd 0 lw_write_driver",
}


def header(run_deck):
    """The lines of a signoff run's deck before its cells: title, models, temperature and supply."""
    lines = Path(run_deck).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return lines[:index]
    raise MeasureError(f"{run_deck}: no '.include cells.spice' line")


def supply(lines):
    for line in lines:
        found = re.fullmatch(r"\.param vdd=([0-9.eE+-]+)\s*", line.strip())
        if found:
            return float(found[1])
    raise MeasureError("the run's deck sets no .param vdd")


def deck(lines, cells, vdd):
    """One deck: every part on its own bitline source with an AC drive, the selected cell holding 0 on
    BL, its read current at the operating point and each part's bitline capacitance."""
    body = [*lines, f".include {Path(cells).resolve()}", f"vvdd vdd 0 {vdd}"]
    for name, instance in PARTS.items():
        body += [instance.format(name=name), f"vbl_{name} bl_{name} 0 dc {vdd} ac 1",
                 f"vblb_{name} blb_{name} 0 {vdd}"]
    body += [".nodeset v(q_selected)=0 v(q_holding)=0", ".control", "set num_threads=1", "op",
             "let read_ua = -i(vbl_selected) * 1e6", "print read_ua", "print v(q_selected)",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name in PARTS:
        body += [f"let c_{name}_ff = abs(imag(i(vbl_{name}))) / (2 * pi * {FREQUENCY:g}) * 1e15",
                 f"print c_{name}_ff"]
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the run printed {name} {len(found)} times, expected once")
    return float(found[0])


def bench_slope(post_log):
    """The near column's split slope in mV/ps between EARLY_PS and LATE_PS after the word line."""
    text = Path(post_log).read_text()
    early = printed(text, f"split_near_{EARLY_PS}_mv")
    late = printed(text, f"split_near_{LATE_PS}_mv")
    return (late - early) / (LATE_PS - EARLY_PS)


def expected_slope(read_ua, capacitance_ff):
    """Read current over capacitance in mV/ps."""
    if capacitance_ff <= 0 or read_ua <= 0:
        raise MeasureError(f"read current {read_ua} uA and bitline capacitance {capacitance_ff} fF must be "
                           "positive")
    return read_ua * 1e-6 / (capacitance_ff * 1e-15) * 1e3 * 1e-12


def agrees(measured, expected, tolerance=TOLERANCE):
    return abs(measured / expected - 1) <= tolerance


def run(kit, signoff, folder):
    source = Path(signoff) / f"lapwing_{kit.short_name}" / "spec" / "column" / CORNER
    for name in ("run.sp", "cells.spice", "post.log"):
        if not (source / name).is_file():
            raise MeasureError(f"{source / name}: missing; run signoff on the kit's configuration first")
    lines = header(source / "run.sp")
    vdd = supply(lines)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    logs = sim.run_all(kit, [sim.Run("slope", folder, "slope.sp", deck(lines, source / "cells.spice", vdd))])
    output = logs["slope"]
    read_ua = printed(output, "read_ua")
    if printed(output, "v(q_selected)") > 0.5 * vdd:
        raise MeasureError("the selected cell does not hold 0 on BL at the operating point")
    parts = {name: printed(output, f"c_{name}_ff") for name in PARTS}
    capacitance = parts["selected"] + HOLDING * parts["holding"] + parts["precharge"] + parts["write"]
    expected = expected_slope(read_ua, capacitance)
    measured = bench_slope(source / "post.log")
    record = {"run": f"make column-slope at {commit()}", "kit": kit.name, "corner": CORNER, "vdd": vdd, "read_ua": round(read_ua, 2),
              "capacitance_ff": {name: round(value, 3) for name, value in parts.items()},
              "bitline_ff": round(capacitance, 2), "expected_mv_per_ps": round(expected, 3),
              "measured_mv_per_ps": round(measured, 3), "ratio": round(measured / expected, 3),
              "agrees": agrees(measured, expected)}
    (folder / "slope.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.sim.column_slope")
    parser.add_argument("kit")
    parser.add_argument("--signoff", type=Path, default=Path("build", "signoff"))
    parser.add_argument("--folder", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        record = run(kits.get(options.kit), options.signoff, options.folder)
    except (MeasureError, sim.SimulationError, KeyError, OSError) as error:
        print(f"column-slope: {error}", file=sys.stderr)
        return 1
    print(json.dumps(record))
    if not record["agrees"]:
        print(f"column-slope: the bench's slope is {record['ratio']} times the expected one, outside "
              f"{TOLERANCE:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
