"""Device sizes of the column periphery on each kit, W and L in um, one finger each.

Both cells are one and a half times the widths that the first column bench ran with. For the write driver that
is the narrowest step of make periphery-sweep whose slowest write lies within 25% of a driver twice as wide.
For the precharge it is the narrowest step that returns a written bitline within 10% of VDD in 0.25 ns at its
slowest corner beside the widened driver, whose drains load the bitline too.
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
