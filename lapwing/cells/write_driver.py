"""The write driver: while WE is high it pulls one bitline low, BLB to write a 1 and BL to write a 0, each
through an enable NMOS on WE in series with a data NMOS on DIN or on DINB, which an inverter in the cell
makes from DIN.

The core is one bitcell pitch wide and has no taps. It is a stack of horizontal bands, each placed as low as
its spacings to the bands below allow: an NMOS part, a gap for the section's n-tap ring, and a PMOS part in an
n-well from edge to edge. Besides the bitlines only DIN and DINB cross the gap, on the upper and the bitline
metal over one slot between the bitlines. Wider devices make the core taller, never wider. The signed-off cell is one core
inside its own rings.
"""

import klayout.db as db

from lapwing.cells import periphery
from lapwing.cells.bitcell import bitcell
from lapwing.devices import DeviceSizeError
from lapwing.layout import Drawing, Part
from lapwing.primitives import ArrangementError
from lapwing.primitives.rings import ring, tap_ring

NAME = "lw_write_driver"
DEVICES = ("enable", "data", "inverter_n", "inverter_p")
PORTS = ("BL", "BLB", "DIN", "WE", "VDD", "VSS")

#   x=0                                                        x=Wc
#   H    DIN contact, over to the slot and up to the upper metal
#          VDD | PI | DINB, DINB over to the slot                       PMOS part, n-well edge to edge
#        ==== VDD =====================================================
#        - - - - - - - - the section's n-tap ring - - - - - - - - - - -
#        DINB contact, over to the slot
#          VSS | DINB | X | WE | BL, BL over to its line                row A
#        ==== WE ======================================================
#          VSS | DIN  | Y | WE | BLB, BLB over to its line              row B
#        ==== VSS =====================================================
#          VSS | NI | DINB, DINB over to the slot                       NMOS part
#   0    DIN contact, over to the slot and up to the upper metal
#   BL and BLB run on the bitline metal over the full height, DINB on the bitline metal in the slot from NI
#   to PI, and DIN on the upper metal over the slot from the bottom edge to its top contact.


def core(kit, layout, sizes=None):
    """The tapless core in layout, as a part whose terminals are its bitlines, DIN and rail lines, with its
    geometry: width, height, the heights of its NMOS part, gap and PMOS part, the box that the section's n-tap
    ring encloses, the n-well box, the y of each rail line and the x ranges of the bitlines and of DIN."""
    sizes = periphery.checked_sizes(kit, NAME, DEVICES, sizes)
    _, pitch = bitcell(kit)
    width = pitch["width"]
    drawer = kit.drawer()
    roles = kit.roles
    diffusion, contact, local = roles["diffusion"], roles["contact"], roles["local"]
    rail, bitline, upper = roles["rail"], roles["bitline"], roles["upper"]
    rule = kit.nm
    grid = round(kit.grid * 1000)

    def up(value):
        return -(-value // grid) * grid

    def half_space(layer):
        return up(-(-rule(f"{layer}_space") // 2))

    def middle(box):
        return (box[0] + box[2]) // 2 // grid * grid

    def refuse(devices, reason):
        named = " and ".join(f"{device} {sizes[device][0]:g}/{sizes[device][1]:g} um" for device in devices)
        raise DeviceSizeError(f"{NAME} {named} cannot fit the {width} nm pitch on {kit.name}: {reason}")

    drawing = Drawing(kit, layout.unique_cell_name(f"{NAME}_core"), layout)

    # parts
    enable = drawer.device(drawing, "n", *sizes["enable"])
    data = drawer.device(drawing, "n", *sizes["data"])
    inverter_n = drawer.device(drawing, "n", *sizes["inverter_n"])
    inverter_p = drawer.device(drawing, "p", *sizes["inverter_p"])
    gate_contact = drawer.gate_contact(drawing, joined=True)
    to_rail = drawer.via_stack(drawing, local)
    to_bitline = drawer.via_stack(drawing, rail)
    to_upper = drawer.via_stack(drawing, bitline)
    extent = drawing.extent
    rail_landing = extent(to_rail, rail)
    bitline_landing = extent(to_bitline, bitline)
    bitline_rail = extent(to_bitline, rail)
    slot_landing = (min(bitline_landing[0], extent(to_upper, bitline)[0]),
                    max(bitline_landing[2], extent(to_upper, bitline)[2]))
    upper_landing = extent(to_upper, upper)
    line = max(rule(f"{rail}_width"), rail_landing[2] - rail_landing[0])
    jog = rule(f"{rail}_width")

    def terminal_x(part, terminal):
        return middle(part.terminals[terminal][local])

    def contacts(part, terminal):
        """The contact cuts of one terminal, relative to its centre."""
        x = terminal_x(part, terminal)
        left, _, right, _ = part.terminals[terminal][local]
        found = set()
        for box in shapes(drawing, part, [contact])[contact]:
            if left <= box[0] and box[2] <= right:
                found.add((box[0] - x, box[1], box[2] - x, box[3]))
        return found

    # columns
    # The two devices of a bitline's stack share their middle column where the kit lets diffusion merge and
    # both draw the same contacts there. Otherwise they stand a spacing apart, joined on the local layer.
    data_diff, enable_diff = extent(data, diffusion), extent(enable, diffusion)
    shared = (drawer.SHARES_DIFFUSION and contacts(data, "drain") == contacts(enable, "source")
              and data_diff[1::2] == enable_diff[1::2])
    if shared:
        step = terminal_x(data, "drain") - terminal_x(enable, "source")
    else:
        step = up(max(data_diff[2] - enable_diff[0] + rule("diff_space"),
                      data.terminals["drain"][local][2] - enable.terminals["source"][local][0]
                      + rule(f"{local}_space"),
                      extent(data, "poly")[2] - extent(enable, "poly")[0] + rule("poly_space")))
    # Where the drawer lets diffusion merge, each row's first source sits on the boundary and is shared with
    # the mirrored neighbour. Otherwise the stack row is centred, each inverter device stands under the data
    # gate or as near it as fits, and every device keeps half a spacing from both edges.
    if drawer.SHARES_DIFFUSION:
        data_x = -terminal_x(data, "source")
        gate_x = {"inverter_n": -terminal_x(inverter_n, "source"), "inverter_p": -terminal_x(inverter_p, "source")}
    else:
        data_x = (width - data_diff[0] - step - enable_diff[2]) // 2 // grid * grid
        gate_x = {}
        for name, part in (("inverter_n", inverter_n), ("inverter_p", inverter_p)):
            low = max(half_space("diff") - extent(part, diffusion)[0], half_space(local) - extent(part, local)[0])
            high = min(width - half_space("diff") - extent(part, diffusion)[2],
                       width - half_space(local) - extent(part, local)[2])
            gate_x[name] = min(max(data_x, up(low)), high // grid * grid)
    enable_x = data_x + step
    rows = [(("enable", "data"), [(data, data_x), (enable, enable_x)]),
            (("inverter_n",), [(inverter_n, gate_x["inverter_n"])]),
            (("inverter_p",), [(inverter_p, gate_x["inverter_p"])])]
    for devices, spans in rows:
        for layer, margin in ((diffusion, half_space("diff")), (local, half_space(local))):
            left = min(x + extent(part, layer)[0] for part, x in spans)
            right = max(x + extent(part, layer)[2] for part, x in spans)
            if right > width - margin:
                refuse(devices, f"its {layer} reaches {right} nm, past half a spacing from the right edge at "
                                f"{width - margin} nm")
            if left < margin and not drawer.SHARES_DIFFUSION:
                refuse(devices, f"its {layer} starts at {left} nm, within half a spacing from the left edge at "
                                f"{margin} nm")
    source_x = data_x + terminal_x(data, "source")
    bitline_x = {name: up((left + right) // 2) for name, (left, right) in pitch["bitlines"].items()}

    # slot between the bitlines for the DIN and DINB vias
    space = rule(f"{bitline}_space")
    taken = sorted((min(left, bitline_x[name] + bitline_landing[0]), max(right, bitline_x[name] + bitline_landing[2]))
                   for name, (left, right) in pitch["bitlines"].items())
    edges = [half_space(bitline)] + [x for pair in taken for x in (pair[0] - space, pair[1] + space)] \
        + [width - half_space(bitline)]
    upper_half = max(rule(f"{upper}_width"), upper_landing[2] - upper_landing[0]) // 2
    choices = []
    for low, high in zip(edges[::2], edges[1::2]):
        first = max(up(low - slot_landing[0]), up(half_space(upper) + upper_half))
        last = min((high - slot_landing[1]) // grid * grid, (width - half_space(upper) - upper_half) // grid * grid)
        if first <= last:
            choices.append(min(max(data_x, first), last))
    if not choices:
        raise ArrangementError(f"{NAME} on {kit.name}: no room between the bitlines for a {bitline} via")
    slot = min(choices, key=lambda x: (abs(x - data_x), x))

    # bands
    def band():
        return drawing.child(f"{NAME}_band")

    def over(part, x, to, climb=False):
        """From the local layer at x up to the rail, over to the slot or a bitline at to, and up to it."""
        part.place(to_rail, x, 0)
        if x != to:
            # A jog between landings closer than the rail's spacing fills the notch between them.
            low, high = sorted([(x, rail_landing), (to, bitline_rail)])
            notch = high[0] + high[1][0] - low[0] - low[1][2] < rule(f"{rail}_space")
            bottom = max(rail_landing[1], bitline_rail[1]) if notch else -jog // 2
            top = min(rail_landing[3], bitline_rail[3]) if notch else jog - jog // 2
            part.box(rail, min(x, to), bottom, max(x, to), top)
        part.place(to_bitline, to, 0)
        if climb:
            part.place(to_upper, to, 0)

    # A gate contact keeps half a spacing from both edges on each of its layers, so it may stand beside its
    # gate, joined to it by a poly bar.
    pad_low, pad_high = -width, 2 * width
    for layer in ("poly", contact, local, rail, "npc"):
        reach = [extent(part, layer) for part in (gate_contact, to_rail)
                 if layer in kit.layers and not part.cell.bbox(drawing.layer(layer)).empty()]
        if reach:
            pad_low = max(pad_low, half_space(layer) - min(box[0] for box in reach))
            pad_high = min(pad_high, width - half_space(layer) - max(box[2] for box in reach))

    def gate(part, device, x):
        """A contact on the gate of device at x, and its pad's x."""
        pad = min(max(x, up(pad_low)), pad_high // grid * grid)
        part.place(gate_contact, pad, 0)
        if pad != x:
            poly = device.terminals["gate"]["poly"]
            contact_poly = extent(gate_contact, "poly")
            part.box("poly", min(x + poly[0], pad + contact_poly[0]), contact_poly[1],
                     max(x + poly[2], pad + contact_poly[2]), contact_poly[3])
        return pad

    def contacted(device, x, to, climb=False):
        part = band()
        over(part, gate(part, device, x), to, climb)
        return part

    def rail_line(x, device=None):
        """A rail line from edge to edge, reached from the local layer at x or from the gate of device at x."""
        part = band()
        part.box(rail, 0, -line // 2, width, line - line // 2)
        part.place(to_rail, gate(part, device, x) if device else x, 0)
        return part

    def single(device, x, to):
        part = band()
        part.place(device, x, 0)
        over(part, x + terminal_x(device, "drain"), to)
        return part

    def stack(name):
        part = band()
        part.place(data, data_x, 0)
        part.place(enable, enable_x, 0)
        if not shared:
            near = data.terminals["drain"][local]
            far = enable.terminals["source"][local]
            strap = rule(f"{local}_width")
            part.box(local, data_x + near[0], -strap // 2, enable_x + far[2], strap - strap // 2)
        over(part, enable_x + terminal_x(enable, "drain"), bitline_x[name])
        return part

    inverter_x, supply_x = gate_x["inverter_n"], gate_x["inverter_p"]
    n_bands = {"din": contacted(inverter_n, inverter_x, slot, climb=True),
               "inverter_n": single(inverter_n, inverter_x, slot), "VSS": rail_line(source_x), "BLB": stack("BLB"),
               "WE": rail_line(enable_x, enable), "BL": stack("BL"), "dinb": contacted(data, data_x, slot)}
    p_bands = {"VDD": rail_line(supply_x + terminal_x(inverter_p, "source")),
               "inverter_p": single(inverter_p, supply_x, slot),
               "din": contacted(inverter_p, supply_x, slot, climb=True)}

    # Where the inverter's source and the data source stand apart, a local bar as tall as the via's landing
    # joins them in the VSS band, and where their gates stand apart, a poly bar joins those.
    inverter_source = inverter_n.terminals["source"][local]
    if inverter_x + terminal_x(inverter_n, "source") != source_x:
        landing = extent(to_rail, local)
        ends = [inverter_x + inverter_source[0], inverter_x + inverter_source[2], source_x + landing[0],
                source_x + landing[2]]
        n_bands["VSS"].box(local, min(ends), landing[1], max(ends), landing[3])
    if inverter_x != data_x:
        bar = rule("poly_width")
        ends = [x + part.terminals["gate"]["poly"][side] for part, x in ((inverter_n, inverter_x), (data, data_x))
                for side in (0, 2)]
        n_bands["VSS"].box("poly", min(ends), -bar // 2, max(ends), bar - bar // 2)

    # rows from the bottom edge
    spaces = [(diffusion, diffusion, rule("diff_space")), ("poly", "poly", rule("poly_space")),
              ("poly", diffusion, rule("poly_diff_space")), (diffusion, "poly", rule("poly_diff_space")),
              (contact, contact, rule(f"{contact}_space")), (local, local, rule(f"{local}_space")),
              (rail, rail, rule(f"{rail}_space")), (bitline, bitline, rule(f"{bitline}_space")),
              (upper, upper, rule(f"{upper}_space"))]
    polycontact = max(rule("polycontact_ndiff_space"), rule("polycontact_pdiff_space"))
    spaces += [(contact, diffusion, polycontact), (diffusion, contact, polycontact)]
    if "npc" in kit.layers:
        spaces.append(("npc", "npc", rule("npc_space")))
    layers = sorted({layer for pair in spaces for layer in pair[:2]})
    ringed = [layer for layer in layers if layer not in (bitline, upper)]

    def settle(bands, first_y):
        """Each band's y, as low as its spacings to the bands already placed allow, and the placed shapes."""
        placed = {layer: [] for layer in layers}
        ys = {}
        for name, part in bands.items():
            found = shapes(drawing, part, layers)
            y = first_y
            for below, above, apart in spaces:
                for left, _, right, top in placed[below]:
                    for other in found[above]:
                        if other[0] < right + apart and left < other[2] + apart:
                            y = max(y, top + apart - other[1])
            y = up(y)
            ys[name] = y
            first_y = y
            for layer in layers:
                placed[layer] += [(box[0], box[1] + y, box[2], box[3] + y) for box in found[layer]]
        return ys, placed

    def bottom(placed, kept):
        return min(box[1] for layer in kept for box in placed[layer])

    def top(placed, kept):
        return max(box[3] for layer in kept for box in placed[layer])

    n_y, n_placed = settle(n_bands, 0)
    shift = -bottom(n_placed, layers)
    n_y = {name: y + shift for name, y in n_y.items()}
    n_top = top(n_placed, ringed) + shift
    n_tops = {layer: max((box[3] + shift for box in n_placed[layer]), default=0) for layer in ringed}

    # The n-tap ring's side runs in the gap. Its outer edge, its n-well, keeps the n-diffusion space from
    # the NMOS part, and the PMOS part starts where a ring drawn around it would begin.
    probe = Drawing(kit, "probe")
    depth = -tap_ring(probe, "n", (0, 0, width, width)).box[1]
    clear = max(n_top, n_tops[diffusion] + rule("ndiff_nwell_space"), n_tops["poly"] + rule("poly_diff_space"),
                n_tops[local] + rule(f"{local}_space"), n_tops[rail] + rule(f"{rail}_space"))
    p_bottom = up(clear + depth)
    p_y, p_placed = settle(p_bands, 0)
    lift = p_bottom - bottom(p_placed, ringed)
    p_y = {name: y + lift for name, y in p_y.items()}
    height = up(top(p_placed, layers) + lift)
    ring_left = min(0, min(box[0] for layer in ringed for box in p_placed[layer]))
    ring_right = max(width, max(box[2] for layer in ringed for box in p_placed[layer]))

    # place: bands
    for name, part in n_bands.items():
        drawing.place(Part(part.cell), 0, n_y[name])
    for name, part in p_bands.items():
        drawing.place(Part(part.cell), 0, p_y[name])

    def poly_link(part, x, low, high):
        gate = part.terminals["gate"]["poly"]
        drawing.box("poly", x + gate[0], low, x + gate[2], high)

    def narrower(first, second):
        return first if first.terminals["gate"]["poly"][2] <= second.terminals["gate"]["poly"][2] else second

    # connect: gates
    poly_link(inverter_n, inverter_x, n_y["din"], n_y["inverter_n"])
    if inverter_x == data_x:
        poly_link(narrower(inverter_n, data), data_x, n_y["inverter_n"], n_y["BLB"])
    else:
        poly_link(inverter_n, inverter_x, n_y["inverter_n"], n_y["VSS"])
        poly_link(data, data_x, n_y["VSS"], n_y["BLB"])
    poly_link(enable, enable_x, n_y["BLB"], n_y["BL"])
    poly_link(data, data_x, n_y["BL"], n_y["dinb"])
    poly_link(inverter_p, supply_x, p_y["inverter_p"], p_y["din"])

    # connect: sources to their lines
    source = inverter_n.terminals["source"][local]
    drawing.box(local, inverter_x + source[0], n_y["inverter_n"], inverter_x + source[2], n_y["VSS"])
    source = data.terminals["source"][local]
    drawing.box(local, data_x + source[0], n_y["VSS"], data_x + source[2], n_y["BL"])
    source = inverter_p.terminals["source"][local]
    drawing.box(local, supply_x + source[0], p_y["VDD"], supply_x + source[2], p_y["inverter_p"])

    # connect: bitlines, DINB and DIN
    bitlines = {name: drawing.box(bitline, left, 0, right, height) for name, (left, right) in pitch["bitlines"].items()}
    drawing.box(bitline, slot + bitline_landing[0], n_y["inverter_n"], slot + bitline_landing[2], p_y["inverter_p"])
    din = drawing.box(upper, slot - upper_half, 0, slot + upper_half, p_y["din"] + upper_landing[3])

    # implant over the NMOS part
    # One box of each implant that the NMOS carry covers the whole part, since the fill between two rows'
    # own implants can be narrower than the implant's width where their ends overlap little, and the kit's
    # finish leaves such a fill out.
    drawn = {diffusion, "poly", contact, local}
    for layer in kit.layers:
        if layer not in drawn and not layer.endswith(("_pin", "_label")):
            if not data.cell.bbox(drawing.layer(layer)).empty():
                implant = drawing.cell.bbox(drawing.layer(layer))
                drawing.box(layer, implant.left, implant.bottom, implant.right, implant.top)

    # well over the PMOS part
    well_part = extent(inverter_p, "nwell")
    well = drawing.box("nwell", min(0, supply_x + well_part[0]), min(p_bottom, p_y["inverter_p"] + well_part[1]),
                       max(width, supply_x + well_part[2]), max(height, p_y["inverter_p"] + well_part[3]))
    drawing.box("boundary", 0, 0, width, height)

    drawing.flatten()
    drawer.finish(drawing)
    lines = {"VSS": n_y["VSS"], "WE": n_y["WE"], "VDD": p_y["VDD"]}
    terminals = {name: {bitline: box} for name, box in bitlines.items()}
    terminals["DIN"] = {upper: din}
    terminals.update({name: {rail: (0, y - line // 2, width, y + line - line // 2)} for name, y in lines.items()})
    geometry = {"width": width, "height": height,
                "heights": {"n": n_top, "gap": p_bottom - n_top, "p": height - p_bottom},
                "ring": (ring_left, p_bottom, ring_right, height), "well": well, "lines": lines,
                "bitlines": {name: (box[0], box[2]) for name, box in bitlines.items()}, "din": (din[0], din[2])}
    return Part(drawing.cell, terminals), geometry


def shapes(drawing, part, layers):
    """The boxes of a part's shapes on each of layers, in the part's coordinates."""
    found = {}
    for layer in layers:
        boxes = []
        iterator = part.cell.begin_shapes_rec(drawing.layer(layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(iterator.trans())
                boxes.append((box.left, box.bottom, box.right, box.top))
            iterator.next()
        found[layer] = boxes
    return found


def section(kit, columns, sizes=None, name=None):
    """Cores side by side at their pitch, odd ones mirrored about the vertical axis, with one n-tap ring
    around their PMOS parts, the n-well drawn over that ring, and one substrate guard ring around the whole.
    The VDD line runs out to the n-tap ring and the VSS line to the guard ring. Flat, from the origin."""
    drawing = Drawing(kit, name or f"{NAME}_x{columns}")
    rule = kit.nm
    local, rail = kit.roles["local"], kit.roles["rail"]
    part, geometry = core(kit, drawing.layout, sizes)
    width = geometry["width"]
    for column in range(columns):
        if column % 2:
            drawing.place(part, (column + 1) * width, 0, mirror=True)
        else:
            drawing.place(part, column * width, 0)

    # rings
    left, p_bottom, right, p_top = geometry["ring"]
    last = columns - 1
    right = (last + 1) * width - left if last % 2 else last * width + right
    rings = {"VDD": tap_ring(drawing, "n", (left, p_bottom, right, p_top))}
    well = drawing.cell.bbox(drawing.layer("nwell"))
    drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    whole = drawing.cell.bbox()
    spacing = max(rule("ptap_nwell_space"), rule("ptap_ndiff_space"), rule("diff_space"), rule("poly_diff_space"),
                  rule(f"{local}_space"), rule(f"{rail}_space"))
    rings["VSS"] = ring(drawing, "p", (whole.left, whole.bottom, whole.right, whole.top), spacing)

    # supply lines out to their rings
    for net, around in rings.items():
        box = part.terminals[net][rail]
        drawing.box(rail, around.centre[0], box[1], 0, box[3])
        drawing.box(rail, columns * width, box[1], around.centre[2], box[3])

    # label
    for column in range(columns):
        for net in ("BL", "BLB", "DIN"):
            ((layer, box),) = part.terminals[net].items()
            if column % 2:
                box = ((column + 1) * width - box[2], box[1], (column + 1) * width - box[0], box[3])
            else:
                box = (column * width + box[0], box[1], column * width + box[2], box[3])
            drawing.pin(net if columns == 1 else f"{net}[{column}]", layer, box)
    drawing.pin("WE", rail, part.terminals["WE"][rail])
    for net, around in rings.items():
        drawing.pin(net, rail, around.rails[0])

    # boundary and origin
    drawing.flatten()
    drawing.cell.shapes(drawing.layer("boundary")).clear()
    outline = drawing.cell.bbox()
    drawing.cell.transform(db.Trans(-outline.left, -outline.bottom))
    drawing.box("boundary", 0, 0, outline.width(), outline.height())
    kit.drawer().finish(drawing)
    return drawing, {"width": outline.width(), "height": outline.height()}


def cell(kit, sizes=None):
    """The signed-off cell: one core inside its n-tap ring and guard ring."""
    return section(kit, 1, sizes, NAME)
