"""The SG13G2 adapter: the kit's SG13_dev PCells, checked before they are called, and our own contacts and taps.

The PCell library loads into the standalone klayout module once its Python folders are on the path. Parameters
go in as strings such as '0.3u'. The PCells draw broken devices without a word for some parameters, so every
call passes through refuse_traps first. A device is placed as a cell of its own with its gate centred on the
origin, and its terminals come back in the same form as the SKY130 drawer's.
"""

import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from lapwing.layout import Part
from . import Device, DeviceError, check_size, close_gaps, stretched

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# A PCell's diffusion never merges with another device's.
SHARES_DIFFUSION = False


def library():
    """The SG13_dev library, loaded on first use."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the SG13G2 PCells cannot be found")
    base = Path(root, "ihp-sg13g2", "libs.tech", "klayout")
    folders = [base / "python", base / "python" / "pycell4klayout-api" / "source" / "python"]
    for folder in folders:
        if not folder.is_dir():
            raise DeviceError(f"the SG13G2 PCell folder {folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    os.environ.setdefault("KLAYOUT_PATH", str(base))
    # The library warns once for each module when psutil is absent, through KLayout's own logger on the
    # standard output. psutil only serves its conditional compilation, which these PCells do not use, so
    # those lines are dropped and any other line is passed on.
    # The library writes each module it preprocesses to the temporary folder under a fixed name and then
    # removes it, so two builds that load it at once delete each other's files. Each load gets a folder
    # of its own.
    sys.stdout.flush()
    shared = tempfile.tempdir
    with tempfile.TemporaryFile(mode="w+") as captured, tempfile.TemporaryDirectory() as private:
        saved = os.dup(1)
        os.dup2(captured.fileno(), 1)
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            captured.seek(0)
            for line in captured:
                if "'psutil' not found" not in line:
                    sys.stdout.write(line)
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise DeviceError(f"the PCell library {LIBRARY} did not register")
    return found


def metres(value):
    """A PCell parameter such as '0.3u' or '150n' in metres."""
    match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([munp]?)\s*", str(value))
    if not match:
        raise DeviceError(f"PCell parameter {value!r} is not a length such as '0.3u'")
    return float(match[1]) * UNITS[match[2]]


def nanometres(value):
    return metres(value) * 1e9


def refuse_traps(name, parameters):
    """Refuse the parameter sets for which the SG13G2 PCells are known to draw a broken device."""
    if "w" in parameters and name in ("nmos", "pmos", "nmosHV", "pmosHV"):
        fingers = int(parameters.get("ng", 1))
        if fingers < 1:
            raise DeviceError(f"{name} with ng={fingers} has no gate")
        finger = nanometres(parameters["w"]) / fingers
        if finger < 300 - 1e-6 and abs(finger / 10 - round(finger / 10)) > 1e-6:
            raise DeviceError(f"{name} finger width {finger:g} nm is under 300 nm and no multiple of 10 nm, "
                              "which the PCell draws without contacts")
    if "b" in parameters and "ps" in parameters:
        bends = int(parameters["b"])
        if bends % 2 == 0 and nanometres(parameters["ps"]) >= 400 - 1e-6:
            raise DeviceError(f"{name} with an even b={bends} and ps={parameters['ps']} of 0.4 um or more "
                              "is drawn broken by the PCell")
    segments = int(parameters.get("NumberOfSegments", 1))
    if segments > 1:
        pitch = nanometres(parameters.get("SegmentSpacing", "2u"))
        body = nanometres(parameters["w"]) + nanometres(parameters.get("ps", "0.18u"))
        if pitch < body - 1e-6:
            raise DeviceError(f"{name} segments {pitch:g} nm apart overlap, since each is {body:g} nm wide "
                              "with its poly space")


def pcell(drawing, name, parameters):
    """A variant of one SG13_dev PCell in the drawing's layout."""
    refuse_traps(name, parameters)
    library()
    drawing.layout.technology_name = TECHNOLOGY
    cell = drawing.layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise DeviceError(f"the PCell {name} is not in {LIBRARY}")
    return cell


def in_micrometres(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def device(drawing, kind, width, length):
    """One finger of sg13_lv_nmos or sg13_lv_pmos as a part with its gate centred on the origin."""
    kit = drawing.kit
    if kind not in ("n", "p"):
        raise ValueError(f"unknown device kind {kind!r}; expected 'n' or 'p'")
    check_size(kit, width, length)
    name = {"n": "nmos", "p": "pmos"}[kind]
    cell = pcell(drawing, name, {"w": in_micrometres(width), "l": in_micrometres(length), "ng": "1"})

    # gate centre from the channel
    activ = db.Region(cell.begin_shapes_rec(drawing.layer("activ")))
    poly = db.Region(cell.begin_shapes_rec(drawing.layer("poly")))
    channel = (activ & poly).merged()
    if channel.count() != 1:
        raise DeviceError(f"{name} {width}/{length} has {channel.count()} channels, expected one")
    gate = channel.bbox()
    grid = round(kit.grid * 1000)
    if any(value % grid for value in (gate.left, gate.bottom, gate.right, gate.top)):
        raise DeviceError(f"{name} {width}/{length} has its channel off the grid")
    # An odd number of grid steps leaves the exact centre between two steps, so the origin rounds down.
    centre = db.Vector(-((gate.left + gate.right) // 2 // grid * grid),
                       -((gate.bottom + gate.top) // 2 // grid * grid))

    # wrapper with the gate at the origin
    wrapper = drawing.child(f"lw_{name}")
    shift = db.Trans(centre)
    wrapper.cell.insert(db.CellInstArray(cell.cell_index(), shift))
    metal = [shape.bbox().transformed(shift) for shape in cell.shapes(drawing.layer("metal1")).each()]
    sides = {"source": [box for box in metal if box.right <= 0], "drain": [box for box in metal if box.left >= 0]}
    terminals = {}
    for terminal, boxes in sides.items():
        if not boxes:
            raise DeviceError(f"{name} {width}/{length} has no {terminal} contact")
        merged = db.Box()
        for box in boxes:
            merged += box
        terminals[terminal] = {"metal1": (merged.left, merged.bottom, merged.right, merged.top)}
    gate_poly = poly.bbox().transformed(shift)
    terminals["gate"] = {"poly": (gate_poly.left, gate_poly.bottom, gate_poly.right, gate_poly.top)}
    return Part(wrapper.cell, terminals)


def mos(drawing, kind, width, length, x, y):
    """One finger placed with its gate centred on (x, y), in the SKY130 drawer's form."""
    part = device(drawing, kind, width, length)
    terminals = drawing.place(part, x, y)
    model = drawing.kit.nfet if kind == "n" else drawing.kit.pfet
    return Device(kind=kind, model=model, width=width, length=length, terminals=terminals)


def nmos(drawing, width, length, x, y):
    return mos(drawing, "n", width, length, x, y)


def pmos(drawing, width, length, x, y):
    return mos(drawing, "p", width, length, x, y)


# contacts

def gate_contact(drawing, joined=False):
    """A Cont on a GatPoly pad with its Metal1 pad long in x, as a part. A joined pad, which other metal
    extends, is not lengthened for the area rule."""
    kit = drawing.kit
    part = drawing.child("lw_gate_contact")
    cut = kit.nm("cont")
    part.square("cont", 0, 0, cut)
    poly = part.square("poly", 0, 0, cut + 2 * kit.nm("poly_around_cont"))
    metal = stretched(part, "metal1", 0, 0, cut, kit.nm("metal1_around_cont"), kit.nm("metal1_around_cont_end"),
                      0 if joined else kit.rules["metal1_min_area"], vertical=False)
    return Part(part.cell, {"pad": {"poly": poly, "metal1": metal}})


def via_stack(drawing, lower, across=None, joined=()):
    """A via from a routing layer to the next one up, with both landings long in y, as a part. across may
    give a landing its least width, by layer, and a landing in joined only encloses the cut, for a line that
    it joins to meet the area rule."""
    kit = drawing.kit
    upper, cut_layer = {"metal1": ("metal2", "via1"), "metal2": ("metal3", "via2"), "metal3": ("metal4", "via3")}[lower]
    part = drawing.child(f"lw_{cut_layer}")
    cut = kit.nm(cut_layer)
    part.square(cut_layer, 0, 0, cut)
    pads = {}
    for metal in (lower, upper):
        pads[metal] = stretched(part, metal, 0, 0, cut, kit.nm(f"{metal}_around_{cut_layer}"),
                                kit.nm(f"{metal}_around_{cut_layer}_end"),
                                0 if metal in joined else kit.rules[f"{metal}_min_area"],
                                vertical=True, across=(across or {}).get(metal, 0))
    return Part(part.cell, {"pad": pads})


def tap_row(drawing, kind, length, contacts):
    """A substrate ("p") or n-well ("n") tap along x from 0 to length, centred on y = 0, with a contact and a
    via to the rail at each x in contacts."""
    kit = drawing.kit
    part = drawing.child(f"lw_{kind}tap")
    rule = kit.nm
    cut = rule("cont")
    half = cut // 2 + rule("activ_around_cont")
    left, right = min(contacts), max(contacts)
    diffusion = part.box("activ", min(0, left - half), -half, max(length, right + half), half)
    via = rule("via1")
    metal1_half = via // 2 + rule("metal1_around_via1")
    metal1_end = via // 2 + rule("metal1_around_via1_end")
    part.box("metal1", left - metal1_end, -metal1_half, right + metal1_end, metal1_half)
    for x in contacts:
        part.square("cont", x, 0, cut)
        part.square("via1", x, 0, via)
    rail_half = max(rule("metal2_width") // 2, via // 2 + rule("metal2_around_via1"))
    rail_end = via // 2 + rule("metal2_around_via1_end")
    rail = part.box("metal2", min(0, left - rail_end), -rail_half, max(length, right + rail_end), rail_half)
    terminals = {"rail": {"metal2": rail}, "diffusion": {"activ": diffusion}}
    if kind == "p":
        margin = rule("psd_around_ptap")
        part.box("psd", diffusion[0] - margin, -half - margin, diffusion[2] + margin, half + margin)
    else:
        margin = rule("nwell_around_ntap")
        terminals["well"] = {"nwell": part.box("nwell", diffusion[0] - margin, -half - margin, diffusion[2] + margin,
                                               half + margin)}
    return Part(part.cell, terminals)


def finish(drawing):
    """Closes pSD gaps narrower than its spacing, also against the mirrored neighbours."""
    close_gaps(drawing, "psd", drawing.kit.nm("psd_space"))

