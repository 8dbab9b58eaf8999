"""Running ngspice on decks that a command bench writes."""

import pathlib
import re
import subprocess

from .waveform import MeasurementError

ERROR_PATTERN = re.compile(
    r"^(Error|ERROR)\b|simulation interrupted|Timestep too small|doAnalyses: TRAN|"
    r"no simulations run|unknown subckt|could not find", re.IGNORECASE | re.MULTILINE)


def run(deck_text, folder, name, timeout=3600):
    """Run one deck in batch mode; raise with the log's tail on any error."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or ERROR_PATTERN.search(text):
        tail = "\n".join(text.strip().splitlines()[-12:])
        raise MeasurementError(f"{name}: ngspice failed (exit {result.returncode}):\n{tail}")
    return text


def printed_values(text):
    """Values printed by ngspice as `name = number`."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values
