"""Device drawers, one module per kit, and what they share."""

import math
import numbers
from dataclasses import dataclass

import klayout.db as db

# Allowance for float noise when a size in um is turned into nanometres
NOISE = 1e-6


class DeviceError(ValueError):
    pass


class DeviceSizeError(DeviceError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    model: str
    width: float
    length: float
    terminals: dict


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


def stretched(drawing, layer, x, y, cut, side, end, min_area, vertical, across=0):
    """A landing around a square cut centred on (x, y), at least across wide, lengthened on the grid until it
    meets the area rule."""
    grid = round(drawing.kit.grid * 1000)
    across = max(across, cut + 2 * side)
    along = cut + 2 * end
    while across * along < min_area * 1e6 - NOISE:
        along += 2 * grid
    half_across = across // 2
    half_along = along // 2
    if vertical:
        return drawing.box(layer, x - half_across, y - half_along, x - half_across + across, y - half_along + along)
    return drawing.box(layer, x - half_along, y - half_across, x - half_along + along, y - half_across + across)


def close_gaps(drawing, layer, space, width=0):
    """Fills gaps narrower than space in one layer of a flat cell, also those that would open against a
    neighbour mirrored about any side of the boundary, and stops the fill at the boundary. Parts of a
    neighbour's shapes that the fill takes in and that are narrower than width are left out."""
    index = drawing.layer(layer)
    shapes = drawing.cell.shapes(index)
    region = db.Region(shapes).merged()
    if region.is_empty():
        return
    boundary = drawing.cell.bbox(drawing.layer("boundary"))
    if boundary.empty():
        raise ValueError(f"{drawing.cell.name} has no boundary to close {layer} against")
    if boundary.left or boundary.bottom:
        raise ValueError(f"{drawing.cell.name} boundary does not start at the origin")
    mirrors = [db.Trans(db.Trans.M90), db.Trans(db.Vector(2 * boundary.right, 0)) * db.Trans(db.Trans.M90),
               db.Trans(db.Trans.M0), db.Trans(db.Vector(0, 2 * boundary.top)) * db.Trans(db.Trans.M0)]
    everything = region.dup()
    for mirror in mirrors:
        everything += region.transformed(mirror)
    # Just under half the space, so that a gap of exactly the space stays open
    half = (space - 1) // 2
    closed = everything.merged().sized(half).sized(-half)
    limit = db.Region(region.bbox() + boundary)
    kept = (closed & limit).merged()
    if width:
        narrow = kept - kept.sized(-((width - 1) // 2)).sized((width - 1) // 2)
        kept = (kept - (narrow - region)).merged()
    shapes.clear()
    shapes.insert(kept)


def cover_clusters(drawing, layer, space):
    """Replaces each group of shapes in one layer that lie closer than space with the group's bounding box, so
    that no corner-to-corner gap is left between them."""
    index = drawing.layer(layer)
    shapes = drawing.cell.shapes(index)
    region = db.Region(shapes).merged()
    half = (space - 1) // 2
    covers = db.Region()
    for group in region.sized(half).merged().each():
        covers.insert((region & db.Region(group)).bbox())
    shapes.clear()
    shapes.insert(covers.merged())
