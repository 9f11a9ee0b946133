import pytest

from lapwing import kits
from lapwing.layout import Drawing

KITS = ["sky130", "ihp-sg13g2"]


def landing(kit, **options):
    drawing = Drawing(kit, "probe")
    rail, bitline = kit.roles["rail"], kit.roles["bitline"]
    part = kit.drawer().via_stack(drawing, rail, **options)
    return {layer: part.terminals["pad"][layer] for layer in (rail, bitline)}


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1]) * 1e-6


@pytest.mark.parametrize("name", KITS)
def test_a_joined_landing_only_encloses_its_cut(name):
    kit = kits.get(name)
    rail, bitline = kit.roles["rail"], kit.roles["bitline"]
    alone = landing(kit)
    joined = landing(kit, joined=(bitline,))
    cut = kit.nm(f"via{1 if name == 'sky130' else 2}")
    end = kit.nm(f"{bitline}_around_via{1 if name == 'sky130' else 2}_end")
    assert joined[bitline][3] - joined[bitline][1] == cut + 2 * end
    assert area(alone[bitline]) >= kit.rules[f"{bitline}_min_area"] - 1e-9
    assert joined[rail] == alone[rail]


@pytest.mark.parametrize("name", KITS)
def test_a_wider_landing_is_shorter_and_still_meets_the_area_rule(name):
    kit = kits.get(name)
    rail = kit.roles["rail"]
    narrow = landing(kit)[rail]
    wide = landing(kit, across={rail: 400})[rail]
    assert wide[2] - wide[0] == 400
    assert wide[3] - wide[1] <= narrow[3] - narrow[1]
    assert area(wide) >= kit.rules[f"{rail}_min_area"] - 1e-9
