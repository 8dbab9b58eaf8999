import pathlib
import sys

import numpy as np
import pytest

from mertia.waveform import MeasurementError
from script_loader import load_script

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    return load_script("benches/channel.py", "channel")


@pytest.fixture
def channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return load_bench().Channel()


@pytest.fixture
def high_channel(channel, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    return load_bench().Channel()


def test_runs_are_counted_with_the_ones_that_stopped(channel):
    # the model bench counts its own runs through note_run
    channel.note_run()
    channel.note_run("step_up", 2)
    channel.note_run("tz_normal", 0)
    assert channel.runs == 3
    assert channel.retried == ["step_up"]


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        load_bench().Channel()


def test_channel_deck_saves_what_it_records(channel):
    text = channel.deck(30, True, channel.dc(0.4e-6), 200e-6, 100e-9, "tz.txt", strobe=176e-6)
    assert "save outp outn cmp" in text
    assert "tran 20n 0.0002 0 1e-07" in text
    assert "wrdata tz.txt v(outp)-v(outn) v(cmp)" in text
    assert "vtrim4 trim4_s 0 1.2" in text and "vtrim0 trim0_s 0 0" in text


def test_logic_deck_keeps_the_channel_step_control(channel):
    text = channel.logic_deck(3.375e-3, 100e-9)
    assert "set xtrtol=7" in text
    assert text.index("set xtrtol=7") < text.index("tran 20n 0.003375 0 1e-07")
    assert "iin inn inp dc 4e-07" in text


def test_logic_searches_at_tt_in_the_high_range_and_on_request():
    bench = load_bench()
    assert bench.logic_search_chosen("tt", True, {})
    assert not bench.logic_search_chosen("tt", False, {})
    assert not bench.logic_search_chosen("ss_cold", True, {})
    assert not bench.logic_search_chosen("ff_hot", False, {})
    assert bench.logic_search_chosen("ss_cold", False, {bench.SEARCH_VARIABLE: "logic"})
    assert bench.logic_search_chosen("tt", False, {bench.SEARCH_VARIABLE: "logic"})


@pytest.mark.parametrize("value", ["Logic", "sar", " logic", "1"])
def test_unknown_search_request_fails(value):
    bench = load_bench()
    with pytest.raises(MeasurementError, match=bench.SEARCH_VARIABLE):
        bench.logic_search_chosen("ss_cold", False, {bench.SEARCH_VARIABLE: value})


def test_logic_channel_target_sets_the_bench_variable():
    bench = load_bench()
    recipe = (ROOT / "Makefile").read_text().split("\nlogic-channel:", 1)[1].split("\n\n", 1)[0]
    assert f"{bench.SEARCH_VARIABLE}=logic signoff sim signoff/mertia.toml channel" in recipe
    assert "--corner $(CORNER)" in recipe


def test_approximation_search_keeps_every_trial(channel):
    # search-mode transimpedance rises 0.45% a code and first reaches the reference at code 10
    asked = []

    def decision(name, code, current):
        asked.append((name, code, current))
        transimpedance = 0.960e6 * (1 + 0.0045 * code)
        return transimpedance * current > 0.400, transimpedance

    channel.decision = decision
    code, trials = channel.approximation_search()
    assert code == 9
    assert [name for name, _, _ in asked] == ["search_32", "search_16", "search_8", "search_12",
                                              "search_10", "search_9"]
    assert {current for _, _, current in asked} == {0.4e-6}
    assert trials[9] == (False, pytest.approx(0.960e6 * 1.0405))
    assert trials[10][0] is True
    load_bench().threshold_bracket(trials, code, 0.4e-6)


def test_steps_end_on_a_rising_edge_with_three_periods_to_read():
    bench = load_bench()
    periods_to_step = (bench.FIRST_STEP - bench.FIRST_RISE) / bench.PERIOD
    periods_held = bench.STEP_HOLD / bench.PERIOD
    assert periods_to_step == pytest.approx(round(periods_to_step)) and periods_to_step >= 1
    assert periods_held == pytest.approx(round(periods_held)) and periods_held >= 3


def test_low_range_decisions_take_the_step_pilot(channel):
    strobed = channel.deck(30, True, channel.dc(0.4e-6), 200e-6, 1e-6, "d.txt", strobe=126e-6)
    normal = channel.deck(30, False, channel.dc(0.4e-6), 200e-6, 1e-6, "t.txt")
    logic = channel.logic_deck(3.325e-3, 100e-9)
    assert "step_pilot.inc" in normal and "step_pilot.inc" in strobed
    assert "step_pilot.inc" not in logic


def test_high_range_decisions_run_without_the_step_pilot(high_channel):
    strobed = high_channel.deck(30, True, high_channel.dc(0.04e-6), 200e-6, 100e-9, "d.txt",
                                strobe=176e-6)
    normal = high_channel.deck(30, False, high_channel.dc(0.04e-6), 200e-6, 1e-6, "t.txt")
    assert "step_pilot.inc" in normal
    assert "step_pilot.inc" not in strobed


def record_ladders(bench, monkeypatch):
    names = bench.run.__func__.__globals__
    ladders = []

    def record_ladder(write_deck, folder, name, steps, **kwargs):
        ladders.append(steps)
        return "", 0

    monkeypatch.setattr(names["spice"], "run_with_shorter_steps", record_ladder)
    monkeypatch.setitem(names, "read_wrdata", lambda path, columns: {})
    bench.run("decision", 30, True, bench.dc(0.4e-6), 200e-6, strobe=126e-6)
    bench.run("tz", 30, False, bench.dc(0.4e-6), 200e-6)
    return [ladder[0] for ladder in ladders]


def test_decisions_take_the_ladder_of_their_pilot(channel, high_channel, monkeypatch):
    assert record_ladders(channel, monkeypatch) == [1e-6, 1e-6]
    assert record_ladders(high_channel, monkeypatch) == [100e-9, 1e-6]


def test_read_windows_end_on_a_rising_edge_in_each_range(channel, high_channel):
    period = load_bench().PERIOD
    for bench, span in ((channel, 100e-6), (high_channel, 150e-6)):
        assert bench.windows() == pytest.approx(span)
        # the strobe follows the windows by 1 us, after a rising edge
        assert bench.windows() / period == pytest.approx(round(bench.windows() / period))


def test_readings_extrapolate_windows_half_a_period_apart(channel):
    # a first-order settle towards 0.4 V with a 20 us time constant and a chopping ripple
    time = np.linspace(0, 200e-6, 200001)
    ripple = 1e-3 * np.sign(np.sin(2 * np.pi * (time - 25e-6) / 50e-6))
    output = 0.4 - 2e-3 * np.exp(-time / 20e-6) + ripple
    reading = channel.readings({"time": time, "output": output}, 25e-6)
    assert reading == pytest.approx(0.4, abs=2e-6)
