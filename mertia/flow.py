"""Figures of the trim logic's OpenROAD flow."""

import json
import math
import re

from .waveform import MeasurementError

CORNERS = ("slow", "fast")
KINDS = ("setup_slack_ns", "hold_slack_ns")
SLACK_LINE = re.compile(r"^corner\b.*$", re.MULTILINE)
SLACK = re.compile(r"^corner (\w+) (\w+) (\S+)\s*$")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def corner_slacks(report):
    """Slacks of the timing report as {(corner, kind): ns}, each corner and kind exactly once."""
    slacks = {}
    for line in SLACK_LINE.findall(report):
        match = SLACK.match(line)
        if not match:
            raise MeasurementError(f"unreadable slack line: {line!r}")
        corner, kind, text = match.groups()
        if corner not in CORNERS or kind not in KINDS:
            raise MeasurementError(f"unexpected corner or figure in {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"slack {text!r} in {line!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"slack in {line!r} is not finite, so nothing was timed")
        if (corner, kind) in slacks:
            raise MeasurementError(f"{corner} {kind} is reported twice")
        slacks[(corner, kind)] = value

    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slacks]
    if missing:
        raise MeasurementError(f"the timing report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(report):
    """Worst setup and hold slack over the slow and fast corners, in ns."""
    slacks = corner_slacks(report)
    return {kind: min(slacks[(corner, kind)] for corner in CORNERS) for kind in KINDS}


def route_violations(metrics_text):
    """Detailed-route rule violations and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError("the route metrics are not a JSON object")

    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"the route metrics give {key} as {value!r}, not a count")
        total += value
    return total
