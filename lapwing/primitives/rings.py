"""Closed rings of substrate or n-well taps, contacted all round and strapped in metal on both routing
layers. A ring keeps clear of the box it encloses by the largest spacing that its taps need from the
devices and wires inside, plus the reach of its own implant and well beyond its diffusion."""

from dataclasses import dataclass

from .arrangement import ArrangementError


@dataclass
class Ring:
    """The ring's outer bounding box, the box of its tap diffusion's centre line and its rail shapes."""
    box: tuple
    centre: tuple
    rails: list


def tap_ring(drawing, kind, box):
    """Substrate ("p") or n-well ("n") taps around box, tying the devices inside."""
    rule = drawing.kit.nm
    other = {"p": "n", "n": "p"}[kind]
    spacing = max(rule("diff_space"), rule(f"{kind}tap_{other}diff_space"), rule("poly_diff_space"),
                  rule(f"{drawing.kit.roles['local']}_space"), rule(f"{drawing.kit.roles['rail']}_space"))
    return ring(drawing, kind, box, spacing)


def guard_ring(drawing, box):
    """Substrate taps around an n-well box, at the kit's spacing of a substrate tap from the well."""
    return ring(drawing, "p", box, drawing.kit.nm("ptap_nwell_space"))


def ring(drawing, kind, box, spacing):
    kit = drawing.kit
    drawer = kit.drawer()
    rail = kit.roles["rail"]
    contact = kit.roles["contact"]
    grid = round(kit.grid * 1000)
    left, bottom, right, top = box

    # one tap, for its size and reach
    probe = drawer.tap_row(drawing, kind, 0, [0])
    (tap,) = probe.terminals["diffusion"].values()
    whole = probe.cell.bbox()
    reach = max(tap[0] - whole.left, whole.right - tap[2], tap[1] - whole.bottom, whole.top - tap[3])
    size = min(tap[2] - tap[0], tap[3] - tap[1])
    if right - left < size or top - bottom < size:
        raise ArrangementError(f"a ring around a {right - left} x {top - bottom} nm box, which is smaller than "
                               f"one {size} nm tap")
    drawing.layout.delete_cell(probe.cell.cell_index())

    # centre line of the tap diffusion
    half = (tap[3] - tap[1]) // 2
    margin = -(-(spacing + reach + half) // grid) * grid
    x0, y0, x1, y1 = left - margin, bottom - margin, right + margin, top + margin
    pitch = 2 * (kit.nm(contact) + kit.nm(f"{contact}_space"))

    def spread(start, stop, ends):
        count = max(1, (stop - start) // pitch)
        points = [start + (index * (stop - start) // count) // grid * grid for index in range(count + 1)]
        return points if ends else points[1:-1]

    # place: bottom, top, left and right sides
    rails = []
    for y in (y0, y1):
        row = drawer.tap_row(drawing, kind, x1 - x0, [x - x0 for x in spread(x0, x1, True)])
        rails.append(drawing.place(row, x0, y)["rail"][rail])
    for x in (x0, x1):
        inner = [y - y0 for y in spread(y0, y1, False)]
        if not inner:
            inner = [(y1 - y0) // 2 // grid * grid]
        row = drawer.tap_row(drawing, kind, y1 - y0, inner)
        rails.append(drawing.place(row, x, y0, rotation=90)["rail"][rail])
    outer = (x0 - half - reach, y0 - half - reach, x1 + half + reach, y1 + half + reach)
    return Ring(box=outer, centre=(x0, y0, x1, y1), rails=rails)
