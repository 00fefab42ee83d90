import math
from typing import NamedTuple

import numpy as np

CELLS = 36
TRIMS = 5
KEPT = CELLS - TRIMS

OFF, G1, G2, G4, G8, G16 = range(6)
GROUP_UNITS = {OFF: 0, G1: 1, G2: 2, G4: 4, G8: 8, G16: 16}
GROUP_NAMES = {OFF: "off", G1: "G1", G2: "G2", G4: "G4", G8: "G8", G16: "G16"}

DESIGN_TARGET = dict(offset_unit=0.05, offset_octet=0.2, noise_unit=0.006, noise_octet=0.015)
SPECIFICATION_FLOOR = dict(offset_unit=0.5, offset_octet=2.0, noise_unit=0.006, noise_octet=0.015)


class Decision(NamedTuple):
    cala: int
    calb: int
    d: int
    units: int
    difference: float


class SearchResult(NamedTuple):
    group_map: list
    order: list
    kept: list
    groups: dict
    transcript: list


def interpolate(units, unit_value, octet_value):
    if unit_value == octet_value:
        return unit_value
    slope = math.log(octet_value / unit_value) / math.log(8.0)
    return unit_value * units ** slope


# A signed figure, such as a mean offset, moves in a straight line over log2 of the group size.
def interpolate_signed(units, unit_value, octet_value):
    return unit_value + (octet_value - unit_value) * math.log(units) / math.log(8.0)


# The offset is added to the difference CALA - CALB, so a comparator that flips at a measured
# threshold t has the offset -t.
def comparator(seed, offset_unit, offset_octet, noise_unit, noise_octet, offset_sigmas=None,
               mean_unit=0.0, mean_octet=0.0):
    rng = np.random.default_rng(seed)
    drawn = rng.standard_normal()
    sigmas = drawn if offset_sigmas is None else offset_sigmas

    def decide(i_cala, i_calb, units):
        offset = interpolate_signed(units, mean_unit, mean_octet) + sigmas * interpolate(units, offset_unit,
                                                                                         offset_octet)
        noise = rng.standard_normal() * interpolate(units, noise_unit, noise_octet)
        return int(i_cala - i_calb + offset + noise > 0)

    return decide


def mask(group):
    return sum(1 << cell for cell in group)


def make_greater(currents, decide, transcript):

    def decision(cala, calb):
        i_cala = sum(currents[cell] for cell in cala)
        i_calb = sum(currents[cell] for cell in calb)
        d = decide(i_cala, i_calb, len(cala))
        transcript.append(Decision(mask(cala), mask(calb), d, len(cala), i_cala - i_calb))
        return d

    # A wins only on (1, 0); equal answers are a tie and count as not greater.
    def greater(a, b):
        d1 = decision(a, b)
        d2 = decision(b, a)
        return d1 == 1 and d2 == 0

    return greater


def rank(items, greater):
    ranked = [items[0]]
    for item in items[1:]:
        low, high = 0, len(ranked)
        while low < high:
            middle = (low + high) // 2
            if greater(ranked[middle], item):
                high = middle
            else:
                low = middle + 1
        ranked.insert(low, item)
    return ranked


def trim(ranked, greater, count=TRIMS):
    median_pair = ranked[len(ranked) // 2 - 1] + ranked[len(ranked) // 2]
    low, high = 0, len(ranked) - 1
    for _ in range(count):
        if greater(ranked[low] + ranked[high], median_pair):
            high -= 1
        else:
            low += 1
    return ranked[low:high + 1]


def fold(ranked):
    size = len(ranked)
    merged = [ranked[i] + ranked[size - 1 - i] for i in range(size // 2)]
    return merged, ranked[size // 2]


def search(currents, decide):
    transcript = []
    greater = make_greater(list(currents), decide, transcript)

    # rank and trim the cells
    ranked = rank([(cell,) for cell in range(CELLS)], greater)
    kept = trim(ranked, greater)

    # four foldings, each ranking the merged groups first
    groups = {}
    items = kept
    for code in (G1, G2, G4, G8):
        if code != G1:
            items = rank(items, greater)
        items, groups[GROUP_NAMES[code]] = fold(items)
    groups[GROUP_NAMES[G16]] = items[0]

    # group code of each cell
    group_map = [OFF] * CELLS
    for code in (G1, G2, G4, G8, G16):
        for cell in groups[GROUP_NAMES[code]]:
            group_map[cell] = code
    groups[GROUP_NAMES[OFF]] = tuple(cell for cell in range(CELLS) if group_map[cell] == OFF)

    return SearchResult(
        group_map=group_map,
        order=[group[0] for group in ranked],
        kept=[group[0] for group in kept],
        groups={name: sorted(cells) for name, cells in groups.items()},
        transcript=transcript,
    )


def map_word(group_map):
    return sum(code << (3 * cell) for cell, code in enumerate(group_map))


def map_from_word(word):
    return [(word >> (3 * cell)) & 7 for cell in range(CELLS)]


def transcript_line(decision):
    word = (decision.cala << 44) | (decision.calb << 8) | (decision.d << 4) | decision.units
    return f"{word:020x} // {decision.difference:+.6f} uA"


# One 80-bit word a line for $readmemh: CALA mask, CALB mask, d and units, then a comment.
def write_transcript(path, transcript):
    with open(path, "w") as handle:
        handle.writelines(transcript_line(decision) + "\n" for decision in transcript)


def write_map(path, group_map):
    with open(path, "w") as handle:
        handle.write(f"{map_word(group_map):027x}\n")


def read_map(path):
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 1 or len(words[0]) != 27:
        raise ValueError(f"{path} does not hold one 27-digit map word")
    return map_from_word(int(words[0], 16))
