import re

import pytest

from conftest import HOLD, lobes, run_hold
from lapwing.netlist import schematic

# Destroyed by a read: long, weak inverters against an access device four times as wide
READ_DESTROYED = {"pd": (0.84, 0.45), "pu": (0.42, 0.45), "pg": (1.68, 0.15)}


def read_body():
    """The hold deck with the word line at VDD, which turns its butterfly into the read butterfly."""
    text, count = re.subn(r"(?m)^Vwl wl 0 0$", "Vwl wl 0 {vdd}", HOLD.read_text())
    assert count == 1
    return text


def test_cell_destroyed_by_a_read_has_no_read_lobe(tmp_path):
    netlist = schematic("sky130", "lw_bitcell", READ_DESTROYED)
    butterfly = lobes(run_hold(tmp_path / "read", netlist, 1.8, body=read_body()), 1.8)
    assert butterfly.crossings == 1
    assert butterfly.snm <= 0


# Hold SNM of the chosen point at tt and at its weakest retention corner, as signoff printed them on
# the extracted cell before lobes were bounded by crossings. The schematic agrees to 0.01 mV.
@pytest.mark.parametrize("section, temperature, vdd, snm_mv", [("tt", 27, 1.8, 704.9), ("fs", 125, 0.6, 104.5)])
def test_chosen_point_keeps_its_hold_figures(tmp_path, section, temperature, vdd, snm_mv):
    netlist = schematic("sky130", "lw_bitcell")
    butterfly = lobes(run_hold(tmp_path / "hold", netlist, vdd, section, temperature), vdd)
    assert butterfly.crossings == 3
    assert butterfly.snm * 1e3 == pytest.approx(snm_mv, abs=0.1)
