import pytest

from conftest import CASES
from lapwing.measure import MeasureError
from lapwing.measure.wrdata import read_table, read_vectors

WRDATA = CASES / "wrdata"


def test_pairs_of_columns_give_scale_and_vectors():
    scale, vectors = read_vectors(WRDATA / "two_vectors.txt", ["v(q)", "v(qb)"])
    assert scale == [0.0, 0.005, 0.01]
    assert vectors["v(q)"] == [0.001, 0.005, 0.01]
    assert vectors["v(qb)"] == [1.8, 1.799, 1.795]


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("truncated.txt", "3 columns where line 1 has 4"),
    ("words.txt", "not a number"),
    ("nan.txt", "non-finite"),
    ("absent.txt", "missing"),
])
def test_unreadable_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(WRDATA / name)


def test_column_count_must_match_the_vectors():
    with pytest.raises(MeasureError, match="2 columns, expected 4"):
        read_vectors(WRDATA / "one_vector.txt", ["v(q)", "v(qb)"])
    with pytest.raises(MeasureError, match="4 columns, expected 2"):
        read_vectors(WRDATA / "two_vectors.txt", ["v(q)"])


def test_scale_columns_must_agree():
    with pytest.raises(MeasureError, match="scale column of v\\(qb\\) differs"):
        read_vectors(WRDATA / "scales_differ.txt", ["v(q)", "v(qb)"])
