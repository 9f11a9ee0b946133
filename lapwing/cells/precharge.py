"""The bitline precharge and equaliser: three PMOS with their gates on PRE_N, active low, one from each bitline
to VDD and one between the bitlines.

The core is one bitcell pitch wide and has no taps, so that a section of cores, odd ones mirrored, shares one
n-well tied only by the section's rings. Wider devices make the core taller, never wider. The signed-off cell
is one core inside its own rings.
"""

from lapwing.cells import periphery
from lapwing.cells.bitcell import bitcell
from lapwing.layout import Drawing, Part, moved, placement
from lapwing.primitives import ArrangementError

NAME = "lw_precharge"

#   x=0                        Wc/2                        x=Wc
#   ==== VDD rail, via on each edge ====================================
#    VDD | PUL | BL                              BLB | PUR | VDD          pull-up row
#           |------------- poly bar -----------------|
#                    BL | EQ | BLB                                        equaliser row
#   ==== PRE_N rail, gate contact at Wc/2 ==============================
#         BL and BLB on the bitline metal over the full height, each tied to both of its rows by one
#         local strap and one via stack between the rails


def core(kit, layout, sizes=None):
    """The tapless core in layout, as a part whose terminals are its bitlines and rail lines, with its
    geometry: width, height, the n-well box, the y of each rail line and the x range of each bitline."""
    sizes = periphery.checked_sizes(kit, NAME, ("pull_up", "equaliser"), sizes)
    _, pitch = bitcell(kit)
    width = pitch["width"]
    drawer = kit.drawer()
    roles = kit.roles
    diffusion, local, rail, bitline = roles["diffusion"], roles["local"], roles["rail"], roles["bitline"]
    rule = kit.nm
    grid = round(kit.grid * 1000)

    def up(value):
        return -(-value // grid) * grid

    def centre(box):
        return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    def shifted(box, x):
        return (box[0] + x, box[1], box[2] + x, box[3])

    def mirrored(box, x):
        return shifted(moved(box, placement(0, 0, 0, True)), x)

    def refuse(device, reason):
        width_um, length_um = sizes[device]
        raise ArrangementError(f"{NAME} {device} {width_um:g}/{length_um:g} um does not fit the {width} nm "
                               f"pitch on {kit.name}: {reason}")

    drawing = Drawing(kit, layout.unique_cell_name(f"{NAME}_core"), layout)

    # parts
    pull_up = drawer.device(drawing, "p", *sizes["pull_up"])
    equaliser = drawer.device(drawing, "p", *sizes["equaliser"])
    gate_contact = drawer.gate_contact(drawing)
    to_rail = drawer.via_stack(drawing, local)
    to_bitline = drawer.via_stack(drawing, rail)
    extent = drawing.extent

    def union(*boxes):
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def whole(part, rotation=0):
        box = part.cell.bbox()
        return moved((box.left, box.bottom, box.right, box.top), placement(0, 0, rotation, False))

    pull_diff, equal_diff = extent(pull_up, diffusion), extent(equaliser, diffusion)
    pull_source, pull_drain = pull_up.terminals["source"][local], pull_up.terminals["drain"][local]
    equal_source, equal_drain = equaliser.terminals["source"][local], equaliser.terminals["drain"][local]
    contact_poly = extent(gate_contact, "poly")
    contact_cut = extent(gate_contact, roles["contact"])
    contact_local = extent(gate_contact, local)
    # a via stack lying along a rail line, and one standing under a bitline
    line_local, line_rail = extent(to_rail, local, rotation=90), extent(to_rail, rail, rotation=90)
    stack_local = extent(to_rail, local)
    stack_rail = union(extent(to_rail, rail), extent(to_bitline, rail))
    bitline_x = {name: up((left + right) // 2) for name, (left, right) in pitch["bitlines"].items()}

    # columns
    # Where the drawer lets diffusion merge, each pull-up's source sits on the boundary and is shared with
    # the mirrored neighbour. Otherwise the pull-ups keep half a spacing from the boundary.
    if drawer.SHARES_DIFFUSION:
        pull_x = -centre(pull_source)[0]
    else:
        pull_x = up(max((rule("diff_space") + 1) // 2 - pull_diff[0],
                        (rule(f"{local}_space") + 1) // 2 - pull_source[0]))
    equal_x = width // 2
    if 2 * (pull_x + pull_diff[2]) + rule("diff_space") > width:
        refuse("pull_up", "the two pull-ups' diffusions come closer than their spacing")

    # Each bitline's strap joins a pull-up's drain, an equaliser terminal and the via stack under the bitline.
    sides = {"BL": [("pull_up", shifted(pull_drain, pull_x)), ("equaliser", shifted(equal_source, equal_x)),
                    (None, shifted(stack_local, bitline_x["BL"]))],
             "BLB": [("pull_up", mirrored(pull_drain, width - pull_x)),
                     ("equaliser", shifted(equal_drain, equal_x)), (None, shifted(stack_local, bitline_x["BLB"]))]}
    strap_x = {name: (min(box[0] for _, box in found), max(box[2] for _, box in found))
               for name, found in sides.items()}
    widest = max(right - left for left, right in strap_x.values())
    strap_space = rule(f"{local}_space")
    if f"{local}_wide_width" in kit.rules and widest > rule(f"{local}_wide_width"):
        strap_space = rule(f"{local}_wide_space")

    def setter(side, edge):
        pick = max if edge == 2 else min
        return pick(sides[side], key=lambda entry: entry[1][edge])[0]

    if strap_x["BL"][1] + strap_space > strap_x["BLB"][0]:
        refuse(setter("BL", 2) or setter("BLB", 0) or "equaliser",
               "the bitline straps come closer than their spacing")
    sources = {"BL": shifted(pull_source, pull_x), "BLB": mirrored(pull_source, width - pull_x)}
    if (sources["BL"][2] + strap_space > strap_x["BL"][0]
            or strap_x["BLB"][1] + strap_space > sources["BLB"][0]):
        refuse(setter("BL", 0) or setter("BLB", 2) or "pull_up",
               "a pull-up's source comes closer to a bitline strap than their spacing")

    # rows from the bottom edge
    line_bottom, line_top = line_rail[1], line_rail[3]
    gate_y = up(max(-whole(gate_contact)[1], -whole(to_rail, 90)[1], -line_bottom))
    equal_y = up(max(gate_y + contact_cut[3] + rule("polycontact_pdiff_space") - equal_diff[1],
                     gate_y + contact_poly[3] + rule("poly_diff_space") - equal_diff[1],
                     gate_y + max(contact_local[3], line_local[3]) + rule(f"{local}_space")
                     - min(equal_source[1], equal_drain[1]),
                     -whole(equaliser)[1]))
    bar_bottom = up(equal_y + equal_diff[3] + rule("poly_diff_space"))
    bar_top = bar_bottom + rule("poly_width")
    strap_bottom = equal_y + min(equal_source[1], equal_drain[1])
    bitline_y = up(max(gate_y + line_top + rule(f"{rail}_space") - stack_rail[1], strap_bottom - stack_local[1]))
    pull_y = up(max(bar_top + rule("poly_diff_space") - pull_diff[1],
                    equal_y + equal_diff[3] + rule("diff_space") - pull_diff[1],
                    equal_y + max(equal_source[3], equal_drain[3]) + rule(f"{local}_space")
                    - min(pull_source[1], pull_drain[1]),
                    bitline_y + stack_local[3] - pull_drain[3]))
    strap_top = pull_y + pull_drain[3]
    local_top = pull_y + max(pull_source[3], pull_drain[3])
    supply_y = up(max(bitline_y + stack_rail[3] + rule(f"{rail}_space") - line_bottom,
                      local_top + rule(f"{local}_space") - line_local[1]))
    height = up(max(supply_y + max(whole(to_rail, 90)[3], line_top), pull_y + whole(pull_up)[3]))

    # place: devices
    devices = {"PL": drawing.place(pull_up, pull_x, pull_y),
               "PR": drawing.place(pull_up, width - pull_x, pull_y, mirror=True),
               "PE": drawing.place(equaliser, equal_x, equal_y)}

    # connect: gates to PRE_N
    gates = {name: placed["gate"]["poly"] for name, placed in devices.items()}
    drawing.box("poly", gates["PL"][0], bar_bottom, gates["PR"][2], bar_top)
    for name in ("PL", "PR"):
        drawing.box("poly", gates[name][0], bar_bottom, gates[name][2], gates[name][1])
    drawing.box("poly", gates["PE"][0], gate_y, gates["PE"][2], bar_top)
    drawing.place(gate_contact, equal_x, gate_y)
    drawing.place(to_rail, equal_x, gate_y, rotation=90)
    lines = {"PRE_N": drawing.box(rail, 0, gate_y + line_bottom, width, gate_y + line_top)}

    # connect: bitlines
    bitlines = {}
    for name, (left, right) in pitch["bitlines"].items():
        drawing.box(local, strap_x[name][0], strap_bottom, strap_x[name][1], strap_top)
        drawing.place(to_rail, bitline_x[name], bitline_y)
        drawing.place(to_bitline, bitline_x[name], bitline_y)
        bitlines[name] = drawing.box(bitline, left, 0, right, height)

    # connect: sources to VDD
    for device, edge in (("PL", 0), ("PR", width)):
        source = devices[device]["source"][local]
        drawing.box(local, source[0], source[3], source[2], supply_y + line_local[3])
        drawing.box(local, min(edge, source[0]), supply_y + line_local[1], max(edge, source[2]),
                    supply_y + line_local[3])
        drawing.place(to_rail, edge, supply_y, rotation=90)
    lines["VDD"] = drawing.box(rail, 0, supply_y + line_bottom, width, supply_y + line_top)

    # implant, well and boundary
    # One implant box over all three devices, since the fill between the rows' own implants would be
    # narrower than the implant's width and the kit's finish leaves such a fill out.
    implant = roles["p_implant"]
    drawing.box(implant, *union(*(moved(extent(part, implant), placement(x, y, 0, False))
                                  for part, x, y in ((pull_up, pull_x, pull_y), (pull_up, width - pull_x, pull_y),
                                                     (equaliser, equal_x, equal_y)))))
    drawn = drawing.cell.bbox()
    well = drawing.box("nwell", min(0, drawn.left), 0, max(width, drawn.right), height)
    drawing.box("boundary", 0, 0, width, height)

    drawing.flatten()
    drawer.finish(drawing)
    terminals = {name: {bitline: box} for name, box in bitlines.items()}
    terminals.update({name: {rail: box} for name, box in lines.items()})
    geometry = {"width": width, "height": height, "well": well,
                "lines": {name: (box[1] + box[3]) // 2 for name, box in lines.items()},
                "bitlines": {name: (box[0], box[2]) for name, box in bitlines.items()}}
    return Part(drawing.cell, terminals), geometry


def cell(kit, sizes=None):
    """The signed-off cell: one core inside its n-tap ring and guard ring, flat, from the origin."""
    drawing = Drawing(kit, NAME)
    rail, bitline = kit.roles["rail"], kit.roles["bitline"]
    part, geometry = core(kit, drawing.layout, sizes)
    periphery.row(drawing, part, geometry["width"], 1)
    rings = periphery.enclose(drawing, [(net, part.terminals[net][rail]) for net in periphery.SUPPLIES
                                        if net in part.terminals])

    # label
    for name in ("BL", "BLB"):
        drawing.pin(name, bitline, part.terminals[name][bitline])
    drawing.pin("PRE_N", rail, part.terminals["PRE_N"][rail])
    for name, ring in rings.items():
        drawing.pin(name, rail, ring.rails[0])

    return drawing, periphery.finished(drawing)
