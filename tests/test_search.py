import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.transfer import transfer_curve  # noqa: E402
from model.search import (  # noqa: E402
    CELLS, DESIGN_TARGET, G1, G2, G4, G8, G16, GROUP_UNITS, KEPT, SPECIFICATION_FLOOR,
    comparator, make_greater, interpolate, map_from_word, map_word, rank, read_map, search,
    transcript_line, write_map,
)

IDEAL = dict(offset_unit=0.0, offset_octet=0.0, noise_unit=0.0, noise_octet=0.0)
CODES = range(1024)


def ideal():
    return comparator(0, **IDEAL)


def unit_currents(seed, spread=0.01):
    return 64.0 * (1 + spread * np.random.default_rng(seed).standard_normal(CELLS))


def binary_lsb(lsb):
    return [lsb * 2 ** bit for bit in range(5)]


# LSB array ideal and matched to the kept mean, so only the folded groups make DNL.
def worst_dnl(currents, group_map):
    kept = [currents[cell] for cell, group in enumerate(group_map) if 1 <= group <= 5]
    output = np.array(transfer_curve(CODES, group_map, 0.0, currents, binary_lsb(np.mean(kept) / 32)))
    steps = np.diff(output) / ((output[-1] - output[0]) / 1023)
    return np.max(np.abs(steps - 1))


# decoding rule

def test_one_microamp_up_decodes_as_greater():
    transcript = []
    greater = make_greater([65.0, 64.0], ideal(), transcript)
    assert greater((0,), (1,))
    assert [(entry.cala, entry.calb, entry.d) for entry in transcript] == [(1, 2, 1), (2, 1, 0)]
    assert transcript[0].difference == pytest.approx(1.0)


def test_one_microamp_down_is_not_greater():
    transcript = []
    greater = make_greater([64.0, 65.0], ideal(), transcript)
    assert not greater((0,), (1,))
    assert [entry.d for entry in transcript] == [0, 1]


def test_pair_inside_offset_is_tie_both_ways():
    decide = comparator(0, **dict(IDEAL, offset_unit=0.1, offset_octet=0.1), offset_sigmas=1.0)
    transcript = []
    greater = make_greater([64.0, 64.05], decide, transcript)
    assert not greater((0,), (1,))
    assert not greater((1,), (0,))
    assert [entry.d for entry in transcript] == [1, 1, 1, 1]


def test_comparator_scales_between_unit_and_octet():
    assert interpolate(1, 0.05, 0.2) == pytest.approx(0.05)
    assert interpolate(8, 0.05, 0.2) == pytest.approx(0.2)
    assert interpolate(2, 0.05, 0.2) == pytest.approx(0.05 * 4 ** (1 / 3))
    decide = comparator(0, **dict(IDEAL, offset_unit=0.05, offset_octet=0.2), offset_sigmas=-1.0)
    assert decide(64.06, 64.0, 1) == 1
    assert decide(64.04, 64.0, 1) == 0
    assert decide(512.19, 512.0, 8) == 0
    assert decide(512.21, 512.0, 8) == 1


def test_decision_records_group_size():
    transcript = []
    make_greater([64.0] * 4, ideal(), transcript)((0, 1), (2, 3))
    assert [entry.units for entry in transcript] == [2, 2]
    assert transcript[0].cala == 0b0011 and transcript[0].calb == 0b1100


# ranking

def test_ranking_is_stable_with_ties():
    currents = [float(value) for value in np.random.default_rng(3).integers(60, 64, CELLS)]
    greater = make_greater(currents, ideal(), [])
    ranked = rank([(cell,) for cell in range(CELLS)], greater)
    assert [group[0] for group in ranked] == sorted(range(CELLS), key=lambda cell: (currents[cell], cell))


def test_ranking_of_distinct_cells_is_ascending():
    currents = unit_currents(4)
    result = search(currents, ideal())
    assert result.order == list(np.argsort(currents))


# trim

@pytest.mark.parametrize("seed", range(200))
def test_trim_keeps_the_31_nearest_the_median_pair(seed):
    currents = unit_currents(seed, spread=0.02)
    result = search(currents, ideal())
    ordered = sorted(currents)
    median = (ordered[CELLS // 2 - 1] + ordered[CELLS // 2]) / 2
    nearest = np.argsort(np.abs(currents - median))[:KEPT]
    assert sorted(result.kept) == sorted(nearest)
    assert result.kept == sorted(result.kept, key=lambda cell: currents[cell])


def test_dead_and_double_cells_are_trimmed():
    currents = unit_currents(5)
    currents[7] = 0.0
    currents[22] = 128.0
    result = search(currents, comparator(1, **DESIGN_TARGET))
    assert result.group_map[7] == 0 and result.group_map[22] == 0
    assert {7, 22} <= set(result.groups["off"])


# folding and map

def test_group_sizes_and_map():
    result = search(unit_currents(6), comparator(2, **DESIGN_TARGET))
    sizes = {name: len(cells) for name, cells in result.groups.items()}
    assert sizes == {"G1": 1, "G2": 2, "G4": 4, "G8": 8, "G16": 16, "off": 5}
    assert len(result.kept) == KEPT
    assert sorted(sum((result.groups[name] for name in ("G1", "G2", "G4", "G8", "G16")), [])) == sorted(result.kept)
    for code, name in ((G1, "G1"), (G2, "G2"), (G4, "G4"), (G8, "G8"), (G16, "G16")):
        assert all(result.group_map[cell] == code for cell in result.groups[name])
        assert len(result.groups[name]) == GROUP_UNITS[code]


def test_first_fold_pairs_the_ends():
    currents = 64.0 + 0.1 * np.arange(CELLS)
    result = search(currents, ideal())
    assert result.kept == list(range(3, 34))
    assert result.groups["G1"] == [18]


def test_map_and_code_bits_give_1023_lsb():
    result = search(unit_currents(7), comparator(3, **DESIGN_TARGET))
    output = transfer_curve(CODES, result.group_map, 0.0, [32.0] * CELLS, binary_lsb(1.0))
    assert output[1023] == 31 * 32 + 31 == 1023
    assert output == list(range(1024))


# transcript and files

def test_same_seed_gives_same_transcript():
    currents = unit_currents(8)
    first = search(currents, comparator(11, **DESIGN_TARGET)).transcript
    again = search(currents, comparator(11, **DESIGN_TARGET)).transcript
    other = search(currents, comparator(12, **DESIGN_TARGET)).transcript
    assert first == again
    assert first != other


def test_transcript_line_and_map_file(tmp_path):
    line = transcript_line(search(unit_currents(9), ideal()).transcript[0])
    word = int(line.split()[0], 16)
    assert len(line.split()[0]) == 20
    assert word >> 44 == 1 and (word >> 8) & (2**36 - 1) == 2
    group_map = [cell % 8 for cell in range(CELLS)]
    assert map_from_word(map_word(group_map)) == group_map
    write_map(tmp_path / "map.hex", group_map)
    assert read_map(tmp_path / "map.hex") == group_map
    for garbled in ("", "12 34\n", "xyz" * 9):
        (tmp_path / "bad.hex").write_text(garbled)
        with pytest.raises(ValueError):
            read_map(tmp_path / "bad.hex")


# folding residual against comparator resolution

def test_worst_dnl_known_answers():
    group_map = search([64.0] * CELLS, ideal()).group_map
    heavy, light = group_map.index(G16), group_map.index(G8)
    currents = [32.0] * CELLS
    assert worst_dnl(currents, group_map) == pytest.approx(0.0, abs=1e-12)

    # mid-scale step of 3 LSB, kept mean and end points unchanged
    currents[heavy], currents[light] = 33.0, 31.0
    assert worst_dnl(currents, group_map) == pytest.approx(2.0, abs=1e-9)
    currents[heavy], currents[light] = 31.0, 33.0
    assert worst_dnl(currents, group_map) == pytest.approx(2.0, abs=1e-9)


def dnl_percentile(settings, trials=200):
    values = []
    for trial in range(trials):
        currents = unit_currents(trial)
        result = search(currents, comparator(10000 + trial, **settings))
        values.append(worst_dnl(currents, result.group_map))
    return np.percentile(values, 99)


def test_dnl_needs_a_comparator_finer_than_the_floors():
    floor = dnl_percentile(SPECIFICATION_FLOOR)
    target = dnl_percentile(DESIGN_TARGET)
    assert floor > 0.5, f"DNL at the floors {floor:.2f} LSB"
    assert target < 0.5, f"DNL at the design targets {target:.2f} LSB"
    print(f"99% DNL {floor:.2f} LSB at the floors, {target:.2f} LSB at the design targets")
