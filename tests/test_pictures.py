import struct

import pytest

from lapwing import kits
from lapwing.cells import analog
from lapwing.views.pictures import render


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("name", ["sky130", "ihp-sg13g2"])
def test_picture_keeps_the_cell_shape(tmp_path, name):
    kit = kits.get(name)
    drawing, pitch = analog.cell(kit, "lw_pair_n")
    drawing.write(tmp_path / "lw_pair_n.gds")
    render(kit, tmp_path / "lw_pair_n.gds", tmp_path / "lw_pair_n.png", width=600)
    width, height = png_size(tmp_path / "lw_pair_n.png")
    assert width == 600
    assert height == round(600 * pitch["height"] / pitch["width"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError, match="Unable to open file"):
        render(kits.get("sky130"), tmp_path / "none.gds", tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()
