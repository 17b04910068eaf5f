"""Slack and routing figures from the OpenROAD flow's own reports."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

PLATFORM_PATH = Path("ihp-sg13g2") / "sar_ctrl" / "base"
CORNER_REPORT = "6_corner_slack.rpt"
ROUTE_LOG = "5_2_route.log"

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) slack (-?\d+(?:\.\d+)?)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(Exception):
    pass


def corner_slacks(text):
    """Slack of each (corner, check) in the final report's per-corner lines.

    Every line must read, and every corner must give both checks once.
    """
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if match is None:
            raise FlowReportError(f"unreadable slack line: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise FlowReportError(f"{corner} {check} slack given twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack over the corners."""
    slacks = corner_slacks(text)
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    if ROUTE_DONE not in text:
        raise FlowReportError("detailed routing did not complete")
    counts = VIOLATIONS_LINE.findall(text[:text.index(ROUTE_DONE)])
    if not counts:
        raise FlowReportError("no violation count before the end of detailed routing")
    return int(counts[-1])


def figures(work):
    """The bench's figures from a flow run in the folder work."""
    work = Path(work)
    corner_text = (work / "reports" / PLATFORM_PATH / CORNER_REPORT).read_text()
    route_text = (work / "logs" / PLATFORM_PATH / ROUTE_LOG).read_text()
    setup, hold = worst_slacks(corner_text)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "route_violations": route_violations(route_text)}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rowtick.flow_report WORK_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except (FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
