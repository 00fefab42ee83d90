import math
import os
import sys

DECISION_COLUMNS = [
    "size", "order", "target_a", "diff_a", "inject_cala",
    "inject_calb", "q_v", "d", "cala_min_v",
]
SIZES = {1: "unit", 8: "group"}

# the cells need a line voltage at which they keep 99.9% of their current
KNEE_LOSS = 1e-3


class RecordError(Exception):
    pass


# A record of the offset search starts each line with its kind, check or search.
def read_decisions(path, kinds=None):
    columns = DECISION_COLUMNS if kinds is None else ["kind"] + DECISION_COLUMNS
    if not os.path.isfile(path):
        raise RecordError(f"missing record file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != columns:
        raise RecordError(f"{path}: header is not '{' '.join(columns)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise RecordError(f"{path}:{number}: expected {len(columns)} fields, found {len(fields)}")
        kind = None
        if kinds is not None:
            kind = fields.pop(0)
            if kind not in kinds:
                raise RecordError(f"{path}:{number}: unknown kind '{kind}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: a field is not a number")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a field is not finite")
        row = dict(zip(DECISION_COLUMNS, values))
        if row["size"] not in SIZES or row["order"] not in (1, 2) or row["d"] not in (0, 1):
            raise RecordError(f"{path}:{number}: size, order or decision out of range")
        for name in ("size", "order", "d"):
            row[name] = int(row[name])
        if kind is not None:
            row["kind"] = kind
        rows.append(row)
    return rows


def consistent(rows, size):
    """1 when the pairs at plus and minus the target both decode right."""
    checks = [row for row in rows if row["size"] == size]
    answers = {}
    for row in checks:
        key = (row["order"], row["target_a"] > 0)
        if key in answers or row["target_a"] == 0:
            raise RecordError(f"size {size}: check decisions are not one per order and sign")
        answers[key] = row["d"]
    if len(answers) != 4:
        raise RecordError(f"size {size}: expected 4 check decisions, found {len(checks)}")
    a_greater = answers[(1, True)] == 1 and answers[(2, True)] == 0
    b_greater = answers[(1, False)] == 0 and answers[(2, False)] == 1
    return int(a_greater and b_greater)


def need_v(path):
    """Line voltage at which the cells have lost KNEE_LOSS of their current."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record file {path}")
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise RecordError(f"{path}:{number}: expected 4 columns, found {len(fields)}")
            try:
                points.append((float(fields[1]), float(fields[3])))
            except ValueError:
                raise RecordError(f"{path}:{number}: a field is not a number")
    if len(points) < 3:
        raise RecordError(f"{path}: too few sweep points")
    current0 = points[0][1]
    if not current0 > 0:
        raise RecordError(f"{path}: no cell current at the start of the sweep")
    # the sweep is a slow ramp, so small steps back at its start are allowed
    if points[-1][0] > points[0][0] - 0.1:
        raise RecordError(f"{path}: line voltage does not fall along the sweep")
    limit = (1 - KNEE_LOSS) * current0
    for (line_a, current_a), (line_b, current_b) in zip(points, points[1:]):
        if current_b < limit:
            share = (current_a - limit) / (current_a - current_b)
            return line_a + share * (line_b - line_a)
    raise RecordError(f"{path}: the cells kept their current over the whole sweep")


def figures(folder):
    rows = read_decisions(os.path.join(folder, "decisions.txt"))
    result = []
    for size, name in SIZES.items():
        result.append((f"{name}_consistent", consistent(rows, size)))
    for size, name in SIZES.items():
        lows = [row["cala_min_v"] for row in rows if row["size"] == size]
        need = need_v(os.path.join(folder, f"headroom_{size}.txt"))
        result.append((f"margin_{name}_v", min(lows) - need))
    return result


# print the figures of a run folder, or fail with the record's fault
def report(argv, program, figures_of):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures_of(folder)
    except RecordError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    for name, value in result:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


def main(argv):
    return report(argv, "comparator_post", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
