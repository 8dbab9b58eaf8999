#!/usr/bin/env python3
"""MERTIA channel: trim search, transimpedance and full-scale steps."""

import os
import pathlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mertia import spice  # noqa: E402
from mertia.clock import FIRST_RISE, PERIOD, READ_STRIDE, chopping_period, range_selected  # noqa: E402
from mertia.cosim import (BITS, DECISION_LINE, TRIM_PINS, WRAPPER_MODULE, cosim_faults,  # noqa: E402
                          done_time, host_lines, logic_report, pin_code, pin_level, trial_readings)
from mertia.deck import REFERENCE_VOLTAGE, channel_deck  # noqa: E402
from mertia.search import (narrow_threshold, successive_approximation, threshold_bracket,  # noqa: E402
                           trimmed_error_bounds)
from mertia.steps import step_errors, worst  # noqa: E402
from mertia.tools import print_cpu_seconds, run_tool  # noqa: E402
from mertia.waveform import (MeasurementError, interval_average, peak_to_peak,  # noqa: E402
                             period_averages, read_wrdata, settled_value)

RTL = ROOT / "rtl" / "mertia_trim.sv"
WRAPPER = ROOT / "benches" / "channel_logic_wrapper.sv"

# Ranges
# The high range reads ten times the transimpedance at a tenth of the current, so the
# output and the 0.400 V reference are those of the low range.
TARGET = {False: 1.00e6, True: 10.0e6}
REFERENCE_CURRENT = {False: 0.40e-6, True: 0.040e-6}
FULL_SCALE_CURRENT = {False: 0.5e-6, True: 0.05e-6}
# The threshold bisection splits its bracket into thirds a round with two decisions side
# by side, so two rounds leave a ninth of the search's bracket, about 0.07% of the target.
# The trimmed error's bounds take the bracket's ends.
THRESHOLD_ROUNDS = 2
THRESHOLD_POINTS = 2

# A decision reads three whole chopping periods, READ_STRIDE apart, before its strobe. The
# windows end on a rising edge, at which the strobe falls.
READ_WINDOWS = 3

# Full-scale steps
# The operating point lies close to the chopped steady state, so one period leads in. The
# hold leaves three whole periods for the settled level's extrapolation, late enough that
# the filter's first-order settling is all that remains in them.
FIRST_STEP = FIRST_RISE + PERIOD
STEP_HOLD = 300e-6

# Trim search by corner and range
# At tt in the high range the trim logic runs its own search in the channel, because there
# its interface with the macro, RANGE included, is under test. Elsewhere a successive
# approximation of single decisions finds the code in a third of the logic's transient, and
# the variable runs the logic at any corner and in either range.
LOGIC_SEARCH_RUNS = (("tt", True),)
SEARCH_VARIABLE = "MERTIA_CHANNEL_SEARCH"

# The trim logic's own default, which a test holds equal to the RTL's
SETTLE_PERIODS = 8
STOP_MARGIN_PERIODS = 2

# Independent runs at one corner go side by side, so the serial chain stays short.
WORKERS = 4

# A run that stops with "timestep too small" at a clock edge is run again with the next
# maximum step. The step pilot holds the step near 20 ns around CLK edges and guard-time
# trips, so the first run strides up to 1 us between them.
MAX_STEPS = (1e-6, 100e-9, 70e-9, 20e-9)

# The comparator's latch regenerates on nodes that hold less charge than the pilot's
# chgtol, and with the pilot the logic's search misread code 24 at tt, whose strobe comes
# through a bridge that sets no breakpoint. The logic's search therefore runs without the
# pilot, at the configuration's chgtol of 1e-16 and 100 ns steps. A single decision's
# strobe comes from a pulse source, whose breakpoints hold the step short across the
# latch's regeneration, so in the low range it runs with the pilot. In the high range
# two of five decisions with the pilot stopped at the chopping flip-flop's toggle at
# ss_cold, so there a decision also runs without it.
STROBED_MAX_STEPS = (100e-9, 90e-9, 70e-9, 20e-9)

# ngspice's wall time for the logic's whole search at one corner
SEARCH_LIMIT = 3 * 3600

LOGIC_RECORD = [f"{pin}_s" for pin in TRIM_PINS] + ["done_s", "cmp", "outp", "outn"]

# One channel run holds no mismatch, so the comparator's 3 sigma offset and the amplifier
# offset's 3 sigma ripple at the strobe enter the trimmed error at their budgets, which the
# rows comparator_offset_budget and strobe_ripple hold over 30 samples.
COMPARATOR_SIGMA_BUDGET = 0.5e-3
STROBE_RIPPLE_BUDGET = 0.15e-2


def logic_search_chosen(corner, high_range, environment):
    """True where the trim logic's own search sets the code, at tt in the high range or on request."""
    choice = environment.get(SEARCH_VARIABLE, "")
    if choice not in ("", "logic"):
        raise MeasurementError(f"{SEARCH_VARIABLE} is {choice!r}; it takes only 'logic'")
    return choice == "logic" or (corner, high_range) in LOGIC_SEARCH_RUNS


class Channel:
    """Writes and runs channel decks at one corner."""

    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
        except KeyError as missing:
            raise MeasurementError(f"environment variable {missing} is not set") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        try:
            self.high_range = range_selected(os.environ)
        except ValueError as error:
            raise MeasurementError(str(error)) from None
        self.chop_period = chopping_period(self.high_range)
        self.target = TARGET[self.high_range]
        self.reference_current = REFERENCE_CURRENT[self.high_range]
        self.full_scale_current = FULL_SCALE_CURRENT[self.high_range]
        self.runs = 0
        self.retried = []
        self.lock = threading.Lock()

    def deck(self, code, search, current, stop, max_step, record_file, strobe=None,
             record="v(outp)-v(outn) v(cmp)"):
        host = ["* trim code, SEARCH and STROBE through 1 kOhm",
                f"vsearch search_s 0 {self.vddd if search else 0}",
                "rsearch search_s search 1k"]
        for index in range(5, -1, -1):
            host.append(f"vtrim{index} trim{index}_s 0 {self.vddd if (code >> index) & 1 else 0}")
            host.append(f"rtrim{index} trim{index}_s trim{index} 1k")
        if strobe is None:
            host.append("vstrobe strobe_s 0 0")
        else:
            host.append(f"vstrobe strobe_s 0 pulse(0 {self.vddd} {strobe} 5n 5n 2u 1)")
        host.append("rstrobe strobe_s strobe 1k")
        analysis = ["save outp outn cmp", f"tran 20n {stop} 0 {max_step:.3g}",
                    f"wrdata {record_file} {record}"]
        return channel_deck(f"MERTIA channel at {self.corner}", self.header, self.netlist, self.vdd,
                            self.vddd, current, host, analysis, pilot=self.piloted(strobe),
                            high_range=self.high_range)

    def piloted(self, strobe):
        """True where a run takes the step pilot: every run but a decision in the high range."""
        return strobe is None or not self.high_range

    def note_run(self, name=None, stopped=0):
        """Count one run, and the name of a run that stopped before it went through."""
        with self.lock:
            self.runs += 1
            if stopped:
                self.retried.append(name)

    def run(self, name, *args, **kwargs):
        """Run a deck, and run it again with each shorter maximum step while it stops."""
        steps = MAX_STEPS if self.piloted(kwargs.get("strobe")) else STROBED_MAX_STEPS
        _, stopped = spice.run_with_shorter_steps(
            lambda max_step: self.deck(*args, max_step, f"{name}.txt", **kwargs), self.folder, name,
            steps)
        self.note_run(name, stopped)
        return read_wrdata(self.folder / f"{name}.txt", ["output", "cmp"])

    def logic_search(self):
        """The trim logic's search in the channel through d_cosim.

        Returns the code on the TRIM pins and the decision and search-mode transimpedance
        of every trial the logic made.
        """
        run_tool(["iverilog", "-g2012", "-o", WRAPPER_MODULE, "-s", WRAPPER_MODULE,
                  "-P", f"{WRAPPER_MODULE}.SETTLE_PERIODS={SETTLE_PERIODS}", str(RTL), str(WRAPPER)],
                 self.folder, "logic_compile")

        # check the compiled logic
        # ngspice hangs after its port-count warning when d_cosim cannot open the file.
        compiled = self.folder / WRAPPER_MODULE
        if not compiled.is_file() or compiled.stat().st_size == 0:
            raise MeasurementError(f"iverilog wrote no {WRAPPER_MODULE} in {self.folder}")

        # run the search
        stop = done_time(SETTLE_PERIODS) + STOP_MARGIN_PERIODS * PERIOD
        print(f"  search: the trim logic in ngspice to {stop * 1e3:.3f} ms", flush=True)
        log, stopped = spice.run_with_shorter_steps(
            lambda max_step: self.logic_deck(stop, max_step), self.folder, "search", STROBED_MAX_STEPS,
            timeout=SEARCH_LIMIT, echo=DECISION_LINE)
        self.note_run("search", stopped)
        cosim_faults(log)

        # read the logic's decisions and the pins
        decisions, logic_code = logic_report(log, SETTLE_PERIODS, high_range=self.high_range)
        record = read_wrdata(self.folder / "search.txt", LOGIC_RECORD)
        if record["time"][-1] < stop * (1 - 1e-6):
            raise MeasurementError(f"the search record ends at {record['time'][-1]:.6g} s, "
                                   f"before {stop:.6g} s")
        code = pin_code([record[f"{pin}_s"][-1] for pin in TRIM_PINS], self.vddd)
        if not pin_level(record["done_s"][-1], self.vddd):
            raise MeasurementError("DONE is low at the end of the search")
        if code != logic_code:
            raise MeasurementError(f"the TRIM pins hold code {code}, but the logic reported {logic_code}")

        # read each trial's output before its strobe
        trials = trial_readings(record["time"], record["outp"] - record["outn"], decisions,
                                SETTLE_PERIODS, self.reference_current, self.chop_period)
        for decision_ns, trial, comparator in decisions:
            verdict = "above" if comparator else "below"
            print(f"  search: {decision_ns / 1e3:.1f} us, code {trial}, output "
                  f"{trials[trial][1] * self.reference_current:.5f} V, CMP {comparator} ({verdict} the "
                  f"reference)", flush=True)
        return code, trials

    def approximation_search(self):
        """Successive approximation over the six bits, one decision at the reference current a bit.

        Returns the code and the decision and search-mode transimpedance of every trial.
        """
        trials = {}

        def output_above_reference(trial):
            trials[trial] = self.decision(f"search_{trial}", trial, self.reference_current)
            return trials[trial][0]

        code, _ = successive_approximation(output_above_reference, BITS)
        return code, trials

    def logic_deck(self, stop, max_step):
        # ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is
        # present, which took 1.6 times the time points of the same channel without the
        # logic. xtrtol keeps the step control of every other channel run.
        analysis = [
            "set xtrtol=7",
            "save " + " ".join(LOGIC_RECORD),
            f"tran 20n {stop:.6g} 0 {max_step:.3g}",
            "wrdata search.txt " + " ".join(f"v({name})" for name in LOGIC_RECORD),
        ]
        return channel_deck(f"MERTIA channel with the trim logic at {self.corner}", self.header,
                            self.netlist, self.vdd, self.vddd, self.dc(self.reference_current),
                            host_lines(self.vddd), analysis, pilot=False, high_range=self.high_range)

    @staticmethod
    def dc(value):
        return f"iin inn inp dc {value}"

    def windows(self):
        """Time that the read windows span, a whole number of CLK periods."""
        span = self.chop_period + (READ_WINDOWS - 1) * READ_STRIDE
        if abs(span / PERIOD - round(span / PERIOD)) > 1e-9:
            raise MeasurementError(f"the read windows span {span:g} s, not whole CLK periods")
        return span

    def readings(self, record, start):
        """Settled output from the read windows that begin at `start`."""
        averages = period_averages(record["time"], record["output"], self.chop_period, start,
                                   READ_WINDOWS, READ_STRIDE)
        return settled_value(averages)

    def decision(self, name, code, current):
        """Comparator decision in search mode, strobed at a rising CLK edge inside the guard time.

        Each decision starts from the operating point at its own code and current, which lies
        close to the chopped steady state. In the low range the output at the strobe lies
        within 10 uV (0.0025%) of what a strobe a period later sees, and every decision at a
        code shares that lag. In the high range the strobe follows four toggles, so it falls
        in chopping phase 2, in which the operating point starts.
        """
        strobe = FIRST_RISE + self.windows() + 1e-6
        record = self.run(name, code, True, self.dc(current), strobe + 5e-6, strobe=strobe)
        level = interval_average(record["time"], record["cmp"], strobe + 3e-6, strobe + 4e-6)
        reading = self.readings(record, FIRST_RISE)
        print(f"  {name}: code {code}, {current * 1e6:.5f} uA, output {reading:.5f} V, "
              f"CMP {level:.3f} V", flush=True)
        return bool(level > self.vddd / 2), reading / current

    def transimpedance(self, name, code, search):
        """Settled transimpedance at the reference current, with the ripple of the last chopping period."""
        stop = FIRST_RISE + self.windows()
        record = self.run(name, code, search, self.dc(self.reference_current), stop)
        reading = self.readings(record, FIRST_RISE)
        ripple = peak_to_peak(record["time"], record["output"], stop - self.chop_period, stop)
        return reading / self.reference_current, ripple


def main():
    channel = Channel()
    logic = logic_search_chosen(channel.corner, channel.high_range, os.environ)
    searcher = "the trim logic" if logic else "successive approximation"
    selected = "high" if channel.high_range else "low"
    print(f"channel at {channel.corner}, {selected} range: trim search by {searcher}", flush=True)
    pool = ThreadPoolExecutor(WORKERS)

    # search the code
    code, trials = channel.logic_search() if logic else channel.approximation_search()
    if code in (0, 2 ** BITS - 1):
        raise MeasurementError(f"the search ended at code {code}, so the span does not reach "
                               f"{channel.target / 1e6:.2f} MOhm")

    # transimpedance at the code, with the steps alongside
    print("channel: transimpedance at the searched code, full-scale steps", flush=True)
    normal_run = pool.submit(channel.transimpedance, "tz_normal", code, False)
    stop = FIRST_STEP + STEP_HOLD
    step_runs = {}
    full_scale = channel.full_scale_current
    for name, before, after in (("step_up", -full_scale, full_scale), ("step_down", full_scale, -full_scale)):
        stimulus = f"iin inn inp pwl(0 {before} {FIRST_STEP} {before} {FIRST_STEP + 5e-9} {after})"
        step_runs[name] = (after, pool.submit(channel.run, name, code, False, stimulus, stop))

    # bracket the comparator threshold from the search
    # The upper end is confirmed by a decision if no round of the bisection does.
    print("channel: comparator threshold", flush=True)
    try:
        low, high = threshold_bracket(trials, code, channel.reference_current)
    except ValueError as error:
        raise MeasurementError(str(error)) from None

    # narrow the bracket to a third a round, two decisions side by side
    search_readings = [trials[code][1]]
    rounds = iter(range(THRESHOLD_ROUNDS))

    def decide(currents):
        round_index = next(rounds)
        runs = [pool.submit(channel.decision, f"threshold_{round_index}_{part}", code, current)
                for part, current in enumerate(currents, 1)]
        decisions = [run.result() for run in runs]
        search_readings.extend(reading for _, reading in decisions)
        return [above for above, _ in decisions]

    try:
        low, high, high_confirmed = narrow_threshold(decide, low, high, THRESHOLD_ROUNDS,
                                                     THRESHOLD_POINTS)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    if not high_confirmed:
        high_above, reading = channel.decision("threshold_high", code, high)
        search_readings.append(reading)
        if not high_above:
            raise MeasurementError(f"the comparator threshold at code {code} lies above "
                                   f"{high * 1e6:.5f} uA")
    search_tz = sum(search_readings) / len(search_readings)

    # trimmed error over every residue, comparator spread included
    # The search's step is its LSB in search mode, between the trials at the code and the
    # next code, which the search always tries.
    normal_tz, ripple = normal_run.result()
    lsb = trials[code + 1][1] - trials[code][1]
    if lsb <= 0:
        raise MeasurementError(f"the step from code {code} to {code + 1} is not positive")
    threshold_low, threshold_high = (search_tz * end / channel.reference_current for end in (low, high))
    segment = normal_tz - search_tz
    spread = 3 * COMPARATOR_SIGMA_BUDGET / REFERENCE_VOLTAGE + STROBE_RIPPLE_BUDGET
    bounds = [100 * trimmed_error_bounds(threshold_low, segment, lsb, channel.target, spread)[0],
              100 * trimmed_error_bounds(threshold_high, segment, lsb, channel.target, spread)[1]]
    threshold_tz = (threshold_low + threshold_high) / 2

    # full-scale step errors
    errors = []
    for after, run in step_runs.values():
        record = run.result()
        errors.extend(step_errors(record["time"], record["output"], [(FIRST_STEP, stop, after)],
                                  channel.target, channel.chop_period, full_scale * channel.target,
                                  PERIOD))
    pool.shutdown()

    print(f"search_logic = {int(logic)}")
    print(f"code = {code}")
    print(f"tz_measured_pct = {100 * (normal_tz / channel.target - 1):.4f}")
    print(f"tz_threshold_pct = {100 * (threshold_tz / channel.target - 1):.4f}")
    print(f"threshold_bracket_pct = {100 * (threshold_high - threshold_low) / channel.target:.4f}")
    print(f"lsb_pct = {100 * lsb / channel.target:.4f}")
    print(f"segment_pct = {100 * segment / channel.target:.4f}")
    print(f"tz_error_pct = {worst(bounds):.4f}")
    print(f"ripple_pct = {100 * ripple / (normal_tz * channel.reference_current):.4f}")
    print(f"step_error_pct = {abs(worst(errors)):.4f}")
    print(f"runs = {channel.runs}")
    print(f"retried_runs = {len(channel.retried)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"channel failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu_seconds()
