import os
import sys
from pathlib import Path

SLOWER = 1.1
TESTS = {0: "setup", 1: "hold"}
STEPS = 12


class MeasurementError(Exception):
    pass


def read_record(path):
    if not path.is_file():
        raise MeasurementError(f"missing record {path}")
    clock = None
    runs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if words[0] == "clock" and len(words) == 3:
                if clock is not None:
                    raise MeasurementError("the record holds two clock lines")
                clock = (float(words[1]), float(words[2]))
                continue
            if words[0] == "run" and len(words) == 7:
                kind, rising, step = int(words[1]), int(words[2]), int(words[3])
                offset, moved, delay = float(words[4]), float(words[5]), float(words[6])
                if kind not in TESTS or rising not in (0, 1) or moved not in (0.0, 1.0):
                    raise ValueError
                runs.setdefault((kind, rising), []).append((step, offset, moved == 1.0, delay))
                continue
        except (IndexError, ValueError):
            pass
        raise MeasurementError(f"unparsed line in the record: {line!r}")
    if clock is None:
        raise MeasurementError("the record holds no clock line")
    return clock, runs


# the least offset at which the switches still move in time, checked against every run
def window(runs):
    steps = [step for step, _, _, _ in runs]
    if steps != list(range(STEPS)):
        raise MeasurementError(f"the search ran steps {steps}, not 0 to {STEPS - 1}")
    _, _, moved, reference = runs[0]
    if not moved:
        raise MeasurementError("the switches do not move with early data")
    judged = [(offset, moved and delay <= SLOWER * reference) for _, offset, moved, delay in runs[1:]]
    if judged[0][1]:
        raise MeasurementError(f"the low end of the search, {judged[0][0]} s, passes")
    if not judged[1][1]:
        raise MeasurementError(f"the high end of the search, {judged[1][0]} s, fails")
    needed = min(offset for offset, passed in judged if passed)
    if any(passed != (offset >= needed) for offset, passed in judged):
        raise MeasurementError("the runs do not pass above one offset and fail below it")
    return needed, reference


def figures(clock, runs):
    pin_edge, latch_edge = clock
    if latch_edge <= pin_edge:
        raise MeasurementError("the latch clock falls before the CLK pin")
    worst = {name: None for name in TESTS.values()}
    switch = 0.0
    for kind, name in TESTS.items():
        for rising in (1, 0):
            if (kind, rising) not in runs:
                raise MeasurementError(f"the record holds no {name} runs with the data {'rising' if rising else 'falling'}")
            needed, reference = window(runs[(kind, rising)])
            worst[name] = needed if worst[name] is None else max(worst[name], needed)
            switch = max(switch, reference)
    return {
        "clock_delay_ns": (latch_edge - pin_edge) * 1e9,
        "setup_ns": worst["setup"] * 1e9,
        "hold_ns": worst["hold"] * 1e9,
        "switch_delay_ns": switch * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    clock, runs = read_record(folder / "driver_timing.txt")
    for name, value in figures(clock, runs).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"driver timing measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
