import csv
import json
import os
import subprocess
import sys

import pytest

from lapwing.netlist import schematic
from lapwing.sizing import points_sky130

from conftest import ROOT, bitcell_netlist, models, printed, require_ngspice

VDD = 0.6


def run_command(folder, kit="sky130", netlist=None, **changes):
    """benches/dnm.py as signoff starts it, from the project root, on a schematic at tt and 0.6 V."""
    header = folder / "header.spice"
    header.write_text(models("tt") + f"\n.param vdd={VDD}\n")
    cells = folder / "cells.spice"
    cells.write_text(bitcell_netlist() if netlist is None else netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(cells))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, "benches/dnm.py", kit], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def test_command_on_the_schematic_prints_every_figure(tmp_path):
    require_ngspice()
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"rectangular_v2ps", "triangular_v2ps", "exponential_v2ps", "check_failures"}
    assert figures["check_failures"] == 0, result.stderr
    summary = json.loads((tmp_path / "dnm.json").read_text())
    assert summary["check_failures"] == []
    for shape in ("rectangular", "triangular", "exponential"):
        with open(tmp_path / f"dnm_{shape}.csv", newline="") as file:
            rows = list(csv.DictReader(file))
        assert len(rows) == 10
        least = min(float(row["energy_v2ps"]) for row in rows if row["status"] == "critical")
        assert figures[f"{shape}_v2ps"] == pytest.approx(least, rel=1e-5)


@pytest.mark.parametrize("kit, changes, message", [
    ("nokit", {}, "unknown kit 'nokit'"),
    ("sky130", {"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ("sky130", {"SIGNOFF_VDD": "0,6"}, "is not a number"),
])
def test_command_without_its_inputs_fails(tmp_path, kit, changes, message):
    result = run_command(tmp_path, kit, **changes)
    assert result.returncode != 0
    assert message in result.stderr


def test_command_on_a_cell_it_cannot_open_fails(tmp_path):
    netlist = bitcell_netlist().replace("XPDR QB Q VSS VSS", "XPDR QB WL VSS VSS")
    result = run_command(tmp_path, netlist=netlist)
    assert result.returncode != 0
    assert "dnm: 3 inverter devices" in result.stderr
    assert "check_failures" not in result.stdout


def test_search_decides_every_amplitude_of_the_slowest_pareto_member(tmp_path):
    require_ngspice()

    slowest = min(points_sky130.PARETO, key=lambda point: point["leakage_pa"])
    assert slowest["trial"] == 285
    result = run_command(tmp_path, netlist=schematic("sky130", "lw_bitcell", sizes=slowest["sizes"]))
    assert result.returncode == 0, result.stderr
    assert "neither state held" not in result.stderr
    assert printed(result.stdout)["check_failures"] == 0, result.stderr
    for shape in ("rectangular", "triangular", "exponential"):
        with open(tmp_path / f"dnm_{shape}.csv", newline="") as file:
            statuses = [row["status"] for row in csv.DictReader(file)]
        assert len(statuses) == 10 and "undecided" not in statuses
        assert "critical" in statuses
