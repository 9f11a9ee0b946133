"""Kit objects: everything that differs between the PDKs, so generators never name a layer or a rule value."""

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable


class KitError(RuntimeError):
    """A kit's files are missing or not as expected."""


@dataclass(frozen=True)
class Mismatch:
    """The threshold mismatch of one device kind as the kit's models draw it: a coefficient in V um over
    the root of the finger's area in um2, times the kit's geometry factor, the product of the terms
    (a / l + b), (a / w + b) and (a / (w l) + b) with w and l in um. A term of (0, 1) is absent."""
    parameter: str
    coefficient: float
    length_term: tuple = (0.0, 1.0)
    width_term: tuple = (0.0, 1.0)
    area_term: tuple = (0.0, 1.0)


@dataclass(frozen=True)
class Kit:
    name: str
    short_name: str
    supply: float
    retention: float
    nfet: str
    pfet: str
    min_width: float
    min_length: float
    grid: float
    layers: dict
    rules: dict
    device_format: str
    drawer_module: str
    roles: dict
    model_lines: Callable
    startup_lines: Callable
    skews: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)
    sheet_resistance: dict = field(default_factory=dict)

    def nm(self, rule):
        """A rule value in database units (1 nm)."""
        return round(self.rules[rule] * 1000)

    def drawer(self):
        """The module that draws this kit's devices, contacts and taps."""
        return importlib.import_module(self.drawer_module)

    def models(self, process):
        """The deck lines that load the transistor models of a process corner (tt, ss, ff, sf or fs)."""
        return self.model_lines(pdk_root(), process)

    def startup(self):
        """The lines that this kit's models need in ngspice's start-up file."""
        return self.startup_lines(pdk_root())

    def device(self, name, kind, drain, gate, source, bulk, width, length):
        model = {"n": self.nfet, "p": self.pfet}[kind]
        return self.device_format.format(name=name, model=model, d=drain, g=gate, s=source, b=bulk,
                                         w=_number(width), l=_number(length))


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return Path(root)


def known():
    from . import ihp, sky130
    return [sky130.KIT, ihp.KIT]


def get(name):
    known_kits = {kit.name: kit for kit in known()}
    if name not in known_kits:
        raise KeyError(f"unknown kit '{name}'; known kits: {', '.join(sorted(known_kits))}")
    return known_kits[name]
