"""What a periphery section puts around its tapless cores: one n-tap ring around their n-well, a substrate
guard ring around that, and their supply lines run out to the rings."""

import klayout.db as db

from lapwing.cells.periphery_sizes import SIZES
from lapwing.devices import DeviceSizeError, check_size
from lapwing.primitives import guard_ring, tap_ring

SUPPLIES = ("VDD", "VSS")


def checked_sizes(kit, name, devices, sizes=None):
    """The cell's sizes, the listed ones unless given, each device's refused by name if it is no legal size."""
    sizes = sizes or SIZES[kit.name][name]
    for device in devices:
        try:
            check_size(kit, *sizes[device])
        except DeviceSizeError as error:
            raise DeviceSizeError(f"{name} {device}: {error}") from None
    return sizes


def row(drawing, core, width, count):
    """Places count cores side by side at their pitch, odd ones mirrored about the vertical axis, so that
    neighbours face each other with the same bitline."""
    for index in range(count):
        if index % 2:
            drawing.place(core, (index + 1) * width, 0, mirror=True)
        else:
            drawing.place(core, index * width, 0)


def enclose(drawing, lines):
    """Rings the n-well drawn so far: an n-tap ring around it for VDD, the n-well drawn over that ring, and a
    substrate guard ring around the well for VSS. Each (net, box) supply line on the rail metal runs out to
    the side rails of its net's ring. Returns the rings by net."""
    rail = drawing.kit.roles["rail"]
    well = drawing.cell.bbox(drawing.layer("nwell"))
    if well.empty():
        raise ValueError(f"{drawing.cell.name} has no n-well to ring")
    rings = {"VDD": tap_ring(drawing, "n", (well.left, well.bottom, well.right, well.top))}
    well = drawing.cell.bbox(drawing.layer("nwell"))
    drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    rings["VSS"] = guard_ring(drawing, (well.left, well.bottom, well.right, well.top))

    # supply lines out to their rings
    for net, box in lines:
        left, _, right, _ = rings[net].centre
        drawing.box(rail, left, box[1], box[0], box[3])
        drawing.box(rail, box[2], box[1], right, box[3])
    return rings


def finished(drawing):
    """Flattens a ringed drawing and moves its lower left corner to the origin under one boundary box, then
    lets the kit close its implant gaps. Returns its size."""
    drawing.flatten()
    drawing.cell.shapes(drawing.layer("boundary")).clear()
    outline = drawing.cell.bbox()
    drawing.cell.transform(db.Trans(-outline.left, -outline.bottom))
    drawing.box("boundary", 0, 0, outline.width(), outline.height())
    drawing.kit.drawer().finish(drawing)
    return {"width": outline.width(), "height": outline.height()}
