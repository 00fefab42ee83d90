import shutil
from pathlib import Path

import pytest

from benches import logic_power, power_post
from benches.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "power"
ROOT = Path(__file__).resolve().parent.parent

REPORT = """Annotated 18726 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           4.334370e-04 1.470392e-05 1.227264e-08 4.481532e-04  44.5%
Combinational        1.461444e-04 3.330039e-04 7.619136e-09 4.791560e-04  47.6%
Clock                2.146960e-05 5.767153e-05 2.372535e-11 7.914115e-05   7.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                6.010514e-04 4.053794e-04 1.991525e-08 1.006451e-03 100.0%
                            59.7%        40.3%         0.0%
"""

needs_sta = pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is missing")


def test_power_groups_of_a_report():
    groups = logic_power.power_groups(REPORT)
    assert groups["Total"]["total"] == pytest.approx(1.006451e-3)
    assert groups["Clock"]["switching"] == pytest.approx(5.767153e-05)
    assert groups["Sequential"]["internal"] == pytest.approx(4.334370e-04)


def test_power_groups_need_every_group():
    with pytest.raises(MeasurementError, match="Clock"):
        logic_power.power_groups(REPORT.replace("Clock ", "Clocks "))


def test_power_groups_refuse_two_reports():
    with pytest.raises(MeasurementError, match="2 lines"):
        logic_power.power_groups(REPORT + REPORT)


def test_power_groups_must_add_up():
    with pytest.raises(MeasurementError, match="add up"):
        logic_power.power_groups(REPORT.replace("4.791560e-04", "9.791560e-04"))


def test_figure_is_read_once():
    assert logic_power.figure("p_core_mw = 6.57201\n", "p_core_mw") == pytest.approx(6.57201)
    with pytest.raises(MeasurementError):
        logic_power.figure("p_core_mw = 6.5\np_core_mw = 6.6\n", "p_core_mw")
    with pytest.raises(MeasurementError):
        logic_power.figure("p_core_mw = n/a\n", "p_core_mw")


def test_missing_deck_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        power_post.main()


def test_deck_log_without_the_core_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("p_output_mw = 3.7342\n")
    with pytest.raises(MeasurementError, match="p_core_mw"):
        power_post.main()


def test_power_is_refused_at_another_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    with pytest.raises(MeasurementError, match="tt alone"):
        logic_power.main()


# An inverter drives 1 pF at 100 million transitions a second, in a record that starts at 500 ns,
# and a register takes the 100 MHz clock. The record is written here.
def toggle_record(path, start_ps=500_000, cycles=100):
    lines = ["$timescale 1ps $end", "$scope module toggle_tb $end", "$scope module dut $end",
             "$var wire 1 ! CLK $end", "$var wire 1 \" A $end", "$var wire 1 # Y $end",
             "$var wire 1 $ Q $end", "$var wire 1 % RESET_B $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end",
             f"#{start_ps}", "$dumpvars", "0!", "0\"", "1#", "0$", "1%", "$end"]
    level = 0
    for cycle in range(cycles):
        rise = start_ps + 10_000 * cycle + 5_000
        level ^= 1
        lines += [f"#{rise}", "1!", f"#{rise + 200}", f"{1 - level}$" if cycle else "0$",
                  f"#{rise + 2_000}", f"{level}\"", f"{1 - level}#", f"#{rise + 5_000}", "0!"]
    lines.append(f"#{start_ps + 10_000 * cycles}")
    path.write_text("\n".join(lines) + "\n")


def toggle_power(tmp_path, **record):
    toggle_record(tmp_path / "toggle.vcd", **record)
    return logic_power.report_power(tmp_path, CASES / "toggle.v", tmp_path / "toggle.vcd", top="toggle",
                                   sdc=CASES / "toggle.sdc", scope="toggle_tb/dut")


@needs_sta
def test_switching_power_of_a_known_load(tmp_path):
    groups = toggle_power(tmp_path)

    # half of C V squared for each transition: 0.5 x 1 pF x 1.8 V squared x 1e8 per second
    assert groups["Combinational"]["switching"] == pytest.approx(0.162e-3, rel=0.02)


@needs_sta
def test_activity_counts_from_the_start_of_the_record(tmp_path):
    late = toggle_power(tmp_path, start_ps=5_000_000)
    assert late["Combinational"]["switching"] == pytest.approx(0.162e-3, rel=0.02)


@needs_sta
def test_clock_tree_counts_the_clock_nets(tmp_path):
    groups = toggle_power(tmp_path)

    # The root drives one leaf's 7.4 fF and the leaf the register's 1.8 fF, each with 0.33 fF of
    # wire, charged 100 million times a second.
    assert groups["Clock"]["switching"] == pytest.approx(0.5 * 9.85e-15 * 1.8 ** 2 * 2e8, rel=0.1)
    assert groups["Clock"]["internal"] > 0
    assert "clock tree 0 on CLK: 1 leaves" in (tmp_path / "digital_power.log").read_text()


@needs_sta
def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic_power.report_power(tmp_path, CASES / "toggle.v", tmp_path / "absent.vcd", top="toggle",
                                sdc=CASES / "toggle.sdc", scope="toggle_tb/dut")


@needs_sta
def test_record_of_another_scope_fails(tmp_path):
    toggle_record(tmp_path / "toggle.vcd")
    with pytest.raises(MeasurementError):
        logic_power.report_power(tmp_path, CASES / "toggle.v", tmp_path / "toggle.vcd", top="toggle",
                                sdc=CASES / "toggle.sdc", scope="other_tb/dut")


# The gate-level bench runs on the RTL here, which converts the same codes.
def test_bench_records_the_conversion_of_the_rtl(tmp_path):
    vcd = logic_power.record_activity(tmp_path, logic_power.RTL)
    assert vcd.stat().st_size > 0
    assert logic_power.figure((tmp_path / "power_tb.log").read_text(), "conversion_errors") == 0


def test_bench_fails_a_design_that_does_not_convert(tmp_path):
    broken = tmp_path / "code_map.sv"
    text = (ROOT / "rtl" / "code_map.sv").read_text()
    broken.write_text(text.replace("d <= d_next;", "d <= ~d_next;"))
    sources = [broken if path.name == "code_map.sv" else path for path in logic_power.RTL]
    with pytest.raises(MeasurementError, match="did not convert"):
        logic_power.record_activity(tmp_path, sources)
