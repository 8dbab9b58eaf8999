"""Parameters and figures of the real-number model."""

import math
import re

import numpy as np

from .waveform import MeasurementError, period_averages

CODES = 64
FBNET_LINE = re.compile(r"^fbnet\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def read_fbnet_table(text, codes=CODES):
    """Differential feedback resistance at every code, segment in and shorted.

    `text` holds lines `fbnet CODE SHORTED RA RB` with both sides' resistances in ohms.
    Returns (normal, search): the sums RA + RB with the segment in and with it shorted.
    """
    table = {}
    for match in FBNET_LINE.finditer(text):
        try:
            code, shorted = int(match.group(1)), int(match.group(2))
            sides = float(match.group(3)), float(match.group(4))
        except ValueError as error:
            raise MeasurementError(f"unreadable fbnet line '{match.group(0)}'") from error
        if not 0 <= code < codes or shorted not in (0, 1):
            raise MeasurementError(f"fbnet line out of range: '{match.group(0)}'")
        if not all(math.isfinite(side) and side > 0 for side in sides):
            raise MeasurementError(f"fbnet resistance not finite and positive: '{match.group(0)}'")
        if (code, shorted) in table:
            raise MeasurementError(f"fbnet code {code}, shorted {shorted} given twice")
        table[code, shorted] = sum(sides)

    missing = [(code, shorted) for code in range(codes) for shorted in (0, 1) if (code, shorted) not in table]
    if missing:
        raise MeasurementError(f"fbnet table lacks {len(missing)} of {2 * codes} readings, first {missing[0]}")
    normal = np.array([table[code, 0] for code in range(codes)])
    search = np.array([table[code, 1] for code in range(codes)])
    return normal, search


def trim_parameters(normal, search):
    """Model's R0, RLSB and segment from the differential resistance at every code.

    R0 and RLSB are the least-squares line through the search-mode resistances, which is
    what the search compares. The segment is the mean of normal less search mode, so it
    turns negative when SEARCH adds resistance instead of shorting it. The residual is
    the fit's largest deviation, in ohms.
    """
    normal = np.asarray(normal, dtype=float)
    search = np.asarray(search, dtype=float)
    if normal.shape != search.shape or normal.size < 3:
        raise MeasurementError("resistance tables differ in length or hold fewer than three codes")
    codes = np.arange(search.size)
    rlsb, r0 = np.polyfit(codes, search, 1)
    if rlsb <= 0 or r0 <= 0:
        raise MeasurementError(f"trim line R0 {r0:.6g}, RLSB {rlsb:.6g} ohm is not positive")
    residual = float(np.max(np.abs(search - (r0 + rlsb * codes))))
    return {"r0": float(r0), "rlsb": float(rlsb), "segment": float(np.mean(normal - search)),
            "residual": residual}


def write_parameter_file(path, parameters, title):
    """Write `name value` lines that the model reads with +mertia_parameters."""
    lines = [f"# {title}"]
    for name, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasurementError(f"model parameter name '{name}' is not a lower-case identifier")
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def settled_levels(time, output, count, hold_periods, average_periods, first_rise, period):
    """Output of each held level, averaged over the last `average_periods` of its hold.

    The first level is held from `first_rise`. The model carries its input noise, which
    defeats an extrapolation from three period averages, so the hold must be long
    enough for the filter to settle before the averaged periods.
    """
    if count < 1 or not 1 <= average_periods < hold_periods:
        raise MeasurementError("need at least one level and fewer averaged periods than held")
    readings = []
    for index in range(count):
        start = first_rise + (index * hold_periods + hold_periods - average_periods) * period
        readings.append(float(np.mean(period_averages(time, output, period, start, average_periods))))
    return np.array(readings)


def endpoint_inl(currents, readings, full_scale_current):
    """Largest deviation from the line through the end points, in % of full scale.

    Full scale is the line's output at `full_scale_current`, as in the step error rows.
    """
    currents = np.asarray(currents, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if currents.shape != readings.shape or currents.size < 3:
        raise MeasurementError("need three or more points with one reading each")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(readings))):
        raise MeasurementError("a current or reading is not finite")
    if np.unique(currents).size != currents.size or full_scale_current <= 0:
        raise MeasurementError("currents repeat or the full scale is not positive")
    low, high = np.argmin(currents), np.argmax(currents)
    slope = (readings[high] - readings[low]) / (currents[high] - currents[low])
    if slope <= 0:
        raise MeasurementError(f"the end points give a transimpedance of {slope:.4g} ohm")
    line = readings[low] + slope * (currents - currents[low])
    return float(100 * np.max(np.abs(readings - line)) / (slope * full_scale_current))


def agreement_pct(model, transistor):
    """Model against transistors, in %."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0 or model <= 0:
        raise MeasurementError(f"transimpedances {model:.6g} and {transistor:.6g} ohm are not both positive")
    return 100 * (model / transistor - 1)
