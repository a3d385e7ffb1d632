#!/usr/bin/env python3
"""Figures of the routed logic from the flow's reports: worst slack over the corners and route violations."""
import math
import re

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
VIOLATION = re.compile(r"^violation type: \S.*$")
# The lines under each violation in the detailed router's report
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:.*|congestion information:.*|bbox = .* on Layer \S+|comment:.*)$")


class ReportError(Exception):
    pass


def read_slack(text):
    """The worst setup (max) and hold (min) slack in ns of one corner's timing log."""
    slack = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"line {number}: unreadable slack line: {line!r}")
        kind, value = match.groups()
        if kind in slack:
            raise ReportError(f"line {number}: a second worst {kind} slack")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise ReportError(f"line {number}: {value!r} is not a slack") from None
        if not math.isfinite(slack[kind]) or abs(slack[kind]) > 1e6:
            raise ReportError(f"line {number}: {value!r} is no slack of a timed path")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"no worst {kind} slack")
    return slack


def worst_slack(corners):
    """Worst setup and hold slack over the corners, from {corner: timing log}."""
    if not corners:
        raise ReportError("no corner was timed")
    slacks = {corner: read_slack(text) for corner, text in corners.items()}
    setup = min(slack["max"] for slack in slacks.values())
    hold = min(slack["min"] for slack in slacks.values())
    return setup, hold, slacks


def route_violations(report, log):
    """Violations left by detailed routing: the entries of its DRC report, which must equal the count
    that the router printed last in its log."""
    entries = 0
    for number, raw in enumerate(report.splitlines(), 1):
        if not raw.strip():
            continue
        if VIOLATION.match(raw):
            entries += 1
        elif not VIOLATION_DETAIL.match(raw) or entries == 0:
            raise ReportError(f"DRC report line {number}: unreadable: {raw!r}")
    counts = [match for match in (ROUTE_COUNT.search(line) for line in log.splitlines()) if match]
    if not counts:
        raise ReportError("the route log gives no violation count")
    try:
        printed = int(counts[-1][1])
    except ValueError:
        raise ReportError(f"{counts[-1][1]!r} is not a violation count") from None
    if printed != entries:
        raise ReportError(f"the route log ends with {printed} violations but the DRC report lists {entries}")
    return entries
