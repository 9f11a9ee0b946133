import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lapwing.measure.butterfly import butterfly, transfer
from lapwing.measure.wrdata import read_vectors
from lapwing.netlist import schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SKY130_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
HOLD = ROOT / "benches" / "hold.spice"

# Start-up lines as signoff gives ngspice for SKY130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|aborted|unable to open|could not find|no such")


def bitcell_netlist():
    return schematic("sky130", "lw_bitcell")


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"], SKY130_MODELS)
    if not models.is_file():
        pytest.fail(f"{models} is missing")


def run_ngspice(folder, deck, files=()):
    """Run deck (a file name in folder) in batch mode there; returns the log."""
    require_ngspice()
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    for name, text in dict(files).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or LOG_ERROR.search(log):
        pytest.fail(f"ngspice {folder / deck} failed (exit {result.returncode}):\n{log[-3000:]}")
    return log


def models(section="tt", temperature=27):
    return f".lib $PDK_ROOT/{SKY130_MODELS} {section}\n.temp {temperature}"


def hold_deck(vdd, section="tt", temperature=27, body=None):
    """The hold bench as signoff would run it on the schematic, with the models and supply filled in."""
    title, text = (body or HOLD.read_text()).split("\n", 1)
    return "\n".join([title, models(section, temperature), f".param vdd={vdd}", ".include lw_bitcell.spice", text,
                      ".end", ""])


def run_hold(folder, netlist, vdd, section="tt", temperature=27, body=None):
    folder.mkdir()
    run_ngspice(folder, "hold.spice", {"hold.spice": hold_deck(vdd, section, temperature, body),
                                       "lw_bitcell.spice": netlist})
    return folder


def lobes(folder, vdd):
    """The butterfly from the two curves that the hold deck wrote into folder."""
    sweep, q_forced = read_vectors(folder / "hold_q_forced.txt", ["v(q)", "v(qb)"])
    curve = transfer(sweep, q_forced["v(q)"], q_forced["v(qb)"])
    sweep, qb_forced = read_vectors(folder / "hold_qb_forced.txt", ["v(q)", "v(qb)"])
    return butterfly(curve, transfer(sweep, qb_forced["v(qb)"], qb_forced["v(q)"]), vdd)
