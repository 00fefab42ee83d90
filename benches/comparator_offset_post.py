import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.comparator_post import SIZES, RecordError, offset_na, read_decisions  # noqa: E402


# the order-1 decisions closest on either side of the flip, as the width of the offset's bracket
def bracket_na(rows, size):
    steps = [row for row in rows if row["size"] == size and row["order"] == 1]
    below = max(row["target_a"] for row in steps if row["d"] == 0)
    above = min(row["target_a"] for row in steps if row["d"] == 1)
    return (above - below) * 1e9


def figures(folder):
    rows = read_decisions(os.path.join(folder, "decisions.txt"))
    result = []
    for size, name in SIZES.items():
        result.append((f"offset_{name}_na", offset_na(rows, size)))
        result.append((f"bracket_{name}_na", bracket_na(rows, size)))
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comparator_offset_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except RecordError as error:
        print(f"comparator_offset_post: {error}", file=sys.stderr)
        return 2
    for name, value in result:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
