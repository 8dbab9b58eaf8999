"""Running the project's command-line tools from the command benches."""

import resource
import subprocess

from .waveform import MeasurementError

RUN_LIMIT = 600


def run_tool(command, folder, name, limit=RUN_LIMIT):
    """Run one tool in `folder`, keep its log, and raise with the log's tail when it fails."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ran past {limit} s") from error
    except OSError as error:
        raise MeasurementError(f"{name}: cannot start {command[0]}: {error}") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text or "VVP ERROR" in text or "error:" in text.lower():
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise MeasurementError(f"{name}: failed (exit {result.returncode}):\n{tail}")
    return text


def children_cpu_seconds():
    """User and system CPU seconds of every child process that this one has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_cpu_seconds():
    """Print the children's CPU time as the bench's cpu_s figure."""
    print(f"cpu_s = {children_cpu_seconds():.2f}", flush=True)
