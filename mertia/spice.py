"""Running ngspice on decks that a command bench writes."""

import pathlib
import re
import subprocess
import threading
import time

from .waveform import MeasurementError

ERROR_PATTERN = re.compile(
    r"^(Error|ERROR)\b|simulation interrupted|Timestep too small|doAnalyses: TRAN|"
    r"no simulations run|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


def run(deck_text, folder, name, timeout=3600, echo=None):
    """Run one deck in batch mode; raise with the log's tail on any error.

    ngspice's output goes straight into the log, and every line that matches `echo`, if
    given, is printed as it appears. Its error stream is kept apart and appended at the
    end, because ngspice writes its notes there unbuffered, into the middle of printed
    lines.
    """
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.stderr"
    deck.write_text(deck_text)
    with log.open("wb") as output, errors.open("wb") as error_output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=error_output)
        watcher = None
        if echo is not None:
            watcher = threading.Thread(target=echo_lines, args=(log, echo, process), daemon=True)
            watcher.start()
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired as error:
            process.kill()
            process.wait()
            raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from error
        finally:
            if watcher is not None:
                watcher.join()
    text = log.read_text(errors="replace") + errors.read_text(errors="replace")
    log.write_text(text)
    errors.unlink()
    if returncode != 0 or ERROR_PATTERN.search(text):
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise MeasurementError(f"{name}: ngspice failed (exit {returncode}):\n{tail}")
    return text


def echo_lines(log, pattern, process, poll=2.0):
    """Print each whole line of a growing log that matches `pattern`, until the process ends."""
    position = 0
    while True:
        running = process.poll() is None
        with log.open("rb") as source:
            source.seek(position)
            data = source.read()
        end = data.rfind(b"\n") + 1 if running else len(data)
        for line in data[:end].decode(errors="replace").splitlines():
            if pattern.search(line):
                print(f"  {line}", flush=True)
        position += end
        if not running:
            return
        time.sleep(poll)


def run_with_shorter_steps(write_deck, folder, name, max_steps, timeout=3600, echo=None):
    """Run a deck, and run it again with each shorter maximum step while it stops.

    `write_deck(max_step)` returns the deck text for one maximum step. A stop with
    "timestep too small" at a clock edge depends on where the time points fall against
    the edge, so a slightly shorter step moves them and a much shorter one steps over the
    edge in pieces the solver can follow. Returns the log of the run that went through
    and how many runs stopped before it.
    """
    if not max_steps:
        raise MeasurementError(f"{name}: no maximum step given")
    for attempt, max_step in enumerate(max_steps):
        run_name = f"{name}_retry{attempt}" if attempt else name
        try:
            return run(write_deck(max_step), folder, run_name, timeout, echo), attempt
        except MeasurementError:
            log = pathlib.Path(folder) / f"{run_name}.log"
            stopped = log.is_file() and "Timestep too small" in log.read_text()
            if not stopped or attempt == len(max_steps) - 1:
                raise
            print(f"  {name}: stopped with timestep too small, run again with a "
                  f"{max_steps[attempt + 1] * 1e9:.0f} ns maximum step", flush=True)


def printed_values(text):
    """Values printed by ngspice as `name = number`."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values
