import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402
import rtl_search  # noqa: E402
from model.search import CELLS, DESIGN_TARGET, G1, G16, comparator, search, write_transcript  # noqa: E402

G16_CELLS = (1 << 16) - 1
KEPT_FIXED = (1 << 31) - 1


def trial(seed):
    currents = 64.0 * (1 + 0.01 * np.random.default_rng(seed).standard_normal(CELLS))
    return search(currents, comparator(seed, **DESIGN_TARGET))


def vectors(path):
    rows = {}
    for line in path.read_text().splitlines():
        code, d_calibrated, en_calibrated, d_fixed, en_fixed, lsb = (int(field, 16) for field in line.split())
        rows[code] = (d_calibrated, en_calibrated, d_fixed, en_fixed, lsb)
    return rows


def cells_of(group_map, group):
    return sum(1 << cell for cell, code in enumerate(group_map) if code == group)


# figures

def test_summary_reads_each_figure_once():
    text = "failed x: y\ncases = 12\nfailures = 1\nreset_unknowns = 0\n"
    assert rtl_search.summary(text, ("cases", "failures", "reset_unknowns")) == \
        {"cases": 12, "failures": 1, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "cases = 12\nfailures = 0\n",
    "cases = 12\nfailures = 0\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "cases = 12\nfailures = 0\nreset_unknowns = x\n",
    "",
])
def test_summary_fails_on_a_missing_repeated_or_garbled_figure(text):
    with pytest.raises(rtl_search.BenchError):
        rtl_search.summary(text, ("cases", "failures", "reset_unknowns"))


# cases written for the benches

def test_digital_vectors_known_answers(tmp_path):
    result = trial(1)
    run_logic.write_digital_trial(tmp_path, "trial", result, np.random.default_rng(0))
    rows = vectors(tmp_path / "trial.vec")
    assert len((tmp_path / "trial.vec").read_text().splitlines()) == run_logic.DIGITAL_VECTORS
    assert rows[512][2:] == (G16_CELLS, KEPT_FIXED, 0)
    assert rows[32][2] == 1 << 30
    assert rows[1][2] == 0 and rows[1][4] == 1
    assert rows[512][0] == cells_of(result.group_map, G16)
    assert rows[32][0] == cells_of(result.group_map, G1)
    assert rows[1023][1] == rows[0][1] == rows[1023][0]
    assert bin(rows[1023][1]).count("1") == 31


def test_digital_codes_show_every_code_bit_alone():
    codes = run_logic.digital_codes(np.random.default_rng(0))
    assert len(codes) == run_logic.DIGITAL_VECTORS
    assert {0, 1023} | {1 << bit for bit in range(10)} <= set(codes)
    assert all(0 <= code < 1024 for code in codes)


def test_digital_trial_refuses_the_same_pair_twice_in_a_row(tmp_path):
    result = trial(2)
    repeated = result._replace(transcript=[result.transcript[0]] + result.transcript)
    with pytest.raises(rtl_search.BenchError):
        run_logic.write_digital_trial(tmp_path, "trial", repeated, np.random.default_rng(0))


def test_search_cases_hold_the_answer_hold_start_and_search_again():
    lines = [line.split() for line in run_logic.search_case_lines(["random_0000"])]
    assert lines[0] == ["random_0000", "random_0000", "1", "0", "-"]
    assert ["valid3_0000", "random_0000", "3", "0", "-"] in lines
    assert ["valid10_0000", "random_0000", "10", "0", "-"] in lines
    assert ["start_held_0000", "random_0000", "1", "1", "-"] in lines
    assert ["restart_0000", "random_0000", "1", "0", f"random_{run_logic.PROTOCOL_CASES:04d}"] in lines


# the benches against the RTL

def run_search(tmp_path, lines):
    program = rtl_search.compile_bench("cal_search_tb", [rtl_search.SEARCH_RTL, rtl_search.BENCH],
                                       tmp_path / "cal_search_tb.vvp")
    (tmp_path / "cases.txt").write_text("".join(line + "\n" for line in lines))
    return rtl_search.run_search_bench(program, tmp_path, tmp_path / "cases.txt")


def test_search_bench_passes_the_model_and_fails_a_flipped_answer(tmp_path):
    result = trial(3)
    write_transcript(tmp_path / "good.dec", result.transcript)
    # the first firm comparison answered the other way round
    flipped = list(result.transcript)
    first = next(number for number in range(0, len(flipped), 2) if flipped[number].d != flipped[number + 1].d)
    flipped[first], flipped[first + 1] = (flipped[first]._replace(d=flipped[first + 1].d),
                                          flipped[first + 1]._replace(d=flipped[first].d))
    write_transcript(tmp_path / "flipped.dec", flipped)
    (tmp_path / "good.map").write_text(f"{run_logic.map_word(result.group_map):027x}\n")
    (tmp_path / "flipped.map").write_text(f"{run_logic.map_word(result.group_map):027x}\n")
    text = run_search(tmp_path, ["good good 10 1 -", "flipped flipped 1 0 -"])
    assert rtl_search.summary(text) == {"cases": 2, "failures": 1}
    assert [line.split(":")[0] for line in rtl_search.failed_lines(text)] == ["failed flipped"]


def test_digital_bench_passes_a_calibration_and_fails_a_wrong_map_or_garbled_transcript(tmp_path):
    result = trial(4)
    rng = np.random.default_rng(0)
    run_logic.write_digital_trial(tmp_path, "good", result, rng)

    # the same trial expecting G16 and G8 swapped, and a transcript with a garbled line
    swapped = [{5: 4, 4: 5}.get(group, group) for group in result.group_map]
    run_logic.write_digital_trial(tmp_path, "swapped", result._replace(group_map=swapped), rng)
    (tmp_path / "swapped.dec").write_text((tmp_path / "good.dec").read_text())
    (tmp_path / "garbled.dec").write_text("00000000100000000211\nzz\n")
    (tmp_path / "garbled.vec").write_text((tmp_path / "good.vec").read_text())
    (tmp_path / "cases.txt").write_text(
        "good calibrate good - 0 0\nswapped calibrate swapped - 0 0\ngarbled calibrate garbled - 0 0\n")

    program = rtl_search.compile_bench("dac_digital_tb", [*rtl_search.DIGITAL_RTL, rtl_search.DIGITAL_BENCH],
                                       tmp_path / "dac_digital_tb.vvp")
    text = rtl_search.run_search_bench(program, tmp_path, tmp_path / "cases.txt")
    assert rtl_search.summary(text, ("cases", "failures", "reset_unknowns")) == \
        {"cases": 5, "failures": 2, "reset_unknowns": 0}
    failed = rtl_search.failed_lines(text)
    assert [line.split(":")[0] for line in failed] == ["failed swapped", "failed garbled"]
    assert "calibrated map" in failed[0]
    assert "garbled line 2" in failed[1]
