import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_worst_slacks_take_setup_from_slow_and_hold_from_fast():
    slacks = figures.worst_slacks(case("corners_slow_first.rpt"))
    assert slacks == {"setup": -0.42, "hold": 0.08}


def test_worst_slacks_take_setup_from_fast_and_hold_from_slow():
    slacks = figures.worst_slacks(case("corners_fast_first.rpt"))
    assert slacks == {"setup": 0.35, "hold": -0.03}


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_unconstrained.rpt", "corners_one_corner.rpt"])
def test_worst_slacks_refuse_a_bad_corner_report(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(case(name))


def test_worst_slacks_refuse_a_corner_given_twice():
    text = case("corners_slow_first.rpt") + "corner slow setup 2.0000\n"
    with pytest.raises(figures.ReportError):
        figures.worst_slacks(text)


def test_route_violations_are_the_last_pass():
    assert figures.route_violations(case("route_left.log")) == 3


def test_route_violations_of_a_clean_route():
    assert figures.route_violations(case("route_clean.log")) == 0


@pytest.mark.parametrize("name", ["route_garbled.log", "route_unfinished.log"])
def test_route_violations_refuse_a_bad_log(name):
    with pytest.raises(figures.ReportError):
        figures.route_violations(case(name))


def run_folder(tmp_path, corners, route, top="dac_digital"):
    reports = tmp_path / "reports" / "sky130hd" / top / "base"
    logs = tmp_path / "logs" / "sky130hd" / top / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return tmp_path


def test_main_prints_the_three_figures(tmp_path, capsys):
    run = run_folder(tmp_path, "corners_fast_first.rpt", "route_left.log")
    figures.main(["figures.py", str(run), "dac_digital"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"route_violations": "3", "setup_slack_ns": "0.3500", "hold_slack_ns": "-0.0300"}


def test_main_prints_a_trial_apart(tmp_path, capsys):
    run = run_folder(tmp_path, "corners_slow_first.rpt", "route_clean.log", top="cal_search")
    figures.main(["figures.py", str(run), "cal_search"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"trial_route_violations": "0", "trial_setup_slack_ns": "-0.4200",
                       "trial_hold_slack_ns": "0.0800"}


@pytest.mark.parametrize("corners, route", [(None, "route_clean.log"), ("corners_slow_first.rpt", None)])
def test_main_fails_on_a_missing_report(tmp_path, capsys, corners, route):
    run = run_folder(tmp_path, corners, route)
    with pytest.raises(SystemExit) as stop:
        figures.main(["figures.py", str(run), "dac_digital"])
    assert stop.value.code == 1
    assert " = " not in capsys.readouterr().out
