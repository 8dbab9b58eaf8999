"""Trim logic run in the channel through d_cosim."""

import re

from .clock import FIRST_RISE, PERIOD
from .waveform import MeasurementError, period_averages, settled_value

BITS = 6
TRIM_PINS = [f"trim{index}" for index in range(BITS - 1, -1, -1)]
WRAPPER_MODULE = "mertia_trim_cosim"

# Host timing
RESET_RELEASE = 5e-6
START_RISE = 10e-6
EDGE = 5e-9

# Logic output delay
# With d_cosim's default of 1 ns the outputs' 5 ns edges began 0.5 ns before the end of
# the CLK edge, and a one-period search stopped there with "timestep too small" at 90 and
# at 70 ns maximum steps. 20 ns lets the CLK edge end first, far inside the guard time.
OUTPUT_DELAY = 20e-9

# Two CLK edges release the reset and two more pass START through its synchroniser, so
# the search begins at the fifth rising edge.
SEARCH_EDGE = 4

# A bridged pin between these fractions of VDDD is the dac_bridge's unknown level.
LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7

LOGIC_LINE = re.compile(r"^trim logic: .*$", re.MULTILINE)
SETTLE_LINE = re.compile(r"^trim logic: settle periods (\d+)\s*$")
RANGE_LINE = re.compile(r"^trim logic: (\d+) ns range ([01])\s*$")
DECISION_LINE = re.compile(r"^trim logic: (\d+) ns trial code (\d+) CMP ([01])\s*$")
DONE_LINE = re.compile(r"^trim logic: (\d+) ns done code (\d+)\s*$")

# Messages of ngspice's d_cosim and of libvvp that leave the run without working logic
COSIM_FAULT = re.compile(r"mismatched XSPICE/co-simulator|can not be reused|"
                         r"cannot open|Unable to|VVP ERROR", re.IGNORECASE)


def done_time(settle_periods):
    """Time of the rising CLK edge at which the logic raises DONE."""
    return FIRST_RISE + (SEARCH_EDGE + BITS * (settle_periods + 2)) * PERIOD


def host_lines(vddd):
    """Reset, start, bridges and the compiled logic, driving the macro's pins through 1 kOhm."""
    logic_outputs = " ".join(f"{pin}_d" for pin in TRIM_PINS) + " search_d strobe_d done_d"
    analog_outputs = " ".join(f"{pin}_s" for pin in TRIM_PINS) + " search_s strobe_s done_s"
    lines = [
        "* host reset and start",
        "* RST_N is low through the operating point, so the logic's outputs are defined",
        "* before the first time step.",
        f"vrstn rst_n_s 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vddd})",
        f"vstart start_s 0 pwl(0 0 {START_RISE:.6g} 0 {START_RISE + EDGE:.6g} {vddd})",
        "",
        "* trim logic",
        "* The input bridge has one threshold at VDDD/2. With an unknown band between two",
        "* thresholds a CLK edge passes 0, x and 1, which the logic takes as two rising edges.",
        "* RANGE is read at the macro's pin, behind the deck's 1 kOhm, as CLK is.",
        "ahost [clk rst_n_s start_s range cmp] [clk_d rst_n_d start_d range_d cmp_d] host_bridge",
        f".model host_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2}",
        f"alogic [clk_d rst_n_d start_d range_d cmp_d] [{logic_outputs}] trim_logic",
        f'.model trim_logic d_cosim simulation="ivlng" sim_args=["{WRAPPER_MODULE}"]',
        f"+ delay={OUTPUT_DELAY:.3g}",
        f"adrive [{logic_outputs}] [{analog_outputs}] drive_bridge",
        f".model drive_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2}",
        f"+ t_rise={EDGE} t_fall={EDGE}",
        "",
        "* logic outputs to the macro through 1 kOhm",
    ]
    return lines + [f"r{pin} {pin}_s {pin} 1k" for pin in TRIM_PINS + ["search", "strobe"]]


def trial_readings(time, output, decisions, settle_periods, current, chop_period=PERIOD):
    """Decision and search-mode transimpedance of every trial the logic made.

    `decisions` holds (time in ns, trial code, CMP) as `logic_report` gives them. A trial's
    code is set at the rising CLK edge `settle_periods` + 2 periods before its decision is
    read, and the comparator is strobed `settle_periods` periods after that edge, so the
    reading is extrapolated from the period averages in between. The averages span whole
    chopping periods of `chop_period` and begin a CLK period apart.
    """
    if settle_periods < 3:
        raise MeasurementError("a reading needs at least three settle periods")
    if not current > 0:
        raise MeasurementError(f"the search current {current:g} A is not positive")
    readings = {}
    for decision_ns, trial, comparator in decisions:
        edges = (decision_ns * 1e-9 - FIRST_RISE) / PERIOD
        if abs(edges - round(edges)) * PERIOD > 1e-6:
            raise MeasurementError(f"the decision at {decision_ns} ns is not at a rising CLK edge")
        start = FIRST_RISE + (round(edges) - settle_periods - 2) * PERIOD
        if start < FIRST_RISE:
            raise MeasurementError(f"the trial read at {decision_ns} ns began before the first CLK edge")
        windows = settle_periods - round(chop_period / PERIOD) + 1
        averages = period_averages(time, output, chop_period, start, windows, PERIOD)
        readings[trial] = (bool(comparator), settled_value(averages) / current)
    return readings


def pin_level(value, vddd):
    """Logic level of one bridged pin, which must be clear of the unknown band."""
    if not vddd > 0:
        raise MeasurementError(f"VDDD of {vddd} V is not positive")
    if value <= LOW_FRACTION * vddd:
        return 0
    if value >= HIGH_FRACTION * vddd:
        return 1
    raise MeasurementError(f"a pin at {value:.4g} V is neither low nor high at VDDD {vddd:.4g} V")


def pin_code(levels, vddd):
    """Trim code from the six bridged TRIM pins, TRIM5 first."""
    if len(levels) != BITS:
        raise MeasurementError(f"expected {BITS} TRIM pins, got {len(levels)}")
    code = 0
    for value in levels:
        code = 2 * code + pin_level(value, vddd)
    return code


def range_report(log):
    """(time in ns, level) of every RANGE report that the trim logic printed."""
    reports = []
    for line in LOGIC_LINE.findall(log):
        match = RANGE_LINE.match(line)
        if match:
            reports.append((int(match.group(1)), int(match.group(2))))
    return reports


def logic_report(log, settle_periods, high_range=False):
    """Decisions and final code that the trim logic printed, checked against each other.

    Returns a list of (time in ns, trial code, CMP) and the final code. Each trial sets
    the next bit down on top of the bits kept so far, and a high CMP clears it. The logic
    must have read RANGE at the level of `high_range` throughout.
    """
    lines = LOGIC_LINE.findall(log)
    patterns = (SETTLE_LINE, RANGE_LINE, DECISION_LINE, DONE_LINE)
    unread = [line for line in lines if not any(pattern.match(line) for pattern in patterns)]
    if unread:
        raise MeasurementError(f"the trim logic printed a line that cannot be read: {unread[0]!r}")
    settle = [SETTLE_LINE.match(line) for line in lines if SETTLE_LINE.match(line)]
    decisions = [DECISION_LINE.match(line) for line in lines if DECISION_LINE.match(line)]
    done = [DONE_LINE.match(line) for line in lines if DONE_LINE.match(line)]
    if len(settle) != 1 or int(settle[0].group(1)) != settle_periods:
        raise MeasurementError(f"the trim logic did not report {settle_periods} settle periods once")

    # check the range the logic read
    ranges = range_report(log)
    if not ranges:
        raise MeasurementError("the trim logic did not report RANGE")
    for time, level in ranges:
        if level != int(high_range):
            raise MeasurementError(f"the trim logic read RANGE {level} at {time} ns, expected {int(high_range)}")

    if len(decisions) != BITS:
        raise MeasurementError(f"the trim logic made {len(decisions)} decisions, expected {BITS}")
    if len(done) != 1:
        raise MeasurementError(f"the trim logic reported its end {len(done)} times, expected once")

    # replay the search
    kept = 0
    report = []
    last_time = -1
    for bit, match in zip(range(BITS - 1, -1, -1), decisions):
        time, trial, comparator = int(match.group(1)), int(match.group(2)), int(match.group(3))
        if time <= last_time:
            raise MeasurementError(f"the decision at {time} ns does not follow the one before")
        if trial != kept | (1 << bit):
            raise MeasurementError(f"the trial code {trial} at {time} ns is not {kept | (1 << bit)}")
        if not comparator:
            kept = trial
        report.append((time, trial, comparator))
        last_time = time

    done_time, final = int(done[0].group(1)), int(done[0].group(2))
    if done_time < last_time:
        raise MeasurementError(f"the trim logic ended at {done_time} ns, before its last decision")
    if final != kept:
        raise MeasurementError(f"the trim logic ended at code {final}, but its decisions give {kept}")
    return report, final


def cosim_faults(log):
    """Raise when ngspice or libvvp reported that the co-simulation did not work."""
    match = COSIM_FAULT.search(log)
    if match:
        start = log.rfind("\n", 0, match.start()) + 1
        stop = log.find("\n", match.end())
        line = log[start:stop if stop >= 0 else len(log)]
        raise MeasurementError(f"the co-simulation failed: {line.strip()}")
