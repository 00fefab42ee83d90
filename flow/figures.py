import re
import sys
from pathlib import Path

DESIGN_TOP = "dac_digital"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"corner (\S+) (\S+) (-?\d+\.\d+)")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# worst slack of each check over the corners, in ns
def worst_slacks(text):
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed line in the corner report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"unknown corner or check in the corner report: {line!r}")
        if (corner, check) in found:
            raise ReportError(f"{check} slack of corner {corner} given twice")
        found[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ReportError("the corner report has no slack for " + ", ".join(missing))
    return {check: min(found[(corner, check)] for corner in CORNERS) for check in CHECKS}


# violations left by the last pass of the detailed router
def route_violations(text):
    counts = []
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATION_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed violation count in the route log: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log holds no violation count")
    return counts[-1]


def figures(run, top):
    run = Path(run)
    reports = run / "reports" / "sky130hd" / top / "base"
    logs = run / "logs" / "sky130hd" / top / "base"
    slacks = worst_slacks(read(reports / "6_corners.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"))
    return violations, slacks["setup"], slacks["hold"]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: figures.py RUN_FOLDER TOP")
    try:
        violations, setup, hold = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        sys.exit(1)

    # A trial on another top prints its figures apart, so the rows judge dac_digital alone.
    prefix = "" if argv[2] == DESIGN_TOP else "trial_"
    print(f"{prefix}route_violations = {violations}")
    print(f"{prefix}setup_slack_ns = {setup:.4f}")
    print(f"{prefix}hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main(sys.argv)
