"""Read SNM and write margin from the files that readwrite.spice writes into its run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure.bench import butterfly_curves, run, run_folder, supply, write_sweeps  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.measure.write import write_margin  # noqa: E402


def main():
    folder = run_folder()
    vdd = supply()
    lobes = butterfly(*butterfly_curves(folder, "readwrite"), vdd)
    trips = write_margin(*write_sweeps(folder, "readwrite"), vdd)

    print(f"read_snm_mv = {lobes.snm * 1e3:.3f}")
    print(f"write_margin_mv = {trips.margin * 1e3:.3f}")


if __name__ == "__main__":
    run("readwrite_post", main)
