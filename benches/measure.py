import math
from dataclasses import dataclass

import numpy as np

UNIT_FLOOR_UA = 0.5
GROUP_FLOOR_UA = 2.0


class MeasurementError(RuntimeError):
    pass


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasurementError(f"{path} holds {data.shape} values, expected rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    return data


def window_average(time, value, start, stop):
    if not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("record time runs backwards")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if len(grid) < 4:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s holds too few points")
    return float(np.trapezoid(samples, grid) / (stop - start))


def sample_at(time, value, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasurementError(f"read time {moment:.6g} s lies outside the record")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("record time runs backwards")
    return float(np.interp(moment, time, value))


def check_clear_of_edges(start, stop, edges, guard):
    near = [edge for edge in edges if start - guard < edge < stop + guard]
    if near:
        raise MeasurementError(f"reading {start:.6g} to {stop:.6g} s lies within {guard:.3g} s of the latch "
                               f"edge at {near[0]:.6g} s")


# Q is read between latch edges and must sit near a rail, because a level in the middle is no answer.
def decisions(time, q_voltage, moments, vdd, edges, guard):
    answers = []
    for moment in moments:
        check_clear_of_edges(moment, moment, edges, guard)
        level = sample_at(time, q_voltage, moment)
        if 0.25 * vdd < level < 0.75 * vdd:
            raise MeasurementError(f"Q reads {level:.3f} V at {moment:.6g} s, between the rails")
        answers.append(int(level > 0.5 * vdd))
    return answers


# Rcala_wire and Rcalb_wire run from the array to the comparator, and the cells draw their
# current out of the comparator, so the drawn current is the wire's current negated.
def drawn_current(wire_current):
    drawn = -wire_current
    if not drawn > 0:
        raise MeasurementError(f"a calibration line carries {wire_current:.4g} A towards the comparator")
    return drawn


def element_currents(baseline, readings):
    return [reading - baseline for reading in readings]


def agreement_lsb(measured, predicted):
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size < 2:
        raise MeasurementError("measured and predicted codes differ in number")
    lsb = (measured[-1] - measured[0]) / 1023
    if not lsb > 0:
        raise MeasurementError("the output does not rise from the first code to the last")
    return float(np.max(np.abs(measured - predicted)) / lsb), float(lsb)


def decode(first, second):
    if first and not second:
        return 1
    if second and not first:
        return -1
    return 0


@dataclass(frozen=True)
class Pair:
    cala: int
    calb: int
    units: int
    difference_ua: float
    answer: int

    @property
    def margin_ua(self):
        floor = UNIT_FLOOR_UA if self.units == 1 else GROUP_FLOOR_UA
        return abs(self.difference_ua) - floor


# A tie, or an answer against the sign of the measured difference, is a pair error.
def pair_error(answer, measured):
    if measured == 0:
        raise MeasurementError("a firm pair measured no difference")
    return int(answer != (1 if measured > 0 else -1))


@dataclass(frozen=True)
class PairResult:
    pair: Pair
    measured: float
    answer: int

    @property
    def error(self):
        return pair_error(self.answer, self.measured)

    @property
    def margin(self):
        floor = UNIT_FLOOR_UA if self.pair.units == 1 else GROUP_FLOOR_UA
        return abs(self.measured) - floor * 1e-6


def comparisons(transcript):
    if len(transcript) % 2:
        raise MeasurementError("the transcript ends inside a comparison")
    pairs = []
    for first, second in zip(transcript[0::2], transcript[1::2]):
        if first.cala != second.calb or first.calb != second.cala:
            raise MeasurementError("a comparison's second order does not swap its groups")
        pairs.append(Pair(first.cala, first.calb, first.units, first.difference,
                          decode(first.d, second.d)))
    return pairs


def firm_pairs(transcript, count=4, group_share=2):
    pairs = [pair for pair in comparisons(transcript)
             if pair.units in (1, 8) and pair.margin_ua >= 0 and pair.answer != 0
             and pair.answer == (1 if pair.difference_ua > 0 else -1)]
    unique = {}
    for pair in sorted(pairs, key=lambda pair: pair.margin_ua):
        key = frozenset((pair.cala, pair.calb))
        unique.setdefault(key, pair)
    ranked = list(unique.values())
    groups = [pair for pair in ranked if pair.units == 8][:group_share]
    units = [pair for pair in ranked if pair.units == 1][:count - len(groups)]
    chosen = groups + units
    if len(chosen) < count:
        raise MeasurementError(f"the search holds only {len(chosen)} firm pairs, {count} wanted")
    return chosen


def settle_time(time, value, edge, band, final_start, final_stop):
    if not edge < final_start:
        raise MeasurementError("the step edge lies after the final-value window")
    final = window_average(time, value, final_start, final_stop)
    error = np.abs(value - final)
    watched = (time >= edge) & (time <= final_stop)
    outside = np.flatnonzero(watched & (error > band))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > final_stop:
        return math.inf, final

    # exit between the last sample outside the band and the next
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    return float(exit_time - edge), final
