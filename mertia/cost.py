"""CPU time of a sign-off run."""

import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass

CEILING_MINUTES = 200.0
DEFAULT_RUNS = ("build/signoff/mertia", "build/signoff/core")
LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"^[ \t]*cpu_s[ \t]*=(.*)$", re.MULTILINE)
SAMPLE_NAME = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
EXPENSIVE_RUNS = 3


class CostError(Exception):
    """A run folder whose CPU time cannot be read."""


@dataclass
class Run:
    folder: pathlib.Path
    configuration: str
    bench: str
    corner: str
    sampled: bool
    fault: str | None
    seconds: float


def run_log(folder):
    """The log of one run: run.log for a deck, command.log for a command bench."""
    for name in LOGS:
        if (folder / name).is_file():
            return folder / name
    raise CostError(f"{folder}: no {' or '.join(LOGS)}")


def cpu_seconds(folder):
    """The cpu_s figure of one run folder's log."""
    log = run_log(folder)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{log}: {error}") from None
    values = set()
    for match in CPU_LINE.finditer(text):
        word = match.group(1).strip()
        try:
            value = float(word)
        except ValueError:
            raise CostError(f"{log}: garbled cpu_s '{word}'") from None
        if not math.isfinite(value) or value < 0:
            raise CostError(f"{log}: cpu_s {word} is not a CPU time")
        values.add(value)
    if not values:
        raise CostError(f"{log}: no cpu_s line")
    if len(values) > 1:
        listed = ", ".join(f"{value:g}" for value in sorted(values))
        raise CostError(f"{log}: cpu_s printed with different values {listed}")
    return values.pop()


def spec_runs(spec, configuration, fault, problems):
    """Every run folder under one spec folder, as spec/BENCH/CORNER or CORNER_sample_N."""
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        folders = sorted(path for path in bench.iterdir() if path.is_dir())
        if not folders:
            problems.append(f"{bench}: no run folder")
        for folder in folders:
            sample = SAMPLE_NAME.match(folder.name)
            corner = sample.group("corner") if sample else folder.name
            try:
                seconds = cpu_seconds(folder)
            except CostError as error:
                problems.append(str(error))
                continue
            runs.append(Run(folder, configuration, bench.name, corner, bool(sample), fault, seconds))
    return runs


def collect(roots):
    """Every run under the sign-off run folders, the planted faults, and every problem found."""
    runs = []
    faults = []
    problems = []
    for root in roots:
        root = pathlib.Path(root)
        configuration = root.name
        if not root.is_dir():
            problems.append(f"{root}: no such folder")
            continue
        print(f"reading {root}", flush=True)

        # bench runs
        spec = root / "spec"
        if spec.is_dir():
            runs += spec_runs(spec, configuration, None, problems)
        else:
            problems.append(f"{root}: no spec folder")

        # planted faults, each a sign-off run of its own in faults/NAME/run
        # A fault caught by LVS or a test simulates nothing and is listed with no runs.
        fault_folders = root / "faults"
        if fault_folders.is_dir():
            for fault in sorted(path for path in fault_folders.iterdir() if path.is_dir()):
                faults.append((configuration, fault.name))
                fault_spec = fault / "run" / "spec"
                if fault_spec.is_dir():
                    runs += spec_runs(fault_spec, configuration, fault.name, problems)
    if not runs:
        problems.append("no run folder found")
    return runs, faults, problems


def minutes(seconds):
    return seconds / 60


def table(header, rows):
    """Lines of a plain table, text columns to the left and numbers to the right."""
    numeric = [isinstance(value, (int, float)) for value in rows[0]] if rows else [False] * len(header)
    cells = [list(header)] + [[f"{value:.2f}" if isinstance(value, float) else str(value) for value in row]
                              for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    return ["  ".join(cell.rjust(width) if right else cell.ljust(width)
                      for cell, width, right in zip(row, widths, numeric)).rstrip()
            for row in cells]


def bench_table(runs):
    """Lines of CPU minutes by configuration, bench and corner, samples summed."""
    groups = {}
    for run in runs:
        if run.fault is None:
            corner = f"{run.corner} samples" if run.sampled else run.corner
            key = (run.configuration, run.bench, corner)
            count, seconds = groups.get(key, (0, 0.0))
            groups[key] = (count + 1, seconds + run.seconds)
    rows = [[*key, count, minutes(seconds)] for key, (count, seconds) in groups.items()]
    return table(["configuration", "bench", "corner", "runs", "CPU min"], rows)


def fault_table(runs, faults):
    """Lines of CPU minutes by planted fault."""
    rows = []
    for configuration, fault in faults:
        seconds = [run.seconds for run in runs if run.configuration == configuration and run.fault == fault]
        rows.append([configuration, fault, len(seconds), minutes(sum(seconds))])
    return table(["configuration", "fault", "runs", "CPU min"], rows)


def most_expensive(runs, count=EXPENSIVE_RUNS):
    """The runs that used the most CPU time, largest first."""
    return sorted(runs, key=lambda run: (-run.seconds, str(run.folder)))[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mertia.cost",
                                     description="Sum the CPU time of the last sign-off runs.")
    parser.add_argument("runs", nargs="*", default=list(DEFAULT_RUNS),
                        help="sign-off run folders (default: %(default)s)")
    arguments = parser.parse_args(argv)

    runs, faults, problems = collect(arguments.runs)
    total = sum(run.seconds for run in runs)

    # tables
    print()
    print("\n".join(bench_table(runs)))
    print()
    print("\n".join(fault_table(runs, faults)))
    print()
    print("most expensive runs")
    for run in most_expensive(runs):
        print(f"  {minutes(run.seconds):8.2f} CPU min  {run.folder}")
    print()

    # verdict
    print(f"total {minutes(total):.2f} CPU min over {len(runs)} runs, ceiling {CEILING_MINUTES:.0f} CPU min")
    if minutes(total) > CEILING_MINUTES:
        problems.append(f"the total of {minutes(total):.2f} CPU min is over the ceiling of "
                        f"{CEILING_MINUTES:.0f} CPU min")
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
