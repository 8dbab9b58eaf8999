#!/usr/bin/env python3
"""MERTIA trim logic through the stock OpenROAD flow on ihp-sg13g2."""

import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mertia.flow import corner_slacks, route_violations, worst_slacks  # noqa: E402
from mertia.tools import print_cpu_seconds  # noqa: E402
from mertia.waveform import MeasurementError  # noqa: E402

DESIGN = "mertia_trim"
PLATFORM = "ihp-sg13g2"
CORES = 2
FLOW_LIMIT = 1800
TIMING_LIMIT = 300


def run(command, folder, name, limit, environment):
    """Run one tool with its log in the folder; raise with the log's tail when it fails."""
    began = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit,
                                env=environment)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ran past {limit} s") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-15:])
        raise MeasurementError(f"{name}: failed (exit {result.returncode}):\n{tail}")
    print(f"flow: {name} took {time.monotonic() - began:.0f} s", flush=True)
    return text


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")

    # start from an empty work folder, outside the flow's own tree
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    work = folder / "work"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ, MERTIA_ROOT=str(ROOT), FLOW_RESULTS=str(results), NUM_CORES=str(CORES))

    # synthesise, place, route and extract
    print(f"flow: {DESIGN} on {PLATFORM} in {folder}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", str(logs / "6_report.log")], folder, "orfs", FLOW_LIMIT, environment)

    # time the routed design at both corners
    report = run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(ROOT / "flow" / "timing.tcl")],
                 folder, "timing", TIMING_LIMIT, environment)
    slacks = corner_slacks(report)
    for (corner, kind), value in sorted(slacks.items()):
        print(f"  {corner} {kind}: {value:.4f}", flush=True)
    worst = worst_slacks(report)

    # count the detailed-route violations
    try:
        metrics = (logs / "5_2_route.json").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the route metrics: {error}") from None
    violations = route_violations(metrics)

    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu_seconds()
