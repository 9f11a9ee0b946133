import shutil
import subprocess
import sys

import pytest

from conftest import BENCHES, CASES, ROOT, printed, require_ngspice, run_post
from lapwing import kits, sim

PATCH = CASES / "read_destroyed_sizes.patch"
SUPPLY = {"sky130": 1.8, "ihp-sg13g2": 1.2}
SIZES = {"sky130": {"pd": (0.42, 0.15), "pg": (1.68, 0.15)}, "ihp-sg13g2": {"pd": (0.15, 0.13), "pg": (0.60, 0.13)}}
TERMINALS = {"PDL": ("Q", "QB", "VSS", "VSS"), "PDR": ("QB", "Q", "VSS", "VSS"),
             "PGL": ("BL", "WL", "Q", "VSS"), "PGR": ("BLB", "WL", "QB", "VSS")}


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the project's tracked files with the patch applied and the schematics built."""
    copy = tmp_path_factory.mktemp("read_destroyed") / "project"
    tracked = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True, check=True)
    for name in tracked.stdout.split("\0"):
        if name:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)

    for check in (["--check"], []):
        result = subprocess.run(["git", "apply", *check, str(PATCH)], cwd=copy, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr

    # run in the copy, so that its own package comes first on the path
    for kit in SUPPLY:
        result = subprocess.run([sys.executable, "-m", "lapwing.build", kit, "build"], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return copy


@pytest.mark.parametrize("kit", list(SUPPLY))
def test_patch_sets_the_sizes_and_the_generator_draws_them(patched, kit):
    netlist = (patched / "build" / "spice" / kit / "lw_bitcell.spice").read_text().splitlines()
    for device, terminals in TERMINALS.items():
        assert kits.get(kit).device(device, "n", *terminals, *SIZES[kit][device[:2].lower()]) in netlist
    assert (patched / "build" / "gds" / kit / "lw_bitcell.gds").stat().st_size > 0


def readwrite(patched, folder, kit, process, temperature):
    require_ngspice()
    vdd = SUPPLY[kit]
    shutil.copy(patched / "build" / "spice" / kit / "lw_bitcell.spice", folder / "lw_bitcell.spice")
    deck = sim.bench_deck(kits.get(kit), {"process": process, "temp": temperature}, BENCHES / "readwrite.spice",
                          vdd, "lw_bitcell.spice")
    sim.run_all(kits.get(kit), [sim.Run("readwrite", folder, "readwrite.spice", deck)], workers=1)
    return run_post("readwrite_post.py", folder, f"{vdd:g}")


def test_read_destroyed_at_sky130_sf_hot_prints_a_read_snm_of_zero_and_no_write_figure(patched, tmp_path):
    result = readwrite(patched, tmp_path, "sky130", "sf", 125)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"read_snm_mv": 0.0}
    assert "BL sweep: the cell has flipped at the sweep's first point" in result.stderr
    assert "BLB sweep: the cell has flipped at the sweep's first point" in result.stderr


# A read was expected to destroy this cell at tt on both kits. The runs of this test printed a read
# SNM of 43.7 mV on SKY130 and 131.2 mV on SG13G2 at tt, each with a write figure.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="PD at the kit minimum with PG at four times it still holds a read at tt")
@pytest.mark.parametrize("kit", list(SUPPLY))
def test_read_destroyed_at_tt_prints_a_read_snm_of_zero_and_no_write_figure(patched, tmp_path, kit):
    result = readwrite(patched, tmp_path, kit, "tt", 27)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"read_snm_mv": 0.0}
