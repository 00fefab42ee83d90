import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.comparator_post import SIZES, RecordError, read_decisions, report  # noqa: E402

KINDS = ("check", "search")


def offset_na(rows, size):
    """The difference A - B at which the order-1 answer flips, in nA."""
    search = [row for row in rows if row["kind"] == "search" and row["size"] == size]
    if any(row["order"] != 1 for row in search):
        raise RecordError(f"size {size}: offset search must run in order 1")
    # the order-1 checks bound the search, so they count as its first steps
    steps = [row for row in rows if row["size"] == size and row["order"] == 1]
    below = [row["target_a"] for row in steps if row["d"] == 0]
    above = [row["target_a"] for row in steps if row["d"] == 1]
    if not below or not above:
        raise RecordError(f"size {size}: offset search never changed its answer, the offset lies outside its range")
    if max(below) >= min(above):
        raise RecordError(f"size {size}: offset search answers are not monotonic")
    return 0.5 * (max(below) + min(above)) * 1e9


# the order-1 decisions closest on either side of the flip, as the width of the offset's bracket
def bracket_na(rows, size):
    steps = [row for row in rows if row["size"] == size and row["order"] == 1]
    below = max(row["target_a"] for row in steps if row["d"] == 0)
    above = min(row["target_a"] for row in steps if row["d"] == 1)
    return (above - below) * 1e9


def figures(folder):
    rows = read_decisions(os.path.join(folder, "decisions.txt"), KINDS)
    result = []
    for size, name in SIZES.items():
        result.append((f"offset_{name}_na", offset_na(rows, size)))
        result.append((f"bracket_{name}_na", bracket_na(rows, size)))
    return result


def main(argv):
    return report(argv, "comparator_offset_post", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
