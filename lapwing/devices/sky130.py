"""The SKY130 drawer, in contact stacks and single-finger devices.

Each contact stack draws a cut with the enclosures that the kit's rules ask for. A device is built around its
gate, with the source contacts left of it, the drain contacts right of it and the gate contact above the
diffusion, and returns the shapes of its terminals so that a cell can wire them.
"""

import math

from lapwing.layout import Part
from . import Device, check_size, close_gaps, cover_clusters, stretched

# Our own diffusion may cross the boundary and merge with a mirrored neighbour's source.
SHARES_DIFFUSION = True


def diff_contact(drawing, x, y):
    """A licon on diffusion with its local-interconnect pad, long in y."""
    kit = drawing.kit
    drawing.square("licon", x, y, kit.nm("licon"))
    return li_pad(drawing, x, y, vertical=True)


def li_pad(drawing, x, y, vertical):
    kit = drawing.kit
    return stretched(drawing, "li", x, y, kit.nm("licon"), 0, kit.nm("li_around_licon_end"), kit.rules["li_min_area"],
                     vertical)


def poly_contact(drawing, x, y):
    """A licon on a poly pad, long in x, with its local-interconnect pad. The npc is drawn by the caller."""
    kit = drawing.kit
    half = kit.nm("licon") // 2
    drawing.square("licon", x, y, kit.nm("licon"))
    side = half + kit.nm("poly_around_licon_end")
    end = half + kit.nm("poly_around_licon")
    drawing.box("poly", x - side, y - end, x + side, y + end)
    return li_pad(drawing, x, y, vertical=False)


def mcon(drawing, x, y, vertical=True):
    """An mcon with its metal-1 landing, long in y unless told otherwise."""
    kit = drawing.kit
    drawing.square("mcon", x, y, kit.nm("mcon"))
    half = kit.nm("mcon") // 2
    side = half + kit.nm("met1_around_mcon")
    end = half + kit.nm("met1_around_mcon_end")
    if vertical:
        return drawing.box("met1", x - side, y - end, x + side, y + end)
    return drawing.box("met1", x - end, y - side, x + end, y + side)


def mos(drawing, kind, width, length, x, y, contacted=True):
    """One finger of nfet_01v8 or pfet_01v8 with its gate centred near (x, y). Sizes are in um, the origin in
    database units. An uncontacted device stops at local interconnect and leaves its gate bare, for a cell that
    wires it itself."""
    kit = drawing.kit
    check_size(kit, width, length)
    if kind not in ("n", "p"):
        raise ValueError(f"unknown device kind {kind!r}; expected 'n' or 'p'")
    grid = round(kit.grid * 1000)
    if x % grid or y % grid:
        raise ValueError(f"device origin ({x}, {y}) is off the {grid} nm grid")
    rule = kit.nm
    drawn_width = round(width * 1000)
    drawn_length = round(length * 1000)
    half_licon = rule("licon") // 2

    def on_grid(value):
        return value // grid * grid

    # place: diffusion and gate
    gate_left = x - on_grid(drawn_length // 2)
    gate_right = gate_left + drawn_length
    diff_bottom = y - on_grid(drawn_width // 2)
    diff_top = diff_bottom + drawn_width
    reach = max(rule("diff_past_gate"), rule("licon_gate_space") + rule("licon") + rule("diff_around_licon"))
    diffusion = drawing.box("diff", gate_left - reach, diff_bottom, gate_right + reach, diff_top)
    if kind == "n":
        gate_y = diff_top + rule("polycontact_ndiff_space") + half_licon
    else:
        gate_y = diff_top + rule("polycontact_pdiff_space") + half_licon
    if not contacted:
        gate = drawing.box("poly", gate_left, diff_bottom - rule("poly_endcap"), gate_right,
                           diff_top + rule("poly_endcap"))
        terminals = {"gate": {"poly": gate}}
    else:
        gate = drawing.box("poly", gate_left, diff_bottom - rule("poly_endcap"), gate_right, gate_y)

        # connect: gate contact
        gate_x = on_grid((gate_left + gate_right) // 2)
        gate_li = poly_contact(drawing, gate_x, gate_y)
        drawing.square("npc", gate_x, gate_y, rule("licon") + 2 * rule("npc_around_licon"))
        landing = mcon(drawing, gate_x, gate_y, vertical=False)
        terminals = {"gate": {"poly": gate, "li": gate_li, "met1": met1_to_area(drawing, landing, vertical=False)}}

    # connect: source and drain columns
    # Centre the column rounding down, so every licon stays on the grid.
    pitch = rule("licon") + rule("licon_space")
    room = drawn_width - 2 * rule("diff_around_licon_end")
    count = max(1, (room - rule("licon")) // pitch + 1)
    span = count * pitch - rule("licon_space")
    first = diff_bottom + rule("diff_around_licon_end") + on_grid(max(0, room - span) // 2) + half_licon
    centres = [first + index * pitch for index in range(count)]
    offset = rule("licon_gate_space") + half_licon
    for name, column in (("source", gate_left - offset), ("drain", gate_right + offset)):
        pads = [diff_contact(drawing, column, centre) for centre in centres]
        strip = (pads[0][0], pads[0][1], pads[-1][2], pads[-1][3])
        if count > 1:
            drawing.box("li", *strip)
        terminals[name] = {"li": strip}
        if contacted:
            landing = mcon(drawing, column, on_grid((centres[0] + centres[-1]) // 2))
            terminals[name]["met1"] = met1_to_area(drawing, landing, vertical=True)

    # implant and well
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, *grown(diffusion, rule("implant_around_diff"), rule("implant_width"), grid))
    if kind == "p":
        well = drawing.box("nwell", *grown(diffusion, rule("nwell_around_pdiff"), rule("nwell_width"), grid))
        terminals["bulk"] = {"nwell": well}

    model = kit.nfet if kind == "n" else kit.pfet
    return Device(kind=kind, model=model, width=width, length=length, terminals=terminals)


def met1_to_area(drawing, landing, vertical):
    """Stretch a metal-1 landing along its long side to the area rule. Returns the whole box."""
    kit = drawing.kit
    grid = round(kit.grid * 1000)
    left, bottom, right, top = landing
    side, run = (right - left, top - bottom) if vertical else (top - bottom, right - left)
    shortfall = kit.rules["met1_min_area"] * 1e6 / side - run
    if shortfall <= 0:
        return landing
    extra = math.ceil(shortfall / 2 / grid) * grid
    if vertical:
        return drawing.box("met1", left, bottom - extra, right, top + extra)
    return drawing.box("met1", left - extra, bottom, right + extra, top)


def grown(box, margin, narrowest, grid):
    """A box grown by margin on every side, then widened evenly on the grid to no narrower than narrowest."""
    left, bottom, right, top = box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin
    extra_x = math.ceil(max(0, narrowest - (right - left)) / 2 / grid) * grid
    extra_y = math.ceil(max(0, narrowest - (top - bottom)) / 2 / grid) * grid
    return left - extra_x, bottom - extra_y, right + extra_x, top + extra_y


# parts for cell generators

def device(drawing, kind, width, length):
    """One uncontacted finger as a part with its gate centred on the origin."""
    part = drawing.child(f"lw_{kind}fet")
    placed = mos(part, kind, width, length, 0, 0, contacted=False)
    return Part(part.cell, placed.terminals)


def gate_contact(drawing, joined=False):
    """A poly contact with its npc, long in x, as a part. The pad meets the area rule alone, so a joined one
    is the same."""
    kit = drawing.kit
    part = drawing.child("lw_gate_contact")
    pad = poly_contact(part, 0, 0)
    part.square("npc", 0, 0, kit.nm("licon") + 2 * kit.nm("npc_around_licon"))
    poly = part.cell.bbox(part.layer("poly"))
    return Part(part.cell, {"pad": {"poly": (poly.left, poly.bottom, poly.right, poly.top), "li": pad}})


def via_stack(drawing, lower, across=None, joined=()):
    """An mcon from local interconnect to metal 1, a via1 from metal 1 to metal 2 or a via2 from metal 2 to
    metal 3, with both landings long in y. across may give a metal landing its least width, by layer, and a
    metal landing in joined only encloses the cut, for a line that it joins to meet the area rule."""
    kit = drawing.kit
    upper, cut_layer = {"li": ("met1", "mcon"), "met1": ("met2", "via1"), "met2": ("met3", "via2")}[lower]
    part = drawing.child(f"lw_{cut_layer}")
    cut = kit.nm(cut_layer)
    part.square(cut_layer, 0, 0, cut)
    pads = {}
    if lower == "li":
        pads["li"] = li_pad(part, 0, 0, vertical=True)
    else:
        pads[lower] = stretched(part, lower, 0, 0, cut, kit.nm(f"{lower}_around_{cut_layer}"),
                                kit.nm(f"{lower}_around_{cut_layer}_end"),
                                0 if lower in joined else kit.rules[f"{lower}_min_area"],
                                vertical=True, across=(across or {}).get(lower, 0))
    around = kit.nm(f"{upper}_around_{cut_layer}")
    around_end = kit.nm(f"{upper}_around_{cut_layer}_end")
    pads[upper] = stretched(part, upper, 0, 0, cut, around, around_end,
                            0 if upper in joined else kit.rules.get(f"{upper}_min_area", 0),
                            vertical=True, across=(across or {}).get(upper, 0))
    return Part(part.cell, {"pad": pads})


def tap_row(drawing, kind, length, contacts):
    """A substrate ("p") or n-well ("n") tap along x from 0 to length, centred on y = 0, with a licon and an
    mcon to the metal-1 rail at each x in contacts."""
    kit = drawing.kit
    rule = kit.nm
    part = drawing.child(f"lw_{kind}tap")
    half_licon = rule("licon") // 2
    tap_half = half_licon + rule("diff_around_licon")
    tap_end = half_licon + rule("tap_around_licon_end")
    li_end = half_licon + rule("li_around_licon_end")
    left, right = min(contacts), max(contacts)
    diffusion = part.box("tap", min(0, left - tap_end), -tap_half, max(length, right + tap_end), tap_half)
    part.box("li", left - li_end, -half_licon, right + li_end, half_licon)
    for x in contacts:
        part.square("licon", x, 0, rule("licon"))
        part.square("mcon", x, 0, rule("mcon"))
    met1_end = rule("mcon") // 2 + rule("met1_around_mcon_end")
    met1_side = rule("mcon") // 2 + rule("met1_around_mcon")
    rail = part.box("met1", min(0, left - met1_end), -met1_side, max(length, right + met1_end), met1_side)
    margin = rule("implant_around_diff")
    implant = {"p": "psdm", "n": "nsdm"}[kind]
    part.box(implant, diffusion[0] - margin, -tap_half - margin, diffusion[2] + margin, tap_half + margin)
    terminals = {"rail": {"met1": rail}, "diffusion": {"tap": diffusion}}
    if kind == "n":
        well = rule("nwell_around_ntap")
        terminals["well"] = {"nwell": part.box("nwell", diffusion[0] - well, -tap_half - well, diffusion[2] + well,
                                               tap_half + well)}
    return Part(part.cell, terminals)


def finish(drawing):
    """Closes npc and implant gaps narrower than their spacing, also against the mirrored neighbours."""
    cover_clusters(drawing, "npc", drawing.kit.nm("npc_space"))
    for implant in ("nsdm", "psdm"):
        close_gaps(drawing, implant, drawing.kit.nm("implant_space"), drawing.kit.nm("implant_width"))
