"""Read SNM and write margin from the files that readwrite.spice writes into its run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure.bench import NODES, butterfly_curves, run, run_folder, supply  # noqa: E402
from lapwing.measure.butterfly import butterfly  # noqa: E402
from lapwing.measure.wrdata import read_vectors  # noqa: E402
from lapwing.measure.write import write_margin, write_sweep  # noqa: E402


def sweep(folder, name, high, low):
    bitline, vectors = read_vectors(folder / name, NODES)
    return write_sweep(bitline, vectors[high], vectors[low])


def main():
    folder = run_folder()
    vdd = supply()
    lobes = butterfly(*butterfly_curves(folder, "readwrite"), vdd)
    trips = write_margin(sweep(folder, "readwrite_write_q.txt", "v(q)", "v(qb)"),
                         sweep(folder, "readwrite_write_qb.txt", "v(qb)", "v(q)"), vdd)

    print(f"read_snm_mv = {lobes.snm * 1e3:.3f}")
    print(f"write_margin_mv = {trips.margin * 1e3:.3f}")


if __name__ == "__main__":
    run("readwrite_post", main)
