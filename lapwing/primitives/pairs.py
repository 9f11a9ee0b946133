"""Matched and cross-coupled pairs of one device type in a common-centroid row."""

from lapwing.layout import Drawing
from .arrangement import columns, common_centroid
from .fingers import row

DRAINS = {"A": "DA", "B": "DB"}
SOURCE = "S"


def matched_pair(kit, kind, width, length, fingers, layout=None, name="matched_pair"):
    """Devices A and B with fingers each, sources joined on S, drains DA and DB, gates GA and GB."""
    order = common_centroid(fingers)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, DRAINS, {"A": "GA", "B": "GB"}, SOURCE)
    return drawing, placed


def cross_coupled_pair(kit, kind, width, length, fingers, layout=None, name="cross_coupled_pair"):
    """The matched pair with each gate on the other device's drain, as a latch."""
    order = common_centroid(fingers)
    drawing = Drawing(kit, name, layout)
    placed = row(drawing, kind, width, length, order, DRAINS, {"A": "DB", "B": "DA"}, SOURCE)
    return drawing, placed


def dummy_nets(kind, fingers):
    """The nets of the two dummies' diffusion, the columns at the ends of either pair's row."""
    nets = columns(common_centroid(fingers), DRAINS, SOURCE)
    return nets[0], nets[-1]
