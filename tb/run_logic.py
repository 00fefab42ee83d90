import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from model.search import (  # noqa: E402
    CELLS, DESIGN_TARGET, SPECIFICATION_FLOOR, comparator, map_word, mask, search,
    write_map, write_transcript,
)
from model.transfer import code_map_outputs  # noqa: E402
from rtl_search import (  # noqa: E402
    CODE_MAP_RTL, SEARCH_RTL, BenchError, compile_bench, failed_lines, run_search_bench,
    simulate, summary,
)

BUILD = ROOT / "build" / "logic"
RANDOM_TRIALS = 240
CODE_MAP_CASES = 60
CODES_PER_MAP = 64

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


def write_search_cases(case_dir):
    results = {f"random_{index:04d}": random_trial(index) for index in range(RANDOM_TRIALS)}
    problems = {}
    for name, case in HAND_CASES.items():
        results[name] = hand_trial(case)
        problems[name] = hand_problems(case, results[name])

    for name, result in results.items():
        write_transcript(case_dir / f"{name}.dec", result.transcript)
        write_map(case_dir / f"{name}.map", result.group_map)
    (case_dir / "cases.txt").write_text("".join(name + "\n" for name in results))
    return len(results), [f"failed {name}: model {', '.join(found)}" for name, found in problems.items() if found]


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
    case_dir.mkdir(parents=True)

    try:
        search_cases, model_failures = write_search_cases(case_dir)
        write_code_map_vectors(BUILD / "code_map_vectors.txt")

        search_bench = compile_bench("cal_search_tb", SEARCH_RTL, BUILD / "cal_search_tb.vvp")
        code_map_bench = compile_bench("code_map_tb", CODE_MAP_RTL, BUILD / "code_map_tb.vvp")

        search_text = run_search_bench(search_bench, case_dir, case_dir / "cases.txt")
        code_map_text = simulate(code_map_bench, f"+vectors={BUILD / 'code_map_vectors.txt'}")
        search_figures = summary(search_text)
        code_map_figures = summary(code_map_text)
        for figures, written, bench in ((search_figures, search_cases, "search"),
                                        (code_map_figures, CODE_MAP_CASES, "code_map")):
            if figures["cases"] != written:
                raise BenchError(f"{bench} bench ran {figures['cases']} of {written} cases")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    (BUILD / "cal_search_tb.log").write_text(search_text)
    (BUILD / "code_map_tb.log").write_text(code_map_text)
    failed = failed_lines(search_text) + failed_lines(code_map_text)
    for line in model_failures + failed:
        print(line)

    # A hand case the model decodes wrongly fails even if the RTL follows the model.
    model_only = {line.split(":")[0] for line in model_failures} - {line.split(":")[0] for line in failed}
    cases = search_figures["cases"] + code_map_figures["cases"]
    failures = search_figures["failures"] + code_map_figures["failures"] + len(model_only)

    print(f"search trials {search_figures['cases']}, code_map cases {code_map_figures['cases']}, "
          f"{time.monotonic() - began:.1f} s")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
