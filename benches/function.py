import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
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
ALL_CELLS = (1 << CELLS) - 1

# The clock pulses once for each code, because the passes read static currents; the settle
# and power decks run the converter at 100 MHz. The drivers take D while the clock is high and
# move their switches on its falling edge.
CLOCK_DELAY = 2.5e-9
CLOCK_HIGH = 15e-9
EDGE = 100e-12

# Every reading keeps clear of the latch edges, because an edge inside a reading lets the
# solver's step around it, not the circuit, set the value.
EDGE_GUARD = 5e-9
READ_GUARD = 6e-9

# Each pass starts from an operating point already in its first state, because the logic sources
# hold that state from time zero, a nodeset puts every driver latch at its first level, and the
# first state is clocked in at once. The clock then rests for 0.5 us before the first step.
LOAD_AT = 1e-9
FIRST_STEP = 0.5e-6

# The staircase pass runs without device bypass, because bypass let the solver keep a device's stale
# current while its bias moved by a few microvolts, and the staircase then scattered by up to 0.14 LSB
# at ss_cold from one step ceiling to another. Without it the readings at 4 ns and 12 ns ceilings
# agree within 2 nA, and at reltol 1e-5 within 10 nA of 3e-6. A step of 16 cells settles to within
# 4 nA in 100 ns at ss_cold, and each code is read 50 ns to 100 ns after the latch edge that sets it,
# within 12 nA of a reading 100 ns later.
#
# The same pass integrates with Gear's second-order rule at trtol 100. Under the trapezoidal rule the
# 2 pF pad on OUTP behind 50 ohm, a 100 ps pole, rang from one 12 ns point to the next and lost only
# 3% a step, which moved a reading by up to 9 nA, and any rise of trtol made the ringing larger. Gear
# damps it at once, so trtol can rise and each edge takes fewer points.
STAIRCASE_TIMING = dict(hold=121e-9, window=50e-9, reltol=1e-5, step=12e-9, bypass=0, method="gear", trtol=100)

# Passes 1 and 3 set xmu to 0.4, because the calibration wires settle in 1.5 ps (5 ohm into 300 fF)
# and the plain trapezoidal rule leaves such a node ringing from one point to the next with almost
# no decay. The line currents then alternated by up to 7.6 uA, and the window average took up to
# 20 nA in pass 1 and 74 nA in pass 3 from where its ends fell between the points.
#
# Pass 1 holds each pair of cells on the lines for 250 ns, because after a pair of single cells
# reached the lines their difference settled within 20 nA in 200 ns. It runs without device bypass,
# because bypass moved both lines together by up to 14 nA from one step ceiling to another. With
# xmu 0.4, a 25 ns ceiling and reltol 3e-5 the readings came within 0.1 nA of a run at 4 ns and
# 1e-5 under the plain rule, read over whole steps.
SEARCH_TIMING = dict(reltol=3e-5, step=25e-9, bypass=0, xmu=0.4)
LINE_HOLD = 250e-9

# Pass 3 reads only differences of a few hundred nA out of 64 uA to 512 uA. It keeps bypass, which
# moves both lines of a pair together, and at reltol 3e-5 every difference came within 0.4 nA of a
# run at 1e-5 under the plain rule, read over whole steps. Icarus runs ahead by up to a whole step
# when ngspice rejects a step over one of the logic's edges, so a breakpoint STEP_MARK after each
# edge ends a step there. The ceiling then rose from 4 ns to 12 ns, and no run at 12 ns logged a time
# reversal.
DECISION_TIMING = dict(reltol=3e-5, step=12e-9, bypass=1, xmu=0.4)
STEP_MARK = 50e-12

# Pass 3 runs cal_sequencer in d_cosim on a 100 MHz clock of its own. The sequencer latches the
# ranking state and rests for 1.55 us, so its first decision starts within SEQUENCER_START, and
# each decision then takes DECISION, back to back.
SEQUENCER_START = 1.6e-6
DECISION = 1.0e-6

# A pair sits on the lines for this long before its reading, because a pair of single cells
# settled within 20 nA in 200 ns in pass 1.
LINE_SETTLE = 0.25e-6

# the calibration lines are read over 100 ns of a reset, where CALA and CALB are joined
LINE_WINDOW = 100e-9
LINE_SAVES = ["v(q)", "@r.xcore.rcala_wire[i]", "@r.xcore.rcalb_wire[i]"]

PIN_BITS = (
    [f"ca{cell}" for cell in reversed(range(CELLS))]
    + [f"cb{cell}" for cell in reversed(range(CELLS))]
    + ["cken", "cmpclk", "cmprst", "chop", "pd"]
)
LOGIC_OUTPUTS = (
    [f"lsb{bit}" for bit in reversed(range(LSB_BITS))]
    + [f"en{cell}" for cell in reversed(range(CELLS))]
    + [f"d{cell}" for cell in reversed(range(CELLS))]
)

# outputs of tb/cal_sequencer_cosim.sv in the order of its ports, each port most significant bit first
SEQUENCER_OUTPUTS = (
    [f"ca{cell}" for cell in reversed(range(CELLS))]
    + [f"cb{cell}" for cell in reversed(range(CELLS))]
    + [f"en{cell}" for cell in reversed(range(CELLS))]
    + [f"d{cell}" for cell in reversed(range(CELLS))]
    + [f"lsb{bit}" for bit in reversed(range(LSB_BITS))]
    + ["clock_pin", "cken_inverted", "cmpclk", "cmprst_inverted", "chop", "pd_inverted"]
)
INVERTED_PINS = ("cken", "cmprst", "pd")


class BenchError(RuntimeError):
    pass


def bus(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


# Times go out at twelve digits and must still rise strictly once read back, because ngspice
# only warns about a PWL time that does not increase and then drops the edge.
def time_text(times):
    texts = [f"{time:.12e}" for time in times]
    values = [float(text) for text in texts]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise BenchError("PWL times do not strictly increase")
    return texts


def pwl(points, scale=1.0):
    texts = time_text([time for time, _ in points])
    return "pwl(" + " ".join(f"{text} {level * scale:g}" for text, (_, level) in zip(texts, points)) + ")"


def clock_points(rising_edges):
    points = [(0.0, 0)]
    for edge in rising_edges:
        points += [(edge, 0), (edge + EDGE, 1), (edge + CLOCK_HIGH, 1), (edge + CLOCK_HIGH + EDGE, 0)]
    return points


def clock_source(rising_edges, vdd):
    return "VCLK clk_source 0 " + pwl(clock_points(rising_edges), vdd)


# Pass 3 gives no clock source here, because its logic drives clk_source.
def circuit(clock):
    return "\n".join([
        "* supplies and reference",
        "VAVDD avdd 0 {vdd}",
        "VDVDD dvdd 0 {vdd}",
        "IREF avdd iref 64u",
        "RIREF iref avdd 10meg",
        "",
        "* clock pin through the source impedance",
    ] + ([clock] if clock else []) + [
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


# code_map's registered outputs after each rising clock edge, as the model gives them
def model_registers(events):
    edges = rising_edges(events)
    registers = {}
    for time, state in events:
        later = [edge for edge in edges if edge > time]
        if later and "group_map" in state:
            registers[later[0]] = code_map_outputs(state["group_map"], state["code"])
    return sorted(registers.items())


REPLAY_BENCH = """`timescale 1ps/1ps
module code_map_replay;
  logic clk = 1'b0;
  logic [9:0] code = 10'd0;
  logic [107:0] group_map = 108'd0;
  logic [35:0] d;
  logic [35:0] en;
  logic [4:0] lsb;

  code_map core (.clk(clk), .rst_n(1'b1), .code(code), .group_map(group_map), .d(d), .en(en), .lsb(lsb));

  always @(posedge clk) $strobe("outputs %0t %h %h %h", $time, d, en, lsb);

  initial begin
{steps}
    #1 $finish;
  end
endmodule
"""


def picoseconds(time):
    count = round(time * 1e12)
    if abs(count - time * 1e12) > 1e-3:
        raise BenchError(f"the time {time!r} s lies off the picosecond grid of the code_map replay")
    return count


# code_map's registered outputs after each rising clock edge, from the RTL run in Icarus on the
# pass's own inputs and clock edges
def replay_code_map(folder, events):
    timed = [(time, f"group_map = 108'h{model_search.map_word(state['group_map']):027x}; code = 10'd{state['code']};")
             for time, state in events if "group_map" in state]
    edges = rising_edges(events)
    timed += [(edge, "clk = 1'b1;") for edge in edges] + [(edge + CLOCK_HIGH, "clk = 1'b0;") for edge in edges]
    steps = []
    now = 0
    for time, statement in sorted(timed, key=lambda item: item[0]):
        moment = picoseconds(time)
        steps.append(f"    #{moment - now} {statement}")
        now = moment
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "code_map_replay.sv").write_text(REPLAY_BENCH.replace("{steps}", "\n".join(steps)))

    # compile and run
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "code_map_replay", "-o", "code_map_replay.vvp",
                               str(ROOT / "rtl" / "code_map.sv"), "code_map_replay.sv"],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the code_map replay does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", "code_map_replay.vvp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the code_map replay stopped with code {run.returncode}:\n{run.stderr}")

    # one line of outputs for each rising edge
    registers = []
    for line in run.stdout.splitlines():
        fields = line.split()
        if not fields or fields[0] != "outputs":
            continue
        try:
            moment, data, enable, lsb = int(fields[1]), int(fields[2], 16), int(fields[3], 16), int(fields[4], 16)
        except (IndexError, ValueError):
            raise BenchError(f"the code_map replay printed an unknown or garbled output: {line}") from None
        registers.append((moment * 1e-12, (data, enable, lsb)))
    if [picoseconds(edge) for edge in edges] != [picoseconds(edge) for edge, _ in registers]:
        raise BenchError(f"the code_map replay printed {len(registers)} outputs for {len(edges)} clock edges")
    return registers


# Level changes of every logic pin. code_map's registers move on the rising clock edge's own PWL
# corners, because each further corner restarts the solver at a picosecond step and costs about
# eight points an edge at reltol 3e-6. An enable mask drives EN past the registers while the
# clock rests.
def logic_changes(events, registers):
    changes = {name: [] for name in LOGIC_OUTPUTS + PIN_BITS}
    for time, state in events:
        for name in PIN_BITS:
            changes[name].append((time, state.get(name, 0)))

        # enables during a decision
        if "enable" in state:
            for cell in range(CELLS):
                changes[f"en{cell}"].append((time, (state["enable"] >> cell) & 1))

    # code_map's registers
    for edge, (data, enable, lsb) in registers:
        for cell in range(CELLS):
            changes[f"d{cell}"].append((edge, (data >> cell) & 1))
            changes[f"en{cell}"].append((edge, (enable >> cell) & 1))
        for bit in range(LSB_BITS):
            changes[f"lsb{bit}"].append((edge, (lsb >> bit) & 1))
    return {name: sorted(values, key=lambda change: change[0]) for name, values in changes.items()}


# The passes take code_map's outputs as PWL sources, because any XSPICE device makes ngspice
# lower trtol to 1 and doubles the cost of each edge.
def logic_sources(events, registers, vdd):
    lines = []
    for name, changes in logic_changes(events, registers).items():
        if not changes:
            raise BenchError(f"no event sets the logic pin {name}")
        points = [(0.0, changes[0][1])]
        for time, level in changes[1:]:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        if len(points) == 1:
            lines.append(f"V_{name} b_{name} 0 {points[0][1] * vdd:g}")
        else:
            lines.append(f"V_{name} b_{name} 0 " + pwl(points, vdd))
    return "\n".join(lines) + "\n"


# The operating point leaves each driver's master latch wherever Newton lands, which once put
# every cell on OUTP, so the first clock edge swung the whole array and kicked VBC by 3 mV. That
# kick took 2.5 us to die away through the bias filters, so a nodeset starts each master latch at
# the data level that the logic sources hold from time zero.
def latch_nodesets(events, registers, vdd):
    changes = logic_changes(events, registers)
    return first_level_nodesets({pin: values[0][1] for pin, values in changes.items()}, vdd)


def first_level_nodesets(first_levels, vdd):
    drivers = [(f"xdrv{cell}", f"d{cell}") for cell in range(CELLS)]
    drivers += [(f"xldrv{bit}", f"lsb{bit}") for bit in range(LSB_BITS)]
    lines = []
    for instance, pin in drivers:
        level = first_levels[pin]
        lines.append(f".nodeset v(xcore.{instance}.m1)={level * vdd:g} v(xcore.{instance}.m2)={(1 - level) * vdd:g}")
    return "\n".join(lines) + "\n"


def deck(header, netlist, stop, saves, timing):
    return "\n".join([
        "function bench pass",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dac_core.spice'}",
        ".include circuit.sp",
        ".include logic.sp",
        f".options reltol={timing['reltol']:g} abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass={timing['bypass']}"
        + "".join(f" {name}={timing[name]}" for name in ("method", "trtol", "xmu") if name in timing),
        ".control",
        "save " + " ".join(saves),
        f"tran 1n {stop:.12e} 0 {timing['step']:g}",
        "wrdata record.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def conversion(group_map, code):
    return {"group_map": group_map, "code": code, "cken": 1, "pd": 1, "cmprst": 1}


# Each code is clocked in one hold after the one before, and its reading ends a guard before the
# rising edge that takes the next code, so no edge falls inside a reading.
def conversion_steps(steps, timing):
    hold = timing["hold"]
    events = [(LOAD_AT, conversion(*steps[0]))]
    events += [(FIRST_STEP + index * hold, conversion(group_map, code))
               for index, (group_map, code) in enumerate(steps)]
    ends = [FIRST_STEP + (index + 1) * hold + CLOCK_DELAY - READ_GUARD for index in range(len(steps))]
    windows = [(end - timing["window"], end) for end in ends]
    return events, windows, ends[-1] + 1e-9


# one clock pulse for each conversion event, none while the comparator decides
def rising_edges(events):
    return sorted({time + CLOCK_DELAY for time, state in events if state.get("cken")})


def latch_edges(events):
    edges = [edge for rising in rising_edges(events) for edge in (rising, rising + CLOCK_HIGH)]
    levels = [(time, state.get("cmpclk", 0)) for time, state in events]
    edges += [time for (_, before), (time, after) in zip(levels, levels[1:]) if after != before]
    return sorted(edges)


# The passes run without a warning at every corner, so any line that warns, reports an error or
# carries a message from an XSPICE device fails its pass.
def warning_lines(text):
    return [line for line in text.splitlines()
            if any(word in line.lower() for word in ("warning", "error", "message:"))]


SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def prepare_pass(folder, header, netlist, events, stop, saves, timing, registers):
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = logic_sources(events, registers, vdd) + latch_nodesets(events, registers, vdd)
    return launch_pass(folder, header, netlist, clock_source(rising_edges(events), vdd), logic, stop, saves,
                       timing, SPICE_INIT)


def launch_pass(folder, header, netlist, clock, logic, stop, saves, timing, spice_init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.txt").unlink(missing_ok=True)
    (folder / "circuit.sp").write_text(circuit(clock))
    (folder / "logic.sp").write_text(logic)
    (folder / "pass.sp").write_text(deck(header, netlist, stop, saves, timing))
    (folder / ".spiceinit").write_text(spice_init)
    log = open(folder / "pass.log", "w")
    return subprocess.Popen(["ngspice", "-b", "pass.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_pass(folder, process, columns, clear_expected=lambda text: text):
    if process.wait() != 0:
        raise BenchError(f"ngspice stopped with code {process.returncode} in {folder}, see pass.log")
    warnings = warning_lines(clear_expected((folder / "pass.log").read_text(errors="replace")))
    if warnings:
        raise BenchError(f"ngspice warned in {folder}: " + "; ".join(warnings[:5]))
    if not (folder / "record.txt").exists():
        raise BenchError(f"ngspice wrote no record in {folder}, see pass.log")
    data = measure.read_table(folder / "record.txt", 2 * columns)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_elements(time, current, windows, edges):
    for start, stop in windows:
        measure.check_clear_of_edges(start, stop, edges, EDGE_GUARD)
    return [measure.window_average(time, current, start, stop) for start, stop in windows]


# Pass 1 reads the cells two at a time on CALA and CALB, with the comparator held in reset so the
# lines sit joined and every other cell conducting into OUTN. The search then ranks the currents
# its comparator sees, and no driver is clocked once the ranking state is latched.
def line_schedule():
    events = ranking_events(1, 2)
    windows = []
    for index in range(CELLS // 2):
        start = FIRST_STEP + index * LINE_HOLD
        events.append((start, selection(1 << (2 * index), 1 << (2 * index + 1))))
        windows.append((start + LINE_HOLD - READ_GUARD - LINE_WINDOW, start + LINE_HOLD - READ_GUARD))
    return events, windows, FIRST_STEP + CELLS // 2 * LINE_HOLD


def line_currents(time, cala_wire, calb_wire, windows, edges):
    currents = []
    for start, stop in windows:
        measure.check_clear_of_edges(start, stop, edges, EDGE_GUARD)
        currents.append((measure.drawn_current(measure.window_average(time, cala_wire, start, stop)),
                         measure.drawn_current(measure.window_average(time, calb_wire, start, stop))))
    return currents


def pass_one(folder, header, netlist):
    events, windows, stop = line_schedule()
    process = prepare_pass(folder, header, netlist, events, stop, LINE_SAVES[1:], SEARCH_TIMING,
                           model_registers(events))
    time, (cala_wire, calb_wire) = finish_pass(folder, process, 2)
    return [current for pair in line_currents(time, cala_wire, calb_wire, windows, latch_edges(events))
            for current in pair]


# swap the cell with the one in G1, so the rest keeps its place on OUTN at code 32
def kept_cell_map(group_map, cell):
    swapped = list(group_map)
    first = group_map.index(model_search.G1)
    swapped[first], swapped[cell] = group_map[cell], model_search.G1
    return swapped


@dataclass(frozen=True)
class StaircaseSchedule:
    kept: list
    codes: list
    events: list
    windows: list
    stop: float
    staircase_start: float

    @property
    def cell_windows(self):
        return self.windows[:-len(self.codes)]


# One run reads the cells and then the staircase, so the parse, the operating point and the rest
# before the first step are paid once. Idle comes first, then each kept cell alone at code 32 with
# the final cells conducting and each LSB bit, then the 32-code staircase.
def staircase_schedule(group_map):
    kept = [cell for cell in range(CELLS) if group_map[cell] != model_search.OFF]
    steps = [(group_map, 0)] + [(kept_cell_map(group_map, cell), 32) for cell in kept]
    steps += [(group_map, 1 << bit) for bit in range(LSB_BITS)]
    codes = [33 * k for k in range(32)]
    steps += [(group_map, code) for code in codes]
    events, windows, stop = conversion_steps(steps, STAIRCASE_TIMING)

    # the load event comes first, so the first staircase code is event len(steps) - len(codes) + 1
    staircase_start = events[len(steps) - len(codes) + 1][0]
    return StaircaseSchedule(kept, codes, events, windows, stop, staircase_start)


# The cell readings take code_map's registers from the model, and the staircase takes those of the
# RTL, which Icarus runs over the whole pass.
def staircase_registers(folder, schedule):
    start = schedule.staircase_start
    modelled = [(edge, outputs) for edge, outputs in model_registers(schedule.events) if edge < start]
    replayed = [(edge, outputs) for edge, outputs in replay_code_map(folder, schedule.events) if edge > start]
    registers = modelled + replayed
    if len(registers) != len(rising_edges(schedule.events)):
        raise BenchError(f"the staircase pass holds {len(registers)} registered states for "
                         f"{len(rising_edges(schedule.events))} clock edges")
    return registers


def start_staircase_pass(folder, header, netlist, group_map):
    schedule = staircase_schedule(group_map)
    process = prepare_pass(folder, header, netlist, schedule.events, schedule.stop, ["i(vmeasp)"], STAIRCASE_TIMING,
                           staircase_registers(folder, schedule))
    return process, schedule


def finish_staircase_pass(folder, process, schedule):
    time, (current,) = finish_pass(folder, process, 1)
    readings = read_elements(time, current, schedule.windows, latch_edges(schedule.events))

    # idle, the kept cells and the bits, then the staircase
    idle = readings[0]
    cells = dict(zip(schedule.kept, measure.element_currents(idle, readings[1:1 + len(schedule.kept)])))
    lsb = measure.element_currents(idle, readings[1 + len(schedule.kept):len(schedule.cell_windows)])
    return idle, cells, lsb, readings[len(schedule.cell_windows):]


# the groups under comparison leave OUTN for CALA and CALB, every other cell stays enabled
def line_pins(cala, calb):
    pins = {f"ca{cell}": 1 for cell in range(CELLS) if (cala >> cell) & 1}
    pins.update({f"cb{cell}": 1 for cell in range(CELLS) if (calb >> cell) & 1})
    return pins


# the groups under comparison leave OUTN for CALA and CALB, every other cell stays enabled
def selection(cala, calb):
    return {"cken": 0, "pd": 0, "cmprst": 1, "enable": ALL_CELLS & ~(cala | calb), **line_pins(cala, calb)}


# In the ranking state every cell is enabled with D low and conducts into OUTN, as in operation,
# and only the cells on the lines leave it for CALA or CALB. The ranking state is latched while the
# clock still runs, and CKEN falls only once the drivers have taken it, so the gated clock never
# cuts a pulse. The first pair sits on the lines from time zero, because with empty lines at the
# operating point the first readings moved by up to 85 nA over 1.5 us.
def ranking_events(cala, calb):
    ranking_map = [model_search.OFF if ((cala | calb) >> cell) & 1 else model_search.G16 for cell in range(CELLS)]
    ranking = dict(conversion(ranking_map, 0), pd=0, **line_pins(cala, calb))
    return [(LOAD_AT, ranking), (LOAD_AT + CLOCK_DELAY + CLOCK_HIGH + 10e-9, dict(ranking, cken=0))]


# each pair in both orders, the pair's own order first
def sequencer_requests(pairs):
    return [order for pair in pairs for order in ((pair.cala, pair.calb), (pair.calb, pair.cala))]


def compile_sequencer(folder, top="cal_sequencer_cosim", output="sequencer.vvp"):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is missing")
    sources = [ROOT / "rtl" / "cal_sequencer.sv", ROOT / "rtl" / "code_map.sv", ROOT / "tb" / "cal_sequencer_cosim.sv"]
    if top != "cal_sequencer_cosim":
        sources.append(ROOT / "tb" / f"{top}.sv")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", output] + [str(source) for source in sources],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"the sequencer wrapper does not compile cleanly:\n{compiled.stderr}")


# The logic's timing does not depend on its answers, so the wrapper run alone in Icarus gives every
# time at which an output of the logic moves in pass 3.
def sequencer_edges(folder, stop):
    preview = folder / "preview"
    preview.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "requests.txt", preview / "requests.txt")
    compile_sequencer(preview, "cal_sequencer_preview", "preview.vvp")
    run = subprocess.run(["vvp", "-n", "preview.vvp", f"+stop={picoseconds(stop)}"], cwd=preview, capture_output=True,
                         text=True)
    if run.returncode != 0 or "error" in run.stdout.lower() or run.stderr.strip():
        raise BenchError(f"the sequencer preview failed:\n{run.stdout}{run.stderr}")

    # one line for each time that an output moves
    moments = set()
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            if len(fields) != 2 or not fields[1].isdigit():
                raise BenchError(f"the sequencer preview printed a garbled edge: {line}")
            moments.add(int(fields[1]))
    return [moment * 1e-12 for moment in sorted(moments) if moment > 0]


# d_cosim sends an output at once when the analog step ends within its 100 ps delay of the logic's
# edge, and otherwise rejects the step back to the edge, where a failed shorter step lets Icarus run
# ahead of ngspice by up to the step. A breakpoint 50 ps after each edge ends a step there. The
# source drives only its own resistor.
def step_marks(edges):
    points = [(0.0, 0)] + [(edge + STEP_MARK, (index + 1) % 2) for index, edge in enumerate(edges)]
    return "\n".join([
        "* breakpoints just after the logic's edges",
        "VMARK step_marks 0 " + pwl(points),
        "RMARK step_marks 0 1k",
        "",
    ])


# The logic drives every pin through a bridge with 100 ps edges into the same 500 ohm as the other
# passes, and reads Q through a bridge whose middle third gives an unknown answer.
def sequencer_logic(vdd):
    pins = [name for name in SEQUENCER_OUTPUTS if name != "clock_pin" and not name.endswith("_inverted")]
    pins += list(INVERTED_PINS)
    return "\n".join([
        "* cal_sequencer and code_map in Icarus",
        '.model sequencer_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=100p',
        "Asequencer [s_q] [" + " ".join(f"s_{name}" for name in SEQUENCER_OUTPUTS) + "] sequencer_logic",
        "",
        "* comparator answer into the logic",
        f".model answer_bridge adc_bridge(in_low={0.25 * vdd:g} in_high={0.75 * vdd:g} "
        "rise_delay=100p fall_delay=100p)",
        "Aanswer [q] [s_q] answer_bridge",
        "",
        "* pins high in reset, sent inverted",
        ".model pin_inverter d_inverter(rise_delay=100p fall_delay=100p)",
    ] + [f"Ainvert_{name} s_{name}_inverted s_{name} pin_inverter" for name in INVERTED_PINS] + [
        "",
        "* logic pins and the clock source",
        f".model logic_pin dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        "Apins [" + " ".join(f"s_{name}" for name in pins + ["clock_pin"]) + "] ["
        + " ".join([f"b_{name}" for name in pins] + ["clk_source"]) + "] logic_pin",
        "",
    ])


def pass_three_stop(requests):
    return SEQUENCER_START + len(requests) * DECISION


# code_map's reset holds every D and L low, so each master latch starts low
def start_pass_three(folder, header, netlist, pairs):
    vdd = float(os.environ["SIGNOFF_VDD"])
    requests = sequencer_requests(pairs)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequencer.txt").unlink(missing_ok=True)
    (folder / "requests.txt").write_text("".join(f"{cala:09x} {calb:09x}\n" for cala, calb in requests))
    compile_sequencer(folder)
    logic = (sequencer_logic(vdd) + step_marks(sequencer_edges(folder, pass_three_stop(requests)))
             + first_level_nodesets(dict.fromkeys(LOGIC_OUTPUTS, 0), vdd))

    # Any XSPICE device lowers trtol from 7 to 1 and doubles the points, so xtrtol restores the
    # truncation tolerance of the other passes.
    process = launch_pass(folder, header, netlist, "", logic, pass_three_stop(requests), LINE_SAVES, DECISION_TIMING,
                          SPICE_INIT + "set xtrtol=7\n")
    return process, requests


@dataclass(frozen=True)
class Decision:
    cala: int
    calb: int
    select: float
    release: float
    latch: float
    read: float
    answer: int


# The wrapper writes one line for each pin edge and answer: the kind, the time in picoseconds,
# then the level, the two masks, or the two masks and the answer.
RECORD_FIELDS = {"clock": 1, "select": 2, "reset": 1, "latch": 1, "answer": 3}


def record_lines(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read the sequencer record: {error}") from error
    lines = []
    previous = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if not fields or fields[0] not in RECORD_FIELDS or len(fields) != 2 + RECORD_FIELDS[fields[0]]:
                raise ValueError
            moment = int(fields[1])
            values = [int(field, 16) for field in fields[2:]]
        except ValueError:
            raise measure.MeasurementError(f"line {number} of the sequencer record is garbled: {line!r}") from None
        if fields[0] != "select" and values[-1] not in (0, 1):
            raise measure.MeasurementError(f"line {number} of the sequencer record holds no level: {line!r}")
        if moment < previous:
            raise measure.MeasurementError(f"the sequencer record runs backwards at line {number}")
        previous = moment
        lines.append((fields[0], moment / 1e12, values))
    return lines


# Each answer must follow its own pair's selection, reset release and latch edge, and be read
# inside the latch pulse clear of both its edges, and the answers must come in the order asked.
def read_sequencer_record(path, requests):
    edges = []
    decisions = []
    pair = select = release = latch = answered = None
    for kind, moment, values in record_lines(path):
        if kind in ("clock", "latch"):
            edges.append(moment)
        if kind == "select":
            pair, select, release, latch = tuple(values), moment, None, None
        elif kind == "reset" and values == [0] and select is not None:
            release = moment
        elif kind == "latch" and values == [1]:
            latch = moment
        elif kind == "latch":
            if answered is not None:
                if moment - answered.read < EDGE_GUARD:
                    raise measure.MeasurementError(f"the sequencer read Q at {answered.read:.6g} s, "
                                                   f"within {EDGE_GUARD:.3g} s of the latch falling")
                decisions.append(answered)
            latch = answered = None
        elif kind == "answer":
            if tuple(values[:2]) != pair or None in (select, release, latch) or not select < release < latch:
                raise measure.MeasurementError(f"the sequencer answered at {moment:.6g} s outside a decision")
            if moment - latch < EDGE_GUARD:
                raise measure.MeasurementError(f"the sequencer read Q at {moment:.6g} s, "
                                               f"within {EDGE_GUARD:.3g} s of the latch rising")
            answered = Decision(*pair, select, release, latch, moment, values[2])
    if answered is not None:
        raise measure.MeasurementError("the record ends before the latch of the last answer falls")
    asked = [(decision.cala, decision.calb) for decision in decisions]
    if asked != list(requests):
        raise measure.MeasurementError(f"the sequencer answered {len(asked)} comparisons, not the {len(requests)} "
                                       "asked in their order")
    return sorted(edges), decisions


# each pair read on the lines in reset, after it has settled and before the comparator is released
def decision_windows(decisions):
    windows = []
    for decision in decisions:
        start, stop = decision.release - READ_GUARD - LINE_WINDOW, decision.release - READ_GUARD
        if start < decision.select + LINE_SETTLE:
            raise measure.MeasurementError(f"the pair selected at {decision.select:.6g} s is read before it settles")
        windows.append((start, stop))
    return windows


# Icarus runs ahead of ngspice when ngspice rejects a step that d_cosim has already run the logic
# to, and both the Icarus shim and d_cosim then report the two times. The logic's outputs still
# land at their own times plus the bridge delay, and its only input, Q, is read 30 ns after the
# latch edge, so a reversal shorter than the edge guard is expected. Any other line that warns, and
# any other message from an XSPICE device, fails the pass.
TIME_REVERSALS = (
    re.compile(r"^Error: time reversal \((?P<ahead>\S+)->(?P<behind>\S+)\) in Icarus Shim VPI!\n", re.M),
    re.compile(r"^Instance: asequencer +Message: XSPICE time is behind vtime:\n"
               r"XSPICE +(?P<behind>\S+)\nCosim +(?P<ahead>\S+)\n", re.M),
)


def clear_time_reversals(text):
    def clear(match):
        try:
            ahead, behind = float(match["ahead"]), float(match["behind"])
        except ValueError:
            return match[0]
        return "" if 0 <= ahead - behind < EDGE_GUARD else match[0]

    for pattern in TIME_REVERSALS:
        text = pattern.sub(clear, text)
    return text


# The answers are the sequencer's, and Q read from the record at the same moment must agree.
def finish_pass_three(folder, process, requests):
    time, (q_voltage, cala_wire, calb_wire) = finish_pass(folder, process, 3, clear_time_reversals)
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges, decisions = read_sequencer_record(folder / "sequencer.txt", requests)
    answers = [decision.answer for decision in decisions]
    levels = measure.decisions(time, q_voltage, [decision.read for decision in decisions], vdd, edges, EDGE_GUARD)
    if levels != answers:
        raise measure.MeasurementError(f"the sequencer read {answers} where Q shows {levels}")
    windows = decision_windows(decisions)
    differences = [cala - calb for cala, calb in line_currents(time, cala_wire, calb_wire, windows, edges)]
    return answers, differences


# Each pair is decided in both orders, so its difference is the mean of the first order's and
# the negated second's, and its answer is judged against the sign of that measured difference.
def judge_pairs(pairs, answers, differences):
    if len(answers) != 2 * len(pairs) or len(differences) != 2 * len(pairs):
        raise measure.MeasurementError("pass 3 read a different number of decisions than it ran")
    results = []
    for index, pair in enumerate(pairs):
        measured = (differences[2 * index] - differences[2 * index + 1]) / 2
        answer = measure.decode(answers[2 * index], answers[2 * index + 1])
        results.append(measure.PairResult(pair, measured, answer))
    return results


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff") from None
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # pass 1, unit currents for the search
    cpu = [child_cpu()]
    unit_currents = pass_one(folder / "pass1", header, netlist)
    currents_ua = [current * 1e6 for current in unit_currents]
    cpu.append(child_cpu())

    # search on the model's decisions, then the RTL on the same decisions
    decide = model_search.comparator(seed, **model_search.DESIGN_TARGET)
    result = model_search.search(currents_ua, decide)
    model_search.write_transcript(folder / "transcript.txt", result.transcript)
    group_map = rtl_search(folder / "transcript.txt", result.group_map, folder / "rtl")
    pairs = measure.firm_pairs(result.transcript)
    cpu.append(child_cpu())

    # the staircase pass and pass 3 on the same netlist, one at a time because each takes 1.5 GB
    process, schedule = start_staircase_pass(folder / "staircase", header, netlist, group_map)
    idle, cells, lsb, staircase = finish_staircase_pass(folder / "staircase", process, schedule)
    codes = schedule.codes
    cpu.append(child_cpu())
    answers, differences = finish_pass_three(folder / "pass3", *start_pass_three(folder / "pass3", header, netlist,
                                                                                  pairs))
    cpu.append(child_cpu())

    # model prediction from the cell currents
    cell_currents = [cells.get(cell, 0.0) for cell in range(CELLS)]
    predicted = transfer_curve(codes, group_map, idle, cell_currents, lsb)
    agree, lsb_size = measure.agreement_lsb(staircase, predicted)

    # transistor comparator against the measured differences of the firm pairs
    results = judge_pairs(pairs, answers, differences)

    (folder / "map.txt").write_text(" ".join(model_search.GROUP_NAMES.get(code, "off") for code in group_map) + "\n")
    np.savetxt(folder / "staircase.txt", np.column_stack([codes, staircase, predicted]),
               header="code measured_a predicted_a")
    print("map: " + " ".join(model_search.GROUP_NAMES.get(code, "off") for code in group_map))
    for number, outcome in enumerate(results, start=1):
        print(f"pair{number}_units = {outcome.pair.units}")
        print(f"pair{number}_model_na = {outcome.pair.difference_ua * 1e3:.1f}")
        print(f"pair{number}_measured_na = {outcome.measured * 1e9:.1f}")
        print(f"pair{number}_answer = {outcome.answer}")
    print(f"pair_margin_na = {min(outcome.margin for outcome in results) * 1e9:.1f}")
    for name, start, stop in (("pass1", 0, 1), ("staircase", 2, 3), ("pass3", 3, 4)):
        print(f"{name}_cpu_s = {cpu[stop] - cpu[start]:.1f}")
    print(f"lsb_ua = {lsb_size * 1e6:.6f}")
    print(f"full_scale_ratio = {(staircase[-1] - staircase[0]) / (predicted[-1] - predicted[0]):.7f}")
    print(f"pair_errors = {sum(outcome.error for outcome in results)}")
    print(f"agree_lsb = {agree:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
