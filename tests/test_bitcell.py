import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import off_the_grid
from lapwing.cells import bitcell as generator
from lapwing.cells.bitcell import bitcell
from lapwing import kits
from lapwing.netlist import schematic
from lapwing import sizing

KITS = ["sky130", "ihp-sg13g2"]
# wider and longer than the chosen points, with odd nanometre halves
GROWN = {"sky130": {"pd": (0.845, 0.155), "pu": (0.425, 0.165), "pg": (0.435, 0.175)},
         "ihp-sg13g2": {"pd": (0.31, 0.135), "pu": (0.16, 0.145), "pg": (0.17, 0.155)}}


def subcircuit_ports(text):
    return re.search(r"^\.subckt lw_bitcell (.*)$", text, re.M)[1].split()


def labels(drawing):
    kit = drawing.kit
    found = {}
    for role in ("local", "rail", "bitline"):
        layer = kit.roles[role]
        for shape in drawing.cell.shapes(drawing.layer(f"{layer}_label")).each():
            found[shape.text.string] = layer
    return found


@pytest.mark.parametrize("name", KITS)
def test_every_schematic_port_is_labelled_on_metal(name):
    kit = kits.get(name)
    drawing, _ = bitcell(kit)
    ports = subcircuit_ports(schematic(name, "lw_bitcell"))
    assert ports == ["BL", "BLB", "WL", "Q", "QB", "VDD", "VSS"]
    found = labels(drawing)
    assert set(found) == set(ports)
    assert found["BL"] == found["BLB"] == kit.roles["bitline"]
    assert found["VDD"] == found["VSS"] == kit.roles["rail"]


@pytest.mark.parametrize("name", KITS)
def test_schematic_has_six_plain_devices_at_the_chosen_sizes(name):
    kit = kits.get(name)
    text = schematic(name, "lw_bitcell")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert not re.search(r"\bm\s*=", text, re.I)
    width, length = sizing.chosen(kit)["pd"]
    assert kit.device("PDL", "n", "Q", "QB", "VSS", "VSS", width, length) in text


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("grown", [False, True])
def test_every_shape_is_on_the_grid(name, grown):
    kit = kits.get(name)
    drawing, pitch = bitcell(kit, GROWN[name] if grown else None)
    assert off_the_grid(drawing) == []
    assert pitch["width"] % (2 * round(kit.grid * 1000)) == 0


@pytest.mark.parametrize("name", KITS)
def test_layout_is_flat(name):
    drawing, _ = bitcell(kits.get(name))
    assert drawing.cell.child_cells() == 0


@pytest.mark.parametrize("name", KITS)
def test_pitch_grows_with_the_pull_down_width(name):
    kit = kits.get(name)
    chosen = sizing.chosen(kit)
    wider = dict(chosen, pd=(chosen["pd"][0] + 0.4, chosen["pd"][1]))
    _, small = bitcell(kit, chosen)
    _, tall = bitcell(kit, wider)
    assert tall["height"] - small["height"] == 400
    assert tall["width"] == small["width"]


@pytest.mark.parametrize("name", KITS)
def test_boundary_is_the_tiling_pitch(name):
    drawing, pitch = bitcell(kits.get(name))
    boundary = list(drawing.cell.shapes(drawing.layer("boundary")).each())
    assert len(boundary) == 1
    assert boundary[0].bbox() == db.Box(0, 0, pitch["width"], pitch["height"])


@pytest.mark.parametrize("name", KITS)
def test_devices_and_well_mirror_about_the_centre_line(name):
    drawing, pitch = bitcell(kits.get(name))
    mirror = db.Trans(db.Vector(pitch["width"], 0)) * db.Trans(db.Trans.M90)
    for layer in (drawing.kit.roles["diffusion"], "nwell"):
        shapes = db.Region(drawing.cell.shapes(drawing.layer(layer))).merged()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layer


def storage_straps(drawing):
    """The Metal1 pieces of an SG13G2 cell that hold the Q and QB labels."""
    metal = db.Region(drawing.cell.shapes(drawing.layer("metal1"))).merged()
    straps = {}
    for shape in drawing.cell.shapes(drawing.layer("metal1_label")).each():
        if shape.text.string in ("Q", "QB"):
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            (piece,) = [polygon for polygon in metal.each() if polygon.bbox().overlaps(point)]
            straps[shape.text.string] = db.Region(piece)
    return straps


def close_runs(first, second, space):
    """Edge pairs of the two regions closer than space over a run of more than 1 um."""
    return first.separation_check(second, space, min_projection=1000).count()


# v09 of the family has a 0.47 um access device, whose drain widens the storage strap past 0.3 um
@pytest.mark.parametrize("sizes, wide", [(None, False), ({"pd": (0.46, 0.15), "pu": (0.45, 0.345),
                                                          "pg": (0.47, 0.255)}, True)])
def test_wide_storage_straps_keep_the_wide_line_space(sizes, wide):
    kit = kits.get("ihp-sg13g2")
    drawing, _ = bitcell(kit, sizes)
    straps = storage_straps(drawing)
    wide_parts = straps["Q"].sized(-kit.nm("metal1_wide_width") // 2).sized(kit.nm("metal1_wide_width") // 2)
    assert (not wide_parts.is_empty()) == wide
    space = kit.nm("metal1_wide_space" if wide else "metal1_space")
    assert close_runs(straps["Q"], straps["QB"], space) == 0
    # the wide straps are as close as the space lets them be
    assert (close_runs(straps["Q"], straps["QB"], space + 20) > 0) == wide


def test_generator_names_no_kit():
    source = Path(generator.__file__).read_text()
    assert not re.search(r"sky130|ihp|sg13|\bli\b|met\d|metal\d", source, re.I)


def rail_cut(kit):
    return {"sky130": "mcon", "ihp-sg13g2": "via1"}[kit.name]


@pytest.mark.parametrize("name", KITS)
def test_word_line_strap_spans_the_cell_on_the_rail_metal(name):
    kit = kits.get(name)
    drawing, info = bitcell(kit)
    rail = kit.roles["rail"]
    (label,) = [shape.text for shape in drawing.cell.shapes(drawing.layer(f"{rail}_label")).each()
                if shape.text.string == "WL"]
    metal = db.Region(drawing.cell.shapes(drawing.layer(rail))).merged()
    (strap,) = [polygon for polygon in metal.each() if polygon.inside(db.Point(label.x, label.y))]
    assert strap.bbox().left <= 0 and strap.bbox().right >= info["width"]
    assert info["strap"][0] <= label.y <= info["strap"][1]


@pytest.mark.parametrize("name", KITS)
def test_word_line_strap_meets_the_poly_at_both_contacts(name):
    kit = kits.get(name)
    drawing, info = bitcell(kit)
    strap = db.Region(drawing.cell.shapes(drawing.layer(kit.roles["rail"]))).merged()
    strap = db.Region([polygon for polygon in strap.each()
                       if polygon.bbox().left <= 0 and polygon.bbox().right >= info["width"]])
    cuts = db.Region(drawing.cell.shapes(drawing.layer(rail_cut(kit)))) & strap
    poly = db.Region(drawing.cell.shapes(drawing.layer("poly")))
    contacts = db.Region(drawing.cell.shapes(drawing.layer(kit.roles["contact"]))) & poly
    for x in (0, info["width"]):
        assert any(cut.bbox().left < x < cut.bbox().right for cut in cuts.each())
        assert any(contact.bbox().left < x < contact.bbox().right for contact in contacts.each())


@pytest.mark.parametrize("name", KITS)
def test_pull_down_sources_reach_vss_over_the_strap(name):
    kit = kits.get(name)
    drawing, info = bitcell(kit)
    bitline = db.Region(drawing.cell.shapes(drawing.layer(kit.roles["bitline"]))).merged()
    ties = [polygon.bbox() for polygon in bitline.each()
            if polygon.bbox().bottom <= 0 and polygon.bbox().top < info["height"]]
    assert len(ties) == 2
    assert all(tie.top > info["strap"][1] for tie in ties)
