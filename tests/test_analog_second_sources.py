import re

import pytest

from conftest import BENCHES, printed, run_ngspice
from lapwing import kits
from lapwing.cells.analog import MIRROR_REFERENCE, SIZES
from lapwing.measure.offset import offset_sweep
from lapwing.netlist import schematic

KITS = ["sky130", "ihp-sg13g2"]

# the kit's own typical section with mismatch drawn
MISMATCH_SECTIONS = {"sky130": "tt_mm", "ihp-sg13g2": "tt_mismatch"}

# a sample whose offset is several mV on both kits
SEED = 3


def deck(kit, body, section="tt", seed=None):
    """A bench body as signoff runs it on the schematic: models, seed, temperature, supply and cells."""
    title, rest = body.split("\n", 1)
    lines = [title, *kit.models(section)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".temp 27", f".param vdd={kit.supply}", ".include cells.spice", rest, ".end", ""]
    return "\n".join(lines)


def substituted(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.M | re.S)
    assert count == 1, pattern
    return text


def run(folder, kit, text, netlist):
    folder.mkdir()
    return run_ngspice(folder, "run.sp", {"run.sp": text, "cells.spice": netlist}, kit=kit)


# offset: the sweep against a servo that forces the drain currents equal in one operating point

def servo(body):
    """The offset bench with its gate difference driven by the drain current difference, negative
    feedback of about 1e8 V/A times the pair's transconductance."""
    body = substituted(body, r"^Vdiff diff 0 0$", "Bdiff diff 0 V = 1e8 * (i(vda) - i(vdb))")
    body = substituted(body, r"^\.dc .*?$", "")
    return substituted(body, r"^\.control$.*^\.endc$",
                       ".control\nset num_threads=1\nop\nlet offset_v = v(diff)\nprint offset_v\n.endc")


@pytest.mark.parametrize("kit_name", KITS)
def test_offset_sweep_agrees_with_a_servo_in_one_sample(kit_name, tmp_path):
    kit = kits.get(kit_name)
    netlist = schematic(kit_name, "lw_pair_n")
    body = (BENCHES / "pair_offset.spice").read_text()
    section = MISMATCH_SECTIONS[kit_name]

    run(tmp_path / "sweep", kit, deck(kit, body, section, SEED), netlist)
    swept = offset_sweep(tmp_path / "sweep" / "offset_sweep.txt").voltage
    log = run(tmp_path / "servo", kit, deck(kit, servo(body), section, SEED), netlist)
    forced = printed(log)["offset_v"]

    assert abs(forced) > 2e-3, "the sample has too little offset to compare"
    assert swept == pytest.approx(forced, abs=5e-6)


def shifted_finger(kit_name, shift):
    netlist = substituted(schematic(kit_name, "lw_pair_n"), r"^XA1 DA GA S VSS ", "XA1 DA GA1 S VSS ")
    return substituted(netlist, r"^\.ends lw_pair_n$", f"Vshift GA1 GA {shift}\n.ends lw_pair_n")


@pytest.mark.parametrize("kit_name", KITS)
def test_one_finger_shifted_by_10_mv_moves_the_offset_by_a_quarter(kit_name, tmp_path):
    # One of side A's four fingers sees its gate 10 mV higher, as if its threshold were 10 mV lower, so side A
    # balances side B with its gates 2.5 mV below theirs. The curvature of the drain current adds a few
    # per cent, of the same sign for either direction of the shift, so half the difference of the two
    # offsets is 2.5 mV much more closely.
    kit = kits.get(kit_name)
    body = deck(kit, (BENCHES / "pair_offset.spice").read_text())
    offsets = {}
    for shift in ("10m", "-10m"):
        run(tmp_path / shift, kit, body, shifted_finger(kit_name, shift))
        offsets[shift] = offset_sweep(tmp_path / shift / "offset_sweep.txt").voltage
    assert offsets["10m"] == pytest.approx(-2.5e-3, rel=0.1)
    assert offsets["-10m"] == pytest.approx(2.5e-3, rel=0.1)
    assert (offsets["10m"] - offsets["-10m"]) / 2 == pytest.approx(-2.5e-3, rel=0.005)


# mirror ratio error: one unit device of the kit at the reference's bias and at the output's

def bench_parameters(bench):
    found = re.search(r"(?m)^\.param iref=(\S+) ratio=(\S+)$", (BENCHES / f"{bench}.spice").read_text())
    assert found
    return found[1], found[2]


def bench_options(bench):
    """The bench's .option line, so that both decks solve alike."""
    return re.search(r"(?m)^\.option .*$", (BENCHES / f"{bench}.spice").read_text())[0]


def unit_deck(kit, cell, kind, iref, options):
    """Two unit fingers: one diode-connected on the reference current of one finger, one with the same
    gate voltage and its drain at VDD/2. Prints the predicted ratio error."""
    width, length = SIZES[kit.name][cell]
    rail = {"n": "0", "p": "vdd"}[kind]
    feed = {"n": "Iref vdd gate", "p": "Iref gate 0"}[kind] + f" {{iref / {MIRROR_REFERENCE}}}"
    return "\n".join([
        f"unit finger of {cell}", *kit.models("tt"), options, ".temp 27", f".param vdd={kit.supply} iref={iref}",
        f".csparam iref={{iref}}", "Vvdd vdd 0 {vdd}", feed, "Ecopy copy 0 gate 0 1", "Vout out 0 {vdd / 2}",
        kit.device("REF", kind, "gate", "gate", rail, rail, width, length),
        kit.device("OUT", kind, "out", "copy", rail, rail, width, length),
        ".control", "set num_threads=1", "op",
        f"let predicted_pct = 100 * ({'-' if kind == 'n' else ''}i(vout) * {MIRROR_REFERENCE} / iref - 1)",
        "print predicted_pct", ".endc", ".end", ""])


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell, kind", [("lw_mirror_p4", "p"), ("lw_mirror_n1", "n")])
def test_mirror_ratio_error_from_one_unit_finger(kit_name, cell, kind, tmp_path):
    kit = kits.get(kit_name)
    bench = cell.replace("lw_", "")
    iref, _ = bench_parameters(bench)

    log = run(tmp_path / "bench", kit, deck(kit, (BENCHES / f"{bench}.spice").read_text()), schematic(kit_name, cell))
    measured = printed(log)["ratio_error_pct"]
    log = run(tmp_path / "unit", kit, unit_deck(kit, cell, kind, iref, bench_options(bench)), "")
    predicted = printed(log)["predicted_pct"]

    # The fingers of the schematic are alike, so the two agree within a thousandth of a per cent. A lost
    # sign or ratio would miss by at least twice the error itself.
    assert abs(measured) > 0.1
    assert measured == pytest.approx(predicted, abs=0.002)
