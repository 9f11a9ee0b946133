"""Current mirror: a diode-connected reference and an output in a whole-number ratio of unit fingers."""

from lapwing.layout import Drawing
from .arrangement import columns, interdigitated
from .fingers import RAILS, row

DRAINS = {"R": "REF", "O": "OUT"}


def current_mirror(kit, kind, width, length, reference, ratio, layout=None, name="current_mirror"):
    """Reference fingers on REF, ratio times as many on OUT, all gates on REF and sources on the rail."""
    order = interdigitated(reference, ratio)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, DRAINS, {"R": "REF", "O": "REF"}, RAILS[kind])
    return drawing, placed


def dummy_nets(kind, reference, ratio):
    """The nets of the two dummies' diffusion, the columns at the ends of the mirror's row."""
    nets = columns(interdigitated(reference, ratio), DRAINS, RAILS[kind])
    return nets[0], nets[-1]
