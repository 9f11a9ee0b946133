import math

import klayout.db as db
import pytest

from lapwing import kits
from lapwing.cells.bitcell import bitcell
from lapwing.devices import DeviceSizeError, check_size
from lapwing.devices.sky130 import mos
from lapwing.layout import Drawing

SKY130 = kits.get("sky130")
LEGAL = {"pd": (0.84, 0.15), "pu": (0.42, 0.15), "pg": (0.42, 0.15)}
SIZES = [(0.42, 0.15), (1.265, 0.355)]
KINDS = ["n", "p"]


def draw(kind, width, length, x=0, y=0):
    drawing = Drawing(SKY130, "lw_device")
    return drawing, mos(drawing, kind, width, length, x, y)


def region(drawing, layer):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer(layer))).merged()


def covers(area, box):
    return (db.Region(box) - area).is_empty()


def enclosed(area, box, side, end):
    """Every side clear by side, and one opposite pair of sides by end."""
    return covers(area, box.enlarged(side, side)) and (
        covers(area, box.enlarged(end, side)) or covers(area, box.enlarged(side, end)))


def distance(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


# size limits

@pytest.mark.parametrize("width, legal", [(0.415, False), (0.42, True), (0.42000000001, True), (0.41999999999, True)])
def test_width_limit(width, legal):
    if legal:
        check_size(SKY130, width, 0.15)
        draw("n", width, 0.15)
    else:
        with pytest.raises(DeviceSizeError, match=r"width 0\.415 um is under the minimum of 0\.42 um"):
            check_size(SKY130, width, 0.15)


@pytest.mark.parametrize("length, legal", [(0.145, False), (0.15, True), (0.15000000001, True)])
def test_length_limit(length, legal):
    if legal:
        check_size(SKY130, 0.42, length)
        draw("p", 0.42, length)
    else:
        with pytest.raises(DeviceSizeError, match=r"length 0\.145 um is under the minimum of 0\.15 um"):
            check_size(SKY130, 0.42, length)


@pytest.mark.parametrize("width, length, message", [
    (0.4225, 0.15, r"width 0\.4225 um is off the 0\.005 um grid"),
    (0.4201, 0.15, r"width 0\.4201 um is off the 0\.005 um grid"),
    (0.42, 0.1525, r"length 0\.1525 um is off the 0\.005 um grid"),
    (0.42, 0.152, r"length 0\.152 um is off the 0\.005 um grid"),
])
def test_off_grid_size_fails(width, length, message):
    with pytest.raises(DeviceSizeError, match=message):
        check_size(SKY130, width, length)


@pytest.mark.parametrize("width, length", [("0.42um", 0.15), (0.42, None), (float("nan"), 0.15), (0.42, math.inf)])
def test_garbled_size_fails(width, length):
    with pytest.raises(DeviceSizeError, match="is not a size in um"):
        check_size(SKY130, width, length)


def test_size_error_is_a_value_error():
    assert issubclass(DeviceSizeError, ValueError)


def test_device_refuses_before_drawing():
    drawing = Drawing(SKY130, "lw_device")
    with pytest.raises(DeviceSizeError):
        mos(drawing, "n", 0.415, 0.15, 0, 0)
    assert drawing.cell.is_empty()


@pytest.mark.parametrize("device", ["pd", "pu", "pg"])
def test_bitcell_refuses_a_narrow_device(device):
    sizes = dict(LEGAL, **{device: (0.415, 0.15)})
    with pytest.raises(DeviceSizeError, match=r"width 0\.415 um is under the minimum of 0\.42 um"):
        bitcell(SKY130, sizes)


def test_bitcell_refuses_an_off_grid_length():
    with pytest.raises(DeviceSizeError, match="off the 0.005 um grid"):
        bitcell(SKY130, dict(LEGAL, pd=(0.84, 0.1525)))


@pytest.mark.parametrize("kind", ["x", "N", "nfet", ""])
def test_unknown_kind_fails(kind):
    with pytest.raises(ValueError, match="unknown device kind"):
        draw(kind, 0.42, 0.15)


def test_off_grid_origin_fails():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        draw("n", 0.42, 0.15, x=2)


# geometry

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_gate_is_length_by_width(kind, width, length):
    drawing, device = draw(kind, width, length, x=1005, y=-2000)
    gate = (region(drawing, "poly") & region(drawing, "diff")).merged()
    assert gate.count() == 1
    box = gate.bbox()
    assert gate.area() == box.area()
    assert box.width() == round(length * 1000)
    assert box.height() == round(width * 1000)
    assert (device.kind, device.width, device.length) == (kind, width, length)
    assert device.model == (SKY130.nfet if kind == "n" else SKY130.pfet)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_every_shape_is_on_the_grid(kind, width, length):
    drawing, _ = draw(kind, width, length, x=1005, y=-2000)
    grid = round(SKY130.grid * 1000)
    for index in drawing.layout.layer_indexes():
        for shape in drawing.cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_every_terminal_has_li_and_met1(kind, width, length):
    drawing, device = draw(kind, width, length)
    li = region(drawing, "li")
    met1 = region(drawing, "met1")
    for name in ("source", "drain", "gate"):
        shapes = device.terminals[name]
        assert covers(li, db.Box(*shapes["li"])), name
        assert covers(met1, db.Box(*shapes["met1"])), name
    if kind == "p":
        assert covers(region(drawing, "nwell"), db.Box(*device.terminals["bulk"]["nwell"]))
    else:
        assert "bulk" not in device.terminals


@pytest.mark.parametrize("width, length", SIZES)
def test_nwell_encloses_the_p_diffusion(width, length):
    drawing, _ = draw("p", width, length)
    well = region(drawing, "nwell")
    diffusion = region(drawing, "diff")
    assert (diffusion.sized(SKY130.nm("nwell_around_pdiff")) - well).is_empty()
    assert well.width_check(SKY130.nm("nwell_width")).is_empty()


@pytest.mark.parametrize("width, length", SIZES)
def test_n_device_has_no_nwell(width, length):
    drawing, _ = draw("n", width, length)
    assert region(drawing, "nwell").is_empty()


@pytest.mark.parametrize("kind, implant, other", [("n", "nsdm", "psdm"), ("p", "psdm", "nsdm")])
@pytest.mark.parametrize("width, length", SIZES)
def test_implant_encloses_the_diffusion(kind, implant, other, width, length):
    drawing, _ = draw(kind, width, length)
    doped = region(drawing, implant)
    assert (region(drawing, "diff").sized(SKY130.nm("implant_around_diff")) - doped).is_empty()
    assert doped.width_check(SKY130.nm("implant_width")).is_empty()
    assert region(drawing, other).is_empty()


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_every_licon_is_enclosed(kind, width, length):
    drawing, _ = draw(kind, width, length)
    rule = SKY130.nm
    diffusion = region(drawing, "diff")
    poly = region(drawing, "poly")
    npc = region(drawing, "npc")
    gate = poly & diffusion
    on_poly = 0
    for shape in drawing.cell.shapes(drawing.layer("licon")).each():
        box = shape.bbox()
        cut = db.Region(box)
        if covers(diffusion, box):
            assert enclosed(diffusion, box, rule("diff_around_licon"), rule("diff_around_licon_end")), box
            assert cut.separation_check(poly, rule("licon_gate_space")).is_empty(), box
            assert (cut & npc).is_empty(), box
        else:
            on_poly += 1
            assert enclosed(poly, box, rule("poly_around_licon"), rule("poly_around_licon_end")), box
            assert covers(npc, box.enlarged(rule("npc_around_licon"), rule("npc_around_licon")))
            space = rule("polycontact_ndiff_space" if kind == "n" else "polycontact_pdiff_space")
            assert cut.separation_check(diffusion, space).is_empty(), box
            assert (cut & diffusion).is_empty(), box
    assert on_poly == 1
    assert not gate.is_empty()


@pytest.mark.parametrize("width, count", [(0.42, 1), (0.625, 1), (0.63, 2), (0.965, 2), (0.97, 3)])
def test_licon_column_follows_the_width(width, count):
    drawing, _ = draw("n", width, 0.15)
    cuts = drawing.cell.shapes(drawing.layer("licon")).size()
    assert cuts == 2 * count + 1


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_terminal_met1_keeps_apart(kind, width, length):
    drawing, device = draw(kind, width, length)
    space = SKY130.nm("met1_space")
    boxes = {name: device.terminals[name]["met1"] for name in ("source", "drain", "gate")}
    assert distance(boxes["source"], boxes["drain"]) >= space
    assert distance(boxes["source"], boxes["gate"]) >= space
    assert distance(boxes["drain"], boxes["gate"]) >= space
    met1 = region(drawing, "met1")
    assert met1.count() == 3
    assert met1.space_check(space).is_empty()


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width, length", SIZES)
def test_li_and_met1_meet_space_and_area(kind, width, length):
    drawing, _ = draw(kind, width, length)
    li = region(drawing, "li")
    met1 = region(drawing, "met1")
    assert li.count() == 3
    assert li.space_check(SKY130.nm("li_space")).is_empty()
    assert li.width_check(SKY130.nm("li_width")).is_empty()
    assert met1.width_check(SKY130.nm("met1_width")).is_empty()
    assert all(polygon.area() >= SKY130.rules["li_min_area"] * 1e6 for polygon in li.each())
    assert all(polygon.area() >= SKY130.rules["met1_min_area"] * 1e6 for polygon in met1.each())
