"""Schematic netlists rendered from the Jinja2 templates beside this module."""

from pathlib import Path

import jinja2

from lapwing import sizing
from lapwing import kits

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def schematic(kit_name, cell, sizes=None, name=None):
    """A cell's schematic at the chosen sizes or at the given ones, as a subcircuit named after the
    cell or given its own name."""
    from lapwing.cells import analog, periphery_sizes
    from lapwing.sizing import family

    kit = kits.get(kit_name)
    if cell in family.names():
        return schematic(kit_name, "lw_bitcell", sizes or family.sizes(kit, cell), name or cell)
    template = environment().get_template(f"{cell}.spice.j2")
    if cell in periphery_sizes.SIZES[kit.name]:
        return template.render(kit=kit, device=kit.device, name=name or cell,
                               size=sizes or periphery_sizes.SIZES[kit.name][cell])
    if cell in analog.INSTANCES:
        return template.render(kit=kit, device=kit.device, name=name or cell, **analog.parameters(kit, cell))
    return template.render(kit=kit, device=kit.device, size=sizes or sizing.chosen(kit), name=name or cell)


def render(template, **values):
    """A bench deck or other text from one of the templates."""
    return environment().get_template(template).render(**values)
