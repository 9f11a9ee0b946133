"""The chosen point of a Pareto set: the member with the least standby leakage among those whose
worst-corner figures and bounding-box area all clear their limits by at least 20%, ties broken by the
smaller area and then by the sizes in order."""

import math

from lapwing.measure.corners import AT_LEAST, AT_MOST

MARGIN = 0.2
DEVICES = ("pd", "pu", "pg")

# Each judged figure of a Pareto point and the row whose limit it must clear
JUDGED = {
    "hold_snm_mv": "hold_snm",
    "read_snm_mv": "read_snm",
    "write_margin_mv": "write_margin",
    "retention_snm_mv": "hold_snm_retention_corners",
    "leakage_pa": "standby_leakage",
    "area_um2": "cell_area",
}


class ChoiceError(ValueError):
    """A Pareto set from which no point can be chosen."""


def limits(rows):
    """{figure: (sense, limit)} of the judged figures, from the rows of a limits file."""
    found = {}
    for figure, name in JUDGED.items():
        row = rows.get(name)
        if row is None:
            raise ChoiceError(f"no row {name} to judge {figure} against")
        senses = [sense for sense in (AT_LEAST, AT_MOST) if sense in row]
        if len(senses) != 1:
            raise ChoiceError(f"row {name} has no single limit")
        found[figure] = (senses[0], row[senses[0]])
    return found


def shortfall(point, figure, sense, limit):
    """How far a figure falls short of clearing its limit by the margin, in units of the limit; zero or
    less clears it."""
    if figure not in point:
        raise ChoiceError(f"point {point.get('trial', '?')} has no {figure}, so it cannot be judged")
    value = point[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ChoiceError(f"point {point.get('trial', '?')}: {figure} is {value!r}, not a figure")
    if sense == AT_LEAST:
        return ((1 + MARGIN) * limit - value) / abs(limit)
    return (value - (1 - MARGIN) * limit) / abs(limit)


def order(point):
    sizes = point["sizes"]
    return (point["leakage_pa"], point["area_um2"], *(value for device in DEVICES for value in sizes[device]))


def choose(points, judged):
    """The chosen member of points, each a mapping with its sizes, area_um2 and the judged figures."""
    points = list(points)
    if not points:
        raise ChoiceError("the Pareto set is empty, so no point can be chosen")
    clearing = [point for point in points
                if all(shortfall(point, figure, *limit) <= 0 for figure, limit in judged.items())]
    if not clearing:
        nearest = min(points, key=lambda point: max(shortfall(point, figure, *limit)
                                                    for figure, limit in judged.items()))
        misses = ", ".join(f"{figure} {nearest[figure]:g} against {'at least' if sense == AT_LEAST else 'at most'} "
                           f"{limit * (1 + MARGIN) if sense == AT_LEAST else limit * (1 - MARGIN):g}"
                           for figure, (sense, limit) in judged.items()
                           if shortfall(nearest, figure, sense, limit) > 0)
        raise ChoiceError(f"none of the {len(points)} Pareto points clears every limit by {MARGIN:.0%}; "
                          f"the nearest, trial {nearest.get('trial', '?')}, misses {misses}")
    return min(clearing, key=order)
