from pathlib import Path

import pytest

from benches import driver_timing_post as post

CASE = Path(__file__).resolve().parent / "cases" / "driver_timing" / "tt_cold.txt"


def record(tmp_path, text):
    path = tmp_path / "driver_timing.txt"
    path.write_text(text)
    return path


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


def swapped_directions(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "run":
            words[2] = "1" if words[2] == "0" else "0"
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def measure(path):
    return post.figures(*post.read_record(path))


def test_known_answers_of_a_tt_run():
    figures = measure(CASE)
    assert figures["clock_delay_ns"] == pytest.approx(0.2336, abs=1e-4)
    assert figures["setup_ns"] == pytest.approx(0.0977, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(0.0469, abs=1e-4)
    assert figures["switch_delay_ns"] == pytest.approx(0.3242, abs=1e-4)


def test_each_direction_has_its_own_window():
    _, runs = post.read_record(CASE)
    assert post.window(runs[(0, 1)])[0] == pytest.approx(97.66e-12, abs=0.01e-12)
    assert post.window(runs[(0, 0)])[0] == pytest.approx(42.97e-12, abs=0.01e-12)
    assert post.window(runs[(1, 1)])[0] == pytest.approx(46.88e-12, abs=0.01e-12)
    assert post.window(runs[(1, 0)])[0] == pytest.approx(-46.88e-12, abs=0.01e-12)


def test_worst_direction_in_either_order(tmp_path):
    figures = measure(record(tmp_path, swapped_directions(CASE.read_text())))
    assert figures["setup_ns"] == pytest.approx(0.0977, abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(0.0469, abs=1e-4)


@pytest.mark.parametrize("pushout, needed", [(1.09, 97.66e-12), (1.11, 101.56e-12)])
def test_a_run_pushed_out_by_more_than_a_tenth_fails(pushout, needed):
    _, runs = post.read_record(CASE)
    step, offset, moved, _ = runs[(0, 1)][11]
    runs[(0, 1)][11] = (step, offset, moved, pushout * runs[(0, 1)][0][3])
    assert post.window(runs[(0, 1)])[0] == pytest.approx(needed, abs=0.01e-12)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    record(tmp_path, CASE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"clock_delay_ns": "0.2336", "setup_ns": "0.0977", "hold_ns": "0.0469",
                       "switch_delay_ns": "0.3242"}


@pytest.mark.parametrize("old, new", [
    ("run 0 1 1 -5E-10 0 1\n", "run 0 1 1 -5E-10 1 3.24198E-10\n"),
    ("run 0 0 2 1.5E-09 1 3.23785E-10\n", "run 0 0 2 1.5E-09 0 1\n"),
    ("run 1 1 0 3E-09 1 3.24198E-10\n", "run 1 1 0 3E-09 0 1\n"),
    ("run 0 1 5 2.5E-10 1 3.21295E-10\n", "run 0 1 5 2.5E-10 0 1\n"),
    ("run 0 0 6 1.25E-10 1 3.31923E-10\n", "run 0 0 6 1.25E-1O 1 3.31923E-10\n"),
    ("run 1 0 11 -5.27343E-11 1 3.60299E-10\n", ""),
    ("clock 1.60501E-08 1.62837E-08\n", "clock 1.62837E-08 1.60501E-08\n"),
    ("clock 1.60501E-08 1.62837E-08\n", ""),
])
def test_a_bad_record_fails(tmp_path, old, new):
    with pytest.raises(post.MeasurementError):
        measure(record(tmp_path, edited(old, new)))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(post.MeasurementError):
        measure(tmp_path / "driver_timing.txt")
