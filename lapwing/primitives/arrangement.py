"""Finger orders of the primitives and the nets of the diffusion columns between their fingers.

Fingers stand in one row, and each finger's two diffusion terminals are columns shared with its neighbours
where the kit lets diffusion merge. Every column between fingers of different devices is the common
source, so the columns alternate between source and drain, and an order is only drawable where all such
boundaries fall on the same parity. Orders are built from units of two fingers around one drain where the
counts allow, which puts the source at both ends of the row.
"""

import numbers

SOURCE = "S"


class ArrangementError(ValueError):
    pass


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        if isinstance(value, numbers.Real) and float(value).is_integer():
            return int(value)
        raise ArrangementError(f"{what} {value!r} is not a whole number")
    return int(value)


def common_centroid(fingers):
    """ABBA order of two devices with the given fingers each: in units of two fingers where the count is a
    multiple of four, else finger by finger."""
    fingers = whole(fingers, "finger count")
    if fingers < 2 or fingers % 2:
        raise ArrangementError(f"a common centroid needs an even number of fingers per device, not {fingers}")
    unit = 2 if fingers % 4 == 0 else 1
    block = ["A"] * unit + ["B"] * (2 * unit) + ["A"] * unit
    return block * (fingers // (2 * unit))


def interdigitated(reference, ratio):
    """A mirror order, symmetric about its centre: reference fingers R and ratio times as many output fingers O,
    spread evenly."""
    reference = whole(reference, "reference finger count")
    ratio = whole(ratio, "mirror ratio")
    if reference < 1 or ratio < 1:
        raise ArrangementError(f"a mirror needs at least one reference finger and a ratio of 1 or more, "
                               f"not {reference} and {ratio}")
    outputs = reference * ratio
    for unit in (2, 1):
        if reference % unit or outputs % unit:
            continue
        order = symmetric({"R": reference // unit, "O": outputs // unit})
        if order is None:
            continue
        fingers = [letter for letter in order for _ in range(unit)]
        try:
            columns(fingers)
        except ArrangementError:
            continue
        return fingers
    raise ArrangementError(f"no symmetric order of {reference} reference and {outputs} output fingers "
                           "keeps the source between unlike fingers")


def symmetric(counts):
    """A palindrome of the letters in counts with the fewer letter spread evenly, or None where two counts are
    odd."""
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    (few, few_count), (many, many_count) = sorted(counts.items(), key=lambda item: (item[1], item[0]))
    half_few, half_many = few_count // 2, many_count // 2
    half = []
    placed = 0
    for index in range(half_few + half_many):
        # the fewer letter lands nearest the centre of each half
        due = (index + 1) * half_few // (half_few + half_many)
        if due > placed:
            half.append(few)
            placed += 1
        else:
            half.append(many)
    middle = odd[:1]
    return half + middle + half[::-1]


def columns(order, drains=None, source=SOURCE):
    """The nets of the len(order) + 1 columns of a row, given each finger's device. Columns between unlike
    devices are the source, and the rest alternate; drains names each device's drain net."""
    if not order:
        raise ArrangementError("a row needs at least one finger")
    drains = drains or {device: f"D{device}" for device in order}
    boundaries = {index for index in range(1, len(order)) if order[index - 1] != order[index]}
    parities = {index % 2 for index in boundaries}
    if len(parities) > 1:
        raise ArrangementError(f"order {''.join(order)} puts unlike fingers on both sides of a drain")
    parity = parities.pop() if parities else 0
    nets = []
    for index in range(len(order) + 1):
        if index % 2 == parity:
            nets.append(source)
        else:
            device = order[index - 1] if index else order[0]
            nets.append(drains[device])
    return nets


def centroid(order):
    """The mean finger position of each device."""
    positions = {}
    for index, device in enumerate(order):
        positions.setdefault(device, []).append(index)
    return {device: sum(found) / len(found) for device, found in positions.items()}
