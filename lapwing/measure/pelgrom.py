"""Pelgrom's estimate of a matched pair's input offset, from the kit's own mismatch coefficients.

Each finger's threshold shifts by a Gaussian draw of sigma A g / sqrt(W L), where A is the kit's
coefficient and g its geometry factor. Parallel fingers average their shifts, and the offset is the
difference of two sides, so its sigma is sqrt(2) A g / sqrt(W L N) for N fingers of W by L a side.

The estimate is the threshold term alone. On SKY130 that is all that the kit draws for nfet_01v8 and
pfet_01v8, whose oxide thickness mismatch (deltox) is commented out. SG13G2 also draws a mobility factor
(factuo, 0.5% um for the lv nmos) and a width and a length shift of each finger (dw 4 nm, dl 2 nm).
A probe, not kept in the repository, ran lw_pair_n's offset deck at tt over 1000 seeds with a copy of the
SG13G2 models in which all mismatch parameters but one were zero. At the bench's bias (10 uA a side, drains
and gates at 1.2 V) factuo gave an offset sigma of 0.9 mV, dw 0.5 mV and dl 1.5 mV, together about 2% in
quadrature on the threshold term's 10.4 mV.
"""

import math

KINDS = ("n", "p")


def geometry_factor(mismatch, width, length):
    """The kit's factor on one finger's threshold shift, for a finger of width by length um."""
    (length_a, length_b), (width_a, width_b), (area_a, area_b) = (mismatch.length_term, mismatch.width_term,
                                                                  mismatch.area_term)
    return (length_a / length + length_b) * (width_a / width + width_b) * (area_a / (width * length) + area_b)


def finger_sigma(kit, kind, width, length):
    """Sigma in V of one finger's threshold shift."""
    if kind not in KINDS:
        raise ValueError(f"device kind '{kind}' is neither n nor p")
    if kind not in kit.mismatch:
        raise ValueError(f"{kit.name} has no mismatch coefficient for kind {kind}")
    if width < kit.min_width or length < kit.min_length:
        raise ValueError(f"finger {width:g} by {length:g} um is under the {kit.name} minimum of "
                         f"{kit.min_width:g} by {kit.min_length:g} um")
    mismatch = kit.mismatch[kind]
    return mismatch.coefficient * geometry_factor(mismatch, width, length) / math.sqrt(width * length)


def pair_offset_sigma(kit, kind, width, length, fingers):
    """Sigma in V of the offset of a pair with `fingers` parallel fingers a side."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"finger count {fingers!r} is not a whole number of at least 1")
    return math.sqrt(2) * finger_sigma(kit, kind, width, length) / math.sqrt(fingers)
