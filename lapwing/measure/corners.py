"""The worst corner of a figure, the one place where a worst is picked."""

import math

from . import MeasureError

# A row's sense is the key that its limit stands under
AT_LEAST = "min"
AT_MOST = "max"


def worst_corner(values, sense):
    """The corner and value where a figure is worst: the least for a row that must be at least its
    limit, the greatest for one that must be at most. Of equal values the first given is taken."""
    if sense not in (AT_LEAST, AT_MOST):
        raise MeasureError(f"unknown sense {sense!r}; a row is judged by '{AT_LEAST}' or '{AT_MOST}'")
    values = dict(values)
    if not values:
        raise MeasureError("no corner to pick a worst from")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise MeasureError(f"corner {corner}: {value!r} is not a figure")

    found = None
    for corner, value in values.items():
        if found is None or (value < found[1] if sense == AT_LEAST else value > found[1]):
            found = (corner, value)
    return found
