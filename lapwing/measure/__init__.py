"""Figures measured from simulator output: butterfly SNM, write trip, standby leakage."""


class MeasureError(ValueError):
    """Simulator output that cannot give a trustworthy figure."""
