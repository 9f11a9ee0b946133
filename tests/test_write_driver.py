import re

import klayout.db as db
import pytest

from conftest import off_the_grid
from lapwing import kits
from lapwing.cells import write_driver
from lapwing.cells.bitcell import bitcell
from lapwing.cells.periphery_sizes import SIZES
from lapwing.devices import DeviceSizeError
from lapwing.layout import Drawing
from lapwing.netlist import schematic

KITS = ["sky130", "ihp-sg13g2"]
NAME = "lw_write_driver"


def listed(name):
    return SIZES[name][NAME]


def doubled(name):
    return {device: (round(2 * width, 3), length) for device, (width, length) in listed(name).items()}


def core(name, sizes=None):
    """The core drawn alone, in a drawing whose cell is the core's."""
    kit = kits.get(name)
    drawing = Drawing(kit, "holder")
    part, geometry = write_driver.core(kit, drawing.layout, sizes)
    drawing.cell = part.cell
    return drawing, part, geometry


def region(drawing, layer):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer(layer))).merged()


def covered(drawing, layer, box):
    return (db.Region(db.Box(*box)) - region(drawing, layer)).is_empty()


def labels(drawing):
    found = {}
    for layer in drawing.kit.layers:
        if layer.endswith("_label"):
            for shape in drawing.cell.shapes(drawing.layer(layer)).each():
                found[shape.text.string] = layer.removesuffix("_label")
    return found


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("sizes", [listed, doubled])
def test_core_is_one_bitcell_pitch_wide(name, sizes):
    drawing, _, geometry = core(name, sizes(name))
    _, pitch = bitcell(kits.get(name))
    assert geometry["width"] == pitch["width"]
    assert region(drawing, "boundary").bbox() == db.Box(0, 0, pitch["width"], geometry["height"])


@pytest.mark.parametrize("name", KITS)
def test_core_grows_in_height_with_the_widths(name):
    _, _, small = core(name, listed(name))
    _, _, tall = core(name, doubled(name))
    assert tall["width"] == small["width"]
    assert tall["height"] > small["height"]


@pytest.mark.parametrize("name", KITS)
def test_bitlines_run_over_the_full_core_height_at_the_bitcell_tracks(name):
    drawing, part, geometry = core(name)
    kit = drawing.kit
    bitline = kit.roles["bitline"]
    _, pitch = bitcell(kit)
    assert geometry["bitlines"] == pitch["bitlines"]
    for net, (left, right) in pitch["bitlines"].items():
        box = (left, 0, right, geometry["height"])
        assert part.terminals[net] == {bitline: box}
        assert covered(drawing, bitline, box)


@pytest.mark.parametrize("name", KITS)
def test_din_reaches_the_bottom_edge_on_the_upper_metal(name):
    drawing, part, geometry = core(name)
    upper = drawing.kit.roles["upper"]
    ((layer, box),) = part.terminals["DIN"].items()
    assert layer == upper
    assert box[1] == 0 and (box[0], box[2]) == geometry["din"]
    assert covered(drawing, upper, box)


@pytest.mark.parametrize("name", KITS)
def test_rail_lines_and_well_run_edge_to_edge(name):
    drawing, part, geometry = core(name)
    rail = drawing.kit.roles["rail"]
    width = geometry["width"]
    assert set(geometry["lines"]) == {"VSS", "WE", "VDD"}
    for net, y in geometry["lines"].items():
        box = part.terminals[net][rail]
        assert box[0] == 0 and box[2] == width and box[1] < y < box[3]
        assert covered(drawing, rail, box)
    left, bottom, right, top = geometry["well"]
    assert left <= 0 and right >= width
    assert covered(drawing, "nwell", (0, bottom, width, top))


@pytest.mark.parametrize("name", KITS)
def test_only_the_pmos_stands_in_the_well_above_the_gap(name):
    drawing, _, geometry = core(name)
    diffusion = region(drawing, drawing.kit.roles["diffusion"])
    well = region(drawing, "nwell")
    inside = diffusion & well
    assert inside.count() == 1
    heights = geometry["heights"]
    assert heights["gap"] > 0
    assert heights["n"] + heights["gap"] + heights["p"] == geometry["height"]
    assert (diffusion - well).bbox().top <= heights["n"]
    assert well.bbox().bottom >= heights["n"] + heights["gap"]


@pytest.mark.parametrize("name", KITS)
def test_core_has_no_tap_diffusion(name):
    drawing, _, _ = core(name)
    kit = drawing.kit
    if "tap" in kit.layers:
        assert region(drawing, "tap").is_empty()
    diffusion = region(drawing, kit.roles["diffusion"])
    assert diffusion.count() > 0
    assert (diffusion - diffusion.interacting(region(drawing, "poly"))).is_empty()


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("sizes", [listed, doubled])
def test_every_shape_is_on_the_grid(name, sizes):
    drawing, _, _ = core(name, sizes(name))
    assert off_the_grid(drawing) == []
    cell, _ = write_driver.cell(kits.get(name), sizes(name))
    assert off_the_grid(cell) == []


@pytest.mark.parametrize("name", KITS)
def test_cell_is_flat_from_the_origin(name):
    drawing, size = write_driver.cell(kits.get(name))
    assert drawing.cell.child_cells() == 0
    assert drawing.cell.bbox() == db.Box(0, 0, size["width"], size["height"])


@pytest.mark.parametrize("name", KITS)
def test_schematic_has_six_plain_devices_at_the_listed_sizes(name):
    kit = kits.get(name)
    text = schematic(name, NAME)
    assert re.search(rf"^\.subckt {NAME} (.*)$", text, re.M)[1].split() == list(write_driver.PORTS)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert not re.search(r"\bm\s*=", text, re.I)
    sizes = listed(name)
    assert kit.device("PI", "p", "DINB", "DIN", "VDD", "VDD", *sizes["inverter_p"]) in devices
    assert kit.device("NI", "n", "DINB", "DIN", "VSS", "VSS", *sizes["inverter_n"]) in devices
    assert kit.device("NEL", "n", "BL", "WE", "XL", "VSS", *sizes["enable"]) in devices
    assert kit.device("NDL", "n", "XL", "DINB", "VSS", "VSS", *sizes["data"]) in devices
    assert kit.device("NER", "n", "BLB", "WE", "XR", "VSS", *sizes["enable"]) in devices
    assert kit.device("NDR", "n", "XR", "DIN", "VSS", "VSS", *sizes["data"]) in devices


@pytest.mark.parametrize("name", KITS)
def test_every_schematic_port_is_labelled_on_metal(name):
    kit = kits.get(name)
    drawing, _ = write_driver.cell(kit)
    found = labels(drawing)
    assert set(found) == set(write_driver.PORTS)
    assert found["BL"] == found["BLB"] == kit.roles["bitline"]
    assert found["DIN"] == kit.roles["upper"]
    assert found["WE"] == found["VDD"] == found["VSS"] == kit.roles["rail"]


@pytest.mark.parametrize("name", KITS)
def test_section_labels_each_column(name):
    drawing, _ = write_driver.section(kits.get(name), 2)
    found = labels(drawing)
    assert {f"{net}[{column}]" for net in ("BL", "BLB", "DIN") for column in (0, 1)} <= set(found)


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("device", ["data", "enable", "inverter_n", "inverter_p"])
def test_a_device_too_long_for_the_pitch_is_refused_by_name(name, device):
    sizes = dict(listed(name), **{device: (listed(name)[device][0], 1.5)})
    with pytest.raises(DeviceSizeError, match=rf"\b{device} [\d.]+/1\.5 um( and .*)? cannot fit"):
        core(name, sizes)


@pytest.mark.parametrize("name", KITS)
def test_a_device_under_the_minimum_is_refused_by_name(name):
    kit = kits.get(name)
    sizes = dict(listed(name), inverter_n=(kit.min_width / 2, kit.min_length))
    with pytest.raises(DeviceSizeError, match="inverter_n"):
        core(name, sizes)


def test_an_unknown_kit_is_refused():
    with pytest.raises(KeyError):
        kits.get("nokit")
    with pytest.raises(KeyError):
        schematic("nokit", NAME)
