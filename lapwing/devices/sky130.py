"""Contact stacks for the SKY130 drawer: every cut with the enclosures that the kit's rules ask for."""


def diff_contact(drawing, x, y):
    """A licon on diffusion with its local-interconnect pad, long in y."""
    kit = drawing.kit
    drawing.square("licon", x, y, kit.nm("licon"))
    return li_pad(drawing, x, y, vertical=True)


def li_pad(drawing, x, y, vertical):
    kit = drawing.kit
    half = kit.nm("licon") // 2
    long_half = half + kit.nm("li_around_licon_end")
    # Stretch the pad until it meets the local-interconnect area rule.
    while (2 * half) * (2 * long_half) < kit.rules["li_min_area"] * 1e6:
        long_half += 5
    if vertical:
        return drawing.box("li", x - half, y - long_half, x + half, y + long_half)
    return drawing.box("li", x - long_half, y - half, x + long_half, y + half)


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


def via1(drawing, x, y):
    """A via1 with metal-1 and metal-2 landings, both long in y."""
    kit = drawing.kit
    drawing.square("via1", x, y, kit.nm("via1"))
    half = kit.nm("via1") // 2
    landings = []
    for metal in ("met1", "met2"):
        side = half + kit.nm(f"{metal}_around_via1")
        end = half + kit.nm(f"{metal}_around_via1_end")
        landings.append(drawing.box(metal, x - side, y - end, x + side, y + end))
    return landings
