import re
from pathlib import Path

import pytest

from lapwing import kits
from lapwing.netlist import schematic
from lapwing.netlist.opened import NetlistError, open_storage_loop

CASES = Path(__file__).resolve().parent / "cases" / "opened"
SKY130 = kits.get("sky130")


def devices(text):
    """Each transistor line as name: (drain, gate, source)."""
    return {words[0]: tuple(words[1:4]) for words in (line.split() for line in text.splitlines())
            if words and words[0][0] == "X"}


def opened(text, kit=SKY130):
    return open_storage_loop(text, kit.nfet, kit.pfet)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_schematic_inverter_gates_move_to_the_new_ports(kit_name):
    kit = kits.get(kit_name)
    text = opened(schematic(kit_name, "lw_bitcell"), kit)
    assert text.splitlines()[0] == ".subckt lw_bitcell_open BL BLB WL Q QB VDD VSS GQ GQB"
    assert text.splitlines()[-1] == ".ends lw_bitcell_open"
    found = devices(text)
    assert found["XPDL"] == ("Q", "GQB", "VSS") and found["XPUL"] == ("Q", "GQB", "VDD")
    assert found["XPDR"] == ("QB", "GQ", "VSS") and found["XPUR"] == ("QB", "GQ", "VDD")
    assert found["XPGL"] == ("BL", "WL", "Q") and found["XPGR"] == ("BLB", "WL", "QB")


def test_extracted_style_netlist_with_a_continuation_line():
    text = opened((CASES / "extracted_style.spice").read_text())
    found = devices(text)
    assert found["X0"] == ("Q", "GQB", "VDD") and found["X2"] == ("Q", "GQB", "VSS")
    assert found["X1"] == ("VDD", "GQ", "QB") and found["X4"] == ("VSS", "GQ", "QB")
    assert found["X3"] == ("QB", "WL", "BLB") and found["X5"] == ("Q", "WL", "BL")
    assert "Cw0 Q QB 3.4e-16" in text
    assert re.search(r"(?m)^X1 VDD GQ QB VDD sky130_fd_pr__pfet_01v8 .* as=0.1113 ps=1.37 w=0.42 l=0.15$", text)


def test_only_the_named_cell_is_copied():
    text = ".subckt other A B\nR1 A B 1\n.ends other\n" + schematic("sky130", "lw_bitcell")
    result = opened(text)
    assert ".subckt other" not in result and "R1" not in result


def change(text, old, new):
    assert old in text
    return text.replace(old, new)


BASE = (CASES / "extracted_style.spice").read_text()


@pytest.mark.parametrize("text, message", [
    (change(BASE, "X4 VSS Q QB VSS", "X4 VSS WL QB VSS"), "3 inverter devices"),
    (change(BASE, "X3 QB WL BLB VSS", "X3 QB Q VSS VSS"), "5 inverter devices"),
    (change(BASE, "X2 Q QB VSS VSS sky130_fd_pr__nfet_01v8", "X2 Q QB VSS VSS sky130_fd_pr__pfet_01v8"),
     "reads QB has devices of kinds"),
    (change(BASE, "X0 Q QB VDD VDD", "X0 Q Q VDD VDD"), "reads Q has devices of kinds"),
    (BASE.replace("sky130_fd_pr__nfet_01v8", "nokit_nmos"), "2 inverter devices"),
    (change(BASE, ".subckt lw_bitcell BL BLB WL Q QB VDD VSS", ".subckt lw_bitcell BL BLB WL Q QB VDD VGND"),
     "no port VSS"),
    (change(BASE, "Cw2 QB VDD", "Cw2 GQ VDD"), "already has a net GQ"),
    (BASE + BASE, "2 definitions"),
    (BASE.replace(".ends lw_bitcell\n", ""), "has no .ends"),
    ("+ w=1\n" + BASE, "starts with a continuation"),
    ("", "0 definitions"),
])
def test_netlists_that_cannot_be_opened_are_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        opened(text)


def test_a_device_between_storage_nodes_is_not_an_inverter_device():
    # A device from Q to QB with its gate on Q touches no rail, so it is not counted and the cell opens
    text = change(BASE, "Cw0 Q QB 3.4e-16", "X9 Q Q QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    assert devices(opened(text))["X9"] == ("Q", "Q", "QB")


def test_pieces_of_a_net_extracted_with_wire_resistance_count_as_that_net():
    fixture = Path(__file__).resolve().parent / "fixtures" / "lw_bitcell_rc_sky130.spice"
    text = opened(fixture.read_text())
    found = devices(text)
    assert found["X0"][1] == "GQB" and found["X4"][1] == "GQB"
    assert found["X2"][1] == "GQ" and found["X5"][1] == "GQ"
    assert found["X1"][1].startswith("WL__") and found["X3"][1].startswith("WL__")
    assert "Rw3 WL WL__label4xt0 283.76" in text
