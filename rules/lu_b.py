"""LU.b on SG13G2: every part of an N+ area in PWell lies within 20 um of a substrate tie.

We take N+ Activ, PWell and the tie as the kit's KLayout deck derives them, except that a tie must
carry a Cont, as the kit's other latch-up rules require of theirs. Each tie is swept by a disc of
20 um radius, and whatever N+ remains outside the swept region is a violation.
"""
import math
import sys

from report import Violation, db, run, shapes

REACH = 20.0

# layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# The disc is a regular polygon with its corners on the circle, rounded inwards to the database
# unit, so it never reaches past 20 um and falls short of it by at most 20 um (1 - cos(pi / 256)),
# 1.5 nm.
SIDES = 256


def disc(radius):
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def check(layout, top):
    def layer(numbers):
        return shapes(layout, top, *numbers)

    activ = layer(ACTIV)
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK)
    n_plus = activ - layer(PSD) - layer(NSD_BLOCK) - outside_pwell
    tie_areas = (activ & layer(PSD)) - outside_pwell
    ties = tie_areas.overlapping(layer(CONT))

    reach = ties.minkowski_sum(disc(round(REACH / layout.dbu))) + ties
    beyond = n_plus - reach

    summary = [f"N+ areas in PWell: {n_plus.count()}", f"substrate ties with a Cont: {ties.count()}"]
    violations = [Violation("LU.b", "Activ 1/0", polygon.bbox().to_dtype(layout.dbu),
                            f"N+ farther than {REACH:g} um from every substrate tie")
                  for polygon in beyond.each()]
    return summary, violations


if __name__ == "__main__":
    sys.exit(run("LU.b latch-up distance, SG13G2", check))
