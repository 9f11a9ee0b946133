import re
import sys
from pathlib import Path

import pytest

from lapwing import kits

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import column_deck  # noqa: E402


@pytest.mark.parametrize("kit", kits.known(), ids=lambda kit: kit.name)
def test_committed_deck_is_the_generator_output(kit):
    assert (BENCHES / f"column_{kit.short_name}.spice").read_text() == column_deck.deck(kit)


@pytest.mark.parametrize("kit", kits.known(), ids=lambda kit: kit.name)
def test_each_column_holds_ten_cells_and_the_far_one_ends_the_chain(kit):
    text = column_deck.deck(kit)
    for copy in ("one", "zero"):
        for column in ("far", "near"):
            cells = re.findall(rf"^xcell_{copy}_{column}_\d+ bl_{copy}_{column} blb_{copy}_{column} (\S+) ",
                               text, re.M)
            assert len(cells) == 10
            driven = [wordline for wordline in cells if wordline != "vss"]
            assert driven == [f"wl_{copy}_{7 if column == 'far' else 0}"]
        chain = re.findall(rf"^rstrap_{copy}_(\d+) wl_{copy}_(\d+) wl_{copy}_(\d+) ", text, re.M)
        assert [(int(a), int(b), int(c)) for a, b, c in chain] == [(index, index, index + 1) for index in range(7)]
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("kit", kits.known(), ids=lambda kit: kit.name)
def test_every_cell_starts_from_one_low_storage_node(kit):
    text = column_deck.deck(kit)
    cells = re.findall(r"^x(?:cell|chain)_\S+ \S+ \S+ \S+ (\S+) (\S+) ", text, re.M)
    started = re.findall(r"v\((\S+?)\)=0", " ".join(line for line in text.splitlines() if line.startswith(".ic")))
    assert len(cells) == 2 * (2 * 10 + 7)
    assert len(started) == len(cells)
    assert all(len({q, qb} & set(started)) == 1 for q, qb in cells)


def test_strap_resistance_from_the_sheet_resistance_by_hand():
    # 1.82 um of 0.14 um met1 at 0.125 ohm a square, and 2.2 um of 0.2 um Metal2 at 0.088
    assert column_deck.strap_ohms(kits.get("sky130")) == pytest.approx(0.125 * 1820 / 140)
    assert column_deck.strap_ohms(kits.get("ihp-sg13g2")) == pytest.approx(0.088 * 2200 / 200)
