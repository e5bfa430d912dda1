"""Figures from the controller's OpenROAD flow reports and logs."""

import math
import re

from vigil.measure import MeasureError

_SECTION = re.compile(r"^==== corner (\S+) (setup|hold)\s*$")
_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
_WORST = re.compile(r"^worst slack max (\S+)\s*$")


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def route_violations(log):
    """Violations left by the detailed router, from its log (5_2_route.log)."""
    lines = log.splitlines()
    done = [number for number, line in enumerate(lines) if _ROUTE_DONE in line]
    if not done:
        raise MeasureError("route log: detailed routing did not complete")
    counts = []
    for number, line in enumerate(lines[:done[-1]]):
        if "Number of violations" in line:
            match = _VIOLATIONS.search(line)
            if not match or not match.group(1).isdigit():
                raise MeasureError(f"route log line {number + 1}: cannot read {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError("route log: no violation count before the end of routing")
    return counts[-1]


def corner_slacks(report):
    """Worst setup and hold slack of each corner, in ns, keyed (corner, check).

    The report holds sections opened by '==== corner NAME setup|hold', each
    with report_checks paths. The worst is the least slack in the section.
    """
    slacks = {}
    key = None
    for number, line in enumerate(report.splitlines(), start=1):
        section = _SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key in slacks:
                raise MeasureError(f"corner report line {number}: {key} repeated")
            slacks[key] = []
            continue
        if "slack (" not in line:
            continue
        match = _SLACK.match(line)
        if not match or key is None:
            raise MeasureError(f"corner report line {number}: cannot read {line.strip()!r}")
        slacks[key].append(_float(match.group(1), f"corner report line {number}"))
    if not slacks:
        raise MeasureError("corner report: no corner sections")
    for key, values in slacks.items():
        if not values:
            raise MeasureError(f"corner report: no path for {key[0]} {key[1]}")
    return {key: min(values) for key, values in slacks.items()}


def finish_worst_slack(report):
    """Worst setup slack over every corner from the stock report 6_finish.rpt, in ns."""
    values = [match.group(1) for match in map(_WORST.match, report.splitlines()) if match]
    if len(values) != 1:
        raise MeasureError(f"finish report: {len(values)} 'worst slack max' lines, expected one")
    return _float(values[0], "finish report")
