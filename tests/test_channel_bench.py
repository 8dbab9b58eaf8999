import importlib.util
import pathlib
import sys

import pytest

from mertia.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("channel", ROOT / "benches" / "channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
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
