import re

import pytest

from lapwing import kits
from lapwing.measure.pelgrom import finger_sigma, geometry_factor, pair_offset_sigma

SKY130 = kits.get("sky130")
IHP = kits.get("ihp-sg13g2")

SKY130_MODELS = "sky130A/libs.tech/combined"
IHP_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


# hand calculations

def test_sky130_pair_by_hand():
    # nfet_01v8 finger W 1.0 L 0.2: (0.064 / 0.2 + 0.992) (0.245 / 1.0 + 0.965) (0.056 / 0.2 + 0.999)
    # = 1.312 x 1.210 x 1.279 = 2.030438; 3.356 mV x 2.030438 / sqrt(0.2) = 15.2369 mV a finger,
    # and sqrt(2) x 15.2369 / sqrt(4) = 10.7741 mV for four fingers a side
    mismatch = SKY130.mismatch["n"]
    assert geometry_factor(mismatch, 1.0, 0.2) == pytest.approx(2.030438, rel=1e-6)
    assert finger_sigma(SKY130, "n", 1.0, 0.2) == pytest.approx(15.2369e-3, rel=1e-5)
    assert pair_offset_sigma(SKY130, "n", 1.0, 0.2, 4) == pytest.approx(10.7741e-3, rel=1e-5)


def test_sky130_pfet_has_no_geometry_factor():
    # 5.856 mV / sqrt(1.0 x 1.0) a finger; sqrt(2) x 5.856 / sqrt(2) = 5.856 mV for two fingers a side
    assert geometry_factor(SKY130.mismatch["p"], 1.0, 1.0) == 1
    assert finger_sigma(SKY130, "p", 1.0, 1.0) == pytest.approx(5.856e-3, rel=1e-9)
    assert pair_offset_sigma(SKY130, "p", 1.0, 1.0, 2) == pytest.approx(5.856e-3, rel=1e-9)


def test_ihp_pair_by_hand():
    # 3.9 mV / sqrt(0.5 x 0.15) = 14.2408 mV a finger; sqrt(2) x 14.2408 / sqrt(4) = 10.0698 mV
    assert finger_sigma(IHP, "n", 0.5, 0.15) == pytest.approx(14.2408e-3, rel=1e-5)
    assert pair_offset_sigma(IHP, "n", 0.5, 0.15, 4) == pytest.approx(10.0698e-3, rel=1e-5)
    # pmos 2.2 mV / sqrt(2 x 0.5) a finger
    assert finger_sigma(IHP, "p", 2.0, 0.5) == pytest.approx(2.2e-3, rel=1e-9)


def test_fingers_average_as_the_root_of_their_count():
    one = pair_offset_sigma(SKY130, "n", 1.0, 0.2, 1)
    assert pair_offset_sigma(SKY130, "n", 1.0, 0.2, 16) == pytest.approx(one / 4, rel=1e-12)


# limits

@pytest.mark.parametrize("fingers", [0, -1, 2.0, 1.5, True])
def test_finger_count_must_be_a_whole_number_of_at_least_one(fingers):
    with pytest.raises(ValueError, match="finger count"):
        pair_offset_sigma(SKY130, "n", 1.0, 0.2, fingers)


def test_one_finger_is_accepted():
    assert pair_offset_sigma(SKY130, "n", 1.0, 0.2, 1) > 0


@pytest.mark.parametrize("kit, width, length, refused", [
    (SKY130, 0.415, 0.15, True), (SKY130, 0.42, 0.145, True), (SKY130, 0.42, 0.15, False),
    (IHP, 0.145, 0.13, True), (IHP, 0.15, 0.125, True), (IHP, 0.15, 0.13, False),
])
def test_finger_under_the_kit_minimum_is_refused(kit, width, length, refused):
    if refused:
        with pytest.raises(ValueError, match="under the .* minimum"):
            finger_sigma(kit, "n", width, length)
    else:
        assert finger_sigma(kit, "n", width, length) > 0


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="neither n nor p"):
        finger_sigma(SKY130, "x", 1.0, 0.2)


# the kits' model files still hold the coefficients and their form

def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path.read_text()


def parameter(text, name):
    values = re.findall(rf"(?m)^(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(\S+)", text)
    assert len(values) == 1, f"{name} is defined {len(values)} times"
    return float(values[0])


def subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    assert found, f"no subcircuit {name}"
    return found[0]


def live_line(text, start):
    lines = [line for line in text.splitlines() if re.match(rf"\+\s*{start}\s*=", line)]
    assert len(lines) == 1, f"{len(lines)} uncommented {start} lines"
    return lines[0]


SKY130_DRAW = "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def test_sky130_coefficients():
    text = read(kits.pdk_root() / SKY130_MODELS / "continuous/models_global.spice")
    for kind in "np":
        mismatch = SKY130.mismatch[kind]
        assert parameter(text, mismatch.parameter) == mismatch.coefficient


def test_sky130_nfet_scales_its_whole_threshold_shift():
    text = subcircuit(read(kits.pdk_root() / SKY130_MODELS / "continuous/models_fet.spice"), SKY130.nfet)
    mismatch = SKY130.mismatch["n"]
    assert f"+{mismatch.parameter}{SKY130_DRAW}+" in live_line(text, "swx_vth")
    number = r"([0-9.]+)"
    form = (rf"\+ delvto = \{{swx_vth\*\({number}\*{number}/l\+{number}\)\*\({number}\*{number}/w\+{number}\)"
            rf"\*\({number}\*{number}/\(w\*l\)\+{number}\)\}}$")
    found = re.fullmatch(form, live_line(text, "delvto").strip())
    assert found, live_line(text, "delvto")
    values = [float(value) for value in found.groups()]
    assert (values[0] * values[1], values[2]) == pytest.approx(mismatch.length_term, rel=1e-12)
    assert (values[3] * values[4], values[5]) == pytest.approx(mismatch.width_term, rel=1e-12)
    assert (values[6] * values[7], values[8]) == pytest.approx(mismatch.area_term, rel=1e-12)
    assert "deltox" not in "".join(line for line in text.splitlines() if not line.startswith("*"))


def test_sky130_pfet_adds_its_draw_outside_the_factor():
    text = subcircuit(read(kits.pdk_root() / SKY130_MODELS / "continuous/models_fet.spice"), SKY130.pfet)
    mismatch = SKY130.mismatch["p"]
    line = live_line(text, "delvto").strip()
    draw = f"+{mismatch.parameter}{SKY130_DRAW}}}"
    assert line.endswith(draw), line
    outside = line[:-len(draw)]
    assert outside.count("(") == outside.count(")")
    assert (mismatch.length_term, mismatch.width_term, mismatch.area_term) == ((0.0, 1.0),) * 3
    assert "deltox" not in "".join(line for line in text.splitlines() if not line.startswith("*"))


def test_sky130_typical_mismatch_section_draws_at_full_scale():
    text = read(kits.pdk_root() / SKY130_MODELS / "sky130.lib.spice")
    section = re.search(r"(?ms)^\.lib tt_mm$(.*?)^\.endl tt_mm$", text)
    assert section
    assert re.search(r"(?m)^\.param MC_MM_SWITCH=1$", section[1])
    assert re.search(r"(?m)^\.param mismatch_factor=1$", section[1])


@pytest.mark.parametrize("kind, device", [("n", "nmos"), ("p", "pmos")])
def test_ihp_coefficients_and_their_draw(kind, device):
    mismatch = IHP.mismatch[kind]
    assert parameter(read(kits.pdk_root() / IHP_MODELS / "sg13g2_moslv_mismatch.lib"), mismatch.parameter) == \
        mismatch.coefficient
    text = subcircuit(read(kits.pdk_root() / IHP_MODELS / "sg13g2_moslv_mod_mismatch.lib"), f"sg13_lv_{device}")
    draws = re.findall(r"delvto=(.*)$", text, re.M)
    assert len(draws) >= 2
    for draw in draws:
        assert draw.strip() == f"'agauss(0, {mismatch.parameter}/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    assert (mismatch.length_term, mismatch.width_term, mismatch.area_term) == ((0.0, 1.0),) * 3
