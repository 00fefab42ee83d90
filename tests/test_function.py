import re
import subprocess

import numpy as np
import pytest

from benches import function, measure
from model.search import CELLS, G1, G2, G4, G8, G16, OFF
from model.transfer import code_map_outputs, transfer_curve

FIXED_MAP = [G16] * 16 + [G8] * 8 + [G4] * 4 + [G2] * 2 + [G1] + [OFF] * 5
KEPT_MASK = (1 << 31) - 1


def cells_in(group_map, group):
    return sum(1 << cell for cell, code in enumerate(group_map) if code == group)


# code map

def test_code_512_turns_on_exactly_the_g16_cells():
    data, enable, lsb = code_map_outputs(FIXED_MAP, 512)
    assert data == (1 << 16) - 1
    assert enable == KEPT_MASK
    assert lsb == 0


@pytest.mark.parametrize("group, code", [(G1, 32), (G2, 64), (G4, 128), (G8, 256), (G16, 512)])
def test_each_group_follows_its_own_code_bit(group, code):
    data, _, _ = code_map_outputs(FIXED_MAP, code)
    assert data == cells_in(FIXED_MAP, group)


def test_full_code_leaves_the_off_cells_disabled():
    data, enable, lsb = code_map_outputs(FIXED_MAP, 1023)
    assert data == enable == KEPT_MASK
    assert lsb == 31


def test_code_map_follows_a_shuffled_map():
    shuffled = FIXED_MAP[::-1]
    data, enable, _ = code_map_outputs(shuffled, 512 + 1)
    assert data == cells_in(shuffled, G16) == ((1 << 16) - 1) << 20
    assert enable == KEPT_MASK << 5


# transfer curve, with every cell and bit a distinct power of two so each sum names its elements

def test_transfer_curve_known_answers():
    cells = [2.0 ** cell for cell in range(CELLS)]
    lsb = [2.0 ** -(bit + 1) for bit in range(5)]
    idle = 1000.0
    codes = [0, 1, 33, 512, 1023]
    assert transfer_curve(codes, FIXED_MAP, idle, cells, lsb) == [
        idle,
        idle + 0.5,
        idle + 0.5 + 2.0 ** 30,
        idle + sum(cells[:16]),
        idle + sum(cells[:31]) + sum(lsb),
    ]


def test_transfer_curve_leaves_out_the_off_cells():
    cells = [0.0] * 31 + [1.0] * 5
    assert transfer_curve([1023], FIXED_MAP, 0.0, cells, [0.0] * 5) == [0.0]


# PWL and stimulus writers

def pwl_times(text):
    values = text[text.index("pwl(") + 4:text.rindex(")")].split()
    return [float(value) for value in values[0::2]]


def test_pwl_times_past_10_us_stay_exact_and_increasing():
    points = [(0.0, 0)]
    for edge in (12.3456789e-6, 19.9999999e-6, 123.456789012e-6):
        points += [(edge, 0), (edge + 100e-12, 1)]
    times = pwl_times(function.pwl(points, 1.8))
    assert times == pytest.approx([time for time, _ in points], rel=1e-12, abs=0)
    assert np.diff(times)[1::2] == pytest.approx([100e-12] * 3, rel=1e-6)


@pytest.mark.parametrize("points", [
    [(0.0, 0), (1e-6, 0), (1e-6, 1)],
    [(0.0, 0), (2e-6, 0), (1e-6, 1)],
    [(0.0, 0), (20e-6, 0), (20e-6 + 1e-20, 1)],
])
def test_pwl_refuses_times_that_do_not_increase(points):
    with pytest.raises(function.BenchError):
        function.pwl(points, 1.8)


def late_staircase():
    steps = [(FIXED_MAP, 33 * k) for k in range(32)] * 5
    return function.conversion_steps(steps, function.STAIRCASE_TIMING)


def test_modelled_logic_keeps_every_edge_past_10_us():
    events, _, stop = late_staircase()
    assert stop > 15e-6
    text = function.logic_sources(events, function.model_registers(events), 1.8)
    late = 0
    for line in text.splitlines():
        if "pwl(" in line:
            times = pwl_times(line)
            assert all(later > earlier for earlier, later in zip(times, times[1:]))
            late += sum(1 for time in times if time > 10e-6)
    assert late > 100


# pass decks

def deck_options(timing):
    text = function.deck("header.spice", "cells.spice", 1e-6, ["i(vmeasp)"], timing)
    line = next(line for line in text.splitlines() if line.startswith(".options "))
    return dict(word.split("=") for word in line.split()[1:] if "=" in word)


def test_the_staircase_pass_integrates_with_gear():
    options = deck_options(function.STAIRCASE_TIMING)
    assert options["method"] == "gear"
    assert options["trtol"] == "100"
    assert options["bypass"] == "0"
    assert options["reltol"] == "1e-05"


def test_a_timing_without_a_method_keeps_the_default_rule():
    options = deck_options(dict(reltol=1e-5, step=4e-9, bypass=1))
    assert "method" not in options
    assert "trtol" not in options
    assert options["bypass"] == "1"


# code_map's RTL against the model

def test_replayed_code_map_matches_the_model(tmp_path):
    shuffled = FIXED_MAP[::-1]
    steps = [(FIXED_MAP, 512), (FIXED_MAP, 33), (shuffled, 1023), (shuffled, 512), (FIXED_MAP, 0)]
    events, _, _ = function.conversion_steps(steps, function.STAIRCASE_TIMING)
    replayed = function.replay_code_map(tmp_path, events)
    modelled = function.model_registers(events)
    assert [edge for edge, _ in replayed] == pytest.approx([edge for edge, _ in modelled], rel=1e-12)
    assert [outputs for _, outputs in replayed] == [outputs for _, outputs in modelled]
    assert replayed[1][1] == ((1 << 16) - 1, KEPT_MASK, 0)


def test_replay_times_stay_on_the_picosecond_grid():
    assert function.picoseconds(2.5025e-6) == 2502500
    with pytest.raises(function.BenchError):
        function.picoseconds(1.0005e-9)


# driver latches at the operating point

def test_each_master_latch_starts_at_its_first_data_level():
    group_map = FIXED_MAP[::-1]
    code = 512 + 2
    events, _, _ = function.conversion_steps([(group_map, code), (FIXED_MAP, 0)], function.STAIRCASE_TIMING)
    lines = function.latch_nodesets(events, function.model_registers(events), 1.8).splitlines()
    assert len(lines) == CELLS + 5
    data, _, lsb = code_map_outputs(group_map, code)
    assert data != 0 and lsb == 2
    for cell in range(CELLS):
        level = 1.8 if (data >> cell) & 1 else 0
        assert lines[cell] == (f".nodeset v(xcore.xdrv{cell}.m1)={level:g} "
                               f"v(xcore.xdrv{cell}.m2)={1.8 - level:g}")
    assert lines[CELLS + 1] == ".nodeset v(xcore.xldrv1.m1)=1.8 v(xcore.xldrv1.m2)=0"
    assert lines[CELLS] == ".nodeset v(xcore.xldrv0.m1)=0 v(xcore.xldrv0.m2)=1.8"


# reading windows against the latch edges

def test_static_readings_keep_clear_of_every_latch_edge():
    events, windows, _ = late_staircase()
    edges = function.latch_edges(events)
    assert len(edges) == 2 * (len(windows) + 1)
    for start, stop in windows:
        measure.check_clear_of_edges(start, stop, edges, function.EDGE_GUARD)


# the staircase pass, cells first and then the staircase

KEPT = list(range(31))


def test_the_staircase_pass_steps_the_cells_and_then_the_staircase():
    schedule = function.staircase_schedule(FIXED_MAP)
    assert schedule.kept == KEPT
    assert schedule.codes == [33 * k for k in range(32)]
    steps = [(state["group_map"], state["code"]) for _, state in schedule.events[1:]]
    assert steps[0] == (FIXED_MAP, 0)
    for cell, (group_map, code) in zip(KEPT, steps[1:32]):
        assert code == 32
        assert code_map_outputs(group_map, code)[0] == 1 << cell
        assert sorted(group_map) == sorted(FIXED_MAP)
    assert steps[32:37] == [(FIXED_MAP, 1 << bit) for bit in range(5)]
    assert steps[37:] == [(FIXED_MAP, code) for code in schedule.codes]
    assert len(schedule.windows) == len(steps) == 1 + 31 + 5 + 32
    assert len(schedule.cell_windows) == 37


def test_the_staircase_starts_after_the_last_cell_reading():
    schedule = function.staircase_schedule(FIXED_MAP)
    first_edge = schedule.staircase_start + function.CLOCK_DELAY
    assert schedule.staircase_start == schedule.events[38][0]
    assert schedule.cell_windows[-1][1] + function.EDGE_GUARD < first_edge
    assert schedule.windows[37][0] > first_edge + function.EDGE_GUARD
    assert all(earlier[1] < later[0] for earlier, later in zip(schedule.windows, schedule.windows[1:]))
    assert schedule.windows[-1][1] < schedule.stop


def test_every_reading_of_the_staircase_pass_keeps_clear_of_the_latch_edges():
    schedule = function.staircase_schedule(FIXED_MAP[::-1])
    edges = function.latch_edges(schedule.events)
    assert len(edges) == 2 * (len(schedule.windows) + 1)
    for start, stop in schedule.windows:
        measure.check_clear_of_edges(start, stop, edges, function.EDGE_GUARD)


def test_the_cells_take_the_model_and_the_staircase_the_rtl(tmp_path, monkeypatch):
    schedule = function.staircase_schedule(FIXED_MAP)
    edges = function.rising_edges(schedule.events)
    monkeypatch.setattr(function, "replay_code_map", lambda folder, events: [(edge, "rtl") for edge in edges])
    registers = function.staircase_registers(tmp_path, schedule)
    assert [edge for edge, _ in registers] == edges
    modelled = function.model_registers(schedule.events)
    assert registers[:38] == modelled[:38]
    assert [outputs for _, outputs in registers[38:]] == ["rtl"] * 32


def test_a_replay_short_of_an_edge_fails(tmp_path, monkeypatch):
    schedule = function.staircase_schedule(FIXED_MAP)
    edges = function.rising_edges(schedule.events)[:-1]
    monkeypatch.setattr(function, "replay_code_map", lambda folder, events: [(edge, "rtl") for edge in edges])
    with pytest.raises(function.BenchError):
        function.staircase_registers(tmp_path, schedule)


def test_the_replayed_staircase_matches_the_model(tmp_path):
    schedule = function.staircase_schedule(FIXED_MAP[::-1])
    registers = function.staircase_registers(tmp_path, schedule)
    modelled = function.model_registers(schedule.events)
    assert [edge for edge, _ in registers] == pytest.approx([edge for edge, _ in modelled], rel=1e-12)
    assert [outputs for _, outputs in registers] == [outputs for _, outputs in modelled]


# OUTP holds one level from each rising edge to the next, the load edge giving idle: idle at 1 mA, cell k 1 uA times k + 1 above
# it, bit b 10 nA times 2 ** b above it, and each staircase code 2 nA a code above it
def staircase_levels(schedule):
    cells = [(cell + 1) * 1e-6 for cell in range(len(schedule.kept))]
    bits = [10e-9 * 2 ** bit for bit in range(5)]
    return [1e-3] + [1e-3 + step for step in cells + bits] + [1e-3 + 2e-9 * code for code in schedule.codes]


def write_staircase_record(folder, schedule, log="Note: no compatibility mode selected\n"):
    edges = function.rising_edges(schedule.events)
    time = np.arange(0, schedule.stop, 1e-9)
    levels = staircase_levels(schedule)
    levels = np.array([0.0, levels[0]] + levels)
    current = levels[np.searchsorted(edges, time, side="right")]
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "record.txt", np.column_stack([time, current]))
    (folder / "pass.log").write_text(log)


def test_the_staircase_pass_reads_the_cells_and_the_staircase(tmp_path):
    schedule = function.staircase_schedule(FIXED_MAP)
    write_staircase_record(tmp_path / "staircase", schedule)
    idle, cells, lsb, staircase = function.finish_staircase_pass(tmp_path / "staircase", FinishedProcess(), schedule)
    assert idle == pytest.approx(1e-3, rel=1e-12)
    assert sorted(cells) == KEPT
    assert [cells[cell] for cell in KEPT] == pytest.approx([(cell + 1) * 1e-6 for cell in KEPT], abs=1e-15)
    assert lsb == pytest.approx([10e-9 * 2 ** bit for bit in range(5)], abs=1e-15)
    assert staircase == pytest.approx([1e-3 + 2e-9 * code for code in schedule.codes], rel=1e-12)


def test_a_garbled_staircase_record_fails(tmp_path):
    schedule = function.staircase_schedule(FIXED_MAP)
    write_staircase_record(tmp_path / "staircase", schedule)
    record = tmp_path / "staircase" / "record.txt"
    lines = record.read_text().splitlines()
    lines[2000] = lines[2000].split()[0] + " nan"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        function.finish_staircase_pass(tmp_path / "staircase", FinishedProcess(), schedule)
    lines[2000] = lines[2000].split()[0] + " 1.0e-3x"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        function.finish_staircase_pass(tmp_path / "staircase", FinishedProcess(), schedule)


def test_a_staircase_record_that_stops_early_fails(tmp_path):
    schedule = function.staircase_schedule(FIXED_MAP)
    write_staircase_record(tmp_path / "staircase", schedule)
    record = tmp_path / "staircase" / "record.txt"
    last_start = schedule.windows[-1][0]
    kept = [line for line in record.read_text().splitlines() if float(line.split()[0]) < last_start + 20e-9]
    record.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasurementError):
        function.finish_staircase_pass(tmp_path / "staircase", FinishedProcess(), schedule)


def test_a_warning_fails_the_staircase_pass(tmp_path):
    schedule = function.staircase_schedule(FIXED_MAP)
    write_staircase_record(tmp_path / "staircase", schedule, log="Warning: non-increasing PWL time points for V_d3\n")
    with pytest.raises(function.BenchError):
        function.finish_staircase_pass(tmp_path / "staircase", FinishedProcess(), schedule)


def firm_pairs():
    return [measure.Pair(0xff, 0xff00, 8, 2.3, 1), measure.Pair(1 << 3, 1 << 9, 1, -0.62, -1)]


@pytest.mark.parametrize("offset", [0.0, 4e-9, -4.9e-9])
def test_a_read_near_a_latch_edge_fails(offset):
    time = np.linspace(0, 2e-6, 2001)
    q_voltage = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.decisions(time, q_voltage, [1e-6], 1.8, [1e-6 + offset], 5e-9)


def test_a_read_past_the_record_fails():
    time = np.linspace(0, 2e-6, 2001)
    q_voltage = np.full_like(time, 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.decisions(time, q_voltage, [2.1e-6], 1.8, [], 5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.sample_at(time, q_voltage, -1e-9)


# pass 1 on the calibration lines

def test_pass_one_reads_each_cell_once_with_the_rest_enabled():
    events, windows, stop = function.line_schedule()
    selections = [state for _, state in events if "enable" in state]
    assert len(selections) == len(windows) == CELLS // 2
    read = []
    for state in selections:
        on_a = [cell for cell in range(CELLS) if state.get(f"ca{cell}")]
        on_b = [cell for cell in range(CELLS) if state.get(f"cb{cell}")]
        assert len(on_a) == len(on_b) == 1
        assert state["enable"] == function.ALL_CELLS & ~((1 << on_a[0]) | (1 << on_b[0]))
        assert state["cmprst"] == 1 and state["pd"] == 0
        read += on_a + on_b
    assert read == list(range(CELLS))
    assert len(function.rising_edges(events)) == 1
    for start, stop_read in windows:
        measure.check_clear_of_edges(start, stop_read, function.latch_edges(events), function.EDGE_GUARD)
    assert windows[-1][1] < stop


def test_the_first_pair_sits_on_the_lines_from_time_zero():
    events, cala, calb = function.line_schedule()[0], 1, 2
    changes = function.logic_changes(events, function.model_registers(events))
    for cell in range(CELLS):
        on_a, on_b = (cala >> cell) & 1, (calb >> cell) & 1
        assert changes[f"ca{cell}"][0] == (function.LOAD_AT, on_a)
        assert changes[f"cb{cell}"][0] == (function.LOAD_AT, on_b)
        assert {level for _, level in changes[f"en{cell}"] if _ < function.FIRST_STEP + 1e-9} == {1 - (on_a | on_b)}


def test_line_currents_keep_the_order_of_the_lines():
    time = np.linspace(0, 1e-6, 1001)
    cala = np.full_like(time, -64.5e-6)
    calb = np.full_like(time, -63.5e-6)
    currents = function.line_currents(time, cala, calb, [(0.2e-6, 0.3e-6), (0.6e-6, 0.7e-6)], [])
    assert [current for pair in currents for current in pair] == pytest.approx([64.5e-6, 63.5e-6] * 2)


@pytest.mark.parametrize("timing", [function.SEARCH_TIMING, function.DECISION_TIMING])
def test_the_line_passes_damp_the_ringing_of_the_wires(timing):
    assert float(deck_options(timing)["xmu"]) < 0.5


@pytest.mark.parametrize("timing", [function.SEARCH_TIMING, function.DECISION_TIMING])
def test_each_line_window_spans_three_steps_at_the_ceiling(timing):
    assert function.LINE_WINDOW >= 3 * timing["step"]


# pass 3 logic in the simulator

def wrapper_output_bits():
    text = (function.ROOT / "tb" / "cal_sequencer_cosim.sv").read_text()
    ports = re.findall(r"output\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text)
    return [(int(high) + 1 if high else 1, name) for high, name in ports]


def test_sequencer_outputs_follow_the_wrapper_ports():
    ports = wrapper_output_bits()
    assert sum(width for width, _ in ports) == len(function.SEQUENCER_OUTPUTS)
    names = [name for _, name in ports]
    assert names[:2] == ["ca_high", "ca_low"] and function.SEQUENCER_OUTPUTS[:2] == ["ca35", "ca34"]
    assert names[-6:] == list(function.SEQUENCER_OUTPUTS[-6:])


def test_every_logic_pin_has_one_bridge():
    text = function.sequencer_logic(1.8)
    bridge = next(line for line in text.splitlines() if line.startswith("Apins"))
    inputs, outputs = (part.split() for part in re.findall(r"\[([^\]]*)\]", bridge))
    assert len(inputs) == len(outputs)
    assert sorted(outputs) == sorted([f"b_{name}" for name in function.LOGIC_OUTPUTS + function.PIN_BITS]
                                     + ["clk_source"])
    assert dict(zip(outputs, inputs))["clk_source"] == "s_clock_pin"
    for name in function.INVERTED_PINS:
        assert dict(zip(outputs, inputs))[f"b_{name}"] == f"s_{name}"
        assert f"Ainvert_{name} s_{name}_inverted s_{name} pin_inverter" in text
    assert "in_low=0.45 in_high=1.35" in text


def test_requests_hold_each_pair_in_both_orders():
    assert function.sequencer_requests(firm_pairs()) == [(0xff, 0xff00), (0xff00, 0xff), (1 << 3, 1 << 9),
                                                         (1 << 9, 1 << 3)]


@pytest.fixture(scope="module")
def wrapper_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrapper")
    requests = function.sequencer_requests(firm_pairs())
    (folder / "requests.txt").write_text("".join(f"{cala:09x} {calb:09x}\n" for cala, calb in requests))
    function.compile_sequencer(folder, "cal_sequencer_preview", "top.vvp")
    run = subprocess.run(["vvp", "-n", "top.vvp", "+stop=6000000"], cwd=folder, check=True, capture_output=True,
                         text=True)
    pins = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("pins")]
    return folder, requests, pins


def test_wrapper_record_gives_the_sequencer_timing(wrapper_run):
    folder, requests, _ = wrapper_run
    edges, decisions = function.read_sequencer_record(folder / "sequencer.txt", requests)
    assert [decision.answer for decision in decisions] == [0, 1, 0, 1]
    first = 1575e-9
    for index, decision in enumerate(decisions):
        start = first + index * function.DECISION
        assert (decision.cala, decision.calb) == requests[index]
        assert [decision.select, decision.release, decision.latch, decision.read] == pytest.approx(
            [start, start + 400e-9, start + 900e-9, start + 930e-9], rel=0, abs=1e-15)
    assert function.decision_windows(decisions)[0] == pytest.approx((first + 294e-9, first + 394e-9), rel=1e-12)
    assert edges[-1] < function.pass_three_stop(requests)


def test_wrapper_latches_the_ranking_state_before_the_clock_is_gated(wrapper_run):
    folder, requests, _ = wrapper_run
    lines = function.record_lines(folder / "sequencer.txt")
    clock = [(moment, values[0]) for kind, moment, values in lines if kind == "clock"]
    first_select = next(moment for kind, moment, _ in lines if kind == "select")
    assert len(clock) == 12
    assert clock[-1][0] < first_select - function.LINE_SETTLE
    for (rise, high), (fall, low) in zip(clock[0::2], clock[1::2]):
        assert (high, low) == (1, 0)
        assert fall - rise == pytest.approx(5e-9, rel=1e-9)


def test_wrapper_takes_only_the_compared_cells_off_outn(wrapper_run):
    _, requests, pins = wrapper_run
    assert len(pins) == len(requests)
    for (cala, calb), fields in zip(requests, pins):
        ca, cb, enable, data, lsb = (int(field, 16) for field in fields[1:6])
        assert (ca, cb) == (cala, calb)
        assert enable == function.ALL_CELLS & ~(cala | calb)
        assert data == 0 and lsb == 0
        assert fields[6:] == ["1", "1", "1", "0"]


def test_preview_gives_every_edge_of_the_wrapper(wrapper_run, tmp_path):
    folder, requests, _ = wrapper_run
    (tmp_path / "requests.txt").write_text((folder / "requests.txt").read_text())
    edges = function.sequencer_edges(tmp_path, function.pass_three_stop(requests))
    assert [edge for edge in edges if edge < 1e-6] == pytest.approx([5e-9 * count for count in range(1, 13)],
                                                                   rel=0, abs=1e-15)

    # selection, release, both CHOP edges and both latch edges of each decision, then the last reset
    first = 1575e-9
    offsets = [0, 400e-9, 525e-9, 775e-9, 900e-9, 960e-9]
    expected = [first + index * function.DECISION + offset for index in range(len(requests)) for offset in offsets]
    expected.append(first + len(requests) * function.DECISION)
    assert [edge for edge in edges if edge > 1e-6] == pytest.approx(expected, rel=0, abs=1e-15)
    recorded, _ = function.read_sequencer_record(folder / "sequencer.txt", requests)
    assert {round(edge * 1e12) for edge in recorded} <= {round(edge * 1e12) for edge in edges}


def test_step_marks_follow_each_edge():
    edges = [5e-9, 10e-9, 1575e-9, 9575e-9]
    line = function.step_marks(edges).splitlines()[1]
    values = [float(field) for field in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0.0] + [edge + function.STEP_MARK for edge in edges], rel=0, abs=1e-18)
    assert levels == [0, 1, 0, 1, 0]
    assert 0 < function.STEP_MARK < 100e-12


# pass 3 sequencer record

def sequencer_record(requests, answers, read_after=930_000, end_at=960_000):
    lines = ["clock 5000 1", "clock 10000 0", "clock 15000 1", "clock 20000 0"]
    for index, ((cala, calb), answer) in enumerate(zip(requests, answers)):
        select = 575_000 + index * 1_000_000
        lines.append(f"select {select} {cala:09x} {calb:09x}")
        if index:
            lines.append(f"reset {select} 1")
        lines += [f"reset {select + 400_000} 0", f"latch {select + 900_000} 1",
                  f"answer {select + read_after} {cala:09x} {calb:09x} {answer}", f"latch {select + end_at} 0"]
    return "\n".join(sorted(lines, key=lambda line: int(line.split()[1]))) + "\n"


def read_record(tmp_path, text, requests):
    (tmp_path / "sequencer.txt").write_text(text)
    return function.read_sequencer_record(tmp_path / "sequencer.txt", requests)


def test_record_known_answers(tmp_path):
    requests = function.sequencer_requests(firm_pairs())
    edges, decisions = read_record(tmp_path, sequencer_record(requests, [1, 0, 0, 1]), requests)
    assert [decision.answer for decision in decisions] == [1, 0, 0, 1]
    assert decisions[2] == function.Decision(1 << 3, 1 << 9, 2575e-9, 2975e-9, 3475e-9, 3505e-9, 0)
    assert edges[:4] == pytest.approx([5e-9, 10e-9, 15e-9, 20e-9], rel=1e-12)
    assert len(edges) == 4 + 2 * len(requests)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        function.read_sequencer_record(tmp_path / "sequencer.txt", [(1, 2)])


@pytest.mark.parametrize("old, new", [
    ("answer 1505000 0000000ff 00000ff00 1", "answer 1505000 0000000ff 00000ff00 x"),
    ("answer 1505000 0000000ff 00000ff00 1", "answer 1505000 0000000ff 1"),
    ("answer 1505000 0000000ff 00000ff00 1", "answer 1505000 0000000ff 00000ff00 2"),
    ("select 575000", "select 5.75e5"),
    ("latch 1475000 1", "latch 1475000 z"),
    ("latch 1475000 1", "strobe 1475000 1"),
    ("reset 975000 0", "reset 975000 0\n"),
    ("reset 975000 0", "reset 975000 0\nclock 1000 1"),
])
def test_a_garbled_record_fails(tmp_path, old, new):
    requests = function.sequencer_requests(firm_pairs())
    text = sequencer_record(requests, [1, 0, 0, 1])
    assert old in text
    with pytest.raises(measure.MeasurementError):
        read_record(tmp_path, text.replace(old, new, 1), requests)


def test_a_record_missing_an_answer_fails(tmp_path):
    requests = function.sequencer_requests(firm_pairs())
    text = sequencer_record(requests[:3], [1, 0, 0])
    with pytest.raises(measure.MeasurementError):
        read_record(tmp_path, text, requests)


@pytest.mark.parametrize("read_after, end_at", [(902_000, 960_000), (870_000, 960_000), (930_000, 934_000),
                                                (965_000, 960_000)])
def test_an_answer_read_at_the_wrong_moment_fails(tmp_path, read_after, end_at):
    requests = function.sequencer_requests(firm_pairs())
    text = sequencer_record(requests, [1, 0, 0, 1], read_after, end_at)
    with pytest.raises(measure.MeasurementError):
        read_record(tmp_path, text, requests)


def test_answers_in_swapped_orders_fail(tmp_path):
    requests = function.sequencer_requests(firm_pairs())
    swapped = [requests[1], requests[0]] + requests[2:]
    text = sequencer_record(swapped, [0, 1, 0, 1])
    read_record(tmp_path, text, swapped)
    with pytest.raises(measure.MeasurementError):
        read_record(tmp_path, text, requests)


def test_an_answer_for_another_pair_fails(tmp_path):
    requests = function.sequencer_requests(firm_pairs())
    text = sequencer_record(requests, [1, 0, 0, 1]).replace("answer 1505000 0000000ff 00000ff00",
                                                            "answer 1505000 00000ff00 0000000ff")
    with pytest.raises(measure.MeasurementError):
        read_record(tmp_path, text, requests)


def test_a_pair_read_before_it_settles_fails():
    early = function.Decision(1, 2, 1e-6, 1.2e-6, 1.7e-6, 1.73e-6, 1)
    with pytest.raises(measure.MeasurementError):
        function.decision_windows([early])


# pass 3 readings

class FinishedProcess:
    returncode = 0

    def wait(self):
        return 0


def write_pass_three(folder, answers, q_levels, wire_a, wire_b, log="Note: no compatibility mode selected\n"):
    requests = function.sequencer_requests(firm_pairs())
    folder.mkdir(exist_ok=True)
    (folder / "sequencer.txt").write_text(sequencer_record(requests, answers))
    _, decisions = function.read_sequencer_record(folder / "sequencer.txt", requests)
    windows = function.decision_windows(decisions)
    time = np.linspace(0, function.pass_three_stop(firm_pairs() * 2), 40001)
    q_voltage = np.zeros_like(time)
    for decision, level in zip(decisions, q_levels):
        q_voltage[(time > decision.read - 20e-9) & (time < decision.read + 20e-9)] = level
    cala = np.zeros_like(time)
    calb = np.zeros_like(time)
    for (start, end), current_a, current_b in zip(windows, wire_a, wire_b):
        inside = (time > start - 20e-9) & (time < end + 20e-9)
        cala[inside] = current_a
        calb[inside] = current_b
    np.savetxt(folder / "record.txt", np.column_stack([time, q_voltage, time, cala, time, calb]))
    (folder / "pass.log").write_text(log)
    return requests


def finish_three(tmp_path, monkeypatch, answers, q_levels, wire_a, wire_b, **options):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    requests = write_pass_three(tmp_path / "pass3", answers, q_levels, wire_a, wire_b, **options)
    return function.finish_pass_three(tmp_path / "pass3", FinishedProcess(), requests)


def test_the_sequencer_answers_agree_with_q(tmp_path, monkeypatch):
    answers, _ = finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.75, 0.05, 0.02, 1.79], [-512e-6] * 4,
                              [-512e-6] * 4)
    assert answers == [1, 0, 0, 1]


@pytest.mark.parametrize("answers", [[0, 0, 0, 1], [1, 0, 1, 1]])
def test_an_answer_against_q_fails(tmp_path, monkeypatch, answers):
    with pytest.raises(measure.MeasurementError):
        finish_three(tmp_path, monkeypatch, answers, [1.75, 0.05, 0.02, 1.79], [-512e-6] * 4, [-512e-6] * 4)


def test_q_between_the_rails_is_no_answer(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.75, 0.9, 0.02, 1.79], [-512e-6] * 4, [-512e-6] * 4)


def test_line_difference_is_drawn_current_a_minus_b(tmp_path, monkeypatch):
    wire_a = [-514.3e-6, -512.0e-6, -64.6e-6, -64.0e-6]
    wire_b = [-512.0e-6, -514.3e-6, -64.0e-6, -64.6e-6]
    _, differences = finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.8, 0, 0, 1.8], wire_a, wire_b)
    assert differences == pytest.approx([2.3e-6, -2.3e-6, 0.6e-6, -0.6e-6], rel=1e-6)


def test_a_line_carrying_current_into_the_comparator_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.8, 0, 0, 1.8], [512e-6] * 4, [512e-6] * 4)


REVERSALS = ("Error: time reversal (1e-08->8.708090211e-09) in Icarus Shim VPI!\n"
             "Instance: asequencer   Message: XSPICE time is behind vtime:\n"
             "XSPICE 8.708090211171096e-09\nCosim  1e-08\n")


def test_short_time_reversals_of_the_logic_pass(tmp_path, monkeypatch):
    answers, _ = finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.8, 0, 0, 1.8], [-512e-6] * 4, [-512e-6] * 4,
                              log="Note: no compatibility mode selected\n" + REVERSALS * 3)
    assert answers == [1, 0, 0, 1]


@pytest.mark.parametrize("log", [
    "Warning: non-increasing PWL time points for V_en3\n",
    "Error: time reversal (1.5e-06->1.4e-06) in Icarus Shim VPI!\n",
    "Error: time reversal (1e-08->8.7e-09) in Icarus Shim VPI! at a second place\n",
    REVERSALS.replace("XSPICE 8.708090211171096e-09", "XSPICE 2e-09"),
    REVERSALS.replace("XSPICE time is behind vtime", "XSPICE time is ahead of vtime"),
    "Instance: aanswer   Message: input out of range\n",
    "WARNING: output scheduled with impossible delay (-1e-12) at 1e-06/1e-06.\n",
    "error: cal_sequencer_cosim finds no requests.txt\n",
])
def test_a_warning_in_the_log_fails_the_pass(tmp_path, monkeypatch, log):
    with pytest.raises(function.BenchError):
        finish_three(tmp_path, monkeypatch, [1, 0, 0, 1], [1.8, 0, 0, 1.8], [-512e-6] * 4, [-512e-6] * 4, log=log)


@pytest.mark.parametrize("line", [
    "Warning: non-increasing PWL time points for V_en3",
    "warning, can't find model",
    "Error: timestep too small",
])
def test_warnings_are_found(line):
    assert function.warning_lines("Circuit: function bench pass\n" + line + "\n") == [line]


# judging the answers

@pytest.mark.parametrize("answer, measured, error", [
    (1, 600e-9, 0), (1, -600e-9, 1), (-1, -600e-9, 0), (-1, 600e-9, 1), (0, 600e-9, 1), (0, -600e-9, 1),
])
def test_answer_judged_against_the_measured_sign(answer, measured, error):
    assert measure.pair_error(answer, measured) == error


def test_no_measured_difference_fails():
    with pytest.raises(measure.MeasurementError):
        measure.pair_error(1, 0.0)


def test_swapped_order_gives_the_opposite_answer():
    pair = measure.Pair(1, 2, 1, 0.6, 1)
    forward = function.judge_pairs([pair], [1, 0], [610e-9, -590e-9])
    swapped = function.judge_pairs([pair], [0, 1], [610e-9, -590e-9])
    assert forward[0].answer == 1 and forward[0].error == 0
    assert swapped[0].answer == -1 and swapped[0].error == 1


def test_tie_counts_as_a_pair_error():
    pair = measure.Pair(1, 2, 1, 0.6, 1)
    for answers in ([1, 1], [0, 0]):
        assert function.judge_pairs([pair], answers, [610e-9, -590e-9])[0].error == 1


def test_pair_difference_and_margin_from_both_orders():
    pairs = firm_pairs()
    results = function.judge_pairs(pairs, [1, 0, 0, 1], [2.3e-6, -2.1e-6, -0.64e-6, 0.6e-6])
    assert [result.measured for result in results] == pytest.approx([2.2e-6, -0.62e-6])
    assert [result.margin for result in results] == pytest.approx([0.2e-6, 0.12e-6])
    assert [result.error for result in results] == [0, 0]


def test_judging_needs_every_decision():
    with pytest.raises(measure.MeasurementError):
        function.judge_pairs(firm_pairs(), [1, 0, 0], [1e-6, -1e-6, 1e-6])
