import re

import klayout.db as db
import pytest

from lapwing.cells.bitcell import bitcell
from lapwing import kits
from lapwing.netlist import schematic
from lapwing import sizing

SKY130 = kits.get("sky130")


def subcircuit_ports(text):
    return re.search(r"^\.subckt lw_bitcell (.*)$", text, re.M)[1].split()


def labels(drawing):
    found = set()
    for name in ("li_label", "met1_label", "met2_label"):
        for shape in drawing.cell.shapes(drawing.layer(name)).each():
            found.add(shape.text.string)
    return found


def test_every_schematic_port_is_labelled_on_metal():
    drawing, _ = bitcell(SKY130)
    ports = subcircuit_ports(schematic("sky130", "lw_bitcell"))
    assert ports == ["BL", "BLB", "WL", "Q", "QB", "VDD", "VSS"]
    assert labels(drawing) == set(ports)


def test_schematic_has_six_plain_devices_at_the_chosen_sizes():
    text = schematic("sky130", "lw_bitcell")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert not re.search(r"\bm\s*=", text, re.I)
    width, length = sizing.chosen(SKY130)["pd"]
    assert f"XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 W={width:g} L={length:g}" in text


def test_pull_down_is_at_least_twice_the_smallest_width():
    width, _ = sizing.chosen(SKY130)["pd"]
    assert width >= 2 * SKY130.min_width


@pytest.mark.parametrize("sizes", [None, {"pd": (0.845, 0.155), "pu": (0.425, 0.165), "pg": (0.435, 0.175)}])
def test_every_shape_is_on_the_grid(sizes):
    drawing, pitch = bitcell(SKY130, sizes)
    grid = round(SKY130.grid * 1000)
    for index in drawing.layout.layer_indexes():
        for shape in drawing.cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), shape
    assert pitch["width"] % (2 * grid) == 0


def test_pitch_grows_with_the_pull_down():
    _, small = bitcell(SKY130, {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.42, 0.15)})
    _, tall = bitcell(SKY130, {"pd": (1.26, 0.15), "pu": (0.42, 0.15), "pg": (0.42, 0.15)})
    assert tall["height"] - small["height"] == 420
    assert tall["width"] == small["width"]


def test_boundary_is_the_tiling_pitch():
    drawing, pitch = bitcell(SKY130)
    boundary = list(drawing.cell.shapes(drawing.layer("boundary")).each())
    assert len(boundary) == 1
    assert boundary[0].bbox() == db.Box(0, 0, pitch["width"], pitch["height"])
