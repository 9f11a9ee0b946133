"""Device drawers, one module per kit."""

import math
import numbers

# Allowance for float noise when a size in um is turned into nanometres
NOISE = 1e-6


class DeviceSizeError(ValueError):
    pass


def check_size(kit, width, length):
    """Refuse a device size under the kit's minimum or off its grid."""
    grid = round(kit.grid * 1000)
    for name, value, least in (("width", width, kit.min_width), ("length", length, kit.min_length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise DeviceSizeError(f"{kit.name} device {name} {value!r} is not a size in um")
        nanometres = value * 1000
        if nanometres < round(least * 1000) - NOISE:
            raise DeviceSizeError(f"{kit.name} device {name} {value:g} um is under the minimum of {least:g} um")
        whole = round(nanometres)
        if abs(nanometres - whole) > NOISE or whole % grid:
            raise DeviceSizeError(f"{kit.name} device {name} {value:g} um is off the {kit.grid:g} um grid")
