"""The 6T bitcell, drawn in the logic rules of the kit.

The two inverters sit side by side and mirror about the cell's vertical centre line. Pull-downs lie in an
n-diffusion row, pull-ups in a p-diffusion row above it, both with vertical gates, and each access device hangs
below its storage node with the word line as one horizontal poly line. The cross-coupling runs through two
poly branches at different heights in the gap between the rows. A substrate tap row along the bottom edge and
an n-well tap row along the top edge are centred on the boundary, so mirrored neighbours share them.
"""

from lapwing import sizing
from lapwing.devices import check_size
from lapwing.devices import sky130 as contacts
from lapwing.layout import Drawing

#        x=0                  Wc/2                  x=Wc
#   Hc   ==== n-tap row, li rail, met1 VDD rail =========
#        VDD | PUL | Q             QB | PUR | VDD      p row
#              |     Q jog ---- ext R ----|             row 2
#              |---- ext L ---- QB jog    |             row 1
#        VSS | PDL | Q             QB | PDR | VSS      n row
#        WL  ======== word line poly =========== WL
#                   BL                BLB
#   0    ==== p-tap row, li rail, met1 VSS rail =========


def nanometres(size):
    width, length = size
    return round(width * 1000), round(length * 1000)


def bitcell(kit, sizes=None):
    sizes = sizes or sizing.chosen(kit)
    for name in ("pd", "pu", "pg"):
        check_size(kit, *sizes[name])
    pd_width, pd_length = nanometres(sizes["pd"])
    pu_width, pu_length = nanometres(sizes["pu"])
    pg_width, pg_length = nanometres(sizes["pg"])
    rule = kit.nm
    grid = round(kit.grid * 1000)
    half_licon = rule("licon") // 2
    pad_long = half_licon + rule("poly_around_licon_end")
    pad_short = half_licon + rule("poly_around_licon")
    li_end = half_licon + rule("li_around_licon_end")
    longest = max(pd_length, pu_length)

    def on_grid(value):
        return value // grid * grid

    # columns of the left half
    gate_left = half_licon + rule("licon_gate_space")
    contact_x = gate_left + longest + rule("licon_gate_space") + half_licon
    strip_left = gate_left + pd_length + rule("poly_diff_space")
    strip_right = strip_left + pg_width
    bitline_x = on_grid((strip_left + strip_right) // 2)
    drain_right = max(strip_right, contact_x + half_licon + rule("diff_around_licon"))
    pdrain_right = contact_x + half_licon + rule("diff_around_licon")
    cross_x = gate_left + longest + rule("poly_space") + pad_long
    width = max(2 * drain_right + rule("diff_space"),
                cross_x + li_end + rule("li_space") + contact_x + half_licon)
    width = -(-width // (2 * grid)) * 2 * grid
    outer = half_licon + rule("diff_around_licon")

    # rows from the bottom edge
    tap_half = half_licon + rule("diff_around_licon")
    strip_bottom = tap_half + rule("diff_space")
    bitline_y = strip_bottom + rule("diff_around_licon_end") + half_licon
    wordline_bottom = bitline_y + half_licon + rule("licon_gate_space")
    wordline_top = wordline_bottom + pg_length
    wordline_y = on_grid((wordline_bottom + wordline_top) // 2)
    n_bottom = max(wordline_top, wordline_y + pad_short) + rule("poly_space") + rule("poly_endcap")
    n_top = n_bottom + pd_width
    n_contact_y = on_grid(n_bottom + pd_width // 2)
    row1_y = n_top + rule("polycontact_ndiff_space") + half_licon
    row2_y = row1_y + 2 * pad_short + rule("poly_space")
    p_bottom = row2_y + half_licon + rule("polycontact_pdiff_space")
    p_top = p_bottom + pu_width
    p_contact_y = on_grid(p_bottom + pu_width // 2)
    ntap_bottom = p_top + rule("diff_space")
    height = ntap_bottom + tap_half
    nwell_bottom = n_top + rule("ndiff_nwell_space")
    implant_split = on_grid((p_top + ntap_bottom) // 2)

    drawing = Drawing(kit, "lw_bitcell")

    def both(layer, left, bottom, right, top):
        drawing.box(layer, left, bottom, right, top)
        drawing.box(layer, width - right, bottom, width - left, top)

    # place: diffusion rows and access strips
    both("diff", -outer, n_bottom, drain_right, n_top)
    both("diff", strip_left, strip_bottom, strip_right, n_bottom)
    both("diff", -outer, p_bottom, pdrain_right, p_top)

    # place: gates and word line
    # The gate widens to the longer length only clear of both diffusion rows.
    clear = rule("poly_diff_space")
    both("poly", gate_left, n_bottom - rule("poly_endcap"), gate_left + pd_length, n_top + clear)
    both("poly", gate_left, n_top + clear, gate_left + longest, p_bottom - clear)
    both("poly", gate_left, p_bottom - clear, gate_left + pu_length, p_top + rule("poly_endcap"))
    drawing.box("poly", -pad_long, wordline_bottom, width + pad_long, wordline_top)
    wordline_pads = []
    for x in (0, width):
        wordline_pads.append(contacts.poly_contact(drawing, x, wordline_y))
        drawing.square("npc", x, wordline_y, rule("licon") + 2 * rule("npc_around_licon"))

    # connect: cross-coupling branches
    line = rule("poly_width") // 2
    right_cross_x = width - cross_x
    drawing.box("poly", gate_left, row1_y - line, right_cross_x, row1_y + line)
    drawing.box("poly", cross_x, row2_y - line, width - gate_left, row2_y + line)
    contacts.poly_contact(drawing, right_cross_x, row1_y)
    contacts.poly_contact(drawing, cross_x, row2_y)
    npc = rule("npc_around_licon") + half_licon
    drawing.box("npc", cross_x - npc, row1_y - npc, right_cross_x + npc, row2_y + npc)

    # connect: storage nodes
    for y in (n_contact_y, p_contact_y):
        contacts.diff_contact(drawing, contact_x, y)
        contacts.diff_contact(drawing, width - contact_x, y)
    storage = {}
    storage["Q"] = drawing.box("li", contact_x - half_licon, n_contact_y - li_end,
                               contact_x + half_licon, p_contact_y + li_end)
    storage["QB"] = drawing.box("li", width - contact_x - half_licon, n_contact_y - li_end,
                                width - contact_x + half_licon, p_contact_y + li_end)
    drawing.box("li", contact_x - half_licon, row2_y - half_licon, cross_x, row2_y + half_licon)
    drawing.box("li", right_cross_x, row1_y - half_licon, width - contact_x + half_licon, row1_y + half_licon)

    # connect: bitlines
    bitlines = {}
    for name, x in (("BL", bitline_x), ("BLB", width - bitline_x)):
        contacts.diff_contact(drawing, x, bitline_y)
        contacts.mcon(drawing, x, bitline_y)
        contacts.via1(drawing, x, bitline_y)
        side = rule("via1") // 2 + rule("met2_around_via1")
        bitlines[name] = drawing.box("met2", x - side, -rule("met2_width") // 2, x + side,
                                     height + rule("met2_width") // 2)

    # connect: sources
    for x in (0, width):
        contacts.diff_contact(drawing, x, n_contact_y)
        mcon_landing = contacts.mcon(drawing, x, n_contact_y)
        drawing.box("met1", mcon_landing[0], 0, mcon_landing[2], mcon_landing[3])
        contacts.diff_contact(drawing, x, p_contact_y)
        drawing.box("li", -half_licon + x, p_contact_y, half_licon + x, height)

    # tap: substrate row at the bottom edge, n-well row at the top edge
    rails = {}
    tap_end = half_licon + rule("tap_around_licon_end")
    for name, y in (("VSS", 0), ("VDD", height)):
        drawing.box("tap", -tap_end, y - tap_half, width + tap_end, y + tap_half)
        drawing.box("li", -li_end, y - half_licon, width + li_end, y + half_licon)
        for x in (0, width // 2, width):
            drawing.square("licon", x, y, rule("licon"))
            contacts.mcon(drawing, x, y, vertical=False)
        met1_end = rule("mcon") // 2 + rule("met1_around_mcon_end")
        met1_side = rule("mcon") // 2 + rule("met1_around_mcon")
        rails[name] = drawing.box("met1", -met1_end, y - met1_side, width + met1_end, y + met1_side)

    # implants and well
    implant_edge = tap_end + rule("implant_around_diff")
    implant_half = tap_half + rule("implant_around_diff")
    drawing.box("psdm", -implant_edge, -implant_half, width + implant_edge, implant_half)
    drawing.box("nsdm", -implant_edge, implant_half, width + implant_edge, nwell_bottom)
    drawing.box("psdm", -implant_edge, nwell_bottom, width + implant_edge, implant_split)
    drawing.box("nsdm", -implant_edge, implant_split, width + implant_edge, height + implant_half)
    well_edge = tap_end + rule("nwell_around_ntap")
    drawing.box("nwell", -well_edge, nwell_bottom, width + well_edge, height + tap_half + rule("nwell_around_ntap"))
    drawing.box("boundary", 0, 0, width, height)

    # label
    for name, box in bitlines.items():
        drawing.pin(name, "met2", box)
    for name, box in rails.items():
        drawing.pin(name, "met1", box)
    for name, box in storage.items():
        drawing.pin(name, "li", box)
    drawing.pin("WL", "li", wordline_pads[0])

    return drawing, {"width": width, "height": height}
