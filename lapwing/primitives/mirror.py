"""Current mirror: a diode-connected reference and an output in a whole-number ratio of unit fingers."""

from lapwing.layout import Drawing
from .arrangement import interdigitated
from .fingers import RAILS, row


def current_mirror(kit, kind, width, length, reference, ratio, layout=None, name="current_mirror"):
    """Reference fingers on REF, ratio times as many on OUT, all gates on REF and sources on the rail."""
    order = interdigitated(reference, ratio)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, {"R": "REF", "O": "OUT"}, {"R": "REF", "O": "REF"},
                 RAILS[kind])
    return drawing, placed
