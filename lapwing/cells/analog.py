"""The signed-off instances of the analog primitives, each inside its rings.

An n-channel primitive sits in a ring of substrate taps. A p-channel one sits in an n-well tied by a ring of
n-well taps, with a ring of substrate taps around the well. The primitive's own tracks of the ring's net
run out to the ring, which is its only tie to the body.
"""

from dataclasses import dataclass

import klayout.db as db

from lapwing.cells.analog_sizes import SIZES
from lapwing.layout import Drawing, Part
from lapwing.primitives import cross_coupled_pair, current_mirror, guard_ring, matched_pair, mirror, pairs, tap_ring
from lapwing.primitives.fingers import RAILS

PAIR_FINGERS = 4
MIRROR_REFERENCE = 2


@dataclass(frozen=True)
class Instance:
    primitive: object
    kind: str
    ports: tuple
    counts: dict
    dummies: object


INSTANCES = {
    "lw_pair_n": Instance(matched_pair, "n", ("DA", "DB", "GA", "GB", "S", "VSS"), {"fingers": PAIR_FINGERS},
                          pairs.dummy_nets),
    "lw_xpair_n": Instance(cross_coupled_pair, "n", ("DA", "DB", "S", "VSS"), {"fingers": PAIR_FINGERS},
                           pairs.dummy_nets),
    "lw_mirror_p4": Instance(current_mirror, "p", ("REF", "OUT", "VDD", "VSS"),
                             {"reference": MIRROR_REFERENCE, "ratio": 4}, mirror.dummy_nets),
    "lw_mirror_n1": Instance(current_mirror, "n", ("REF", "OUT", "VSS"),
                             {"reference": MIRROR_REFERENCE, "ratio": 1}, mirror.dummy_nets),
}


def parameters(kit, name):
    """What the cell's schematic template needs: finger size and counts, and the net of each dummy's
    diffusion, which is the column beside it."""
    instance = INSTANCES[name]
    width, length = SIZES[kit.name][name]
    dummies = list(instance.dummies(instance.kind, **instance.counts))
    return dict(instance.counts, width=width, length=length, dummies=dummies)


def cell(kit, name):
    """The drawing of one instance, flat, with its lower left corner on the origin, and its pitch."""
    instance = INSTANCES[name]
    width, length = SIZES[kit.name][name]
    drawer = kit.drawer()
    rail = kit.roles["rail"]
    drawing = Drawing(kit, name)
    inner, placed = instance.primitive(kit, instance.kind, width, length, layout=drawing.layout,
                                       name=f"{name}_core", **instance.counts)
    drawing.place(Part(inner.cell), 0, 0)

    # rings
    tie = RAILS[instance.kind]
    rings = {tie: tap_ring(drawing, {"n": "p", "p": "n"}[instance.kind], placed.box)}
    if instance.kind == "p":
        well = drawing.cell.bbox(drawing.layer("nwell"))
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
        rings["VSS"] = guard_ring(drawing, (well.left, well.bottom, well.right, well.top))

    # tie tracks out to their ring on both sides
    left, _, right, _ = rings[tie].centre
    for net, box in placed.tracks:
        if net == tie:
            drawing.box(rail, left, box[1], box[0], box[3])
            drawing.box(rail, box[2], box[1], right, box[3])

    # labels
    ports = placed.ports()
    for net in instance.ports:
        if net in rings:
            drawing.pin(net, rail, rings[net].rails[0])
        elif net in ports:
            drawing.pin(net, rail, ports[net][0])
        else:
            raise ValueError(f"{name} has no shape for its port {net}")

    # boundary and origin
    drawing.flatten()
    outline = drawing.cell.bbox()
    drawing.cell.transform(db.Trans(-outline.left, -outline.bottom))
    drawing.box("boundary", 0, 0, outline.width(), outline.height())
    drawer.finish(drawing)
    return drawing, {"width": outline.width(), "height": outline.height()}
