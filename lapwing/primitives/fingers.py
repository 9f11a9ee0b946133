"""A row of fingers with a dummy at each end, wired to horizontal tracks: drains and sources below the row,
gates above it. Every column of diffusion reaches the track of its net through a local-layer stub and a
via, and every gate through its own contact and stub, so that no device's wiring differs from another's
except in which track it lands on. A net that has tracks on both sides is strapped on the upper routing
layer at both ends of the row.
"""

from dataclasses import dataclass, field

from lapwing.devices import check_size
from .arrangement import ArrangementError, columns

RAILS = {"n": "VSS", "p": "VDD"}


def moved(box, x):
    return (box[0] + x, box[1], box[2] + x, box[3])


@dataclass
class Row:
    """Tracks as (net, box) on the rail layer, each finger's device (None for a dummy) and channel centre,
    and the bounding box of everything drawn."""
    tracks: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    box: tuple = (0, 0, 0, 0)

    def ports(self):
        found = {}
        for net, box in self.tracks:
            found.setdefault(net, []).append(box)
        return found


def row(drawing, kind, width, length, order, drains, gates, source):
    """Draws the devices of order (one letter per finger) with their drains, gates and common source named,
    and returns the Row. The dummies' gates go to the rail of their kind and their diffusion to the column
    they stand beside."""
    kit = drawing.kit
    check_size(kit, width, length)
    if kind not in RAILS:
        raise ValueError(f"unknown device kind {kind!r}; expected 'n' or 'p'")
    drawer = kit.drawer()
    roles = kit.roles
    diffusion, local, rail, upper = roles["diffusion"], roles["local"], roles["rail"], roles["bitline"]
    rule = kit.nm
    grid = round(kit.grid * 1000)
    tie = RAILS[kind]

    def up(value):
        return -(-value // grid) * grid

    nets = columns(order, drains, source)
    devices = [None] + list(order) + [None]
    column_nets = [nets[0]] + nets + [nets[-1]]
    gate_nets = [tie] + [gates[device] for device in order] + [tie]

    # parts
    finger = drawer.device(drawing, kind, width, length)
    contact = drawer.gate_contact(drawing)
    to_rail = drawer.via_stack(drawing, local)
    to_upper = drawer.via_stack(drawing, rail)
    extent = drawing.extent
    finger_diff = extent(finger, diffusion)
    finger_poly = extent(finger, "poly")
    left_terminal = finger.terminals["source"][local]
    right_terminal = finger.terminals["drain"][local]
    contact_poly = extent(contact, "poly", rotation=90)
    contact_cut = extent(contact, roles["contact"], rotation=90)
    contact_local = extent(contact, local, rotation=90)
    via_local = extent(to_rail, local, rotation=90)
    via_rail = extent(to_rail, rail, rotation=90)
    strap_rail = extent(to_upper, rail, rotation=90)
    strap_upper = extent(to_upper, upper, rotation=90)

    # finger pitch
    if drawer.SHARES_DIFFUSION:
        pitch = (right_terminal[0] + right_terminal[2]) // 2 - (left_terminal[0] + left_terminal[2]) // 2
    else:
        pitch = up(max(finger_diff[2] - finger_diff[0] + rule("diff_space"),
                       right_terminal[2] - left_terminal[0] + rule(f"{local}_space"),
                       finger_poly[2] - finger_poly[0] + rule("poly_space")))
    pad = contact_poly[2] - contact_poly[0]
    pad_local = contact_local[2] - contact_local[0]
    staggered = pitch < pad + rule("poly_space") or pitch < pad_local + rule(f"{local}_space")
    if staggered:
        line = finger_poly[2] - finger_poly[0]
        if pitch - line // 2 - pad // 2 - pad % 2 < rule("poly_space"):
            raise ArrangementError(f"fingers at a {pitch} nm pitch leave no room for staggered gate contacts")
    centres = [index * pitch for index in range(len(devices))]

    # columns of terminals: one terminal where diffusion is shared, else the two facing ones
    found = [[] for _ in column_nets]
    for index, x in enumerate(centres):
        found[index].append(moved(left_terminal, x))
        found[index + 1].append(moved(right_terminal, x))
    if drawer.SHARES_DIFFUSION:
        found = [boxes[:1] for boxes in found]
    terminal_columns = list(zip(column_nets, found))

    # gate contact levels above the diffusion
    spacing = rule(f"polycontact_{kind}diff_space")
    terminal_top = max(left_terminal[3], right_terminal[3])
    low = up(max(finger_diff[3] + max(spacing - contact_cut[1], rule("poly_diff_space") - contact_poly[1]),
                 terminal_top + rule(f"{local}_space") - contact_local[1]))
    levels = [low]
    if staggered:
        levels.append(up(low + max(contact_poly[3] - contact_poly[1] + rule("poly_space"),
                                   contact_local[3] - contact_local[1] + rule(f"{local}_space"))))

    # track heights
    track_pitch = max(max(via_rail[3] - via_rail[1], strap_rail[3] - strap_rail[1]) + rule(f"{rail}_space"),
                      via_local[3] - via_local[1] + rule(f"{local}_space"))
    below = sorted(set(column_nets), key=column_nets.index)
    above = sorted(set(gate_nets), key=lambda net: (net == tie, gate_nets.index(net)))
    terminal_bottom = min(left_terminal[1], right_terminal[1])
    first_below = (terminal_bottom - rule(f"{local}_space") - via_local[3]) // grid * grid
    heights = {("below", net): first_below - index * track_pitch for index, net in enumerate(below)}
    first_above = up(levels[-1] + contact_local[3] + rule(f"{local}_space") - via_local[1])
    heights.update({("above", net): first_above + index * track_pitch for index, net in enumerate(above)})

    # place: fingers
    for index, x in enumerate(centres):
        drawing.place(finger, x, 0)
    placed = Row()
    placed.fingers = [(device, (x, 0)) for device, x in zip(devices, centres)]

    # connect: diffusion columns down to their tracks
    landings = {}
    for net, boxes in terminal_columns:
        y = heights[("below", net)]
        left, right = min(box[0] for box in boxes), max(box[2] for box in boxes)
        centre = (left + right) // 2 // grid * grid
        drawing.place(to_rail, centre, y, rotation=90)
        for box in boxes:
            drawing.box(local, box[0], y, box[2], box[1])
        if len(boxes) > 1:
            drawing.box(local, left, y + via_local[1], right, y + via_local[3])
        landings.setdefault(("below", net), []).append(centre)

    # connect: gates up to their tracks
    poly_top = finger_poly[3]
    for index, (x, net) in enumerate(zip(centres, gate_nets)):
        level = levels[index % len(levels)]
        drawing.place(contact, x, level, rotation=90)
        drawing.box("poly", x + finger_poly[0], poly_top, x + finger_poly[2], level)
        y = heights[("above", net)]
        drawing.place(to_rail, x, y, rotation=90)
        drawing.box(local, x - pad_local // 2, level, x - pad_local // 2 + pad_local, y)
        landings.setdefault(("above", net), []).append(x)

    # landings on one track too close for the local layer's spacing are bridged
    reach = via_local[2] - via_local[0] + rule(f"{local}_space")
    for (side, net), xs in landings.items():
        y = heights[(side, net)]
        ordered = sorted(xs)
        for first, second in zip(ordered, ordered[1:]):
            if second - first < reach:
                drawing.box(local, first, y + via_local[1], second, y + via_local[3])

    # tracks, and straps at both ends for a net on both sides
    drawn = drawing.cell.bbox()
    strap_pitch = max(strap_upper[2] - strap_upper[0] + rule(f"{upper}_space"),
                      strap_rail[2] - strap_rail[0] + rule(f"{rail}_space"))
    both = [net for net in below if net in above]
    straps = {}
    for index, net in enumerate(both):
        offset = up(rule(f"{rail}_space") + max(strap_rail[2], strap_upper[2])) + index * strap_pitch
        straps[net] = (drawn.left - offset, drawn.right + offset)
    for (side, net), xs in landings.items():
        y = heights[(side, net)]
        left, right = min(xs), max(xs)
        if net in straps:
            left, right = straps[net]
            drawing.place(to_upper, left, y, rotation=90)
            drawing.place(to_upper, right, y, rotation=90)
        box = drawing.box(rail, left + via_rail[0], y + via_rail[1], right + via_rail[2], y + via_rail[3])
        placed.tracks.append((net, box))
    for net, (left, right) in straps.items():
        low_y, high_y = heights[("below", net)], heights[("above", net)]
        bar = max(rule(f"{upper}_width"), strap_upper[3] - strap_upper[1])
        for x in (left, right):
            drawing.box(upper, x - bar // 2, low_y + strap_upper[1], x - bar // 2 + bar, high_y + strap_upper[3])

    box = drawing.cell.bbox()
    placed.box = (box.left, box.bottom, box.right, box.top)
    return placed
