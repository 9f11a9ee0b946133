import klayout.db as db
import pytest

from lapwing import kits
from lapwing.layout import Drawing

KITS = ["sky130", "ihp-sg13g2"]


def layer_region(drawing, part, layer):
    return db.Region(part.cell.begin_shapes_rec(drawing.layer(layer))).merged()


def covers(area, box):
    return (db.Region(box) - area).is_empty()


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("kind", ["n", "p"])
def test_device_part_has_its_gate_on_the_origin(name, kind):
    kit = kits.get(name)
    drawing = Drawing(kit, "lw_top")
    width, length = kit.min_width * 2, kit.min_length
    part = kit.drawer().device(drawing, kind, width, length)
    channel = (layer_region(drawing, part, kit.roles["diffusion"]) & layer_region(drawing, part, "poly")).bbox()
    grid = round(kit.grid * 1000)
    assert abs(channel.center().x) < grid and abs(channel.center().y) < grid
    local = kit.roles["local"]
    assert part.terminals["source"][local][2] < channel.left
    assert part.terminals["drain"][local][0] > channel.right
    assert set(part.terminals["gate"]) == {"poly"}


@pytest.mark.parametrize("name", KITS)
def test_gate_contact_cut_sits_in_both_pads(name):
    kit = kits.get(name)
    drawing = Drawing(kit, "lw_top")
    drawer = kit.drawer()
    alone, joined = drawer.gate_contact(drawing), drawer.gate_contact(drawing, joined=True)
    for part in (alone, joined):
        cut = layer_region(drawing, part, kit.roles["contact"]).bbox()
        assert covers(layer_region(drawing, part, "poly"), cut)
        assert covers(layer_region(drawing, part, kit.roles["local"]), cut)
    local = kit.roles["local"]
    alone_pad, joined_pad = alone.terminals["pad"][local], joined.terminals["pad"][local]
    area = (alone_pad[2] - alone_pad[0]) * (alone_pad[3] - alone_pad[1]) * 1e-6
    assert area >= kit.rules[f"{local}_min_area"] - 1e-9
    assert joined_pad[2] - joined_pad[0] <= alone_pad[2] - alone_pad[0]


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("role", ["local", "rail"])
def test_via_stack_lands_on_both_layers(name, role):
    kit = kits.get(name)
    drawing = Drawing(kit, "lw_top")
    lower = kit.roles[role]
    part = kit.drawer().via_stack(drawing, lower)
    assert len(part.terminals["pad"]) == 2
    for layer, box in part.terminals["pad"].items():
        assert box[0] < 0 < box[2] and box[1] < 0 < box[3], layer


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_tap_row_contacts_lie_on_its_diffusion_and_rail(name, kind):
    kit = kits.get(name)
    drawing = Drawing(kit, "lw_top")
    part = kit.drawer().tap_row(drawing, kind, 2000, (0, 1000, 2000))
    (diffusion,) = part.terminals["diffusion"].values()
    rail = part.terminals["rail"][kit.roles["rail"]]
    for x in (0, 1000, 2000):
        assert diffusion[0] < x < diffusion[2]
        assert rail[0] < x < rail[2]
    assert ("well" in part.terminals) == (kind == "n")


def test_only_our_own_drawer_shares_diffusion():
    assert kits.get("sky130").drawer().SHARES_DIFFUSION
    assert not kits.get("ihp-sg13g2").drawer().SHARES_DIFFUSION
