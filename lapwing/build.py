"""Writes every layout and schematic netlist of a kit under a build folder."""

import argparse
from pathlib import Path

from lapwing.cells.bitcell import bitcell
from lapwing.kits import kit as find_kit
from lapwing.netlist import schematic

CELLS = {"lw_bitcell": bitcell}


def build(kit_name, folder, cells=None):
    kit = find_kit(kit_name)
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    for name in cells or CELLS:
        drawing, _ = CELLS[name](kit)
        drawing.write(folder / "gds" / f"{name}.gds")
        (folder / "spice" / f"{name}.spice").write_text(schematic(kit_name, name))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.build")
    parser.add_argument("kit")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args()
    build(arguments.kit, arguments.folder, arguments.cells)


if __name__ == "__main__":
    main()
