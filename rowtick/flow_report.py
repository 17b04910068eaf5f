"""Slack and routing figures from the OpenROAD flow's own reports."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
BOUNDS = ("latest", "earliest")

PLATFORM_PATH = Path("ihp-sg13g2") / "sar_ctrl" / "base"
CORNER_REPORT = "6_corner_slack.rpt"
OUTPUT_REPORT = "6_output_delay.rpt"
ROUTE_LOG = "5_2_route.log"

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) slack (-?\d+(?:\.\d+)?)$")
OUTPUT_LINE = re.compile(r"^(\w+) (latest|earliest) output (-?\d+(?:\.\d+)?)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(Exception):
    pass


def corner_values(text, pattern, kinds, what):
    """Value of each (corner, kind) in a per-corner report whose lines match
    pattern, with the corner, kind and value as its groups.

    Every line must read, and every corner must give every kind once.
    """
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = pattern.match(line)
        if match is None:
            raise FlowReportError(f"unreadable {what} line: {line!r}")
        corner, kind, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, kind) in values:
            raise FlowReportError(f"{corner} {kind} {what} given twice")
        values[corner, kind] = value
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in kinds if (corner, kind) not in values]
    if missing:
        raise FlowReportError(f"no {what} for {', '.join(missing)}")
    return values


def corner_slacks(text):
    """Slack of each (corner, check) in the final report's per-corner lines."""
    return corner_values(text, SLACK_LINE, CHECKS, "slack")


def output_delays(text):
    """Latest and earliest arrival at the shifted outputs after the clock's
    falling edge, over both corners."""
    delays = corner_values(text, OUTPUT_LINE, BOUNDS, "output delay")
    return (max(delays[corner, "latest"] for corner in CORNERS),
            min(delays[corner, "earliest"] for corner in CORNERS))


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
    reports = work / "reports" / PLATFORM_PATH
    route_text = (work / "logs" / PLATFORM_PATH / ROUTE_LOG).read_text()
    setup, hold = worst_slacks((reports / CORNER_REPORT).read_text())
    latest, earliest = output_delays((reports / OUTPUT_REPORT).read_text())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "route_violations": route_violations(route_text),
            "output_latest_ns": latest, "output_earliest_ns": earliest}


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
