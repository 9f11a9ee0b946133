"""LU.b on SG13G2: every part of an N+ area in PWell lies within 20 um of a substrate tie.

We take N+ Activ, PWell and the tie as the kit's KLayout deck derives them, except that a tie must
carry a Cont, as the kit's other latch-up rules require of theirs. The tie region is sized by 20 um
with cut corners, an octagon, and whatever N+ remains outside it is a violation.
"""
import sys

from report import Violation, run, shapes

REACH = 20.0

# layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# KLayout's sizing mode 1 cuts each corner at the reach, so the distance is octagonal, as in the kit
# deck. It is exact along the axes and diagonals and reaches up to 21.65 um in between.
OCTAGON = 1


def check(layout, top):
    def layer(numbers):
        return shapes(layout, top, *numbers)

    activ = layer(ACTIV)
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK)
    n_plus = activ - layer(PSD) - layer(NSD_BLOCK) - outside_pwell
    tie_areas = (activ & layer(PSD)) - outside_pwell
    ties = tie_areas.overlapping(layer(CONT))

    reach = ties.sized(round(REACH / layout.dbu), OCTAGON)
    beyond = n_plus - reach

    summary = [f"N+ areas in PWell: {n_plus.count()}", f"substrate ties with a Cont: {ties.count()}"]
    violations = [Violation("LU.b", "Activ 1/0", polygon.bbox().to_dtype(layout.dbu),
                            f"N+ farther than {REACH:g} um from every substrate tie")
                  for polygon in beyond.each()]
    return summary, violations


if __name__ == "__main__":
    sys.exit(run("LU.b latch-up distance, SG13G2", check))
