"""Tables written by the ngspice wrdata command.

wrdata writes one row per analysis point and, for every vector, a pair of columns: the scale (sweep
value or time) and the vector itself. We read the whole table strictly, because a truncated or
mangled file must stop the measurement rather than shorten a curve.
"""

import math
from pathlib import Path

from . import MeasureError


def read_table(path):
    """Rows of floats, all of the same length, from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()[:80]}'")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns where line 1 has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def read_vectors(path, names):
    """The common scale and each named vector, from a file written as `wrdata FILE name1 name2 ...`."""
    rows = read_table(path)
    if len(rows[0]) != 2 * len(names):
        raise MeasureError(f"{path}: {len(rows[0])} columns, expected {2 * len(names)} for {' '.join(names)}")
    scale = [row[0] for row in rows]
    vectors = {}
    for index, name in enumerate(names):
        if any(row[2 * index] != row[0] for row in rows):
            raise MeasureError(f"{path}: scale column of {name} differs from the first one")
        vectors[name] = [row[2 * index + 1] for row in rows]
    return scale, vectors
