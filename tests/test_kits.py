import pytest

from lapwing import kits


def test_unknown_kit_lists_the_known_ones():
    with pytest.raises(KeyError, match="unknown kit 'nokit'; known kits: sky130"):
        kits.get("nokit")


def test_rules_in_nanometres():
    sky130 = kits.get("sky130")
    assert sky130.nm("licon") == 170
    assert sky130.nm("polycontact_pdiff_space") == 235


def test_device_line():
    line = kits.get("sky130").device("PDL", "n", "Q", "QB", "VSS", "VSS", 0.84, 0.15)
    assert line == "XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15"


def test_device_kind_must_be_n_or_p():
    with pytest.raises(KeyError):
        kits.get("sky130").device("M1", "x", "d", "g", "s", "b", 1, 1)
