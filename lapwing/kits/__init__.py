"""Kit objects: everything that differs between the PDKs, so generators never name a layer or a rule value."""

import importlib
from dataclasses import dataclass, field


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
    skews: dict = field(default_factory=dict)

    def nm(self, rule):
        """A rule value in database units (1 nm)."""
        return round(self.rules[rule] * 1000)

    def drawer(self):
        """The module that draws this kit's devices, contacts and taps."""
        return importlib.import_module(self.drawer_module)

    def device(self, name, kind, drain, gate, source, bulk, width, length):
        model = {"n": self.nfet, "p": self.pfet}[kind]
        return self.device_format.format(name=name, model=model, d=drain, g=gate, s=source, b=bulk,
                                         w=_number(width), l=_number(length))


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def known():
    from . import ihp, sky130
    return [sky130.KIT, ihp.KIT]


def get(name):
    known_kits = {kit.name: kit for kit in known()}
    if name not in known_kits:
        raise KeyError(f"unknown kit '{name}'; known kits: {', '.join(sorted(known_kits))}")
    return known_kits[name]
