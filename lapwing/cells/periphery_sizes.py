"""Device sizes of the column periphery on each kit, W and L in um, one finger each."""

SIZES = {
    "sky130": {
        "lw_precharge": {"pull_up": (0.84, 0.15), "equaliser": (0.42, 0.15)},
        "lw_write_driver": {"enable": (1.0, 0.15), "data": (1.0, 0.15),
                            "inverter_n": (0.42, 0.15), "inverter_p": (0.84, 0.15)},
    },
    "ihp-sg13g2": {
        "lw_precharge": {"pull_up": (0.5, 0.13), "equaliser": (0.3, 0.13)},
        "lw_write_driver": {"enable": (0.6, 0.13), "data": (0.6, 0.13),
                            "inverter_n": (0.3, 0.13), "inverter_p": (0.5, 0.13)},
    },
}
