"""Hold SNM and standby leakage from the files that hold.spice writes into its run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure import MeasureError  # noqa: E402
from lapwing.measure.bench import NODES, butterfly_curves, run, run_folder, supply  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.measure.leakage import HeldState, standby  # noqa: E402
from lapwing.measure.wrdata import read_vectors  # noqa: E402

SOURCES = ["i(vvdd)", "i(vbl)", "i(vblb)"]


def state(folder, name):
    path = folder / name
    _, vectors = read_vectors(path, NODES + SOURCES)
    if len(vectors["v(q)"]) != 1:
        raise MeasureError(f"{path}: {len(vectors['v(q)'])} rows, expected one operating point")
    return HeldState(vectors["v(q)"][0], vectors["v(qb)"][0], {source: vectors[source][0] for source in SOURCES})


def main():
    folder = run_folder()
    vdd = supply()
    lobes = butterfly(*butterfly_curves(folder, "hold"), vdd)
    leakage = standby(state(folder, "hold_state0.txt"), state(folder, "hold_state1.txt"), vdd)

    print(f"snm_mv = {lobes.snm * 1e3:.3f}")
    print(f"leakage_pa = {leakage.current * 1e12:.4f}")


if __name__ == "__main__":
    run("hold_post", main)
