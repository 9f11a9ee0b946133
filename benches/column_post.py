"""Writes, precharge and reads of the column, from the waveforms that column_*.spice writes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lapwing.measure.bench import run, run_folder, supply  # noqa: E402
from lapwing.measure.column import measure, vector_names  # noqa: E402
from lapwing.measure.wrdata import read_vectors  # noqa: E402


def main():
    time, vectors = read_vectors(run_folder() / "column.txt", vector_names())
    figures = measure(time, vectors, supply())
    for failure in figures.write_failures + figures.failures:
        print(f"column_post: {failure}", file=sys.stderr)
    print(f"errors = {figures.errors}")
    print(f"check_failures = {len(figures.failures)}")
    for name, value in (("write_ns", figures.write_ns), ("precharge_ns", figures.precharge_ns),
                        ("held_at_precharge_end_mv", figures.held_at_precharge_end_mv),
                        ("split_far_short_pct", figures.far_short_pct)):
        if value is not None:
            print(f"{name} = {value:.4f}")
    for (column, delay), split in sorted(figures.splits_mv.items()):
        print(f"split_{column}_{delay}_mv = {split:.3f}")


if __name__ == "__main__":
    run("column_post", main)
