"""Writes every layout under build/gds/KIT and every schematic netlist under build/spice/KIT."""

import argparse
from pathlib import Path

from lapwing import kits
from lapwing.cells import analog, precharge, write_driver
from lapwing.cells.bitcell import bitcell
from lapwing.netlist import schematic
from lapwing.sizing import family

CELLS = {"lw_bitcell": bitcell,
         **{name: (lambda kit, name=name: bitcell(kit, family.sizes(kit, name), name)) for name in family.names()},
         **{name: (lambda kit, name=name: analog.cell(kit, name)) for name in analog.INSTANCES},
         "lw_precharge": precharge.cell, "lw_write_driver": write_driver.cell}


def build(kit_name, root, cells=None):
    kit = kits.get(kit_name)
    layouts = Path(root, "gds", kit_name)
    netlists = Path(root, "spice", kit_name)
    layouts.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    for name in cells or CELLS:
        drawing, _ = CELLS[name](kit)
        drawing.write(layouts / f"{name}.gds")
        (netlists / f"{name}.spice").write_text(schematic(kit_name, name))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.build")
    parser.add_argument("kit")
    parser.add_argument("root")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    build(arguments.kit, arguments.root, arguments.cells)


if __name__ == "__main__":
    main()
