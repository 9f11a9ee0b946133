"""What a post script reads from its run: the supply, the run folder and the deck's wrdata files."""

import os
import sys
from pathlib import Path

from . import MeasureError
from .butterfly import transfer
from .leakage import HeldState
from .wrdata import read_vectors
from .write import write_sweep

NODES = ["v(q)", "v(qb)"]
SOURCES = ["i(vvdd)", "i(vbl)", "i(vblb)"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def supply():
    text = environment("SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number") from None


def curve(path, forced, read):
    """A forced-node transfer curve from a file written as `wrdata FILE v(q) v(qb)`."""
    sweep, vectors = read_vectors(path, NODES)
    return transfer(sweep, vectors[forced], vectors[read])


def butterfly_curves(folder, prefix):
    """The Q-forced and QB-forced curves that a deck wrote as PREFIX_q_forced.txt and PREFIX_qb_forced.txt."""
    return (curve(folder / f"{prefix}_q_forced.txt", "v(q)", "v(qb)"),
            curve(folder / f"{prefix}_qb_forced.txt", "v(qb)", "v(q)"))


def write_sweeps(folder, prefix):
    """The BL sweep with Q holding 1 and the BLB sweep with QB holding 1, from PREFIX_write_q.txt and
    PREFIX_write_qb.txt."""
    sweeps = []
    for side, high, low in (("q", "v(q)", "v(qb)"), ("qb", "v(qb)", "v(q)")):
        bitline, vectors = read_vectors(folder / f"{prefix}_write_{side}.txt", NODES)
        sweeps.append(write_sweep(bitline, vectors[high], vectors[low]))
    return tuple(sweeps)


def held_state(path):
    """Storage nodes and source currents of one operating point, from a file written as
    `wrdata FILE v(q) v(qb) i(vvdd) i(vbl) i(vblb)`."""
    _, vectors = read_vectors(path, NODES + SOURCES)
    if len(vectors["v(q)"]) != 1:
        raise MeasureError(f"{path}: {len(vectors['v(q)'])} rows, expected one operating point")
    return HeldState(vectors["v(q)"][0], vectors["v(qb)"][0], {source: vectors[source][0] for source in SOURCES})


def run(name, main):
    """Run a post script's main, turning a measurement error into a failed run with its reason."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
