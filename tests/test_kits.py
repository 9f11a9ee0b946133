import pytest

from lapwing import kits
from lapwing import sizing


def test_unknown_kit_lists_the_known_ones():
    with pytest.raises(KeyError, match="unknown kit 'nokit'; known kits: ihp-sg13g2, sky130"):
        kits.get("nokit")


def test_rules_in_nanometres():
    sky130 = kits.get("sky130")
    assert sky130.nm("licon") == 170
    assert sky130.nm("polycontact_pdiff_space") == 235
    assert kits.get("ihp-sg13g2").nm("metal2_space") == 210


def test_device_line():
    line = kits.get("sky130").device("PDL", "n", "Q", "QB", "VSS", "VSS", 0.84, 0.15)
    assert line == "XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15"
    line = kits.get("ihp-sg13g2").device("PUL", "p", "Q", "QB", "VDD", "VDD", 0.15, 0.13)
    assert line == "XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1"


def test_device_kind_must_be_n_or_p():
    with pytest.raises(KeyError):
        kits.get("sky130").device("M1", "x", "d", "g", "s", "b", 1, 1)


@pytest.mark.parametrize("name, supply, smallest", [("sky130", 1.8, (0.42, 0.15)), ("ihp-sg13g2", 1.2, (0.15, 0.13))])
def test_supplies_and_smallest_device(name, supply, smallest):
    kit = kits.get(name)
    assert (kit.supply, kit.retention) == (supply, 0.6)
    assert (kit.min_width, kit.min_length) == smallest


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_every_role_names_a_layer(name):
    kit = kits.get(name)
    for layer in kit.roles.values():
        assert layer in kit.layers


def test_skews_are_named_by_physics():
    assert kits.get("sky130").skews["sf"] == "fast N, slow P"
    assert kits.get("ihp-sg13g2").skews["sf"] == "slow N, fast P"


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_pull_down_is_at_least_twice_the_smallest_width(name):
    kit = kits.get(name)
    width, _ = sizing.chosen(kit)["pd"]
    assert width >= 2 * kit.min_width
