"""Device sizes of the column periphery on each kit, W and L in um, one finger each.

Both cells are one and a half times the widths that the first column bench ran with. That is the narrowest
step of make periphery-sweep whose slowest write lies within 25% of a driver twice as wide, and whose
slowest precharge returns a written bitline within 10% of VDD in 0.25 ns, on both kits.
"""

SIZES = {
    "sky130": {
        "lw_precharge": {"pull_up": (1.26, 0.15), "equaliser": (0.63, 0.15)},
        "lw_write_driver": {"enable": (1.5, 0.15), "data": (1.5, 0.15),
                            "inverter_n": (0.63, 0.15), "inverter_p": (1.26, 0.15)},
    },
    "ihp-sg13g2": {
        "lw_precharge": {"pull_up": (0.75, 0.13), "equaliser": (0.45, 0.13)},
        "lw_write_driver": {"enable": (0.9, 0.13), "data": (0.9, 0.13),
                            "inverter_n": (0.45, 0.13), "inverter_p": (0.75, 0.13)},
    },
}
