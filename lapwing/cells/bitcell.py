"""The 6T bitcell, drawn from the kit's own devices in its ordinary logic rules.

Every device is a part from the kit's drawer, so one floorplan serves both kits. Pull-downs sit in an n row and
pull-ups in a p row above it, each inverter's two gates on one vertical poly line, and each access device lies
turned below its storage node with the word line as one horizontal poly line. The cross-coupling runs through
two poly branches at different heights between the rows. A substrate tap along the bottom edge and an n-well
tap along the top edge are centred on the boundary, so mirrored neighbours share them.
"""

import math

from lapwing import sizing
from lapwing.devices import check_size
from lapwing.layout import Drawing, moved, placement

#        x=0                    Wc/2                  x=Wc
#   Hc   ==== n tap, VDD rail ==================================
#          VDD | PUL | Q                   QB | PUR | VDD       p row
#                |     Q jog ------ branch R -----|             row 2
#                |----- branch L ------ QB jog    |             row 1
#          VSS | PDL | Q                   QB | PDR | VSS       n row
#              strap   PGL                 PGR   strap
#   WL ===============  word line poly  ===================== WL
#                      BL                  BLB
#   0    ==== substrate tap, VSS rail ==========================


def bitcell(kit, sizes=None, name="lw_bitcell"):
    sizes = sizes or sizing.chosen(kit)
    for device in ("pd", "pu", "pg"):
        check_size(kit, *sizes[device])
    drawer = kit.drawer()
    roles = kit.roles
    diffusion, local, rail, bitline = roles["diffusion"], roles["local"], roles["rail"], roles["bitline"]
    rule = kit.nm
    grid = round(kit.grid * 1000)

    def up(value):
        return -(-value // grid) * grid

    def centre(box):
        return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    drawing = Drawing(kit, name)

    # parts
    pd = drawer.device(drawing, "n", *sizes["pd"])
    pu = drawer.device(drawing, "p", *sizes["pu"])
    pg = drawer.device(drawing, "n", *sizes["pg"])
    word_contact = drawer.gate_contact(drawing)
    cross_contact = drawer.gate_contact(drawing, joined=True)
    to_rail = drawer.via_stack(drawing, local)
    to_bitline = drawer.via_stack(drawing, rail)
    extent = drawing.extent
    pd_diff, pu_diff = extent(pd, diffusion), extent(pu, diffusion)
    pg_diff = extent(pg, diffusion, rotation=90)
    pd_poly, pu_poly = extent(pd, "poly"), extent(pu, "poly")
    pg_poly = extent(pg, "poly", rotation=90)
    pu_well = extent(pu, "nwell")
    pu_implant = extent(pu, roles["p_implant"])
    contact_poly = extent(cross_contact, "poly")
    contact_cut = extent(cross_contact, roles["contact"])
    contact_local = extent(cross_contact, local)
    word_local = extent(word_contact, local)
    rail_landing = extent(to_rail, rail)
    bitline_landing = extent(to_bitline, bitline)
    to_rail_local = extent(to_rail, local)
    pg_turned = {name: {layer: moved(box, placement(0, 0, 90, False)) for layer, box in shapes.items()}
                 for name, shapes in pg.terminals.items()}
    pg_locals = [shapes[local] for shapes in pg_turned.values() if local in shapes]

    # columns of the left half
    # Where the drawer lets diffusion merge, each source sits on the boundary and is shared with the
    # mirrored neighbour, as are the taps. Otherwise every device keeps half a spacing from the boundary.
    if drawer.SHARES_DIFFUSION:
        pull_down_x = -centre(pd.terminals["source"][local])[0]
        pull_up_x = -centre(pu.terminals["source"][local])[0]
    else:
        half_diff_space = up(rule("diff_space") // 2 + rule("diff_space") % 2)
        pull_down_x = pull_up_x = up(max(
            half_diff_space - pd_diff[0], half_diff_space - pu_diff[0],
            rule(f"{local}_space") // 2 - pd.terminals["source"][local][0],
            rule(f"{local}_space") // 2 - pu.terminals["source"][local][0],
            rule(f"{rail}_space") // 2 - centre(pd.terminals["source"][local])[0] - rail_landing[0],
            rule(f"{rail}_space") // 2 - centre(pu.terminals["source"][local])[0] - rail_landing[0]))
    gate_left = min(pull_down_x + pd_poly[0], pull_up_x + pu_poly[0])
    gate_right = max(pull_down_x + pd_poly[2], pull_up_x + pu_poly[2])
    # The access device moves clear of the pull-down's gate only where that gate's end comes within the
    # poly-to-diffusion space of it.
    access_x = pull_down_x + centre(pd.terminals["drain"][local])[0]
    if rule("diff_space") - (pd_diff[1] - pd_poly[1]) < rule("poly_diff_space"):
        access_x = max(access_x, pull_down_x + pd_poly[2] + rule("poly_diff_space") - pg_diff[0])
    # clear of the word-line contact on the boundary
    access_x = up(max(access_x, contact_cut[2] + rule("polycontact_ndiff_space") - pg_diff[0],
                      word_local[2] + rule(f"{local}_space") - min(box[0] for box in pg_locals),
                      word_local[2] + rule(f"{local}_space") - to_rail_local[0]))
    drains = [moved(pd.terminals["drain"][local], placement(pull_down_x, 0, 0, False)),
              moved(pu.terminals["drain"][local], placement(pull_up_x, 0, 0, False)),
              moved(pg_turned["drain"][local], placement(access_x, 0, 0, False))]
    storage_left = min(box[0] for box in drains)
    storage_right = max(box[2] for box in drains)
    # Each storage strap runs the height of both rows, so a strap wider than the kit's wide-line width
    # keeps the wide-line space from the other.
    storage_space = rule(f"{local}_space")
    if f"{local}_wide_width" in kit.rules and storage_right - storage_left > rule(f"{local}_wide_width"):
        storage_space = rule(f"{local}_wide_space")
    cross_x = up(gate_right + rule("poly_space") + contact_poly[2])
    width = max(2 * (pull_down_x + pd_diff[2]) + rule("diff_space"),
                2 * (pull_up_x + pu_diff[2]) + rule("diff_space"),
                2 * (access_x + pg_diff[2]) + rule("diff_space"),
                2 * storage_right + storage_space,
                storage_right + rule(f"{local}_space") + cross_x + contact_local[2],
                2 * (access_x + bitline_landing[2]) + rule(f"{bitline}_space"))
    width = -(-width // (2 * grid)) * 2 * grid
    taps = (0, width // 2, width)
    bottom_tap = drawer.tap_row(drawing, "p", width, taps)
    top_tap = drawer.tap_row(drawing, "n", width, taps)
    (bottom_diff,) = bottom_tap.terminals["diffusion"].values()
    (top_diff,) = top_tap.terminals["diffusion"].values()
    bottom_local, bottom_rail = extent(bottom_tap, local), extent(bottom_tap, rail)
    top_local = extent(top_tap, local)

    # rows from the bottom edge
    bitline_contact = centre(pg_turned["source"][local])[1]
    landing_bottom = min(rail_landing[1], extent(to_bitline, rail)[1])
    access_y = up(max(bottom_diff[3] + rule("ptap_ndiff_space") - pg_diff[1],
                      bottom_local[3] + rule(f"{local}_space") - min(pg_turned["source"][local][1],
                                                                     bitline_contact + to_rail_local[1]),
                      bottom_rail[3] + rule(f"{rail}_space") - bitline_contact - landing_bottom,
                      bottom_local[3] + rule(f"{local}_space") - word_local[1],
                      bottom_diff[3] + max(rule("polycontact_ndiff_space") - contact_cut[1],
                                           rule("poly_diff_space") - contact_poly[1])))
    wordline_bottom, wordline_top = access_y + pg_poly[1], access_y + pg_poly[3]
    pull_down_y = up(max(access_y + pg_diff[3] + rule("diff_space") - pd_diff[1],
                    max(wordline_top, access_y + contact_poly[3]) + rule("poly_space") - pd_poly[1]))
    n_top = pull_down_y + pd_diff[3]
    row1_y = up(n_top + max(rule("polycontact_ndiff_space") - contact_cut[1],
                            rule("poly_diff_space") - contact_poly[1]))
    row2_y = up(row1_y + max(contact_poly[3] - contact_poly[1] + rule("poly_space"),
                             contact_local[3] - contact_local[1] + rule(f"{local}_space")))
    p_bottom = max(row2_y + max(contact_cut[3] + rule("polycontact_pdiff_space"),
                                contact_poly[3] + rule("poly_diff_space")),
                   n_top + rule("ndiff_nwell_space") + pu_diff[1] - pu_well[1])
    pull_up_y = up(p_bottom - pu_diff[1])
    p_top = pull_up_y + pu_diff[3]
    pull_up_local_top = pull_up_y + max(pu.terminals[name][local][3] for name in ("source", "drain"))
    height = up(max(p_top + rule("ntap_pdiff_space") - top_diff[1],
                    pull_up_y + pu_implant[3] + rule("pimplant_ntap_space") - top_diff[1],
                    pull_up_local_top + rule(f"{local}_space") - top_local[1]))

    # place: devices
    devices = {}
    for side, mirror in (("L", False), ("R", True)):
        devices["PD" + side] = drawing.place(pd, width - pull_down_x if mirror else pull_down_x, pull_down_y,
                                             mirror=mirror)
        devices["PU" + side] = drawing.place(pu, width - pull_up_x if mirror else pull_up_x, pull_up_y,
                                             mirror=mirror)
    # The right access device is the left one's mirror image, turned the other way.
    devices["PGL"] = drawing.place(pg, access_x, access_y, rotation=90)
    devices["PGR"] = drawing.place(pg, width - access_x, access_y, rotation=270, mirror=True)

    def both(layer, left, bottom, right, top):
        drawing.box(layer, left, bottom, right, top)
        return drawing.box(layer, width - right, bottom, width - left, top)

    # place: taps and rails
    rails = {"VSS": drawing.place(bottom_tap, 0, 0)["rail"][rail],
             "VDD": drawing.place(top_tap, 0, height)["rail"][rail]}

    # connect: gates and word line
    both("poly", gate_left, pull_down_y + pd_poly[3], gate_right, pull_up_y + pu_poly[1])
    drawing.box("poly", 0, wordline_bottom, width, wordline_top)
    for x in (0, width):
        drawing.place(word_contact, x, access_y)

    # connect: cross-coupling branches
    line = rule("poly_width") // 2
    drawing.box("poly", gate_left, row1_y - line, width - cross_x, row1_y + line)
    drawing.box("poly", cross_x, row2_y - line, width - gate_left, row2_y + line)
    drawing.place(cross_contact, width - cross_x, row1_y)
    drawing.place(cross_contact, cross_x, row2_y)

    # connect: storage nodes
    storage_bottom = min(devices["PGL"]["drain"][local][1], devices["PDL"]["drain"][local][1])
    storage_top = max(devices["PUL"]["drain"][local][3], devices["PDL"]["drain"][local][3])
    storage = {"Q": drawing.box(local, storage_left, storage_bottom, storage_right, storage_top),
               "QB": drawing.box(local, width - storage_right, storage_bottom, width - storage_left, storage_top)}
    drawing.box(local, storage_left, row2_y + contact_local[1], cross_x, row2_y + contact_local[3])
    drawing.box(local, width - cross_x, row1_y + contact_local[1], width - storage_left, row1_y + contact_local[3])

    # Landings on the rail metal as square as their neighbours allow, so that the word-line strap passes
    # between the access devices' bitline landings and the pull-downs' source landings. The ties' landings on
    # the bitline metal only enclose their vias, since the tie line meets the area rule, so that they keep
    # the bitline space of the line, and on the VSS rail neither landing reaches further past the boundary than
    # the tap row.
    source_x = access_x + centre(pg_turned["source"][local])[0]
    room = (min(width - 2 * source_x, 2 * source_x) - rule(f"{rail}_space")) // (2 * grid) * 2 * grid

    def square(layer):
        return -(-math.isqrt(round(kit.rules[f"{layer}_min_area"] * 1e6)) // (2 * grid)) * 2 * grid

    narrow = {rail: min(square(rail), room)}
    wide = {rail: square(rail)}
    to_rail_narrow = drawer.via_stack(drawing, local, across=narrow)
    to_bitline_narrow = drawer.via_stack(drawing, rail, across=narrow)
    to_rail_wide = drawer.via_stack(drawing, local, across=wide)
    to_tie = drawer.via_stack(drawing, rail, across=wide, joined=(bitline,))
    to_tie_rail = drawer.via_stack(drawing, rail, joined=(rail, bitline))
    tie_bitline = extent(to_tie, bitline)

    # connect: bitlines
    bitlines = {}
    below_strap = [bottom_rail[3], extent(to_tie_rail, rail)[3]]
    for name, device in (("BL", "PGL"), ("BLB", "PGR")):
        x, y = centre(devices[device]["source"][local])
        for part in (to_rail_narrow, to_bitline_narrow):
            drawing.place(part, x, y)
            below_strap.append(y + extent(part, rail)[3])
        bitlines[name] = drawing.box(bitline, x + bitline_landing[0], -rule(f"{bitline}_width") // 2,
                                     x + bitline_landing[2], height + rule(f"{bitline}_width") // 2)

    # connect: pull-down sources to VSS over the word-line strap, on the bitline metal
    above_strap = []
    for device in ("PDL", "PDR"):
        x, y = centre(devices[device]["source"][local])
        for part in (to_rail_wide, to_tie):
            drawing.place(part, x, y)
            above_strap.append(y + extent(part, rail)[1])
        drawing.place(to_tie_rail, x, 0)
        drawing.box(bitline, x + tie_bitline[0], 0, x + tie_bitline[2], y)

    # connect: pull-up sources to VDD
    for device in ("PUL", "PUR"):
        x, y = centre(devices[device]["source"][local])
        drawing.place(to_rail, x, y)
        drawing.box(rail, x + rail_landing[0], y, x + rail_landing[2], height)

    # connect: word-line strap, tied to the poly at both contacts
    strap_bottom = up(max(below_strap) + rule(f"{rail}_space"))
    strap_top = strap_bottom + rule(f"{rail}_width")
    if strap_top + rule(f"{rail}_space") > min(above_strap):
        raise ValueError(f"{drawing.cell.name}: no room for the word-line strap between {strap_bottom} and "
                         f"{min(above_strap) - rule(f'{rail}_space')} nm")
    strap = drawing.box(rail, 0, strap_bottom, width, strap_top)
    for x in (0, width):
        drawing.place(to_rail_wide, x, access_y)
        landing = moved(extent(to_rail_wide, rail), placement(x, access_y, 0, False))
        drawing.box(rail, landing[0], min(landing[1], strap_bottom), landing[2], max(landing[3], strap_top))

    # well over the p row and the n tap
    top_well = top_tap.terminals["well"]["nwell"]
    drawing.box("nwell", min(top_well[0], pull_up_x + pu_well[0]), pull_up_y + pu_well[1],
                max(top_well[2], width - pull_up_x - pu_well[0]), height + top_well[3])
    drawing.box("boundary", 0, 0, width, height)

    # label
    for name, box in bitlines.items():
        drawing.pin(name, bitline, box)
    for name, box in rails.items():
        drawing.pin(name, rail, box)
    for name, box in storage.items():
        drawing.pin(name, local, box)
    drawing.pin("WL", rail, strap)

    drawing.flatten()
    drawer.finish(drawing)
    return drawing, {"width": width, "height": height,
                     "bitlines": {name: (box[0], box[2]) for name, box in bitlines.items()},
                     "strap": (strap_bottom, strap_top)}
