import pathlib
import re

from mertia.clock import FIRST_RISE, PERIOD
from mertia.deck import channel_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
PILOT = ROOT / "benches" / "step_pilot.inc"

# decks that run the chopped channel and rely on the pilot
CHANNEL_DECKS = ["offset.sp", "offsetcheck.sp", "wake.sp", "power.sp", "powerdown.sp", "span.sp", "guard.sp", "range.sp"]


def seconds(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def gate(name):
    line = next(line for line in PILOT.read_text().splitlines() if line.startswith(name))
    fields = re.search(r"pulse\(([^)]*)\)", line).group(1).split()
    return [seconds(field) for field in fields[2:7]]


def test_guard_gate_opens_each_half_period_around_the_trip():
    delay, rise, fall, width, period = gate("vpilotguard")
    assert abs(period - PERIOD / 2) < 1e-12
    opening = delay - FIRST_RISE
    assert 2e-6 <= opening <= 3e-6
    # the guard time trips 4.4 to 5.5 us after an edge at the corners, 3.7 to 6.7 us at the crossings
    assert opening + rise <= 3.7e-6
    assert opening + rise + width >= 6.7e-6
    assert opening + rise + width + fall < period


def test_edge_gate_holds_the_step_short_into_every_edge():
    delay, rise, fall, width, period = gate("vpilotedge")
    assert abs(period - PERIOD / 2) < 1e-12
    assert delay + rise <= FIRST_RISE - 0.5e-6
    assert delay + rise + width >= FIRST_RISE - 1e-12
    assert delay + rise + width + fall < gate("vpilotguard")[0]


def test_gates_ramp_slowly_enough_to_spare_the_step():
    # a breakpoint cuts the next step to a tenth of the gap to the following one
    for name in ("vpilotedge", "vpilotguard"):
        _, rise, fall, _, _ = gate(name)
        assert min(rise, fall) >= 0.5e-6, name


def test_pilot_lowers_chgtol_only_with_its_window():
    text = PILOT.read_text()
    assert ".option chgtol=1e-14" in text
    assert "cpilot pilot 0 1p" in text


def test_channel_decks_include_the_pilot_ahead_of_the_analysis():
    for name in CHANNEL_DECKS:
        text = (ROOT / "benches" / name).read_text()
        include = text.index(".include $ROOT/benches/step_pilot.inc")
        assert include < text.index(".control"), name
        for line in re.findall(r"^tran .*$", text, re.MULTILINE):
            assert line.endswith(" 0 1u"), f"{name}: {line}"


def test_written_channel_deck_includes_the_pilot():
    text = channel_deck("test", "header.spice", "cells.spice", 1.2, 1.2, "iin inn inp dc 0", [], ["tran 20n 1u"])
    assert f".include {PILOT}" in text
    assert text.index(f".include {PILOT}") < text.index(".control")


def toggle_window():
    line = next(line for line in PILOT.read_text().splitlines() if line.startswith("bpilotflip"))
    match = re.search(r"time - ([0-9.]+u) - ([0-9.]+u) \* floor\(time / ([0-9.]+u)\) - ([0-9.]+n)\) / ([0-9.]+n)", line)
    return line, [seconds(field) for field in match.groups()]


def test_toggle_window_follows_every_rising_edge_briefly():
    _, (first, period, floor_period, centre, width) = toggle_window()
    assert abs(first - FIRST_RISE) < 1e-12
    assert abs(period - PERIOD) < 1e-12 and abs(floor_period - PERIOD) < 1e-12
    assert 0 < centre <= 20e-9
    assert 10e-9 <= width <= 40e-9


def test_toggle_pilot_runs_only_in_the_high_range_and_sets_no_breakpoint():
    line, _ = toggle_window()
    assert "v(range)" in line
    assert not any(line.startswith("vpilotflip") for line in PILOT.read_text().splitlines())

