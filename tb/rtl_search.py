import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.search import map_from_word, read_map, write_map  # noqa: E402

BENCH = ROOT / "tb" / "cal_search_tb.sv"
DIGITAL_BENCH = ROOT / "tb" / "dac_digital_tb.sv"
SEARCH_RTL = ROOT / "rtl" / "cal_search.sv"
CODE_MAP_RTL = ROOT / "rtl" / "code_map.sv"
DIGITAL_RTL = [SEARCH_RTL, CODE_MAP_RTL, ROOT / "rtl" / "cal_sequencer.sv", ROOT / "rtl" / "dac_digital.sv"]


class BenchError(RuntimeError):
    pass


# the kit's standard cells, of which dac_digital instantiates the clock gate
def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    if not folder.is_dir():
        raise BenchError(f"{folder} is missing")
    return folder


# functional models of those cells
def kit_models():
    folder = kit_cells() / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError(f"missing cell models: {', '.join(missing)}")
    return models


def require_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")


def compile_bench(top, sources, output):
    require_tools("iverilog", "vvp")
    # The cell models are read as libraries, so only the cells in use are elaborated, and with no
    # unit delay, so a gated clock moves in the same time step as its source.
    libraries = []
    for model in kit_models():
        libraries += ["-l", str(model)]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-I", str(ROOT / "tb"), "-s", top,
               "-o", str(output), *(str(source) for source in sources), *libraries]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0 or not Path(output).exists():
        raise BenchError(f"compile of {top} failed:\n{run.stdout}{run.stderr}")
    return output


def simulate(program, *plusargs):
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"simulation of {program} stopped with code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


# The bench prints each figure once; anything else is a broken run.
def summary(text, names=("cases", "failures")):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"bench printed {len(found)} '{name}' lines:\n{text}")
        figures[name] = int(found[0])
    return figures


def failed_lines(text):
    return [line for line in text.splitlines() if line.startswith("failed ")]


def run_search_bench(program, case_dir, case_list, show_map=False):
    plusargs = [f"+case_dir={case_dir}", f"+case_list={case_list}"]
    if show_map:
        plusargs.append("+show_map")
    return simulate(program, *plusargs)


def rtl_search(transcript_file, expected_map, work_dir):
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    name = "sample"

    # one-case list with the transcript and, if given, the map to check
    shutil.copyfile(transcript_file, work_dir / f"{name}.dec")
    map_file = work_dir / f"{name}.map"
    map_file.unlink(missing_ok=True)
    if expected_map is not None:
        write_map(map_file, expected_map)
    (work_dir / "cases.txt").write_text(f"{name} {name} 1 0 -\n")

    program = compile_bench("cal_search_tb", [SEARCH_RTL, BENCH], work_dir / "cal_search_tb.vvp")
    text = run_search_bench(program, work_dir, work_dir / "cases.txt", show_map=True)
    figures = summary(text)
    if figures["cases"] != 1 or figures["failures"] != 0:
        detail = "\n".join(failed_lines(text)) or text
        raise BenchError(f"RTL search failed on the transcript {transcript_file}:\n{detail}")

    found = re.findall(rf"^map {name} ([0-9a-fA-F]+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"no map line from the RTL bench:\n{text}")
    return map_from_word(int(found[0], 16))


def main():
    parser = argparse.ArgumentParser(description="run the RTL search on one model transcript")
    parser.add_argument("transcript")
    parser.add_argument("--expected", help="map file written by model.search.write_map")
    parser.add_argument("--work", default="build/logic/rtl_search")
    arguments = parser.parse_args()

    try:
        expected = read_map(arguments.expected) if arguments.expected else None
        group_map = rtl_search(arguments.transcript, expected, arguments.work)
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(" ".join(str(code) for code in group_map))
    return 0


if __name__ == "__main__":
    sys.exit(main())
