#!/usr/bin/env python3
"""MERTIA trim logic: self-checking search bench and reset test in Icarus."""

import os
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mertia.logic import bench_failures, reset_unknown  # noqa: E402
from mertia.tools import print_cpu_seconds, run_tool  # noqa: E402
from mertia.waveform import MeasurementError  # noqa: E402

RTL = ROOT / "rtl" / "mertia_trim.sv"
MODEL = ROOT / "model" / "mertia_model.sv"
SEARCH_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
BENCH_INCLUDES = ROOT / "benches"

# Figures of the slow corner, read from a parameter file as the model bench will write them
SLOW_FIGURES = """\
# ss_cold figures of the span, clock generator and filter benches
r0 0.9476e6
rlsb 4.835e3
guard_time 5.46e-6
filter_corner 2.617e3
"""

# Model parameters of each search case
# The search-mode output at 0.40 uA reaches the 0.400 V reference where R0 + code * RLSB
# reaches 1.00 MOhm, which places each case's code.
CASES = [
    ("typical", ["+reset_during_search", "+second_start=5"]),
    ("slow_figures", ["+mertia_parameters=slow_figures.txt"]),
    ("fast_figures", ["+r0=0.7893e6", "+rlsb=4.025e3", "+guard_time=4.56e-6", "+filter_corner=3.812e3"]),
    ("code_0", ["+r0=0.999e6"]),
    ("code_1", ["+r0=0.995e6", "+second_start=-3"]),
    ("code_12", ["+r0=0.9489e6", "+rlsb=4.0e3", "+seed=7"]),
    ("code_43", ["+r0=0.79e6", "+rlsb=4.8e3", "+seed=11"]),
    ("code_61", ["+r0=0.73e6", "+second_start=5"]),
    ("code_63", ["+r0=0.7225e6"]),
    ("below_span", ["+r0=1.02e6", "+reset_during_search"]),
    ("above_span", ["+r0=0.70e6", "+rlsb=4.0e3"]),
    ("comparator_high", ["+r0=0.86925e6", "+comparator_offset=1.5e-3"]),
    ("comparator_low", ["+r0=0.87115e6", "+comparator_offset=-1.5e-3"]),
    ("comparator_high_typical", ["+comparator_offset=1.5e-3", "+seed=3"]),
    ("comparator_low_typical", ["+comparator_offset=-1.5e-3", "+seed=5"]),
    ("ota_offset_high", ["+ota_offset=2e-3", "+r0=0.8696e6"]),
    ("ota_offset_low", ["+ota_offset=-2e-3", "+r0=0.8686e6"]),
    ("fine_grid", ["+time_step=50e-9", "+r0=0.9102e6"]),

    # high range, with the slow and fast filter at the sizing limit and beyond it
    ("high_typical", ["+high_first", "+second_start=4"]),
    ("high_slow_figures", ["+high_first", "+mertia_parameters=slow_figures.txt", "+high_filter_corner=5.305e3",
                           "+high_feedback_tau=2.8e-6"]),
    ("high_fast_figures", ["+high_first", "+r0=0.7893e6", "+rlsb=4.025e3", "+high_filter_corner=7.72e3",
                           "+high_feedback_tau=2.0e-6"]),
    ("high_code_0", ["+high_first", "+r0=0.999e6"]),
    ("high_code_63", ["+high_first", "+r0=0.7225e6"]),
    ("high_comparator_high", ["+high_first", "+high_r0=8.6925e6", "+comparator_offset=1.5e-3"]),
    ("high_ota_offset_low", ["+high_first", "+high_r0=8.686e6", "+ota_offset=-2e-3"]),
    ("high_reset", ["+high_first", "+reset_during_search"]),

    # a range never searched presents DONE low whatever the other range holds
    ("unsearched_high", ["+other_range"]),
    ("unsearched_low", ["+high_first", "+other_range"]),
    ("both_ranges", ["+other_search", "+high_r0=9.2e6"]),
    ("both_ranges_high_first", ["+high_first", "+other_search", "+high_r0=9.2e6"]),

    # RANGE moved in a search aborts it and keeps the old code and valid flag
    ("abort_unsearched", ["+abort_first"]),
    ("abort_unsearched_high", ["+high_first", "+abort_first"]),
    ("abort_middle", ["+abort_trial=2", "+abort_lead=200e-6"]),
    ("abort_last_strobe", ["+high_first", "+abort_trial=5", "+abort_lead=1e-6"]),
    ("abort_into_searched", ["+other_search", "+high_r0=9.2e6", "+abort_trial=0", "+abort_lead=3e-6"]),
]


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"
        shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # compile both benches
    print("logic: compiling with iverilog", flush=True)
    run_tool(["iverilog", "-g2012", "-I", str(BENCH_INCLUDES), "-o", "search.vvp", "-s", "logic_tb",
              str(RTL), str(MODEL), str(SEARCH_BENCH)], folder, "compile_search")
    run_tool(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "logic_reset_tb", str(RTL), str(RESET_BENCH)],
        folder, "compile_reset")

    # run the search cases
    (folder / "slow_figures.txt").write_text(SLOW_FIGURES)
    failures = 0
    for name, plusargs in CASES:
        log = run_tool(["vvp", "-n", "search.vvp"] + plusargs, folder, f"search_{name}")
        failed = bench_failures(log)
        print(f"  {name}: {failed} failed", flush=True)
        for line in log.splitlines():
            if "_code:" in line or ": FAIL" in line:
                print(f"    {line}", flush=True)
        failures += failed

    # run the reset test
    log = run_tool(["vvp", "-n", "reset.vvp"], folder, "reset")
    unknown = reset_unknown(log)
    print(f"  reset: {unknown} output bits unknown after reset", flush=True)

    print(f"logic: {len(CASES)} searches and the reset test in {time.monotonic() - began:.1f} s", flush=True)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu_seconds()
