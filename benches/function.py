import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from benches import measure  # noqa: E402
from model import search as model_search  # noqa: E402
from model.transfer import transfer_curve  # noqa: E402
from rtl_search import rtl_search  # noqa: E402

CELLS = 36
LSB_BITS = 5
# One code a clock cycle at 30 ns, because the passes read static currents;
# the settle and power decks run the converter at 100 MHz.
CLOCK_PERIOD = 30e-9
CLOCK_DELAY = 2.5e-9
STEP = CLOCK_PERIOD
FIRST_STEP = 60e-9
WINDOW = 10e-9
WINDOW_END = STEP + CLOCK_DELAY + CLOCK_PERIOD / 2 - 0.2e-9
REFERENCE_CURRENT = 64e-6
UNIT_LSB = 2e-6

# comparator decision timing, from the start of a decision
DECISION = 1.0e-6
RESET_END = 0.40e-6
CHOP_AT = 0.65e-6
LATCH_AT = 0.90e-6
LATCH_END = 0.98e-6
READ_AT = 0.96e-6

STIMULUS_BITS = (
    [f"map{bit}" for bit in reversed(range(3 * CELLS))]
    + [f"code{bit}" for bit in reversed(range(10))]
    + [f"ca{cell}" for cell in reversed(range(CELLS))]
    + [f"cb{cell}" for cell in reversed(range(CELLS))]
    + ["cken", "cmpclk", "cmprst", "chop", "pd"]
)
PIN_BITS = STIMULUS_BITS[3 * CELLS + 10:]
LOGIC_OUTPUTS = (
    [f"lsb{bit}" for bit in reversed(range(LSB_BITS))]
    + [f"en{cell}" for cell in reversed(range(CELLS))]
    + [f"d{cell}" for cell in reversed(range(CELLS))]
)


class BenchError(RuntimeError):
    pass


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


def circuit(clock_pulses):
    lines = [
        "* supplies and reference",
        "VAVDD avdd 0 {vdd}",
        "VDVDD dvdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "",
        "* clock pin through the source impedance",
        f"VCLK clk_source 0 pulse(0 {{vdd}} {CLOCK_DELAY} 100p 100p {CLOCK_PERIOD / 2 - 100e-12} {CLOCK_PERIOD}"
        f" {clock_pulses})",
        "RCLK clk_source clk 50",
        "",
        "* output loads, with ammeters on the supply side",
        "VMEASP avdd outp_load 0",
        "VMEASN avdd outn_load 0",
        "RLOADP outp_load outp 50",
        "RLOADN outn_load outn 50",
        "CPADP outp 0 2p",
        "CPADN outn 0 2p",
        "",
        "* digital stimulus",
        '.model stimulus_source d_source(input_file="stimulus.txt")',
        "Astimulus [" + " ".join(f"s_{name}" for name in STIMULUS_BITS) + "] stimulus_source",
        "",
        "* code_map in Icarus, launched on the rising clock edge",
        ".model clock_sense adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)",
        '.model code_map_model d_cosim simulation="ivlng" sim_args=["code_map_cosim.vvp"]',
        "Aclock_sense [clk] [s_clk] clock_sense",
        "Acode_map [s_clk " + " ".join(f"s_{name}" for name in STIMULUS_BITS[3 * CELLS:3 * CELLS + 10])
        + " " + " ".join(f"s_{name}" for name in STIMULUS_BITS[:3 * CELLS]) + "] [" + " ".join(f"s_{name}" for name in LOGIC_OUTPUTS) + "] code_map_model",
        "",
        "* logic outputs with real edges and a cell's drive",
        ".model logic_pin dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "Alogic_pins [" + " ".join(f"s_{name}" for name in LOGIC_OUTPUTS + PIN_BITS) + "] ["
        + " ".join(f"b_{name}" for name in LOGIC_OUTPUTS + PIN_BITS) + "] logic_pin",
    ]
    for name in LOGIC_OUTPUTS + PIN_BITS:
        lines.append(f"R_{name} b_{name} {name} 500")
    lines += [
        "",
        "* comparator output load",
        "CQ q 0 5f",
        "CQB qb 0 5f",
        "",
        "* converter",
        "Xcore iref clk cken " + bus("d", CELLS) + " " + bus("en", CELLS) + " " + bus("lsb", LSB_BITS)
        + " " + bus("ca", CELLS) + " " + bus("cb", CELLS)
        + " cmpclk cmprst chop pd q qb outp outn avdd 0 dvdd 0 dac_core",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, stop, saves):
    return "\n".join([
        "function bench pass",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dac_core.spice'}",
        ".include circuit.sp",
        ".options reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass=1",
        ".control",
        "save " + " ".join(saves),
        f"tran 1n {stop:.6g} 0 4n",
        "wrdata record.txt " + " ".join(saves),
        ".endc",
        ".end",
        "",
    ])


def state_word(values):
    return " ".join(("1s" if values.get(name, 0) else "0s") for name in STIMULUS_BITS)


def map_bits(group_map):
    word = model_search.map_word(group_map)
    return {f"map{bit}": (word >> bit) & 1 for bit in range(3 * CELLS)}


def code_bits(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(10)}


def conversion(group_map, code):
    values = {"cken": 1, "pd": 1, "cmprst": 1}
    values.update(map_bits(group_map))
    values.update(code_bits(code))
    return values


def write_stimulus(path, events):
    lines = [f"0 {state_word({})}"]
    for time, values in events:
        lines.append(f"{time:.6e} {state_word(values)}")
    Path(path).write_text("\n".join(lines) + "\n")


def conversion_steps(steps):
    events = [(FIRST_STEP + index * STEP, conversion(group_map, code))
              for index, (group_map, code) in enumerate(steps)]
    windows = [(FIRST_STEP + index * STEP + WINDOW_END - WINDOW, FIRST_STEP + index * STEP + WINDOW_END)
               for index in range(len(steps))]
    return events, windows, FIRST_STEP + len(steps) * STEP + WINDOW_END


def run_pass(folder, header, netlist, events, stop, saves, columns, clock_pulses):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(folder.parent / "code_map_cosim.vvp", folder / "code_map_cosim.vvp")
    (folder / "circuit.sp").write_text(circuit(clock_pulses))
    write_stimulus(folder / "stimulus.txt", events)
    (folder / "pass.sp").write_text(deck(header, netlist, stop, saves))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    with open(folder / "pass.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "pass.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise BenchError(f"ngspice stopped with code {run.returncode} in {folder}, see pass.log")
    if not (folder / "record.txt").exists():
        raise BenchError(f"ngspice wrote no record in {folder}, see pass.log")
    data = measure.read_table(folder / "record.txt", 2 * columns)
    time = data[:, 0]
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def clock_pulses(until):
    return int((until - CLOCK_DELAY) // CLOCK_PERIOD) + 1


def compile_code_map(folder):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is missing")
    command = ["iverilog", "-g2012", "-o", str(folder / "code_map_cosim.vvp"),
               str(ROOT / "rtl" / "code_map.sv"), str(ROOT / "tb" / "code_map_cosim.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"code_map does not compile:\n{run.stderr}")


def single_cell_map(cell, others):
    group_map = list(others)
    group_map[cell] = model_search.G1
    return group_map


def read_elements(time, current, windows):
    return [measure.window_average(time, current, start, stop) for start, stop in windows]


def pass_one(folder, header, netlist):
    # each cell alone on OUTP with every other cell conducting to OUTN
    steps = [([model_search.G2] * CELLS, 0)]
    steps += [(single_cell_map(cell, [model_search.G2] * CELLS), 32) for cell in range(CELLS)]
    events, windows, stop = conversion_steps(steps)
    time, (current,) = run_pass(folder, header, netlist, events, stop, ["i(vmeasp)"], 1, clock_pulses(stop))
    readings = read_elements(time, current, windows)
    return measure.element_currents(readings[0], readings[1:])


def kept_cell_map(group_map, cell):
    # swap the cell with the one in G1, so the rest keeps its place on OUTN at code 32
    swapped = list(group_map)
    first = group_map.index(model_search.G1)
    swapped[first], swapped[cell] = group_map[cell], model_search.G1
    return swapped


def decision_events(start, cala, calb):
    events = []
    base = {"cken": 0, "pd": 0, "cmprst": 1}
    base.update(map_bits([model_search.OFF] * CELLS))
    base.update({f"ca{cell}": 1 for cell in range(CELLS) if (cala >> cell) & 1})
    base.update({f"cb{cell}": 1 for cell in range(CELLS) if (calb >> cell) & 1})
    events.append((start, dict(base)))
    released = dict(base, cmprst=0)
    events.append((start + RESET_END, released))
    chopped = dict(released, chop=1)
    events.append((start + CHOP_AT, chopped))
    events.append((start + LATCH_AT, dict(chopped, cmpclk=1)))
    events.append((start + LATCH_END, dict(chopped, cmpclk=0)))
    return events


def pass_two(folder, header, netlist, group_map, pairs):
    # kept cells alone, the lsb bits, then the 32-code staircase
    kept = [cell for cell in range(CELLS) if group_map[cell] != model_search.OFF]
    steps = [(group_map, 0)]
    steps += [(kept_cell_map(group_map, cell), 32) for cell in kept]
    steps += [(group_map, 1 << bit) for bit in range(LSB_BITS)]
    codes = [33 * k for k in range(32)]
    steps += [(group_map, code) for code in codes]
    events, windows, conversion_end = conversion_steps(steps)

    # pass 3 with the drivers' clock gated and every cell off the outputs
    idle = conversion(group_map, 0)
    idle.update(map_bits([model_search.OFF] * CELLS))
    events.append((conversion_end, idle))
    clock_end = conversion_end + 2 * CLOCK_PERIOD
    events.append((clock_end + 1e-9, dict(idle, cken=0)))
    decisions = []
    start = clock_end + CLOCK_PERIOD
    for pair in pairs:
        for cala, calb in ((pair.cala, pair.calb), (pair.calb, pair.cala)):
            events += decision_events(start, cala, calb)
            decisions.append(start + READ_AT)
            start += DECISION
    stop = start

    time, (current, q_voltage) = run_pass(folder, header, netlist, events, stop, ["i(vmeasp)", "v(q)"], 2,
                                          clock_pulses(clock_end))
    readings = read_elements(time, current, windows)
    idle_current = readings[0]
    cells = dict(zip(kept, measure.element_currents(idle_current, readings[1:1 + len(kept)])))
    lsb = measure.element_currents(idle_current, readings[1 + len(kept):1 + len(kept) + LSB_BITS])
    staircase = readings[1 + len(kept) + LSB_BITS:]
    answers = [int(np.interp(moment, time, q_voltage) > 0.5 * float(os.environ["SIGNOFF_VDD"]))
               for moment in decisions]
    return idle_current, cells, lsb, codes, staircase, answers


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    compile_code_map(folder)

    # pass 1, unit currents for the search
    unit_currents = pass_one(folder / "pass1", header, netlist)
    currents_ua = [current * 1e6 for current in unit_currents]

    # search on the model's decisions, then the RTL on the same decisions
    decide = model_search.comparator(seed, **model_search.DESIGN_TARGET)
    result = model_search.search(currents_ua, decide)
    model_search.write_transcript(folder / "transcript.txt", result.transcript)
    group_map = rtl_search(folder / "transcript.txt", result.group_map, folder / "rtl")
    pairs = measure.firm_pairs(result.transcript)

    # passes 1b, 2 and 3 on the same netlist
    idle, cells, lsb, codes, staircase, answers = pass_two(folder / "pass2", header, netlist, group_map, pairs)
    cell_currents = [cells.get(cell, 0.0) for cell in range(CELLS)]
    predicted = transfer_curve(codes, group_map, idle, cell_currents, lsb)
    agree, lsb_size = measure.agreement_lsb(staircase, predicted)

    # transistor comparator against the model on the firm pairs
    pair_errors = 0
    for index, pair in enumerate(pairs):
        answer = measure.decode(answers[2 * index], answers[2 * index + 1])
        pair_errors += int(answer != pair.answer)

    with open(folder / "map.txt", "w") as handle:
        handle.write(" ".join(str(code) for code in group_map) + "\n")
    np.savetxt(folder / "staircase.txt", np.column_stack([codes, staircase, predicted]),
               header="code measured_a predicted_a")
    print("map: " + " ".join(model_search.GROUP_NAMES.get(code, "off") for code in group_map))
    print(f"lsb_ua = {lsb_size * 1e6:.6f}")
    print(f"full_scale_ratio = {(staircase[-1] - staircase[0]) / (predicted[-1] - predicted[0]):.7f}")
    print(f"pair_errors = {pair_errors}")
    print(f"agree_lsb = {agree:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
