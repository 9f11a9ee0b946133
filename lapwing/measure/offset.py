"""Input offset of a differential pair from a swept differential gate voltage and its two drain currents."""

from dataclasses import dataclass

from . import MeasureError
from .wrdata import read_vectors

CURRENTS = ["i(vda)", "i(vdb)"]


@dataclass(frozen=True)
class Balance:
    voltage: float
    current: float


def balance(sweep, first, second):
    """The sweep value at which the two currents are equal, by linear interpolation between the two
    points around their single crossing, and the current there."""
    if not len(sweep) == len(first) == len(second):
        raise MeasureError(f"sweep of {len(sweep)} points with currents of {len(first)} and {len(second)}")
    if len(sweep) < 2:
        raise MeasureError("sweep of fewer than two points")
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise MeasureError("sweep does not rise at every point")

    # A point exactly at zero counts once, with the step that reaches it.
    difference = [a - b for a, b in zip(first, second)]
    crossings = [index for index, (here, after) in enumerate(zip(difference, difference[1:]))
                 if here < 0 <= after or here > 0 >= after]
    if not crossings:
        raise MeasureError(f"the currents do not cross between {sweep[0]:g} and {sweep[-1]:g} V")
    if len(crossings) > 1:
        places = ", ".join(f"{sweep[index]:g}" for index in crossings)
        raise MeasureError(f"the currents cross {len(crossings)} times, after {places} V")

    index = crossings[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    voltage = sweep[index] + fraction * (sweep[index + 1] - sweep[index])
    current = first[index] + fraction * (first[index + 1] - first[index])
    return Balance(voltage, current)


def offset_sweep(path):
    """The balance of a file written as `wrdata FILE i(vda) i(vdb)` over a differential gate sweep."""
    sweep, vectors = read_vectors(path, CURRENTS)
    try:
        return balance(sweep, vectors["i(vda)"], vectors["i(vdb)"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
