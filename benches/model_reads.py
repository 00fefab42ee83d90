import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import measure

# Preamp outputs beyond this lie outside its linear range and stay out of the straight-line fit.
LINEAR_V = 0.1

# The latch trip point is bounded in preamp volts, and any bound at or beyond this is still open.
OPEN_V = 0.5


class ReadError(RuntimeError):
    pass


# ngspice prints the error of a failed first operating point when a transient that stops at a
# breakpoint is first interrupted, even after gmin or source stepping has solved the point.
# That one line is expected; every other line that warns or reports an error fails the run.
STALE_MESSAGE = "doAnalyses: Too many iterations without convergence"
STEPPING_DONE = ("Dynamic gmin stepping completed", "Source stepping completed")
BAD_WORDS = ("warning", "error", "singular", "too small", "non-increasing", "iterations without convergence",
             "failed", "aborted")


def log_problems(text):
    lines = text.splitlines()
    problems = []
    stepped = False
    for number, line in enumerate(lines):
        if any(done in line for done in STEPPING_DONE):
            stepped = True
        if not any(word in line.lower() for word in BAD_WORDS):
            continue
        following = next((later.strip() for later in lines[number + 1:] if later.strip()), "")
        if line.strip() == STALE_MESSAGE and stepped and following.endswith("simulation interrupted"):
            stepped = False
            continue
        problems.append(line.strip())
    return problems


def table_rows(path, header, columns):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"missing record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != header:
        raise ReadError(f"{path}: the header is not '{' '.join(header)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise ReadError(f"{path}:{number}: expected {columns} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ReadError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ReadError(f"{path}:{number}: a field is not finite")
        rows.append((fields[0], *values))
    return rows


# static currents: cells and LSB of the drawn instance, and the LSB total of each bias path
@dataclass(frozen=True)
class Statics:
    cells: np.ndarray
    lsb: float
    replica: float
    paths: np.ndarray


def read_statics(paths, cells, replica_a):
    rows = []
    for path in paths:
        rows += table_rows(path, ["element", "index", "current_a"], 3)
    found = {}
    for kind, index, current in rows:
        key = (kind, int(index))
        if key in found:
            raise ReadError(f"{kind} {int(index)} is read twice")
        found[key] = current
    cell_list = [found.pop(("cell", cell), None) for cell in range(cells)]
    if None in cell_list:
        raise ReadError(f"the record holds {cells - cell_list.count(None)} of {cells} cells")
    lsb = found.pop(("lsb", 0), None)
    replica = found.pop(("replica", 0), None)
    path_list = [found.pop(key) for key in sorted(key for key in list(found) if key[0] == "path")]
    if lsb is None or replica is None or not path_list:
        raise ReadError("the record lacks the LSB array, the replica or the bias paths")
    if found:
        raise ReadError(f"the record holds unknown elements {sorted(found)}")
    if min(cell_list) <= 0 or lsb <= 0 or min(path_list) <= 0:
        raise ReadError("an element carries no current")
    if abs(replica) > 2 * replica_a:
        raise ReadError(f"the replica cells carry {replica:.4g} A, far from {replica_a:.4g} A")
    return Statics(np.array(cell_list), lsb, abs(replica), np.array(path_list))


# sigma of the unit cells, as a share of their mean
def sigma_u(statics):
    cells = statics.cells
    return float(np.std(cells, ddof=1) / np.mean(cells))


# LSB gain of each bias path against its own replicas: 31 LSB units against 1/512 of 16 units
def path_gains(statics, replica_a):
    return statics.paths / 31 / (replica_a / 16 / 32) - 1


# The LSB gain against the mean of the 36 cells is the path's gain times the ratio of the 16
# replicas' mean to the cells' mean, whose spread follows from sigma_u.
def lsb_gain(statics, replica_a):
    gains = path_gains(statics, replica_a)
    spread = sigma_u(statics) * math.sqrt(1 / 16 + 1 / 36)
    return float(np.mean(gains)), float(math.sqrt(np.var(gains, ddof=1) + spread ** 2))


def drawn_lsb_gain(statics):
    return float(statics.lsb / 31 / (np.mean(statics.cells) / 32) - 1)


# comparator records

@dataclass(frozen=True)
class Point:
    difference: float
    preamp: float
    decision: int


def read_injections(path, instances):
    rows = table_rows(path, ["cycle", "instance", "inject_a"], 3)
    injections = {}
    for cycle, instance, current in rows:
        key = (int(cycle), int(instance))
        if key in injections or not 0 <= key[1] < instances:
            raise ReadError(f"injection of cycle {key[0]}, instance {key[1]} is repeated or unknown")
        injections[key] = current
    cycles = 1 + max(cycle for cycle, _ in injections)
    if sorted(injections) != [(cycle, k) for cycle in range(cycles) for k in range(instances)]:
        raise ReadError("the injections do not cover every instance in every cycle")
    return injections, cycles


# Each cycle's difference is the lines' difference averaged over the last 100 ns of reset plus
# the injection, the preamp output is read at the latch edge, and the decision halfway through
# the latch clock's pulse.
def comparator_points(record, injections, cycles, instances, vdd, latch, latch_end):
    columns = 2 * (2 + 5 * instances)
    data = measure.read_table(record, columns)
    time = data[:, 0]
    clock = data[:, 3]
    edges = [time[index] for index in np.flatnonzero(np.diff(clock > vdd / 2))]
    points = [[] for _ in range(instances)]
    for number, cycle in enumerate(cycles):
        window = (cycle.release - 110e-9, cycle.release - 10e-9)
        moment = cycle.release + (latch + latch_end) / 2
        for k in range(instances):
            base = 4 + 10 * k
            q, pap, pan, line_a, line_b = (data[:, base + 1 + 2 * column] for column in range(5))
            lines = measure.window_average(time, line_a - line_b, *window)
            preamp = measure.sample_at(time, pap - pan, cycle.release + latch - 1e-12)
            decision = measure.decisions(time, q, [moment], vdd, edges, 5e-9)[0]
            points[k].append(Point(lines + injections[(number, k)], preamp, decision))
    return points


@dataclass(frozen=True)
class Threshold:
    difference: float
    resolution: float
    slope: float


# The preamp output at the latch is a straight line in the difference A - B, fitted through the
# points inside its linear range. The decisions bound the preamp output at which the latch trips,
# and the threshold is the difference where the line meets the middle of that bound.
def threshold(points):
    difference = np.array([point.difference for point in points])
    preamp = np.array([point.preamp for point in points])
    decision = np.array([point.decision for point in points], dtype=bool)
    linear = np.abs(preamp) < LINEAR_V
    if np.count_nonzero(linear) < 2 or np.ptp(difference[linear]) < 5e-9:
        raise ReadError("fewer than two points 5 nA apart lie in the preamp's linear range")
    slope, intercept = np.polyfit(difference[linear], preamp[linear], 1)
    if not slope > 0:
        raise ReadError("the preamp output does not rise with the difference")
    low = np.max(preamp[~decision]) if np.any(~decision) else -math.inf
    high = np.min(preamp[decision]) if np.any(decision) else math.inf
    if not low < high:
        raise ReadError(f"the decisions contradict each other between {low * 1e3:.2f} mV and {high * 1e3:.2f} mV")
    if not (-OPEN_V < low and high < OPEN_V):
        raise ReadError("the decisions never changed, so the trip point is unbounded")
    trip = (low + high) / 2
    return Threshold((trip - intercept) / slope, (high - low) / slope, slope)


def threshold_statistics(thresholds):
    values = np.array([item.difference for item in thresholds])
    if values.size < 2:
        raise ReadError("a spread needs at least two instances")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(max(item.resolution for item in thresholds))


def read_noise(path):
    rows = table_rows(path, ["kind", "size", "value"], 3)
    found = {(kind, int(size)): value for kind, size, value in rows}
    for size in (1, 8):
        for kind in ("balance", "noise"):
            if (kind, size) not in found:
                raise ReadError(f"the noise record lacks the {kind} at {size} units")
        if abs(found[("balance", size)]) > 0.01:
            raise ReadError(f"the integrating node at {size} units is {found[('balance', size)]:.3g} V off balance")
        if not found[("noise", size)] > 0:
            raise ReadError(f"the noise at {size} units is not positive")
    return found[("noise", 1)], found[("noise", 8)]


# A glitch that delays turning on against turning off moves the output by half the skew times
# every element that switches, whichever way it switches, while the delay common to both is only
# a delay of the signal. Over the mid-scale carry up and down, the one LSB change of the output
# brings the common delay in with opposite signs, so their sum leaves the skew alone.
def glitch_skew(impulse_up, impulse_down, lsb_volts, switched_lsb=1023):
    return (impulse_up + impulse_down) / (switched_lsb * lsb_volts)
