import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from model.search import (  # noqa: E402
    CELLS, DESIGN_TARGET, G1, G2, G4, G8, G16, OFF, SPECIFICATION_FLOOR, comparator, map_word, mask,
    search, write_map, write_transcript,
)
from model.transfer import code_map_outputs  # noqa: E402
from rtl_search import (  # noqa: E402
    BENCH, CODE_MAP_RTL, DIGITAL_BENCH, DIGITAL_RTL, SEARCH_RTL, BenchError, compile_bench,
    failed_lines, run_search_bench, simulate, summary,
)

BUILD = ROOT / "build" / "logic"
RANDOM_TRIALS = 240
CODE_MAP_CASES = 60
CODES_PER_MAP = 64

# the search again with the answer held valid, start held high, and a second search without reset
PROTOCOL_CASES = 5
VALID_HOLDS = (3, 10)

# dac_digital runs whole calibrations at 1 us a decision on trials beyond the random ones
DIGITAL_TRIALS = 16
DIGITAL_VECTORS = 64
FIXED_MAP = [G16] * 16 + [G8] * 8 + [G4] * 4 + [G2] * 2 + [G1] + [OFF] * 5

UNIT = 64.0
SPREADS = np.linspace(0.005, 0.03, 6)
COMPARATORS = [
    DESIGN_TARGET,
    SPECIFICATION_FLOOR,
    dict(offset_unit=0.15, offset_octet=0.55, noise_unit=0.02, noise_octet=0.05),
]
IDEAL = dict(offset_unit=0.0, offset_octet=0.0, noise_unit=0.0, noise_octet=0.0)
OFFSET_ONLY = dict(IDEAL, offset_unit=0.1, offset_octet=0.1)

# Cells 0 and 1 meet first, and the third decision shows which of them ranked second.
HAND_CASES = {
    "hand_plus_1uA": dict(currents=(65.0, 64.0), settings=IDEAL, sigmas=None, second=0,
                          decisions=[(0b01, 0b10, 1, +1.0), (0b10, 0b01, 0, -1.0)]),
    "hand_minus_1uA": dict(currents=(64.0, 65.0), settings=IDEAL, sigmas=None, second=1,
                           decisions=[(0b01, 0b10, 0, -1.0), (0b10, 0b01, 1, +1.0)]),
    "hand_tie_both_high": dict(currents=(64.0, 64.0), settings=OFFSET_ONLY, sigmas=1.0, second=1,
                               decisions=[(0b01, 0b10, 1, 0.0), (0b10, 0b01, 1, 0.0)]),
}


def random_trial(index):
    rng = np.random.default_rng(1000 + index)
    spread = SPREADS[index % len(SPREADS)]
    settings = COMPARATORS[(index // len(SPREADS)) % len(COMPARATORS)]
    currents = UNIT * (1 + spread * rng.standard_normal(CELLS))
    cells = rng.permutation(CELLS)

    # dead cell, double cell, and ties at the comparator's resolution
    kind = index % 4
    if kind in (1, 3):
        currents[cells[0]] = 0.0
    if kind in (2, 3):
        currents[cells[1]] = 2 * UNIT
    if kind == 0:
        resolution = settings["offset_unit"]
        currents[cells[2]] = currents[cells[3]]
        currents[cells[4]] = currents[cells[5]]
        currents[cells[6]] = currents[cells[7]] + 0.3 * resolution
        currents[cells[8]] = currents[cells[9]] - 0.3 * resolution

    return search(currents, comparator(5000 + index, **settings))


def hand_trial(case):
    currents = UNIT + 0.25 * (np.arange(CELLS) - CELLS / 2)
    currents[0], currents[1] = case["currents"]
    return search(currents, comparator(7, **case["settings"], offset_sigmas=case["sigmas"]))


def hand_problems(case, result):
    problems = []
    for number, (cala, calb, d, difference) in enumerate(case["decisions"]):
        decision = result.transcript[number]
        if (decision.cala, decision.calb, decision.d) != (cala, calb, d) \
                or abs(decision.difference - difference) > 1e-9:
            problems.append(f"decision {number} reads cala {decision.cala:x} calb {decision.calb:x} "
                            f"d {decision.d} difference {decision.difference:+.3f} uA")
    if result.transcript[2].cala != mask([case["second"]]):
        problems.append(f"cell {case['second']} should rank second")
    return problems


# One line a case: name, transcript, cycles the answer stays valid, start held (1) or pulsed (0),
# and a transcript searched first without a reset, or a dash.
def search_case_lines(names):
    lines = [f"{name} {name} 1 0 -" for name in names]
    for index in range(PROTOCOL_CASES):
        source = f"random_{index:04d}"
        lines += [f"valid{hold}_{index:04d} {source} {hold} 0 -" for hold in VALID_HOLDS]
        lines.append(f"start_held_{index:04d} {source} 1 1 -")
        lines.append(f"restart_{index:04d} {source} 1 0 random_{index + PROTOCOL_CASES:04d}")
    return lines


def write_search_cases(case_dir):
    results = {f"random_{index:04d}": random_trial(index) for index in range(RANDOM_TRIALS)}
    problems = {}
    for name, case in HAND_CASES.items():
        results[name] = hand_trial(case)
        problems[name] = hand_problems(case, results[name])

    for name, result in results.items():
        write_transcript(case_dir / f"{name}.dec", result.transcript)
        write_map(case_dir / f"{name}.map", result.group_map)
    lines = search_case_lines(results)
    (case_dir / "cases.txt").write_text("".join(line + "\n" for line in lines))
    return len(lines), [f"failed {name}: model {', '.join(found)}" for name, found in problems.items() if found]


# Codes 0, 1023, each code bit alone and mid-scale come first, so every group shows its map.
def digital_codes(rng):
    codes = [0, 1023, 511, 512] + [1 << bit for bit in range(10)]
    return codes + [int(code) for code in rng.integers(0, 1024, DIGITAL_VECTORS - len(codes))]


def write_digital_trial(case_dir, name, result, rng):
    # The bench times each decision from the change of CA and CB, so no two decisions in a
    # row may select the same pair.
    for before, after in zip(result.transcript, result.transcript[1:]):
        if (before.cala, before.calb) == (after.cala, after.calb):
            raise BenchError(f"{name} selects the same pair twice in a row")
    write_transcript(case_dir / f"{name}.dec", result.transcript)
    lines = []
    for code in digital_codes(rng):
        d_calibrated, en_calibrated, lsb = code_map_outputs(result.group_map, code)
        d_fixed, en_fixed, _ = code_map_outputs(FIXED_MAP, code)
        lines.append(f"{code:03x} {d_calibrated:09x} {en_calibrated:09x} {d_fixed:09x} {en_fixed:09x} {lsb:02x}")
    (case_dir / f"{name}.vec").write_text("\n".join(lines) + "\n")


# One line a case: name, scenario, first trial, second trial or a dash, the latch edges before
# a reset or BYPASS, and the delay in ns after that edge. The resets land in the ranking, in an
# integration, in the trim and in the last fold, just before READY.
def write_digital_cases(case_dir):
    rng = np.random.default_rng(30)
    results = {f"digital_{index:02d}": random_trial(RANDOM_TRIALS + index) for index in range(DIGITAL_TRIALS)}
    for name, result in results.items():
        write_digital_trial(case_dir, name, result, rng)

    def first_trim(name):
        return next(number for number, decision in enumerate(results[name].transcript) if decision.units == 2)

    def decisions(name):
        return len(results[name].transcript)

    lines = [f"digital_calibrate_{index:02d} calibrate digital_{index:02d} - 0 0" for index in range(8)]
    lines += [
        "digital_reset_ranking reset_mid_search digital_08 digital_09 7 33.3",
        "digital_reset_integration reset_mid_search digital_09 digital_10 20 650",
        f"digital_reset_trim reset_mid_search digital_10 digital_11 {first_trim('digital_10') + 3} 33.3",
        f"digital_reset_fold reset_mid_search digital_11 digital_12 {decisions('digital_11')} 80",
        "digital_second_calibration_a second_calibration digital_12 digital_13 0 0",
        "digital_second_calibration_b second_calibration digital_14 digital_15 0 0",
        "digital_bypass_at_reset_a bypass_at_reset digital_13 - 0 0",
        "digital_bypass_at_reset_b bypass_at_reset digital_15 - 0 0",
        "digital_bypass_during_calibration_a bypass_during_calibration digital_14 - 30 0",
        f"digital_bypass_during_calibration_b bypass_during_calibration digital_08 - {decisions('digital_08') - 1} 0",
    ]
    (case_dir / "cases.txt").write_text("".join(line + "\n" for line in lines))
    return len(lines)


def write_code_map_vectors(path):
    rng = np.random.default_rng(20)
    lines = []
    for index in range(CODE_MAP_CASES):
        group_map = [int(group) for group in rng.integers(0, 8, CELLS)]
        codes = [0, 1023] + [int(code) for code in rng.integers(0, 1024, CODES_PER_MAP - 2)]
        lines.append(f"code_map_{index:03d} {map_word(group_map):027x} {len(codes)}")
        for code in codes:
            d, en, lsb = code_map_outputs(group_map, code)
            lines.append(f"{code:03x} {d:09x} {en:09x} {lsb:02x}")
    path.write_text("\n".join(lines) + "\n")


def main():
    began = time.monotonic()
    shutil.rmtree(BUILD, ignore_errors=True)
    case_dir = BUILD / "search"
    digital_dir = BUILD / "digital"
    case_dir.mkdir(parents=True)
    digital_dir.mkdir(parents=True)

    try:
        search_cases, model_failures = write_search_cases(case_dir)
        digital_cases = write_digital_cases(digital_dir)
        write_code_map_vectors(BUILD / "code_map_vectors.txt")

        search_bench = compile_bench("cal_search_tb", [SEARCH_RTL, BENCH], BUILD / "cal_search_tb.vvp")
        code_map_bench = compile_bench("code_map_tb", [CODE_MAP_RTL, BENCH], BUILD / "code_map_tb.vvp")
        digital_bench = compile_bench("dac_digital_tb", [*DIGITAL_RTL, DIGITAL_BENCH], BUILD / "dac_digital_tb.vvp")

        # the two long benches side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            digital_run = pool.submit(run_search_bench, digital_bench, digital_dir, digital_dir / "cases.txt")
            search_run = pool.submit(run_search_bench, search_bench, case_dir, case_dir / "cases.txt")
            search_text = search_run.result()
            digital_text = digital_run.result()
        code_map_text = simulate(code_map_bench, f"+vectors={BUILD / 'code_map_vectors.txt'}")

        search_figures = summary(search_text)
        code_map_figures = summary(code_map_text)
        digital_figures = summary(digital_text, ("cases", "failures", "reset_unknowns"))

        # the digital bench runs two reset tests before its cases, and code_map one after its maps
        for figures, written, bench in ((search_figures, search_cases, "search"),
                                        (code_map_figures, CODE_MAP_CASES + 1, "code_map"),
                                        (digital_figures, digital_cases + 2, "dac_digital")):
            if figures["cases"] != written:
                raise BenchError(f"{bench} bench ran {figures['cases']} of {written} cases")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    texts = {"cal_search_tb": search_text, "code_map_tb": code_map_text, "dac_digital_tb": digital_text}
    for bench, text in texts.items():
        (BUILD / f"{bench}.log").write_text(text)
    failed = [line for text in texts.values() for line in failed_lines(text)]
    for line in model_failures + failed:
        print(line)

    # A hand case the model decodes wrongly fails even if the RTL follows the model.
    model_only = {line.split(":")[0] for line in model_failures} - {line.split(":")[0] for line in failed}
    figures = (search_figures, code_map_figures, digital_figures)
    cases = sum(figure["cases"] for figure in figures)
    failures = sum(figure["failures"] for figure in figures) + len(model_only)

    print(f"search cases {search_figures['cases']}, code_map cases {code_map_figures['cases']}, "
          f"dac_digital cases {digital_figures['cases']}, {time.monotonic() - began:.1f} s")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {digital_figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
