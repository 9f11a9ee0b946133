"""IHP SG13G2: sg13_lv_nmos and sg13_lv_pmos at 1.2 V, drawn by the kit's own PCells."""

import re
from pathlib import Path

from . import Kit, KitError, Mismatch

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# GDS layer and datatype
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "metal2_pin": (10, 2),
    "metal2_label": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_pin": (30, 2),
    "metal3_label": (30, 25),
    "via3": (49, 0),
    "metal4": (50, 0),
    "metal4_pin": (50, 2),
    "metal4_label": (50, 25),
    "nwell": (31, 0),
    "boundary": (189, 0),
}

# Rule values in um, named by what they constrain
RULES = {
    "diff_space": 0.21,
    "poly_width": 0.13,
    "poly_space": 0.18,
    "poly_diff_space": 0.07,
    "poly_min_area": 0.09,
    "cont": 0.16,
    "cont_space": 0.18,
    "activ_around_cont": 0.07,
    "poly_around_cont": 0.07,
    "polycontact_ndiff_space": 0.14,
    "polycontact_pdiff_space": 0.14,
    "metal1_width": 0.16,
    "metal1_space": 0.18,
    "metal1_wide_width": 0.3,
    "metal1_wide_space": 0.22,
    "metal1_around_cont": 0.0,
    "metal1_around_cont_end": 0.05,
    "metal1_min_area": 0.09,
    "via1": 0.19,
    "via1_space": 0.22,
    "metal1_around_via1": 0.01,
    "metal1_around_via1_end": 0.05,
    "metal2_around_via1": 0.005,
    "metal2_around_via1_end": 0.05,
    "metal2_width": 0.20,
    "metal2_space": 0.21,
    "metal2_min_area": 0.144,
    "via2": 0.19,
    "metal2_around_via2": 0.005,
    "metal2_around_via2_end": 0.05,
    "metal3_around_via2": 0.005,
    "metal3_around_via2_end": 0.05,
    "metal3_width": 0.20,
    "metal3_space": 0.21,
    "metal3_min_area": 0.144,
    "via3": 0.19,
    "metal3_around_via3": 0.005,
    "metal3_around_via3_end": 0.05,
    "metal4_around_via3": 0.005,
    "metal4_around_via3_end": 0.05,
    "metal4_width": 0.20,
    "metal4_space": 0.21,
    "metal4_min_area": 0.144,
    "ndiff_nwell_space": 0.31,
    "nwell_around_pdiff": 0.31,
    "nwell_around_ntap": 0.24,
    "nwell_width": 0.62,
    "psd_around_ptap": 0.03,
    "psd_width": 0.31,
    "psd_space": 0.31,
    "ptap_ndiff_space": 0.21,
    "ntap_pdiff_space": 0.21,
    "ptap_nwell_space": 0.24,
    "pimplant_ntap_space": 0.03,
}


# Threshold mismatch of one finger, from the delvto_mm parameters in sg13g2_moslv_mismatch.lib
MISMATCH = {
    "n": Mismatch("sg13g2_lv_nmos_delvto_mm", 0.0039),
    "p": Mismatch("sg13g2_lv_pmos_delvto_mm", 0.0022),
}


# Ohms per square of the routing metals, as the typical style of Magic's ihp-sg13g2 extraction takes them
SHEET_RESISTANCE = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088}


def model_lines(root, process):
    path = root / MODELS
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    section = f"mos_{process}"
    if not re.search(rf"(?mi)^\.lib {re.escape(section)}\s*$", text):
        raise KitError(f"{path} has no section {section}")
    return [f".lib {path} {section}"]


def startup_lines(root):
    """The kit's own start-up file's osdi lines, which load the PSP model that sg13_lv_nmos and
    sg13_lv_pmos are built on."""
    path = root / SPICEINIT
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["osdi"]:
            continue
        library = " ".join(words[1:]).strip("'\"").replace("$PDK_ROOT", str(root)).replace("$PDK", "ihp-sg13g2")
        if not Path(library).is_file():
            raise KitError(f"{path} loads {library}, which is missing")
        lines.append(f"osdi '{library}'")
    if not lines:
        raise KitError(f"{path} loads no osdi model")
    return lines


KIT = Kit(
    short_name="ihp",
    name="ihp-sg13g2",
    supply=1.2,
    retention=0.6,
    nfet="sg13_lv_nmos",
    pfet="sg13_lv_pmos",
    min_width=0.15,
    min_length=0.13,
    grid=0.005,
    layers=LAYERS,
    rules=RULES,
    device_format="X{name} {d} {g} {s} {b} {model} w={w}u l={l}u ng=1",
    drawer_module="lapwing.devices.ihp",
    roles={"diffusion": "activ", "p_implant": "psd", "contact": "cont",
           "local": "metal1", "rail": "metal2", "bitline": "metal3", "upper": "metal4"},
    model_lines=model_lines,
    startup_lines=startup_lines,
    skews={"sf": "slow N, fast P", "fs": "fast N, slow P"},
    mismatch=MISMATCH,
    sheet_resistance=SHEET_RESISTANCE,
)
