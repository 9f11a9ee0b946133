"""Wide-metal spacing on SG13G2: lines beside a wide line keep a larger space over a long run.

For each rule we keep the part of the metal that is wider than the rule's width, by shrinking the
layer by half that width and growing it back, and measure the space from all metal of the layer
to it. A pair of edges closer than the rule's space, whose projection on each other is longer than
the rule's run, is a violation.
"""
import sys
from collections import defaultdict
from dataclasses import dataclass

from report import Violation, db, number, run, shapes


@dataclass
class Rule:
    name: str
    layer: str
    numbers: tuple
    space: float
    width: float
    run: float
    excluded: tuple = None


INDUCTOR = (27, 0)
BUCKET = 50.0

RULES = [
    Rule("M1.e", "Metal1", (8, 0), space=0.22, width=0.3, run=1.0),
    Rule("M1.f", "Metal1", (8, 0), space=0.6, width=10.0, run=10.0),
    Rule("M2.e", "Metal2", (10, 0), space=0.24, width=0.39, run=1.0),
    Rule("M2.f", "Metal2", (10, 0), space=0.6, width=10.0, run=10.0),
    Rule("M3.e", "Metal3", (30, 0), space=0.24, width=0.39, run=1.0),
    Rule("M3.f", "Metal3", (30, 0), space=0.6, width=10.0, run=10.0),
    Rule("M4.e", "Metal4", (50, 0), space=0.24, width=0.39, run=1.0),
    Rule("M4.f", "Metal4", (50, 0), space=0.6, width=10.0, run=10.0),
    Rule("M5.e", "Metal5", (67, 0), space=0.24, width=0.39, run=1.0),
    Rule("M5.f", "Metal5", (67, 0), space=0.6, width=10.0, run=10.0),
    # The kit deck leaves TopMetal2 under the inductor mark out of the wide lines, and so do we.
    Rule("TM2.bR", "TopMetal2", (134, 0), space=5.0, width=5.0, run=50.0, excluded=INDUCTOR),
]


def places(pairs, bucket):
    """The edge pairs gathered by place, pairs whose boxes touch making one place.

    Each gap between two wide lines is found from both sides, and this makes it one violation. The
    places are indexed in square buckets, so that a layout with many violations stays quick.
    """
    areas = list(db.Region([pair.bbox().enlarged(1, 1) for pair in pairs]).merged().each())
    index = defaultdict(list)
    for serial, area in enumerate(areas):
        box = area.bbox()
        for column in range(box.left // bucket, box.right // bucket + 1):
            for row in range(box.bottom // bucket, box.top // bucket + 1):
                index[column, row].append(serial)
    gathered = defaultdict(list)
    for pair in pairs:
        center = pair.bbox().center()
        serial = next(n for n in index[center.x // bucket, center.y // bucket] if areas[n].inside(center))
        gathered[serial].append(pair)
    return [gathered[serial] for serial in sorted(gathered)]


def check_rule(rule, layout, top):
    dbu = layout.dbu
    metal = shapes(layout, top, *rule.numbers)
    candidates = metal - shapes(layout, top, *rule.excluded) if rule.excluded else metal

    half = round(rule.width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # A projection of one database unit more than the run, since the run must be exceeded. Shielding
    # is off because the wide lines' edges, which coincide with the metal's, would hide the gap
    # between two wide lines.
    checked = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Euclidian, None,
                                     round(rule.run / dbu) + 1, None, False)

    violations = []
    for pairs in places(list(checked.each()), round(BUCKET / dbu)):
        box = db.Box()
        for pair in pairs:
            box += pair.bbox()
        space = min(pair.distance() for pair in pairs) * dbu
        violations.append(Violation(rule.name, f"{rule.layer} {rule.numbers[0]}/{rule.numbers[1]}",
                                    box.to_dtype(dbu),
                                    f"space {number(space)} um, needs {number(rule.space)} um beside a line"
                                    f" wider than {number(rule.width)} um over a run above {number(rule.run)} um"))
    return metal.merged().count(), wide.count(), violations


def check(layout, top):
    summary, violations = [], []
    for rule in RULES:
        polygons, wide, found = check_rule(rule, layout, top)
        summary.append(f"{rule.name} {rule.layer} polygons: {polygons}, "
                       f"parts wider than {number(rule.width)} um: {wide}")
        violations += found
    return summary, violations


if __name__ == "__main__":
    sys.exit(run("Wide-metal spacing, SG13G2", check))
