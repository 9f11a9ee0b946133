"""Figures of the column bench from the waveforms that its deck exports.

The deck runs two copies of the column side by side, one writing a 1 over a held 0 and one a 0 over a
held 1, each with a far column (its word line driven through the rest of the row) and a near one. Every
copy writes, precharges and reads once on the same schedule. Edge times are taken from the waveforms,
and the schedule only bounds the windows in which each edge is looked for.
"""

from dataclasses import dataclass, field

from . import MeasureError

# schedule in ns: edges start here and take EDGE_NS
EDGE_NS = 0.02
SCHEDULE = {
    "precharge_off": 0.10,
    "enable_on": 0.15,
    "write_word_on": 0.30,
    "write_word_off": 1.00,
    "enable_off": 1.05,
    "precharge_on": 1.10,
    "precharge_end": 1.90,
    "read_word_on": 2.00,
    "read_word_off": 2.40,
    "stop": 2.50,
}

# the value each copy writes, and so holds from its start at the complement
WRITES = {"one": 1, "zero": 0}
COLUMNS = ("far", "near")
SPLIT_DELAYS_PS = (20, 50, 100)

# levels as fractions of the supply
HELD_HIGH = 0.9
HELD_LOW = 0.1


def vector_names():
    """The vectors that the deck exports, in order."""
    names = ["v(wl_one_0)", "v(pre_n)"]
    for copy in WRITES:
        for column in COLUMNS:
            names += [f"v({node}_{copy}_{column})" for node in ("bl", "blb", "q", "qb")]
    return names


@dataclass
class Figures:
    """Failed writes in errors and write_failures, every other failed check in failures. A split is signed,
    positive where the bitline of the node that holds 0 falls."""
    errors: int = 0
    write_failures: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    write_ns: float = 0.0
    precharge_ns: float = 0.0
    splits_mv: dict = field(default_factory=dict)
    far_short_pct: float = None
    held_at_precharge_end_mv: float = 0.0


def value_at(time, values, moment):
    """A waveform's value at a moment, interpolated between the points around it."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.4f} ns lies outside the waveform, {time[0] * 1e9:.4f} to "
                           f"{time[-1] * 1e9:.4f} ns")
    for index in range(1, len(time)):
        if time[index] >= moment:
            before, after = time[index - 1], time[index]
            if after == before:
                return values[index]
            share = (moment - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(time, values, level, rising, start, stop):
    """The first time in [start, stop] at which a waveform crosses level in the given sense, or None."""
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        low, high = values[index - 1], values[index]
        crossed = low < level <= high if rising else low > level >= high
        if crossed:
            moment = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
            if start <= moment <= stop:
                return moment
    return None


def difference_crossing(time, first, second, rising, start, stop):
    """The first time in [start, stop] at which first - second crosses zero in the given sense, or None."""
    return crossing(time, [a - b for a, b in zip(first, second)], 0.0, rising, start, stop)


def held(level_q, level_qb, value, vdd):
    """Whether the storage nodes hold value at full levels."""
    high, low = (level_q, level_qb) if value else (level_qb, level_q)
    return high >= HELD_HIGH * vdd and low <= HELD_LOW * vdd


def measure(time, vectors, vdd):
    """The column's figures from the exported waveforms, with every failed check named."""
    for name in vector_names():
        if name not in vectors:
            raise MeasureError(f"the column's waveforms have no {name}")
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    ns = 1e-9
    at = {name: moment * ns for name, moment in SCHEDULE.items()}
    half = vdd / 2
    wordline = vectors["v(wl_one_0)"]

    # word-line and precharge edges at the driven end
    write_word = crossing(time, wordline, half, True, at["write_word_on"], at["write_word_off"])
    read_word = crossing(time, wordline, half, True, at["read_word_on"], at["read_word_off"])
    precharge = crossing(time, vectors["v(pre_n)"], half, False, at["precharge_on"], at["precharge_end"])
    for name, moment in (("write word line", write_word), ("read word line", read_word),
                         ("precharge", precharge)):
        if moment is None:
            raise MeasureError(f"no {name} edge at 50% of the supply in its window")

    figures = Figures()
    write_times, precharge_times, held_levels = [], [], []
    splits = {}
    for copy, value in WRITES.items():
        for column in COLUMNS:
            def wave(node, copy=copy, column=column):
                return vectors[f"v({node}_{copy}_{column})"]

            def level(node, moment):
                return value_at(time, wave(node), moment)

            where = f"{copy} {column}"

            # start at the complement
            before = at["write_word_on"] - ns * EDGE_NS
            if not held(level("q", before), level("qb", before), 1 - value, vdd):
                figures.write_failures.append(f"{where}: does not hold {1 - value} before the write")
                figures.errors += 1
                continue

            # write
            crossed = difference_crossing(time, wave("q"), wave("qb"), bool(value), write_word,
                                          at["write_word_off"])
            after = at["precharge_on"] - ns * EDGE_NS
            if crossed is None or not held(level("q", after), level("qb", after), value, vdd):
                figures.write_failures.append(f"{where}: write of {value} failed")
                figures.errors += 1
                continue
            write_times.append(crossed - write_word)

            # precharge
            both = [crossing(time, wave(node), HELD_HIGH * vdd, True, precharge, at["precharge_end"])
                    if level(node, precharge) < HELD_HIGH * vdd else precharge for node in ("bl", "blb")]
            if None in both:
                figures.failures.append(f"{where}: bitlines not within 10% of the supply by the end of the "
                                        "precharge")
            else:
                precharge_times.append(max(both) - precharge)
            end = at["precharge_end"]
            held_levels.append(abs(level("q", end) - level("qb", end)))
            if not held(level("q", end), level("qb", end), value, vdd):
                figures.failures.append(f"{where}: cell lost its value during the precharge")
            for node in ("bl", "blb"):
                if level(node, read_word) < HELD_HIGH * vdd:
                    figures.failures.append(f"{where}: {node} not precharged when the word line rises")

            # read, where a cell holding 1 pulls BLB down and one holding 0 pulls BL down
            def split(moment, column=column, sense=1 if value else -1):
                return sense * (value_at(time, vectors[f"v(bl_{copy}_{column})"], moment)
                                - value_at(time, vectors[f"v(blb_{copy}_{column})"], moment))

            for delay in SPLIT_DELAYS_PS:
                found = split(read_word + delay * 1e-12)
                key = (column, delay)
                splits[key] = min(splits.get(key, found), found)
            if split(read_word + SPLIT_DELAYS_PS[-1] * 1e-12) <= 0:
                figures.failures.append(f"{where}: the bitlines split the wrong way in the read")
            # The node that holds 0 sits well above ground while the word line is high, so the cell is
            # judged once the word line has fallen.
            if not held(level("q", at["stop"]), level("qb", at["stop"]), value, vdd):
                figures.failures.append(f"{where}: the read destroyed the cell")

            # far against near, per copy, from 50 ps on
            if column == "near":
                for delay in SPLIT_DELAYS_PS[1:]:
                    moment = read_word + delay * 1e-12
                    near = split(moment)
                    if near <= 0:
                        figures.failures.append(f"{where}: no split at {delay} ps to compare the far column with")
                        continue
                    short = (near - split(moment, "far")) / near * 100
                    if figures.far_short_pct is None or short > figures.far_short_pct:
                        figures.far_short_pct = short

    figures.write_ns = max(write_times) / ns if write_times else None
    figures.precharge_ns = max(precharge_times) / ns if precharge_times else None
    figures.splits_mv = {key: split * 1e3 for key, split in splits.items()}
    figures.held_at_precharge_end_mv = min(held_levels) * 1e3 if held_levels else None
    return figures
