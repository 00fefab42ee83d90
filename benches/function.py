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
from model.transfer import code_map_outputs, transfer_curve  # noqa: E402
from rtl_search import rtl_search  # noqa: E402

CELLS = 36
LSB_BITS = 5
# The clock pulses once for each code, because the passes read static currents; the settle
# and power decks run the converter at 100 MHz.
CLOCK_PERIOD = 30e-9
CLOCK_DELAY = 2.5e-9

# The first state is clocked in at once and the clock then rests for 2.5 us, because the bias
# filters need about 13 time constants to settle to 10 ppm.
LOAD_AT = 1e-9
FIRST_STEP = 2.5e-6

# Pass 1 only feeds the search, so it reads each cell after 30 ns at a looser tolerance. Passes 1b
# and 2 hold each code for 200 ns and average its last 50 ns, because the cells recover from a
# switching step with a tail of about 50 ns, and they tighten reltol to 3e-6, because at 1e-5 the
# bias lines are solved only to about 9 uV and a reading scatters by about 100 ppm.
SEARCH_TIMING = dict(step=30e-9, window=10e-9, reltol=1e-4)
LINEARITY_TIMING = dict(step=200e-9, window=50e-9, reltol=3e-6)
DECISION_TIMING = dict(step=30e-9, window=10e-9, reltol=1e-4)

# comparator decision timing from the start of a decision; reset covers the mirror's recovery
# from the previous pair, and CHOP swaps the mirror for the middle half of the integration
DECISION = 1.0e-6
RESET_END = 0.40e-6
CHOP_ON = RESET_END + 125e-9
CHOP_OFF = RESET_END + 375e-9
LATCH_AT = RESET_END + 500e-9
READ_AT = LATCH_AT + 30e-9
LATCH_END = LATCH_AT + 60e-9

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


def clock_source(rising_edges, vdd):
    points = [(0.0, 0.0)]
    for edge in rising_edges:
        points += [(edge, 0.0), (edge + 100e-12, vdd),
                   (edge + CLOCK_PERIOD / 2, vdd), (edge + CLOCK_PERIOD / 2 + 100e-12, 0.0)]
    return "VCLK clk_source 0 pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


def circuit(rising_edges, vdd):
    return "\n".join([
        "* supplies and reference",
        "VAVDD avdd 0 {vdd}",
        "VDVDD dvdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "",
        "* clock pin through the source impedance",
        clock_source(rising_edges, vdd),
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
        "* comparator output load",
        "CQ q 0 5f",
        "CQB qb 0 5f",
        "",
        "* converter",
        "Xcore iref clk cken " + bus("d", CELLS) + " " + bus("en", CELLS) + " " + bus("lsb", LSB_BITS)
        + " " + bus("ca", CELLS) + " " + bus("cb", CELLS)
        + " cmpclk cmprst chop pd q qb outp outn avdd 0 dvdd 0 dac_core",
        "",
        "* logic pins, each driven through a cell's output resistance",
    ] + [f"R_{name} b_{name} {name} 500" for name in LOGIC_OUTPUTS + PIN_BITS]) + "\n"


def cosimulated_logic():
    return "\n".join([
        "* digital stimulus",
        '.model stimulus_source d_source(input_file="stimulus.txt")',
        "Astimulus [" + " ".join(f"s_{name}" for name in STIMULUS_BITS) + "] stimulus_source",
        "",
        "* code_map in Icarus, launched on the rising clock edge",
        ".model clock_sense adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)",
        '.model code_map_model d_cosim simulation="ivlng" sim_args=["code_map_cosim.vvp"]',
        "Aclock_sense [clk] [s_clk] clock_sense",
        "Acode_map [s_clk " + " ".join(f"s_{name}" for name in STIMULUS_BITS[3 * CELLS:3 * CELLS + 10])
        + " " + " ".join(f"s_{name}" for name in STIMULUS_BITS[:3 * CELLS]) + "] ["
        + " ".join(f"s_{name}" for name in LOGIC_OUTPUTS) + "] code_map_model",
        "",
        "* logic outputs with real edges",
        ".model logic_pin dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "Alogic_pins [" + " ".join(f"s_{name}" for name in LOGIC_OUTPUTS + PIN_BITS) + "] ["
        + " ".join(f"b_{name}" for name in LOGIC_OUTPUTS + PIN_BITS) + "] logic_pin",
    ]) + "\n"


# Passes that only read static levels take code_map's outputs from the model as PWL sources,
# because any XSPICE device makes ngspice lower trtol to 1 and doubles the cost of each edge.
def modelled_logic(events, vdd):
    levels = {name: [] for name in LOGIC_OUTPUTS + PIN_BITS}
    edges = rising_edges(events)
    for time, values in events:
        for name in PIN_BITS:
            levels[name].append((time, values.get(name, 0)))

        # code_map's registers move only on a clock edge
        later = [edge for edge in edges if edge > time]
        if not later:
            continue
        data, enable, lsb = code_map_outputs(values["group_map"], values["code"])
        launch = later[0] + 10e-12
        outputs = {f"d{cell}": (data >> cell) & 1 for cell in range(CELLS)}
        outputs.update({f"en{cell}": (enable >> cell) & 1 for cell in range(CELLS)})
        outputs.update({f"lsb{bit}": (lsb >> bit) & 1 for bit in range(LSB_BITS)})
        for name, level in outputs.items():
            levels[name].append((launch, level))
    lines = []
    for name, changes in levels.items():
        points = [(0.0, changes[0][1])]
        for time, level in changes[1:]:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + 100e-12, level)]
        if len(points) == 1:
            lines.append(f"V_{name} b_{name} 0 {points[0][1] * vdd:g}")
        else:
            pairs = " ".join(f"{time:.4e} {level * vdd:g}" for time, level in points)
            lines.append(f"V_{name} b_{name} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def deck(header, netlist, stop, saves, reltol):
    return "\n".join([
        "function bench pass",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dac_core.spice'}",
        ".include circuit.sp",
        ".include logic.sp",
        f".options reltol={reltol:g} abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass=1",
        ".control",
        "save " + " ".join(saves),
        f"tran 1n {stop:.6g} 0 4n",
        "wrdata record.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def state_bits(state):
    bits = {name: state.get(name, 0) for name in PIN_BITS}
    word = model_search.map_word(state["group_map"])
    bits.update({f"map{bit}": (word >> bit) & 1 for bit in range(3 * CELLS)})
    bits.update({f"code{bit}": (state["code"] >> bit) & 1 for bit in range(10)})
    return bits


def write_stimulus(path, events):
    rows = [(0.0, {name: 0 for name in STIMULUS_BITS})] + [(time, state_bits(state)) for time, state in events]
    lines = [f"{time:.6e} " + " ".join("1s" if bits[name] else "0s" for name in STIMULUS_BITS)
             for time, bits in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def conversion(group_map, code):
    return {"group_map": group_map, "code": code, "cken": 1, "pd": 1, "cmprst": 1}


# each reading ends just before the clock edge that captures the next code
def conversion_steps(steps, timing):
    step = timing["step"]
    end = step + CLOCK_DELAY + CLOCK_PERIOD / 2 - 0.2e-9
    events = [(LOAD_AT, conversion(*steps[0]))]
    events += [(FIRST_STEP + index * step, conversion(group_map, code))
               for index, (group_map, code) in enumerate(steps)]
    windows = [(FIRST_STEP + index * step + end - timing["window"], FIRST_STEP + index * step + end)
               for index in range(len(steps))]
    return events, windows, FIRST_STEP + len(steps) * step + end


# one clock pulse for each conversion event, none while the comparator decides
def rising_edges(events):
    return sorted({time + CLOCK_DELAY for time, state in events if state.get("cken")})


def prepare_pass(folder, header, netlist, events, stop, saves, timing, cosimulated):
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.sp").write_text(circuit(rising_edges(events), vdd))
    if cosimulated:
        shutil.copyfile(folder.parent / "code_map_cosim.vvp", folder / "code_map_cosim.vvp")
        write_stimulus(folder / "stimulus.txt", events)
        (folder / "logic.sp").write_text(cosimulated_logic())
    else:
        (folder / "logic.sp").write_text(modelled_logic(events, vdd))
    (folder / "pass.sp").write_text(deck(header, netlist, stop, saves, timing["reltol"]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    log = open(folder / "pass.log", "w")
    return subprocess.Popen(["ngspice", "-b", "pass.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_pass(folder, process, columns):
    if process.wait() != 0:
        raise BenchError(f"ngspice stopped with code {process.returncode} in {folder}, see pass.log")
    if not (folder / "record.txt").exists():
        raise BenchError(f"ngspice wrote no record in {folder}, see pass.log")
    data = measure.read_table(folder / "record.txt", 2 * columns)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def compile_code_map(folder):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is missing")
    command = ["iverilog", "-g2012", "-o", str(folder / "code_map_cosim.vvp"),
               str(ROOT / "rtl" / "code_map.sv"), str(ROOT / "tb" / "code_map_cosim.sv")]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"code_map does not compile:\n{run.stderr}")


def read_elements(time, current, windows):
    return [measure.window_average(time, current, start, stop) for start, stop in windows]


def single_cell_map(cell):
    group_map = [model_search.G2] * CELLS
    group_map[cell] = model_search.G1
    return group_map


def pass_one(folder, header, netlist):
    # each cell alone on OUTP with every other cell conducting to OUTN
    steps = [([model_search.G2] * CELLS, 0)] + [(single_cell_map(cell), 32) for cell in range(CELLS)]
    events, windows, stop = conversion_steps(steps, SEARCH_TIMING)
    process = prepare_pass(folder, header, netlist, events, stop, ["i(vmeasp)"], SEARCH_TIMING, cosimulated=False)
    time, (current,) = finish_pass(folder, process, 1)
    readings = read_elements(time, current, windows)
    return measure.element_currents(readings[0], readings[1:])


# swap the cell with the one in G1, so the rest keeps its place on OUTN at code 32
def kept_cell_map(group_map, cell):
    swapped = list(group_map)
    first = group_map.index(model_search.G1)
    swapped[first], swapped[cell] = group_map[cell], model_search.G1
    return swapped


def decision_events(start, cala, calb):
    base = {"group_map": [model_search.OFF] * CELLS, "code": 0, "cken": 0, "pd": 0, "cmprst": 1}
    base.update({f"ca{cell}": 1 for cell in range(CELLS) if (cala >> cell) & 1})
    base.update({f"cb{cell}": 1 for cell in range(CELLS) if (calb >> cell) & 1})
    released = dict(base, cmprst=0)
    return [
        (start, base),
        (start + RESET_END, released),
        (start + CHOP_ON, dict(released, chop=1)),
        (start + CHOP_OFF, released),
        (start + LATCH_AT, dict(released, cmpclk=1)),
        (start + LATCH_END, released),
    ]


def start_pass_one_b(folder, header, netlist, group_map):
    # kept cells alone and the lsb bits, with the final cells conducting
    kept = [cell for cell in range(CELLS) if group_map[cell] != model_search.OFF]
    steps = [(group_map, 0)] + [(kept_cell_map(group_map, cell), 32) for cell in kept]
    steps += [(group_map, 1 << bit) for bit in range(LSB_BITS)]
    events, windows, stop = conversion_steps(steps, LINEARITY_TIMING)
    process = prepare_pass(folder, header, netlist, events, stop, ["i(vmeasp)"], LINEARITY_TIMING,
                           cosimulated=False)
    return process, kept, windows


def finish_pass_one_b(folder, process, kept, windows):
    time, (current,) = finish_pass(folder, process, 1)
    readings = read_elements(time, current, windows)
    idle = readings[0]
    cells = dict(zip(kept, measure.element_currents(idle, readings[1:1 + len(kept)])))
    lsb = measure.element_currents(idle, readings[1 + len(kept):])
    return idle, cells, lsb


def start_pass_three(folder, header, netlist, pairs):
    # every cell off the outputs, the comparator awake, then the drivers' clock gated and held
    idle = dict(conversion([model_search.OFF] * CELLS, 0), pd=0)
    events = [(LOAD_AT, idle), (LOAD_AT + CLOCK_PERIOD, dict(idle, cken=0))]
    moments = []
    start = FIRST_STEP
    for pair in pairs:
        for cala, calb in ((pair.cala, pair.calb), (pair.calb, pair.cala)):
            events += decision_events(start, cala, calb)
            moments.append(start + READ_AT)
            start += DECISION
    process = prepare_pass(folder, header, netlist, events, start, ["v(q)"], DECISION_TIMING, cosimulated=False)
    return process, moments


def finish_pass_three(folder, process, moments):
    time, (q_voltage,) = finish_pass(folder, process, 1)
    threshold = 0.5 * float(os.environ["SIGNOFF_VDD"])
    return [int(np.interp(moment, time, q_voltage) > threshold) for moment in moments]


def start_pass_two(folder, header, netlist, group_map):
    # the 32-code staircase through code_map
    codes = [33 * k for k in range(32)]
    events, windows, stop = conversion_steps([(group_map, code) for code in codes], LINEARITY_TIMING)
    process = prepare_pass(folder, header, netlist, events, stop, ["i(vmeasp)"], LINEARITY_TIMING,
                           cosimulated=True)
    return process, codes, windows


def finish_pass_two(folder, process, windows):
    time, (current,) = finish_pass(folder, process, 1)
    return read_elements(time, current, windows)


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

    # passes 1b, 2 and 3 on the same netlist, one at a time because each takes 1.5 GB
    idle, cells, lsb = finish_pass_one_b(folder / "pass1b", *start_pass_one_b(folder / "pass1b", header, netlist,
                                                                            group_map))
    process, codes, windows = start_pass_two(folder / "pass2", header, netlist, group_map)
    staircase = finish_pass_two(folder / "pass2", process, windows)
    answers = finish_pass_three(folder / "pass3", *start_pass_three(folder / "pass3", header, netlist, pairs))

    # model prediction from the pass 1b currents
    cell_currents = [cells.get(cell, 0.0) for cell in range(CELLS)]
    predicted = transfer_curve(codes, group_map, idle, cell_currents, lsb)
    agree, lsb_size = measure.agreement_lsb(staircase, predicted)

    # transistor comparator against the model on the firm pairs
    pair_errors = 0
    for index, pair in enumerate(pairs):
        answer = measure.decode(answers[2 * index], answers[2 * index + 1])
        pair_errors += int(answer != pair.answer)

    (folder / "map.txt").write_text(" ".join(model_search.GROUP_NAMES.get(code, "off") for code in group_map) + "\n")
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
