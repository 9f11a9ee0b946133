"""Matched and cross-coupled pairs of one device type in a common-centroid row."""

from lapwing.layout import Drawing
from .arrangement import common_centroid
from .fingers import row


def matched_pair(kit, kind, width, length, fingers, layout=None, name="matched_pair"):
    """Devices A and B with fingers each, sources joined on S, drains DA and DB, gates GA and GB."""
    order = common_centroid(fingers)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "S")
    return drawing, placed


def cross_coupled_pair(kit, kind, width, length, fingers, layout=None, name="cross_coupled_pair"):
    """The matched pair with each gate on the other device's drain, as a latch."""
    order = common_centroid(fingers)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, {"A": "DA", "B": "DB"}, {"A": "DB", "B": "DA"}, "S")
    return drawing, placed
