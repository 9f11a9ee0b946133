"""Read SNM and write margin from the files that readwrite.spice writes into its run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure.bench import butterfly_curves, run, run_folder, supply, write_sweeps  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.measure.write import AlreadyFlipped, write_margin  # noqa: E402


def main():
    folder = run_folder()
    vdd = supply()
    lobes = butterfly(*butterfly_curves(folder, "readwrite"), vdd)
    sweeps = write_sweeps(folder, "readwrite")

    # A cell already flipped at a write sweep's first point still prints its read SNM, and prints
    # no write figure, so that the write row fails as unmeasured and the read row on its value.
    try:
        margin = write_margin(*sweeps, vdd).margin
    except AlreadyFlipped as error:
        margin = None
        print(f"readwrite_post: no write_margin_mv printed: {error}", file=sys.stderr)

    print(f"read_snm_mv = {lobes.snm * 1e3:.3f}")
    if margin is not None:
        print(f"write_margin_mv = {margin * 1e3:.3f}")


if __name__ == "__main__":
    run("readwrite_post", main)
