import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

BAND = 100e-6
FINAL_START = 28e-9
FINAL_STOP = 38e-9
INITIAL_START = -6e-9
INITIAL_STOP = -1e-9


def crossings(time, signal, level, direction):
    above = signal > level
    if direction > 0:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    moments = []
    for index in found:
        fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
        moments.append(time[index] + fraction * (time[index + 1] - time[index]))
    return moments


# each change of the data line is latched by the next falling clock edge
def step_edges(time, clock, data, level):
    falling = crossings(time, clock, level, -1)
    edges = []
    for direction in (1, -1):
        for change in crossings(time, data, level, direction):
            later = [edge for edge in falling if edge > change]
            if later:
                edges.append((later[0], direction))
    return sorted(edges)


def settle_times(time, differential, clock, data, level):
    times = []
    for edge, direction in step_edges(time, clock, data, level):
        if edge + FINAL_STOP > time[-1]:
            continue
        settle, _ = measure.settle_time(time, differential, edge, BAND, edge + FINAL_START, edge + FINAL_STOP)
        times.append((edge, direction, settle))
    directions = {direction for _, direction, _ in times}
    if directions != {1, -1}:
        raise measure.MeasurementError(f"the record holds steps in directions {sorted(directions)}, need both")
    return times


# area between the output and an ideal step at the latch edge
def glitch_impulse(time, value, edge):
    initial = measure.window_average(time, value, edge + INITIAL_START, edge + INITIAL_STOP)
    final = measure.window_average(time, value, edge + FINAL_START, edge + FINAL_STOP)
    start = edge + INITIAL_STOP
    stop = edge + FINAL_START
    before = measure.window_average(time, value, start, edge) - initial
    after = measure.window_average(time, value, edge, stop) - final
    return float(before * (edge - start) + after * (stop - edge))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.8"))
    data = measure.read_table(folder / "settle.txt", 6)
    times = settle_times(data[:, 0], data[:, 1], data[:, 3], data[:, 5], level)
    worst = max(settle for _, _, settle in times)
    if not np.isfinite(worst):
        raise measure.MeasurementError("the output never settles inside the hold time")
    impulses = [glitch_impulse(data[:, 0], data[:, 1], edge) for edge, _, _ in times]
    print(f"t_settle_ns = {worst * 1e9:.4f}")
    print(f"glitch_pvs = {max(abs(impulse) for impulse in impulses) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"settle measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
