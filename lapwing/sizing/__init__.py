"""Device sizes of the bitcell for each kit, from the sizing modules."""

import importlib


def chosen(kit):
    """The chosen sizing point: {device: (width, length)} in um for PD, PU and PG."""
    module = importlib.import_module(f"lapwing.sizing.points_{kit.short_name}")
    return dict(module.CHOSEN)
