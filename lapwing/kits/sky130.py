"""SKY130: nfet_01v8 and pfet_01v8 at 1.8 V, drawn by our own drawer."""

import re

from . import Kit, KitError, Mismatch

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "boundary": (235, 4),
}

# Rule values in um, named by what they constrain
RULES = {
    "diff_space": 0.27,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_diff_space": 0.075,
    "poly_endcap": 0.13,
    "diff_past_gate": 0.25,
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_gate_space": 0.055,
    "diff_around_licon": 0.04,
    "diff_around_licon_end": 0.06,
    "tap_around_licon_end": 0.12,
    "poly_around_licon": 0.05,
    "poly_around_licon_end": 0.08,
    "polycontact_ndiff_space": 0.19,
    "polycontact_pdiff_space": 0.235,
    "npc_around_licon": 0.10,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_around_licon_end": 0.08,
    "li_min_area": 0.0561,
    "mcon": 0.17,
    "met1_around_mcon": 0.03,
    "met1_around_mcon_end": 0.06,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_min_area": 0.083,
    "met2_min_area": 0.0676,
    "via1": 0.15,
    "met1_around_via1": 0.055,
    "met1_around_via1_end": 0.085,
    "met2_around_via1": 0.055,
    "met2_around_via1_end": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "via2": 0.20,
    "met2_around_via2": 0.04,
    "met2_around_via2_end": 0.085,
    "met3_around_via2": 0.065,
    "met3_around_via2_end": 0.065,
    "met3_width": 0.30,
    "met3_space": 0.30,
    "met3_min_area": 0.24,
    "ndiff_nwell_space": 0.34,
    "nwell_around_pdiff": 0.18,
    "nwell_around_ntap": 0.18,
    "nwell_width": 0.84,  # narrowest n-well
    "implant_around_diff": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,
    "npc_space": 0.27,
    "ptap_ndiff_space": 0.27,
    "ntap_pdiff_space": 0.27,
    "ptap_nwell_space": 0.13,
    # the n tap's nsdm reach below its diffusion, which no psdm may overlap
    "pimplant_ntap_space": 0.125,
}


# Threshold mismatch of one finger, from sw_mm_vth0 in continuous/models_global.spice. The nfet_01v8
# subcircuit multiplies its whole threshold shift, mismatch included, by its geometry factor. The
# pfet_01v8 one adds its mismatch term outside that factor.
MISMATCH = {
    "n": Mismatch("sw_mm_vth0_sky130_fd_pr__nfet_01v8", 3.356e-3, length_term=(0.008 * 8, 0.992),
                  width_term=(0.035 * 7, 0.965), area_term=(0.001 * 56, 0.999)),
    "p": Mismatch("sw_mm_vth0_sky130_fd_pr__pfet_01v8", 5.856e-3),
}


# Ohms per square of the routing metals, as Magic's sky130A.tech extracts them
SHEET_RESISTANCE = {"met1": 0.125, "met2": 0.125, "met3": 0.047}


def section(path, name):
    """The cards of one section of a model library, with whole paths and its calls to other sections
    written out. A .lib card naming the section loads in about 4 s here, against 0.2 s for its cards."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if found is None:
        raise KitError(f"{path} has no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        if words[0] == ".param":
            lines.append(line.strip())
        elif words[0] == ".include" and len(words) == 2:
            lines.append(f".include {path.parent / words[1]}")
        elif words[0] == ".lib" and len(words) == 3:
            lines += section(path.parent / words[1], words[2])
        else:
            raise KitError(f"{path}, section {name}: cannot follow '{line.strip()}'")
    return lines


def model_lines(root, process):
    return section(root / LIBRARY, process)


def startup_lines(root):
    return ["set ngbehavior=hsa"]


KIT = Kit(
    short_name="sky130",
    name="sky130",
    supply=1.8,
    retention=0.6,
    nfet="sky130_fd_pr__nfet_01v8",
    pfet="sky130_fd_pr__pfet_01v8",
    min_width=0.42,
    min_length=0.15,
    grid=0.005,
    layers=LAYERS,
    rules=RULES,
    device_format="X{name} {d} {g} {s} {b} {model} W={w} L={l}",
    drawer_module="lapwing.devices.sky130",
    roles={"diffusion": "diff", "p_implant": "psdm", "contact": "licon",
           "local": "li", "rail": "met1", "bitline": "met2", "upper": "met3"},
    model_lines=model_lines,
    startup_lines=startup_lines,
    skews={"sf": "fast N, slow P", "fs": "slow N, fast P"},
    mismatch=MISMATCH,
    sheet_resistance=SHEET_RESISTANCE,
)
