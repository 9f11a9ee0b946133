import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import off_the_grid
from lapwing import kits
from lapwing.cells import analog
from lapwing.devices import DeviceSizeError
from lapwing.layout import Drawing
from lapwing.netlist import schematic
from lapwing.primitives import ArrangementError, cross_coupled_pair, current_mirror, matched_pair, tap_ring

KITS = ["sky130", "ihp-sg13g2"]
PAIRS = [matched_pair, cross_coupled_pair]
ROOT = Path(__file__).resolve().parent.parent


def channels(drawing):
    """Centres of every channel (diffusion under poly) in a drawing, flattened."""
    kit = drawing.kit
    diffusion = db.Region(drawing.cell.begin_shapes_rec(drawing.layer(kit.roles["diffusion"])))
    poly = db.Region(drawing.cell.begin_shapes_rec(drawing.layer("poly")))
    return sorted(((box.left + box.right) // 2, (box.bottom + box.top) // 2)
                  for box in ((diffusion & poly).merged().each()) for box in [box.bbox()])


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("primitive", PAIRS)
def test_both_devices_share_one_centroid_in_the_drawing(name, primitive):
    kit = kits.get(name)
    width, length = analog.SIZES[name]["lw_pair_n"]
    drawing, placed = primitive(kit, "n", width, length, 4)
    # every finger that the row reports stands on a drawn channel
    assert sorted(position for _, position in placed.fingers) == channels(drawing)
    grid = round(kit.grid * 1000)
    found = {}
    for device, (x, y) in placed.fingers:
        found.setdefault(device, []).append((x, y))
    assert len(found["A"]) == len(found["B"]) == 4
    for axis in (0, 1):
        a = sum(point[axis] for point in found["A"]) / 4
        b = sum(point[axis] for point in found["B"]) / 4
        assert abs(a - b) < grid


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("primitive", PAIRS)
def test_odd_finger_count_refused(name, primitive):
    with pytest.raises(ArrangementError, match="even number of fingers"):
        primitive(kits.get(name), "n", 1.0, 0.2, 3)


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("side", ["width", "length"])
def test_finger_under_the_smallest_size_refused(name, side):
    kit = kits.get(name)
    sizes = {"width": kit.min_width, "length": kit.min_length}
    sizes[side] -= kit.grid
    with pytest.raises(DeviceSizeError, match="under the minimum"):
        matched_pair(kit, "n", sizes["width"], sizes["length"], 4)
    with pytest.raises(DeviceSizeError, match="under the minimum"):
        current_mirror(kit, "p", sizes["width"], sizes["length"], 2, 4)


@pytest.mark.parametrize("name", KITS)
def test_smallest_finger_is_drawn(name):
    kit = kits.get(name)
    drawing, placed = matched_pair(kit, "n", kit.min_width, kit.min_length, 4)
    assert len(channels(drawing)) == 10


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("ratio", [2.5, 0.5])
def test_ratio_that_is_no_whole_number_refused(name, ratio):
    with pytest.raises(ArrangementError, match="not a whole number"):
        current_mirror(kits.get(name), "n", 1.0, 1.0, 2, ratio)


def tap(kit):
    """The layer of a tap's diffusion and its size."""
    drawing = Drawing(kit, "probe")
    ((layer, box),) = kit.drawer().tap_row(drawing, "p", 0, [0]).terminals["diffusion"].items()
    return layer, min(box[2] - box[0], box[3] - box[1])


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_around_a_box_smaller_than_one_tap_refused(name, kind):
    kit = kits.get(name)
    _, size = tap(kit)
    with pytest.raises(ArrangementError, match="smaller than one"):
        tap_ring(Drawing(kit, "ring"), kind, (0, 0, size - 5, 2000))
    with pytest.raises(ArrangementError, match="smaller than one"):
        tap_ring(Drawing(kit, "ring"), kind, (0, 0, 2000, size - 5))
    ring = tap_ring(Drawing(kit, "ring"), kind, (0, 0, size, size))
    assert ring.box[0] < 0 and ring.box[2] > size


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_and_clear_of_its_box(name, kind):
    kit = kits.get(name)
    drawing = Drawing(kit, "ring")
    box = (0, 0, 3000, 2000)
    tap_ring(drawing, kind, box)
    drawing.flatten()
    inside = db.Region(db.Box(*box))
    for layer in (tap(kit)[0], kit.roles["rail"]):
        shapes = db.Region(drawing.cell.begin_shapes_rec(drawing.layer(layer))).merged()
        assert shapes.count() == 1, layer
        assert (shapes & inside).is_empty(), layer
        assert next(shapes.each()).holes() == 1, layer


def schematic_ports(kit_name, cell):
    return re.search(rf"^\.subckt {cell} (.*)$", schematic(kit_name, cell), re.M)[1].split()


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("cell", list(analog.INSTANCES))
def test_every_port_is_labelled_on_its_metal(name, cell):
    kit = kits.get(name)
    drawing, _ = analog.cell(kit, cell)
    rail = kit.roles["rail"]
    ports = schematic_ports(name, cell)
    assert ports == list(analog.INSTANCES[cell].ports)
    metal = db.Region(drawing.cell.shapes(drawing.layer(rail))).merged()
    labels = {}
    for layer in kit.layers:
        if not layer.endswith("_label"):
            continue
        for shape in drawing.cell.shapes(drawing.layer(layer)).each():
            labels[shape.text.string] = (layer, shape.text.x, shape.text.y)
    assert set(labels) == set(ports)
    for port, (layer, x, y) in labels.items():
        assert layer == f"{rail}_label", port
        assert not (metal & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), port


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("cell", list(analog.INSTANCES))
def test_cells_are_flat_on_the_grid_from_the_origin(name, cell):
    kit = kits.get(name)
    drawing, pitch = analog.cell(kit, cell)
    assert drawing.cell.child_cells() == 0
    box = drawing.cell.bbox()
    assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, pitch["width"], pitch["height"])
    assert off_the_grid(drawing) == []


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("cell", list(analog.INSTANCES))
def test_schematic_repeats_plain_devices(name, cell):
    text = schematic(name, cell)
    assert not re.search(r"\bm\s*=", text, re.I)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    counts = analog.INSTANCES[cell].counts
    active = 2 * counts["fingers"] if "fingers" in counts else counts["reference"] * (1 + counts["ratio"])
    assert len(devices) == active + 2


@pytest.mark.parametrize("path", sorted((ROOT / "lapwing" / "primitives").glob("*.py"))
                         + [ROOT / "lapwing" / "cells" / "analog.py"], ids=lambda path: path.name)
def test_generators_name_no_kit(path):
    assert not re.search(r"sky130|ihp|sg13|\bli\b|met\d|metal\d", path.read_text(), re.I)
