"""Time of the evaluator's deck at tt under other solver options, one run after another.

Each variant is the evaluator's own deck for the population of sizing_eval.py, with words added to
its .option line. The figures of every variant are compared with those of the deck as it stands.
"""

import argparse
import sys
import time
from pathlib import Path

from sizing_eval import population

from lapwing import kits, sim
from lapwing.sizing.evaluate import DECK, FIGURE_NAMES, ROOT, Unmeasured, deck, measure, specification

VARIANTS = {"as built": "", "device bypass": "bypass=1", "device bypass and KLU": "bypass=1 klu"}


def largest_change(reference, values):
    """The largest difference of any figure from the reference, in its unit, and how many figures
    were measured in one and not the other."""
    largest, differing = 0.0, 0
    for key, figures in reference.items():
        for name in FIGURE_NAMES:
            one, other = figures[name], values[key][name]
            if isinstance(one, Unmeasured) or isinstance(other, Unmeasured):
                differing += isinstance(one, Unmeasured) != isinstance(other, Unmeasured)
                continue
            largest = max(largest, abs(one - other))
    return largest, differing


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", action="append", choices=[kit.name for kit in kits.known()])
    parser.add_argument("--candidates", type=int, default=32)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bench-options")
    arguments = parser.parse_args()

    for name in arguments.kit or [kit.name for kit in kits.known()]:
        kit = kits.get(name)
        spec = specification(kit)
        corner = next(corner for corner in spec.corners if corner["name"] == "tt")
        candidates = population(kit, arguments.candidates)
        text = deck(kit, candidates, corner, spec.retention)
        print(f"{kit.name}: {len(candidates)} candidates at tt, one process at a time")

        reference = None
        for label, words in VARIANTS.items():
            folder = arguments.folder / kit.short_name / label.replace(" ", "_")
            variant = text.replace("\n.option ", f"\n.option {words} " if words else "\n.option ", 1)
            start = time.perf_counter()
            sim.run_all(kit, [sim.Run("tt", folder / "tt", DECK, variant)], 1)
            seconds = time.perf_counter() - start
            values = measure(kit, candidates, [corner], folder, spec.retention)
            if reference is None:
                reference = values
                print(f"  {label}: {seconds:.1f} s")
            else:
                largest, differing = largest_change(reference, values)
                print(f"  {label} ({words}): {seconds:.1f} s, figures within {largest:.3f} of the deck as built, "
                      f"{differing} measured in only one of them")


if __name__ == "__main__":
    sys.exit(main())
