"""Pictures of drawn cells: each GDS rendered to a PNG with the layers that a reader needs to follow the wiring."""

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from lapwing import kits

# colour and stipple by what a layer does, drawn bottom up
STYLE = [
    ("nwell", 0xc8c8c8, 1),
    ("tap", 0x2f8f4f, 0),
    ("diffusion", 0x3cb371, 0),
    ("poly", 0xd03030, 0),
    ("contact", 0x202020, 0),
    ("local", 0x3a6fd8, 5),
    ("rail", 0x9b59b6, 9),
    ("bitline", 0xe08a1e, 9),
    ("upper", 0x16a085, 9),
]


def layers(kit):
    """GDS layer and datatype of each styled role on this kit."""
    roles = dict(kit.roles)
    roles["nwell"] = "nwell"
    roles["poly"] = "poly"
    if "tap" in kit.layers:
        roles["tap"] = "tap"
    return [(kit.layers[roles[role]], colour, pattern) for role, colour, pattern in STYLE if role in roles]


def render(kit, gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (number, datatype), colour, pattern in layers(kit):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m lapwing.views.pictures")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("layouts", nargs="+")
    arguments = parser.parse_args()
    kit = kits.get(arguments.kit)
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    for gds in arguments.layouts:
        render(kit, gds, folder / f"{Path(gds).stem}_{kit.short_name}.png")


if __name__ == "__main__":
    main()
