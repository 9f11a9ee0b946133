"""Input offset of lw_pair_n, and its ratio to Pelgrom's estimate of the offset sigma, from pair_offset.spice's sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing import kits  # noqa: E402
from lapwing.cells.analog import PAIR_FINGERS, SIZES  # noqa: E402
from lapwing.measure import MeasureError  # noqa: E402
from lapwing.measure.bench import run, run_folder  # noqa: E402
from lapwing.measure.offset import offset_sweep  # noqa: E402
from lapwing.measure.pelgrom import pair_offset_sigma  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: pair_offset_post.py KIT")
    try:
        kit = kits.get(sys.argv[1])
    except KeyError as error:
        raise MeasureError(error.args[0]) from None
    width, length = SIZES[kit.name]["lw_pair_n"]
    sigma = pair_offset_sigma(kit, "n", width, length, PAIR_FINGERS)
    offset = offset_sweep(run_folder() / "offset_sweep.txt").voltage

    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"pelgrom_ratio = {offset / sigma:.5f}")


if __name__ == "__main__":
    run("pair_offset_post", main)
