import pytest

from lapwing import kits
from lapwing.cells import periphery_sizes
from lapwing.netlist.opened import NetlistError
from lapwing.sim.periphery_sweep import cells_with, scaled
from lapwing.views.periphery import COLUMNS, column_table, greatest, least, values
from lapwing.views.stability import ReportError


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,layout" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_and_greatest_corner_whichever_comes_first(tmp_path, order):
    levels = {"tt": 90.0, "ss_hot": 60.0}
    write_values(tmp_path / "values.csv", [("column_split_far_20", corner, levels[corner]) for corner in order])
    found = values(tmp_path / "values.csv")
    assert least(found, "column_split_far_20") == ("ss_hot", 60.0)
    assert greatest(found, "column_split_far_20") == ("tt", 90.0)


def test_a_table_without_one_of_its_rows_fails(tmp_path):
    write_values(tmp_path / "values.csv", [(name, "tt", 1.0) for name, _, _ in COLUMNS[1:]])
    with pytest.raises(ReportError, match="column_errors"):
        column_table(values(tmp_path / "values.csv"), ["tt"])


def test_a_row_without_a_corner_fails(tmp_path):
    write_values(tmp_path / "values.csv", [(name, "tt", 1.0) for name, _, _ in COLUMNS])
    with pytest.raises(ReportError, match="no value at ss_hot"):
        column_table(values(tmp_path / "values.csv"), ["tt", "ss_hot"])


def test_a_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", [("column_errors", "tt", "zero")])
    with pytest.raises(ReportError):
        values(tmp_path / "values.csv")


def test_scaled_widths_stay_on_a_10_nm_step_and_above_the_minimum(monkeypatch):
    kit = kits.get("ihp-sg13g2")
    monkeypatch.setitem(periphery_sizes.SIZES, kit.name,
                        {"lw_precharge": {"pull_up": (0.5, 0.13), "equaliser": (0.3, 0.13)}})
    assert scaled(kit, 0.75, "lw_precharge") == {"pull_up": (0.38, 0.13), "equaliser": (0.22, 0.13)}
    assert scaled(kit, 0.25, "lw_precharge") == {"pull_up": (0.15, 0.13), "equaliser": (0.15, 0.13)}
    assert scaled(kit, 2, "lw_precharge") == {"pull_up": (1.0, 0.13), "equaliser": (0.6, 0.13)}


def test_cells_with_replaces_only_the_named_subcircuit():
    cells = (".subckt lw_bitcell A B\nX1 A B n\n.ends lw_bitcell\n"
             ".subckt lw_precharge BL BLB\nX2 BL BLB p\n.ends lw_precharge\n")
    trial = "* extracted\n.subckt lw_precharge BL BLB\nX9 BL BLB q\n+ w=1\n.ends lw_precharge\n"
    text = cells_with(cells, {"lw_precharge": trial})
    assert "X1 A B n" in text and "X9 BL BLB q w=1" in text and "X2" not in text
    with pytest.raises(NetlistError):
        cells_with(cells, {"lw_write_driver": trial})
