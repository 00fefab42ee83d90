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
    steps = [(FIXED_MAP, 33 * k) for k in range(32)] * 3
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
    events, _, _ = function.conversion_steps([(group_map, code), (FIXED_MAP, 0)], function.CELL_TIMING)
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


def firm_pairs():
    return [measure.Pair(0xff, 0xff00, 8, 2.3, 1), measure.Pair(1 << 3, 1 << 9, 1, -0.62, -1)]


def test_decision_readings_keep_clear_of_the_latch_edges():
    events, windows, moments, stop = function.decision_schedule(firm_pairs())
    edges = function.latch_edges(events)
    assert len(moments) == len(windows) == 4
    for start, stop_read in windows + [(moment, moment) for moment in moments]:
        measure.check_clear_of_edges(start, stop_read, edges, function.EDGE_GUARD)
    assert moments[-1] < stop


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


@pytest.mark.parametrize("schedule, cala, calb", [
    (lambda: function.line_schedule()[0], 1, 2),
    (lambda: function.decision_schedule(firm_pairs())[0], 0xff, 0xff00),
])
def test_the_first_pair_sits_on_the_lines_from_time_zero(schedule, cala, calb):
    events = schedule()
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


# pass 3 ranking state

def test_decisions_take_only_the_compared_cells_off_outn():
    events, _, _, _ = function.decision_schedule(firm_pairs())
    changes = function.logic_changes(events, function.model_registers(events))
    during = function.FIRST_STEP + 100e-9
    compared = 0xff | 0xff00
    for cell in range(CELLS):
        level = [level for time, level in changes[f"en{cell}"] if time <= during][-1]
        assert level == (0 if (compared >> cell) & 1 else 1)
        assert all(level == 0 for _, level in changes[f"d{cell}"])
    assert [level for time, level in changes["ca0"] if time <= during][-1] == 1
    assert [level for time, level in changes["cb8"] if time <= during][-1] == 1


def test_ranking_state_is_latched_before_the_clock_is_gated():
    events, _, _, _ = function.decision_schedule(firm_pairs())
    rising = function.rising_edges(events)
    gated = min(time for time, state in events if not state.get("cken"))
    assert len(rising) == 1
    assert rising[0] + function.CLOCK_HIGH + function.EDGE < gated
    assert all(level == 1 for time, level in function.logic_changes(events, function.model_registers(events))["en20"])


# pass 3 records

class FinishedProcess:
    returncode = 0

    def wait(self):
        return 0


def write_pass_three(folder, q_levels, wire_a, wire_b, log="Note: no compatibility mode selected\n"):
    events, windows, moments, stop = function.decision_schedule(firm_pairs())
    time = np.linspace(0, stop, 40001)
    q_voltage = np.zeros_like(time)
    for moment, level in zip(moments, q_levels):
        q_voltage[(time > moment - 60e-9) & (time < moment + 20e-9)] = level
    cala = np.zeros_like(time)
    calb = np.zeros_like(time)
    for (start, end), current_a, current_b in zip(windows, wire_a, wire_b):
        inside = (time > start - 20e-9) & (time < end + 20e-9)
        cala[inside] = current_a
        calb[inside] = current_b
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "record.txt", np.column_stack([time, q_voltage, time, cala, time, calb]))
    (folder / "pass.log").write_text(log)
    return windows, moments, function.latch_edges(events)


def finish_three(tmp_path, monkeypatch, q_levels, wire_a, wire_b, **options):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    windows, moments, edges = write_pass_three(tmp_path / "pass3", q_levels, wire_a, wire_b, **options)
    return function.finish_pass_three(tmp_path / "pass3", FinishedProcess(), windows, moments, edges)


def test_q_high_reads_one_and_low_reads_zero(tmp_path, monkeypatch):
    answers, _ = finish_three(tmp_path, monkeypatch, [1.75, 0.05, 0.02, 1.79], [-512e-6] * 4, [-512e-6] * 4)
    assert answers == [1, 0, 0, 1]


def test_q_between_the_rails_is_no_answer(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        finish_three(tmp_path, monkeypatch, [1.75, 0.9, 0.02, 1.79], [-512e-6] * 4, [-512e-6] * 4)


def test_line_difference_is_drawn_current_a_minus_b(tmp_path, monkeypatch):
    wire_a = [-514.3e-6, -512.0e-6, -64.6e-6, -64.0e-6]
    wire_b = [-512.0e-6, -514.3e-6, -64.0e-6, -64.6e-6]
    _, differences = finish_three(tmp_path, monkeypatch, [1.8, 0, 0, 1.8], wire_a, wire_b)
    assert differences == pytest.approx([2.3e-6, -2.3e-6, 0.6e-6, -0.6e-6], rel=1e-6)


def test_a_line_carrying_current_into_the_comparator_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        finish_three(tmp_path, monkeypatch, [1.8, 0, 0, 1.8], [512e-6] * 4, [512e-6] * 4)


def test_a_pwl_warning_in_the_log_fails_the_pass(tmp_path, monkeypatch):
    log = "Warning: non-increasing PWL time points for V_en3\n"
    with pytest.raises(function.BenchError):
        finish_three(tmp_path, monkeypatch, [1.8, 0, 0, 1.8], [-512e-6] * 4, [-512e-6] * 4, log=log)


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
