import re

import klayout.db as db
import pytest

from conftest import off_the_grid
from lapwing import kits
from lapwing.cells import periphery, precharge
from lapwing.cells.bitcell import bitcell
from lapwing.cells.periphery_sizes import SIZES
from lapwing.devices import DeviceSizeError
from lapwing.layout import Drawing
from lapwing.netlist import schematic
from lapwing.primitives import ArrangementError

KITS = ["sky130", "ihp-sg13g2"]
PORTS = ["BL", "BLB", "PRE_N", "VDD", "VSS"]
# the longest length of each device that the pitch holds beside the other at its listed size
LONGEST = {"sky130": {"pull_up": 0.37, "equaliser": 0.86}, "ihp-sg13g2": {"pull_up": 0.21, "equaliser": 0.55}}


def listed(name):
    return SIZES[name]["lw_precharge"]


def widened(name, factor, extra=0.0):
    return {device: (round(width * factor + extra, 3), length) for device, (width, length) in listed(name).items()}


def with_length(name, device, length):
    sizes = dict(listed(name))
    sizes[device] = (sizes[device][0], length)
    return sizes


def drawn_core(kit, sizes=None):
    drawing = Drawing(kit, "holder")
    part, geometry = precharge.core(kit, drawing.layout, sizes)
    return drawing, part, geometry


def region(cell, drawing, layer):
    return db.Region(cell.begin_shapes_rec(drawing.layer(layer))).merged()


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("factor", [1, 2])
def test_core_is_one_bitcell_pitch_wide_and_grows_only_in_height(name, factor):
    kit = kits.get(name)
    _, pitch = bitcell(kit)
    drawing, part, geometry = drawn_core(kit, widened(name, factor))
    _, _, listed_geometry = drawn_core(kit)
    assert geometry["width"] == pitch["width"]
    boundary = part.cell.bbox(drawing.layer("boundary"))
    assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (0, 0, pitch["width"],
                                                                              geometry["height"])
    if factor > 1:
        assert geometry["height"] > listed_geometry["height"]


@pytest.mark.parametrize("name", KITS)
def test_bitlines_run_the_full_height_at_the_bitcell_ranges(name):
    kit = kits.get(name)
    _, pitch = bitcell(kit)
    drawing, part, geometry = drawn_core(kit)
    lines = region(part.cell, drawing, kit.roles["bitline"])
    boxes = sorted((polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top)
                   for polygon in lines.each())
    expected = sorted((left, 0, right, geometry["height"]) for left, right in pitch["bitlines"].values())
    assert boxes == expected
    assert geometry["bitlines"] == pitch["bitlines"]


@pytest.mark.parametrize("name", KITS)
def test_rail_lines_cross_the_core_edge_to_edge(name):
    kit = kits.get(name)
    _, part, geometry = drawn_core(kit)
    assert set(geometry["lines"]) == {"PRE_N", "VDD"}
    for net, y in geometry["lines"].items():
        box = part.terminals[net][kit.roles["rail"]]
        assert (box[0], box[2]) == (0, geometry["width"])
        assert box[1] < y < box[3]


@pytest.mark.parametrize("name", KITS)
def test_core_has_no_tap_and_its_well_runs_edge_to_edge(name):
    kit = kits.get(name)
    drawing, part, geometry = drawn_core(kit)
    diffusion = region(part.cell, drawing, kit.roles["diffusion"])
    poly = region(part.cell, drawing, "poly")
    # every diffusion of the core is a channel's, and SKY130's tap layer is empty
    assert diffusion.count() > 0
    assert diffusion.not_interacting(poly).is_empty()
    if "tap" in kit.layers:
        assert region(part.cell, drawing, "tap").is_empty()
    well = region(part.cell, drawing, "nwell")
    assert well.count() == 1
    box = well.bbox()
    assert (box.left, box.bottom, box.right, box.top) == geometry["well"]
    assert box.left <= 0 and box.right >= geometry["width"]
    assert (diffusion - well).is_empty()


@pytest.mark.parametrize("name", KITS)
def test_a_row_of_mirrored_cores_shares_one_well_in_its_rings(name):
    kit = kits.get(name)
    drawing, part, geometry = drawn_core(kit)
    periphery.row(drawing, part, geometry["width"], 8)
    rail = kit.roles["rail"]
    line = part.terminals["VDD"][rail]
    rings = periphery.enclose(drawing, [("VDD", (0, line[1], 8 * geometry["width"], line[3]))])
    size = periphery.finished(drawing)
    assert region(drawing.cell, drawing, "nwell").count() == 1
    assert size["width"] > 8 * geometry["width"]
    # BL BLB | BLB BL, each core's pair mirrored about its edge with the next
    width, (bl, blb) = geometry["width"], (geometry["bitlines"]["BL"], geometry["bitlines"]["BLB"])
    expected = []
    for index in range(8):
        if index % 2:
            expected += [(index + 1) * width - blb[1], (index + 1) * width - bl[1]]
        else:
            expected += [index * width + bl[0], index * width + blb[0]]
    found = sorted(polygon.bbox().left for polygon in region(drawing.cell, drawing, kit.roles["bitline"]).each())
    assert [x - found[0] for x in found] == [x - expected[0] for x in expected]
    assert set(rings) == {"VDD", "VSS"}


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("factor, extra", [(1, 0.0), (2, 0.0), (1, 0.005)])
def test_every_shape_is_on_the_grid(name, factor, extra):
    kit = kits.get(name)
    drawing, _ = precharge.cell(kit, widened(name, factor, extra))
    assert off_the_grid(drawing) == []
    assert drawing.cell.child_cells() == 0


@pytest.mark.parametrize("name", KITS)
def test_schematic_has_three_plain_devices_at_the_listed_sizes(name):
    kit = kits.get(name)
    text = schematic(name, "lw_precharge")
    assert re.search(r"^\.subckt lw_precharge (.*)$", text, re.M)[1].split() == PORTS
    devices = [line for line in text.splitlines() if line.startswith("X")]
    pull_up, equaliser = listed(name)["pull_up"], listed(name)["equaliser"]
    assert devices == [kit.device("PL", "p", "BL", "PRE_N", "VDD", "VDD", *pull_up),
                       kit.device("PR", "p", "BLB", "PRE_N", "VDD", "VDD", *pull_up),
                       kit.device("PE", "p", "BLB", "PRE_N", "BL", "VDD", *equaliser)]
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("name", KITS)
def test_every_schematic_port_is_labelled_on_metal_in_the_cell(name):
    kit = kits.get(name)
    drawing, size = precharge.cell(kit)
    found = {}
    for role in ("local", "rail", "bitline"):
        layer = kit.roles[role]
        for shape in drawing.cell.shapes(drawing.layer(f"{layer}_label")).each():
            found[shape.text.string] = layer
    assert set(found) == set(PORTS)
    assert found["BL"] == found["BLB"] == kit.roles["bitline"]
    assert found["PRE_N"] == found["VDD"] == found["VSS"] == kit.roles["rail"]
    boundary = drawing.cell.bbox(drawing.layer("boundary"))
    assert (boundary.left, boundary.bottom, boundary.width(), boundary.height()) == (0, 0, size["width"],
                                                                                    size["height"])


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("device", ["pull_up", "equaliser"])
def test_a_length_just_past_the_pitch_is_refused_by_name(name, device):
    kit = kits.get(name)
    longest = LONGEST[name][device]
    drawn_core(kit, with_length(name, device, longest))
    past = round(longest + kit.grid, 3)
    with pytest.raises(ArrangementError, match=rf"{device} {listed(name)[device][0]:g}/{past:g} um"):
        drawn_core(kit, with_length(name, device, past))


@pytest.mark.parametrize("name", KITS)
def test_a_refusal_names_the_device_that_is_too_long_in_either_order(name):
    kit = kits.get(name)
    too_long = {device: round(length + kit.grid, 3) for device, length in LONGEST[name].items()}
    for device, other in (("pull_up", "equaliser"), ("equaliser", "pull_up")):
        sizes = with_length(name, device, too_long[device])
        with pytest.raises(ArrangementError, match=device) as refused:
            drawn_core(kit, sizes)
        assert other not in str(refused.value)


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("width", [0.1, "0.5", float("nan")])
def test_a_garbled_or_small_size_is_refused_by_name(name, width):
    kit = kits.get(name)
    sizes = dict(listed(name))
    sizes["equaliser"] = (width, sizes["equaliser"][1])
    with pytest.raises(DeviceSizeError, match="equaliser"):
        drawn_core(kit, sizes)


@pytest.mark.parametrize("name", KITS)
def test_a_missing_size_is_refused(name):
    with pytest.raises(KeyError, match="equaliser"):
        drawn_core(kits.get(name), {"pull_up": listed(name)["pull_up"]})


def test_a_ring_needs_a_well():
    drawing = Drawing(kits.get("sky130"), "empty")
    with pytest.raises(ValueError, match="no n-well"):
        periphery.enclose(drawing, [])


def test_an_unknown_kit_is_refused():
    with pytest.raises(KeyError, match="nokit"):
        kits.get("nokit")
    with pytest.raises(KeyError, match="nokit"):
        schematic("nokit", "lw_precharge")
