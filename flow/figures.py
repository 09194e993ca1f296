#!/usr/bin/env python3
"""Sequencer flow figures from the ORFS reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# Slack beyond this means no constrained path (OpenSTA's infinity)
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    """A report is missing, garbled or incomplete."""


def corner_slack(text):
    """Worst of setup and hold slack (ns) at each corner of 6_corner_slack.rpt."""
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in slack:
                raise ReportError(f"corner {corner} appears twice (line {number})")
            slack[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match or corner is None:
            raise ReportError(f"unexpected line {number}: {line.strip()!r}")
        delay, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"slack {value!r} is not a number (line {number})") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"corner {corner} has no constrained {delay} path (slack {value})")
        if delay in slack[corner]:
            raise ReportError(f"corner {corner} gives {delay} slack twice (line {number})")
        slack[corner][delay] = value

    worst = {}
    for corner in CORNERS:
        found = slack.get(corner, {})
        if set(found) != {"max", "min"}:
            raise ReportError(f"corner {corner} lacks setup or hold slack")
        worst[corner] = min(found.values())
    return worst


def route_violations(text):
    """Detailed-routing violations listed in 5_route_drc.rpt (empty when clean)."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def antenna_violations(text):
    """Nets left breaking the antenna rule after routing, from 5_2_route.json."""
    try:
        count = json.loads(text)["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("the route metrics give no antenna count") from None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"the antenna count {count!r} is not a whole number")
    return count


def drc_count(text):
    """KLayout DRC markers counted in 6_drc_count.rpt."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise ReportError(f"the DRC count is not one whole number: {text.strip()!r}")
    return int(words[0])


def read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# Reports read: 6_corner_slack.rpt (written by flow/corner_slack.tcl after the
# final report, on the extracted parasitics), 5_route_drc.rpt (the detailed
# router's last violations), 5_2_route.json in the logs (antenna check after
# routing) and 6_drc_count.rpt (markers of the platform's KLayout DRC deck
# on 6_filled.gds, from the `make drc` recipe that flow/run.sh runs after the
# fill).
def figures(reports, logs):
    """The flow's figures from its reports and logs folders."""
    slack = corner_slack(read(reports, "6_corner_slack.rpt"))
    violations = (route_violations(read(reports, "5_route_drc.rpt"))
                  + antenna_violations(read(logs, "5_2_route.json"))
                  + drc_count(read(reports, "6_drc_count.rpt")))
    return {
        "slack_slow_ns": slack["slow"],
        "slack_fast_ns": slack["fast"],
        "violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    options = parser.parse_args(argv)
    try:
        found = figures(options.reports, options.logs)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
