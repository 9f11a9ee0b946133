import pytest

from conftest import lobes, run_bench
from lapwing.netlist import schematic

# Destroyed by a read: long, weak inverters against an access device four times as wide
READ_DESTROYED = {"pd": (0.84, 0.45), "pu": (0.42, 0.45), "pg": (1.68, 0.15)}


def test_cell_destroyed_by_a_read_has_no_read_lobe(tmp_path):
    netlist = schematic("sky130", "lw_bitcell", READ_DESTROYED)
    butterfly = lobes(run_bench(tmp_path / "read", "readwrite", netlist, 1.8), 1.8, "readwrite")
    assert butterfly.crossings == 1
    assert butterfly.snm <= 0


# Hold SNM of the chosen point at tt and at its weakest retention corner, as signoff printed them on
# the extracted cell before lobes were bounded by crossings. The schematic agrees to 0.01 mV.
@pytest.mark.parametrize("section, temperature, vdd, snm_mv", [("tt", 27, 1.8, 704.9), ("fs", 125, 0.6, 104.5)])
def test_chosen_point_keeps_its_hold_figures(tmp_path, section, temperature, vdd, snm_mv):
    netlist = schematic("sky130", "lw_bitcell")
    butterfly = lobes(run_bench(tmp_path / "hold", "hold", netlist, vdd, section, temperature), vdd)
    assert butterfly.crossings == 3
    assert butterfly.snm * 1e3 == pytest.approx(snm_mv, abs=0.1)
