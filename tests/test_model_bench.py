import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure, model_decks, model_netlist, model_reads

CASES = Path(__file__).resolve().parent / "cases" / "model"
REPLICA_A = 1.024e-3


# ngspice logs

def test_the_stale_message_after_stepping_passes():
    log = "Note: Dynamic gmin stepping completed\n\n" + model_reads.STALE_MESSAGE + "\n\ntran simulation interrupted\n"
    assert model_reads.log_problems(log) == []


def test_the_stale_message_without_stepping_fails():
    log = model_reads.STALE_MESSAGE + "\n\ntran simulation interrupted\n"
    assert model_reads.log_problems(log) == [model_reads.STALE_MESSAGE]


def test_a_second_stale_message_fails():
    once = "Note: Dynamic gmin stepping completed\n" + model_reads.STALE_MESSAGE + "\ntran simulation interrupted\n"
    assert model_reads.log_problems(once + model_reads.STALE_MESSAGE + "\ntran simulation interrupted\n") \
        == [model_reads.STALE_MESSAGE]


@pytest.mark.parametrize("line", ["Warning: singular matrix", "Error: RHS invalid", "timestep too small",
                                  "Warning: source stepping failed"])
def test_warnings_and_errors_fail(line):
    assert model_reads.log_problems(f"Circuit: x\n{line}\n") == [line]


# static currents

def statics():
    return model_reads.read_statics([CASES / "statics_1.txt", CASES / "statics_2.txt"], 36, REPLICA_A)


def test_sigma_u_of_known_cells():
    assert model_reads.sigma_u(statics()) == pytest.approx(0.01 * math.sqrt(36 / 35))


def test_lsb_gain_of_known_paths():
    gains = model_reads.path_gains(statics(), REPLICA_A)
    assert list(gains) == pytest.approx([0.002, -0.002, 0.001, -0.001])
    mean, sigma = model_reads.lsb_gain(statics(), REPLICA_A)
    replicas = 0.01 * math.sqrt(36 / 35) * math.sqrt(1 / 16 + 1 / 36)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(10e-6 / 3 + replicas ** 2))
    assert model_reads.drawn_lsb_gain(statics()) == pytest.approx(0.0, abs=1e-12)


def test_a_low_lsb_array_reads_as_a_negative_gain(tmp_path):
    text = (CASES / "statics_1.txt").read_text().replace("lsb 0 6.200000e-05", "lsb 0 6.138000e-05")
    (tmp_path / "statics.txt").write_text(text)
    record = model_reads.read_statics([tmp_path / "statics.txt"], 36, REPLICA_A)
    assert model_reads.drawn_lsb_gain(record) == pytest.approx(-0.01)


@pytest.mark.parametrize("change", [
    ("cell 7 6.336000e-05\n", ""),
    ("cell 7 6.336000e-05", "cell 7 6.33x000e-05"),
    ("cell 7 6.336000e-05", "cell 7 nan"),
    ("cell 7 6.336000e-05", "cell 7 6.336000e-05 1"),
    ("lsb 0 6.200000e-05\n", ""),
    ("element index current_a", "element current_a"),
    ("replica 0 -1.024000e-03", "replica 0 -3.0e-03"),
    ("path 1 6.187600000e-05", "path 1 0"),
])
def test_a_garbled_static_record_fails(tmp_path, change):
    text = (CASES / "statics_1.txt").read_text()
    assert change[0] in text
    (tmp_path / "statics.txt").write_text(text.replace(change[0], change[1]))
    with pytest.raises(model_reads.ReadError):
        model_reads.read_statics([tmp_path / "statics.txt"], 36, REPLICA_A)


def test_a_missing_static_record_fails(tmp_path):
    with pytest.raises(model_reads.ReadError):
        model_reads.read_statics([CASES / "statics_1.txt", tmp_path / "absent.txt"], 36, REPLICA_A)


def test_a_cell_read_twice_fails(tmp_path):
    (tmp_path / "again.txt").write_text("element index current_a\ncell 3 6.4e-05\n")
    with pytest.raises(model_reads.ReadError):
        model_reads.read_statics([CASES / "statics_1.txt", tmp_path / "again.txt"], 36, REPLICA_A)


# thresholds from the preamp line and the decisions

def points_on(slope, intercept, trip, differences):
    result = []
    for difference in differences:
        preamp = slope * difference + intercept
        result.append(model_reads.Point(difference, preamp, int(preamp > trip)))
    return result


def test_threshold_of_a_known_line_and_trip_point():
    points = points_on(0.37e6, -2e-3, 1.5e-3, [0.0, 20e-9, 9e-9, 10e-9, 8e-9])
    found = model_reads.threshold(points)
    low, high = -2e-3 + 0.37e6 * 9e-9, -2e-3 + 0.37e6 * 10e-9
    assert found.slope == pytest.approx(0.37e6)
    assert found.resolution == pytest.approx(1e-9)
    assert found.difference == pytest.approx(((low + high) / 2 + 2e-3) / 0.37e6)
    assert 9e-9 < found.difference < 10e-9


def test_threshold_keeps_its_sign():
    points = points_on(0.3e6, 6e-3, -1e-3, [0.0, -40e-9, -25e-9, -22e-9, -24e-9])
    found = model_reads.threshold(points)
    assert -24e-9 < found.difference < -22e-9
    assert found.resolution == pytest.approx(2e-9)


def test_saturated_points_stay_out_of_the_line():
    points = points_on(0.37e6, 0.0, 0.0, [-3e-9, 3e-9, 5e-9])
    points.append(model_reads.Point(2e-6, 0.9, 1))
    found = model_reads.threshold(points)
    assert found.slope == pytest.approx(0.37e6)
    assert -3e-9 < found.difference < 3e-9


def test_contradicting_decisions_fail():
    points = points_on(0.37e6, 0.0, 0.0, [-10e-9, 10e-9])
    points.append(model_reads.Point(5e-9, 0.37e6 * 5e-9, 0))
    points.append(model_reads.Point(2e-9, 0.37e6 * 2e-9, 1))
    with pytest.raises(model_reads.ReadError):
        model_reads.threshold(points)


def test_decisions_that_never_change_fail():
    with pytest.raises(model_reads.ReadError):
        model_reads.threshold(points_on(0.37e6, 0.0, 0.05, [0.0, 10e-9, 20e-9]))


def test_a_line_needs_two_points_apart():
    with pytest.raises(model_reads.ReadError):
        model_reads.threshold(points_on(0.37e6, 0.0, 0.0, [1e-9, 2e-9, 3e-9]))


def test_threshold_statistics_of_known_instances():
    items = [model_reads.Threshold(value, resolution, 0.37e6)
             for value, resolution in ((10e-9, 1e-9), (-10e-9, 4e-9), (30e-9, 2e-9))]
    mean, sigma, worst = model_reads.threshold_statistics(items)
    assert mean == pytest.approx(10e-9)
    assert sigma == pytest.approx(20e-9)
    assert worst == pytest.approx(4e-9)
    assert model_reads.threshold_statistics(items[::-1]) == pytest.approx((mean, sigma, worst))
    with pytest.raises(model_reads.ReadError):
        model_reads.threshold_statistics(items[:1])


# comparator records, written as ngspice's wrdata writes them

def comparator_record(path, cycles, vdd, preamp, lines, decision):
    time = np.arange(0.0, cycles[-1].release + model_decks.LATCH_END + 10e-9, 1e-9)
    clock = np.zeros_like(time)
    q = np.zeros_like(time)
    pre = np.zeros_like(time)
    for number, cycle in enumerate(cycles):
        latched = (time >= cycle.release + model_decks.LATCH) & (time < cycle.release + model_decks.LATCH_END)
        clock[latched] = vdd
        q[time >= cycle.release + model_decks.LATCH + 2e-9] = vdd * decision[number]
        pre[time >= cycle.start] = preamp[number]
    columns = [np.full_like(time, vdd), clock, q, pre + 1.0, np.full_like(time, 1.0),
               np.full_like(time, 64e-6 + lines), np.full_like(time, 64e-6)]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))


def test_comparator_points_of_a_known_record(tmp_path):
    cycles, _ = model_decks.schedule(2)
    comparator_record(tmp_path / "record.txt", cycles, 1.8, [3e-3, -2e-3], 600e-9, [1, 0])
    points = model_reads.comparator_points(tmp_path / "record.txt", {(0, 0): -600e-9, (1, 0): -620e-9}, cycles, 1,
                                           1.8, model_decks.LATCH, model_decks.LATCH_END)
    assert [point.decision for point in points[0]] == [1, 0]
    assert [point.preamp for point in points[0]] == pytest.approx([3e-3, -2e-3])
    assert [point.difference for point in points[0]] == pytest.approx([0.0, -20e-9], abs=1e-12)


def test_a_short_comparator_record_fails(tmp_path):
    cycles, _ = model_decks.schedule(2)
    comparator_record(tmp_path / "record.txt", cycles[:1], 1.8, [3e-3], 0.0, [1])
    with pytest.raises(measure.MeasurementError):
        model_reads.comparator_points(tmp_path / "record.txt", {(0, 0): 0.0, (1, 0): 0.0}, cycles, 1, 1.8,
                                      model_decks.LATCH, model_decks.LATCH_END)


def test_injections_must_cover_every_instance(tmp_path):
    (tmp_path / "injections.txt").write_text("cycle instance inject_a\n0 0 1e-9\n0 1 2e-9\n1 0 3e-9\n1 1 4e-9\n")
    injections, count = model_reads.read_injections(tmp_path / "injections.txt", 2)
    assert count == 2 and injections[(1, 0)] == 3e-9
    (tmp_path / "injections.txt").write_text("cycle instance inject_a\n0 0 1e-9\n0 1 2e-9\n1 0 3e-9\n")
    with pytest.raises(model_reads.ReadError):
        model_reads.read_injections(tmp_path / "injections.txt", 2)
    (tmp_path / "injections.txt").write_text("cycle instance inject_a\n0 0 1e-9\n0 2 2e-9\n")
    with pytest.raises(model_reads.ReadError):
        model_reads.read_injections(tmp_path / "injections.txt", 2)


# noise

def test_noise_of_a_known_record():
    assert model_reads.read_noise(CASES / "noise.txt") == pytest.approx((20.7236e-9, 57.568e-9))


@pytest.mark.parametrize("change", [("noise 8 5.7568E-08\n", ""), ("balance 1 -2.99254E-06", "balance 1 0.2"),
                                    ("noise 1 2.07236E-08", "noise 1 nan"), ("kind size value", "size value")])
def test_a_garbled_noise_record_fails(tmp_path, change):
    text = (CASES / "noise.txt").read_text()
    assert change[0] in text
    (tmp_path / "noise.txt").write_text(text.replace(change[0], change[1]))
    with pytest.raises(model_reads.ReadError):
        model_reads.read_noise(tmp_path / "noise.txt")


# glitch

def test_glitch_skew_cancels_the_common_delay():
    lsb = 200e-6
    late_on, late_off = 1.0e-12, 3.0e-12
    up = -512 * late_on * lsb + 511 * late_off * lsb
    down = -511 * late_on * lsb + 512 * late_off * lsb
    assert model_reads.glitch_skew(up, down, lsb) == pytest.approx(late_off - late_on)
    assert model_reads.glitch_skew(-up, -down, lsb) == pytest.approx(late_on - late_off)


# netlists

FLAT = """
.subckt dac_msb_array SWP0 SWP1 SWN0 SWN1 OUTP OUTN CALA AVSS
X1 OUTP SWP1 x1_c AVSS sky130_fd_pr__nfet_01v8 ad=0.87 w=3 l=0.15
X2 OUTN SWN0 x0_c AVSS sky130_fd_pr__nfet_01v8 w=3
+ l=0.15
X3 OUTP SWP0 x0_c AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X4 OUTN SWN1 x1_c AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
C1 CALA AVSS 1.5f
C2 OUTP CALA 0.25fF
C3 x0_c AVSS 3f
.ends
"""

HIERARCHICAL = """
.subckt unit SWP SWN OUTP OUTN AVSS
XSP OUTP SWP c AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XSN OUTN SWN c AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
.subckt dac_msb_array SWP0 SWP1 SWN0 SWN1 OUTP OUTN AVSS
X0 SWP0 SWN0 OUTP OUTN AVSS unit
X1 SWP1 SWN1 OUTP OUTN AVSS unit
.ends
"""


def test_switches_of_a_flat_extraction():
    found = model_netlist.subcircuits(FLAT)
    devices = model_netlist.devices(found, "dac_msb_array")
    assert [device.path for device in model_netlist.output_switches(devices, "SWP", "OUTP", 2)] == ["x3", "x1"]
    assert [device.path for device in model_netlist.output_switches(devices, "SWN", "OUTN", 2)] == ["x2", "x4"]
    assert model_decks.device_current("xmsb", devices[0]) == "@m.xmsb.x1.msky130_fd_pr__nfet_01v8[id]"


def test_switches_of_a_hierarchical_schematic():
    found = model_netlist.subcircuits(HIERARCHICAL)
    devices = model_netlist.devices(found, "dac_msb_array")
    assert [device.path for device in model_netlist.output_switches(devices, "SWP", "OUTP", 2)] == ["x0.xsp", "x1.xsp"]
    assert devices[0].nets == ("outp", "swp0", "x0.c", "avss")


def test_a_missing_switch_fails():
    found = model_netlist.subcircuits(FLAT)
    devices = model_netlist.devices(found, "dac_msb_array")
    with pytest.raises(model_netlist.NetlistError):
        model_netlist.output_switches(devices, "SWP", "OUTP", 3)


def test_port_capacitance_sums_every_capacitor_on_the_port():
    found = model_netlist.subcircuits(FLAT)
    assert model_netlist.port_capacitance(found, "dac_msb_array", "CALA") == pytest.approx(1.75e-15)


@pytest.mark.parametrize("text", [".subckt a X\nR1 X 0 1\n", ".ends\n", "+ R1 X 0 1\n"])
def test_a_broken_netlist_fails(text):
    with pytest.raises(model_netlist.NetlistError):
        model_netlist.subcircuits(text)


def test_a_garbled_capacitor_value_fails():
    found = model_netlist.subcircuits(FLAT.replace("1.5f", "1.5x"))
    with pytest.raises(model_netlist.NetlistError):
        model_netlist.port_capacitance(found, "dac_msb_array", "CALA")


# decks

def test_logic_sources_refuse_times_that_do_not_rise():
    assert model_decks.logic_pwl(False, [(1e-6, True)]) == (
        "pwl(0.000000000000e+00 0 1.000000000000e-06 0 1.000100000000e-06 {vdd})")
    with pytest.raises(ValueError):
        model_decks.logic_pwl(False, [(1e-6, True), (1e-6, False)])


def test_schedule_gives_each_cycle_its_reset():
    cycles, stop = model_decks.schedule(3)
    assert [cycle.release - cycle.start for cycle in cycles] == pytest.approx([600e-9] * 3)
    assert cycles[1].start == pytest.approx(cycles[0].release + model_decks.REST)
    assert stop == pytest.approx(cycles[-1].release + model_decks.REST)


def test_comparator_deck_gives_each_instance_its_cells():
    text, cycles = model_decks.comparator_deck("h.spice", "n.spice", 8, 3, 4, 0.7e-12, 0.3e6, 12e-3, 3e-6,
                                               4.5e-9, True)
    assert len(cycles) == 4
    assert sum(line.startswith("XA2_") for line in text.splitlines()) == 8
    assert sum(line.startswith("XC") for line in text.splitlines()) == 3
    assert "CLA0 la0 0 7.0000e-13" in text
