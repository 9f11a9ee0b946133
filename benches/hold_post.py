"""Hold SNM and standby leakage from the files that hold.spice writes into its run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure.bench import butterfly_curves, held_state, run, run_folder, supply  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.measure.leakage import standby  # noqa: E402


def main():
    folder = run_folder()
    vdd = supply()
    lobes = butterfly(*butterfly_curves(folder, "hold"), vdd)
    leakage = standby(held_state(folder / "hold_state0.txt"), held_state(folder / "hold_state1.txt"), vdd)

    print(f"snm_mv = {lobes.snm * 1e3:.3f}")
    print(f"leakage_pa = {leakage.current * 1e12:.4f}")


if __name__ == "__main__":
    run("hold_post", main)
