import math
import random

import numpy as np
import pytest

from benches import measure
from benches import settle_post
from model.search import Decision


# window average

def test_window_average_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert measure.window_average(time, time / 1e-9, 2e-9, 4e-9) == pytest.approx(3.0, rel=1e-9)


def test_window_average_interpolates_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    value = 2 * time
    assert measure.window_average(time, value, 0.5, 9.5) == pytest.approx(10.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 11.0), (3.0, 3.0), (4.0, 2.0)])
def test_window_outside_the_record_fails(start, stop):
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasurementError):
        measure.window_average(time, time, start, stop)


def test_window_on_a_backward_record_fails():
    time = np.array([0.0, 2.0, 1.0, 3.0, 4.0])
    with pytest.raises(measure.MeasurementError):
        measure.window_average(time, time, 0.5, 3.5)


# record files

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", ["0 1\n1 x\n", "0 1 2\n1 2 3\n", "0 nan\n1 2\n", "0 1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, 2)


# agreement

def ideal_staircase(lsb=2e-6):
    codes = [33 * k for k in range(32)]
    return codes, [code * lsb for code in codes]


def test_agreement_of_a_perfect_prediction_is_zero():
    _, measured = ideal_staircase()
    agree, lsb = measure.agreement_lsb(measured, list(measured))
    assert agree == pytest.approx(0.0, abs=1e-12)
    assert lsb == pytest.approx(2e-6)


@pytest.mark.parametrize("index", [3, 30])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_takes_the_largest_error_of_either_sign(index, sign):
    _, measured = ideal_staircase()
    predicted = list(measured)
    predicted[index] += sign * 0.3 * 2e-6
    predicted[10 if index != 10 else 11] += 0.1 * 2e-6
    agree, _ = measure.agreement_lsb(measured, predicted)
    assert agree == pytest.approx(0.3, rel=1e-6)


def test_agreement_in_lsb_not_in_half_lsb():
    _, measured = ideal_staircase(lsb=4e-6)
    predicted = [value + 4e-6 for value in measured]
    agree, _ = measure.agreement_lsb(measured, predicted)
    assert agree == pytest.approx(1.0, rel=1e-6)


def test_agreement_fails_on_unequal_lengths_or_a_falling_output():
    _, measured = ideal_staircase()
    with pytest.raises(measure.MeasurementError):
        measure.agreement_lsb(measured, measured[:-1])
    with pytest.raises(measure.MeasurementError):
        measure.agreement_lsb(measured[::-1], measured[::-1])


# decisions and the pair picker

@pytest.mark.parametrize("first, second, answer", [(1, 0, 1), (0, 1, -1), (1, 1, 0), (0, 0, 0)])
def test_decode(first, second, answer):
    assert measure.decode(first, second) == answer


def comparison(cala, calb, difference, units=1, answer=None):
    if answer is None:
        answer = 1 if difference > 0 else -1
    first = {1: 1, -1: 0, 0: 1}[answer]
    second = {1: 0, -1: 1, 0: 1}[answer]
    return [Decision(cala, calb, first, units, difference), Decision(calb, cala, second, units, -difference)]


def transcript_of(*items):
    return [decision for item in items for decision in item]


def test_pair_picker_takes_the_closest_above_the_floors_and_drops_300_na():
    transcript = transcript_of(
        comparison(1 << 0, 1 << 1, 0.3),
        comparison(1 << 2, 1 << 3, -0.55),
        comparison(1 << 4, 1 << 5, 0.6),
        comparison(1 << 6, 1 << 7, 0.9),
        comparison(1 << 8, 1 << 9, 0.7),
        comparison(1 << 10, 1 << 11, 2.5, units=8),
        comparison(1 << 12, 1 << 13, 1.5, units=8),
    )
    pairs = measure.firm_pairs(transcript)
    chosen = sorted(round(pair.difference_ua, 3) for pair in pairs)
    assert chosen == [-0.55, 0.6, 0.7, 2.5]
    assert all(abs(pair.difference_ua) != 0.3 for pair in pairs)


def test_pair_picker_ignores_ties_and_contrary_model_answers():
    transcript = transcript_of(
        comparison(1, 2, 0.6, answer=0),
        comparison(4, 8, 0.61, answer=-1),
        comparison(16, 32, 0.8),
        comparison(64, 128, 0.9),
        comparison(256, 512, 1.0),
        comparison(1024, 2048, 1.1),
    )
    pairs = measure.firm_pairs(transcript)
    assert sorted(round(pair.difference_ua, 3) for pair in pairs) == [0.8, 0.9, 1.0, 1.1]


def test_pair_picker_does_not_depend_on_the_order_of_the_search():
    items = [comparison(1 << (2 * k), 1 << (2 * k + 1), 0.5 + 0.05 * k) for k in range(8)]
    forward = measure.firm_pairs(transcript_of(*items))
    random.Random(3).shuffle(items)
    shuffled = measure.firm_pairs(transcript_of(*items))
    assert sorted(pair.difference_ua for pair in forward) == sorted(pair.difference_ua for pair in shuffled)
    assert sorted(pair.difference_ua for pair in forward) == pytest.approx([0.5, 0.55, 0.6, 0.65])


def test_pair_picker_fails_without_enough_firm_pairs():
    with pytest.raises(measure.MeasurementError):
        measure.firm_pairs(transcript_of(comparison(1, 2, 0.3), comparison(4, 8, 0.9)))


def test_pair_picker_fails_on_a_broken_transcript():
    whole = comparison(1, 2, 0.9)
    with pytest.raises(measure.MeasurementError):
        measure.comparisons(whole[:1])
    with pytest.raises(measure.MeasurementError):
        measure.comparisons([whole[0], whole[0]])


# settling

def exponential_step(tau, amplitude, edge=10e-9, stop=60e-9):
    time = np.linspace(0, stop, 6001)
    value = np.where(time < edge, 0.0, amplitude * (1 - np.exp(-(time - edge) / tau)))
    return time, value


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_settle_time_of_an_exponential(amplitude):
    tau = 1e-9
    time, value = exponential_step(tau, amplitude)
    settle, final = measure.settle_time(time, value, 10e-9, 100e-6, 45e-9, 55e-9)
    assert final == pytest.approx(amplitude, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(abs(amplitude) / 100e-6), rel=0.01)


def test_settle_time_sees_a_late_glitch():
    time, value = exponential_step(0.5e-9, 0.1)
    value = value + np.where((time > 17e-9) & (time < 17.2e-9), 300e-6, 0.0)
    settle, _ = measure.settle_time(time, value, 10e-9, 100e-6, 45e-9, 55e-9)
    assert settle == pytest.approx(7.2e-9, abs=0.02e-9)


def test_settle_time_fails_when_the_edge_follows_the_window():
    time, value = exponential_step(1e-9, 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 50e-9, 100e-6, 45e-9, 55e-9)


def clocked_record(up_tau, down_tau):
    time = np.linspace(0, 200e-9, 40001)
    clock = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    data = np.where((time > 52e-9) & (time < 102e-9), 1.8, 0.0)
    value = np.zeros_like(time)
    for edge, tau, level in ((55e-9, up_tau, 0.1), (105e-9, down_tau, 0.0)):
        start = value[np.searchsorted(time, edge) - 1]
        after = time >= edge
        value[after] = level + (start - level) * np.exp(-(time[after] - edge) / tau)
    return time, value, clock, data


@pytest.mark.parametrize("up_tau, down_tau", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_settle_post_takes_the_slower_step_in_either_order(up_tau, down_tau):
    time, value, clock, data = clocked_record(up_tau, down_tau)
    times = settle_post.settle_times(time, value, clock, data, 0.9)
    assert [edge * 1e9 for edge, _, _ in times] == pytest.approx([55.0, 105.0], abs=0.01)
    worst = max(settle for _, _, settle in times)
    assert worst == pytest.approx(2e-9 * math.log(0.1 / 100e-6), rel=0.01)


def test_settle_post_latches_on_the_falling_edge_not_the_rising_one():
    time, value, clock, data = clocked_record(1e-9, 1e-9)
    edges = settle_post.step_edges(time, clock, data, 0.9)
    assert [edge * 1e9 for edge, _ in edges] == pytest.approx([55.0, 105.0], abs=0.01)


def test_settle_post_needs_both_steps():
    time, value, clock, data = clocked_record(1e-9, 1e-9)
    data = np.where(time > 52e-9, 1.8, 0.0)
    with pytest.raises(measure.MeasurementError):
        settle_post.settle_times(time, value, clock, data, 0.9)
