"""Finger sizes of the signed-off analog instances on each kit."""

# finger width and length in um
SIZES = {
    "sky130": {"lw_pair_n": (1.0, 0.2), "lw_xpair_n": (1.0, 0.2), "lw_mirror_p4": (1.0, 1.0),
               "lw_mirror_n1": (1.0, 2.0)},
    "ihp-sg13g2": {"lw_pair_n": (0.5, 0.15), "lw_xpair_n": (0.5, 0.15), "lw_mirror_p4": (1.0, 1.0),
                   "lw_mirror_n1": (0.3, 2.0)},
}
