import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comparator_post  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "comparator_post")
SCRIPT = os.path.join(ROOT, "benches", "comparator_post.py")


@pytest.fixture
def run_folder(tmp_path):
    for name in ("decisions.txt", "headroom_1.txt", "headroom_8.txt"):
        shutil.copy(os.path.join(CASE, name), tmp_path / name)
    return tmp_path


def edit_decisions(folder, change):
    path = folder / "decisions.txt"
    lines = path.read_text().splitlines()
    lines = [lines[0]] + [change(line.split()) for line in lines[1:]]
    path.write_text("\n".join(" ".join(fields) if isinstance(fields, list) else fields
                              for fields in lines) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_known_figures(run_folder):
    figures = dict(comparator_post.figures(str(run_folder)))
    assert figures["unit_consistent"] == 1
    assert figures["group_consistent"] == 1
    assert figures["margin_unit_v"] == pytest.approx(0.355, abs=1e-6)
    assert figures["margin_group_v"] == pytest.approx(0.065, abs=1e-6)


def test_printed_once_each(run_folder):
    result = run_script(run_folder)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert sorted(names) == sorted([
        "unit_consistent", "group_consistent", "margin_unit_v", "margin_group_v"])
    assert "unit_consistent = 1" in lines
    assert "margin_group_v = 0.065" in lines


def test_orders_swapped_fail(run_folder):
    # the same answers read with the orders exchanged decode to the wrong cell
    def swap(fields):
        if fields[0] == "1":
            fields[1] = "2" if fields[1] == "1" else "1"
        return fields
    edit_decisions(run_folder, swap)
    rows = comparator_post.read_decisions(str(run_folder / "decisions.txt"))
    assert comparator_post.consistent(rows, 1) == 0
    assert comparator_post.consistent(rows, 8) == 1


def test_signs_swapped_fail(run_folder):
    def flip(fields):
        if fields[0] == "8":
            fields[2] = fields[2][1:] if fields[2].startswith("-") else "-" + fields[2]
        return fields
    edit_decisions(run_folder, flip)
    rows = comparator_post.read_decisions(str(run_folder / "decisions.txt"))
    assert comparator_post.consistent(rows, 1) == 1
    assert comparator_post.consistent(rows, 8) == 0


@pytest.mark.parametrize("order", ["1", "2"])
def test_tie_fails(run_folder, order):
    # equal answers in both orders are a tie, which fails the pair
    def tie(fields):
        if fields[0] == "1" and fields[1] == order and fields[2] == "5e-07":
            fields[7] = "0" if fields[7] == "1" else "1"
        return fields
    edit_decisions(run_folder, tie)
    rows = comparator_post.read_decisions(str(run_folder / "decisions.txt"))
    assert comparator_post.consistent(rows, 1) == 0
    assert comparator_post.consistent(rows, 8) == 1


@pytest.mark.parametrize("order", ["1", "2"])
def test_margin_takes_lowest_line_in_either_order(run_folder, order):
    def lower(fields):
        if fields[0] == "8" and fields[1] == order and fields[2] == "-2e-06":
            fields[8] = "0.7"
        return fields
    edit_decisions(run_folder, lower)
    figures = dict(comparator_post.figures(str(run_folder)))
    assert figures["margin_group_v"] == pytest.approx(0.7 - 0.645, abs=1e-6)
    assert figures["margin_unit_v"] == pytest.approx(0.355, abs=1e-6)


@pytest.mark.parametrize("name", ["decisions.txt", "headroom_1.txt", "headroom_8.txt"])
def test_missing_file_fails(run_folder, name):
    os.remove(run_folder / name)
    result = run_script(run_folder)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["number", "columns", "header", "size", "decision"])
def test_garbled_decisions_fail(run_folder, damage):
    path = run_folder / "decisions.txt"
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    if damage == "number":
        fields[2] = "5e-0x"
    elif damage == "columns":
        fields = fields[:-1]
    elif damage == "header":
        lines[0] = lines[0].replace("order", "side")
    elif damage == "size":
        fields[0] = "4"
    else:
        fields[7] = "0.5"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "decisions.txt" in result.stderr


def test_missing_check_decision_fails(run_folder):
    path = run_folder / "decisions.txt"
    lines = path.read_text().splitlines()
    del lines[2]
    path.write_text("\n".join(lines) + "\n")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "check decisions" in result.stderr


def test_garbled_sweep_fails(run_folder):
    path = run_folder / "headroom_8.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-04", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "headroom_8.txt" in result.stderr


def test_ramp_settling_at_its_start_is_accepted(run_folder):
    path = run_folder / "headroom_1.txt"
    lines = path.read_text().splitlines()
    fields = lines[0].split()
    fields[1] = "1.24000000e+00"
    lines[0] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    figures = dict(comparator_post.figures(str(run_folder)))
    assert figures["margin_unit_v"] == pytest.approx(0.355, abs=1e-6)


def test_sweep_that_does_not_fall_fails(run_folder):
    path = run_folder / "headroom_8.txt"
    lines = path.read_text().splitlines()
    flat = []
    for line in lines:
        fields = line.split()
        fields[1] = "1.00000000e+00"
        flat.append(" ".join(fields))
    path.write_text("\n".join(flat) + "\n")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "does not fall" in result.stderr


def test_sweep_without_knee_fails(run_folder):
    path = run_folder / "headroom_1.txt"
    lines = path.read_text().splitlines()
    flat = []
    for line in lines:
        fields = line.split()
        fields[3] = "6.40000000e-05"
        flat.append(" ".join(fields))
    path.write_text("\n".join(flat) + "\n")
    result = run_script(run_folder)
    assert result.returncode != 0
    assert "whole sweep" in result.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
