import numpy as np
import pytest

from benches import measure, settle_post


def stepped_record(pulses, step=200e-6, edge=20e-9):
    time = np.linspace(0, 80e-9, 80001)
    value = np.where(time < edge, 0.0, step)
    for start, width, height in pulses:
        value = value + np.where((time >= start) & (time < start + width), height, 0.0)
    return time, value


def test_glitch_impulse_of_a_known_pulse():
    time, value = stepped_record([(20.2e-9, 1e-9, -1e-3)])
    assert settle_post.glitch_impulse(time, value, 20e-9) == pytest.approx(-1e-12, rel=0.01)


def test_glitch_impulse_keeps_its_sign():
    time, value = stepped_record([(20.2e-9, 0.5e-9, 2e-3)])
    assert settle_post.glitch_impulse(time, value, 20e-9) == pytest.approx(1e-12, rel=0.01)


def test_glitch_impulse_of_a_clean_step_is_zero():
    time, value = stepped_record([])
    assert abs(settle_post.glitch_impulse(time, value, 20e-9)) < 1e-16


def test_glitch_impulse_counts_a_late_edge_as_error():
    time, value = stepped_record([], edge=20.5e-9)
    assert settle_post.glitch_impulse(time, value, 20e-9) == pytest.approx(-0.5e-9 * 200e-6, rel=0.01)


def test_glitch_impulse_needs_the_record_before_the_edge():
    time, value = stepped_record([(20.2e-9, 1e-9, -1e-3)])
    with pytest.raises(measure.MeasurementError):
        settle_post.glitch_impulse(time, value, 3e-9)


def clocked_record(first_pulse, second_pulse):
    time = np.linspace(0, 200e-9, 40001)
    clock = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    data = np.where((time > 52e-9) & (time < 102e-9), 1.8, 0.0)
    value = np.where((time >= 55e-9) & (time < 105e-9), 200e-6, 0.0)
    for edge, height in ((55e-9, first_pulse), (105e-9, second_pulse)):
        value = value + np.where((time >= edge + 0.2e-9) & (time < edge + 1.2e-9), height, 0.0)
    return time, value, clock, data


@pytest.mark.parametrize("first, second", [(-1e-3, 3e-3), (3e-3, -1e-3)])
def test_settle_post_prints_the_larger_glitch_in_either_order(first, second, tmp_path, monkeypatch, capsys):
    time, value, clock, data = clocked_record(first, second)
    table = np.column_stack([time, value, time, clock, time, data])
    np.savetxt(tmp_path / "settle.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    settle_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["glitch_pvs"]) == pytest.approx(3.0, rel=0.01)
