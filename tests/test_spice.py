import pytest

from mertia.spice import printed_values, run
from mertia.waveform import MeasurementError

DIVIDER = """divider
V1 a 0 1.2
R1 a b 2k
R2 b 0 1k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


def test_runs_a_deck_and_reads_its_print(tmp_path):
    values = printed_values(run(DIVIDER, tmp_path, "divider"))
    assert values["vb"] == pytest.approx(0.4)


def test_unknown_subcircuit_fails(tmp_path):
    broken = DIVIDER.replace("R2 b 0 1k", "X2 b 0 absent_cell")
    with pytest.raises(MeasurementError):
        run(broken, tmp_path, "broken")


def test_printed_values_skip_other_lines():
    values = printed_values("vb = 4.0e-01\nNo. of Data Rows : 1\nx = -2\n")
    assert values == {"vb": 0.4, "x": -2.0}


RC_PULSE = """rc pulse
V1 a 0 pulse(0 1 1u 1n 1n 1u 2u)
R1 a b 1k
C1 b 0 1p
.control
tran 1n {stop} 0 {max_step}
.endc
.end
"""


def test_shorter_steps_follow_each_stop(tmp_path, monkeypatch):
    from mertia import spice

    calls = []

    def fake_run(text, folder, name, timeout, echo=None):
        calls.append((name, text))
        if len(calls) < 3:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")
            raise MeasurementError(f"{name}: ngspice failed")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    log, stopped = spice.run_with_shorter_steps(lambda step: f"max {step:g}", tmp_path, "deck",
                                                (100e-9, 90e-9, 20e-9))
    assert (log, stopped) == ("done", 2)
    assert calls == [("deck", "max 1e-07"), ("deck_retry1", "max 9e-08"), ("deck_retry2", "max 2e-08")]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    from mertia import spice

    calls = []

    def fake_run(text, folder, name, timeout, echo=None):
        calls.append(name)
        (folder / f"{name}.log").write_text("Error: unknown subckt: x1 absent\n")
        raise MeasurementError(f"{name}: ngspice failed")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(MeasurementError):
        spice.run_with_shorter_steps(lambda step: "deck", tmp_path, "deck", (100e-9, 90e-9))
    assert calls == ["deck"]


def test_last_stop_fails(tmp_path, monkeypatch):
    from mertia import spice

    def fake_run(text, folder, name, timeout, echo=None):
        (folder / f"{name}.log").write_text("Timestep too small\n")
        raise MeasurementError(f"{name}: ngspice failed")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(MeasurementError):
        spice.run_with_shorter_steps(lambda step: "deck", tmp_path, "deck", (100e-9, 90e-9))


def test_real_deck_runs_through(tmp_path):
    from mertia.spice import run_with_shorter_steps

    log, stopped = run_with_shorter_steps(
        lambda step: RC_PULSE.format(stop="3u", max_step=f"{step:g}"), tmp_path, "rc", (100e-9,))
    assert stopped == 0
    assert "Timestep too small" not in log


def test_no_steps_fails(tmp_path):
    from mertia.spice import run_with_shorter_steps

    with pytest.raises(MeasurementError):
        run_with_shorter_steps(lambda step: "deck", tmp_path, "deck", ())


def test_echo_prints_matching_lines(tmp_path, capsys):
    import re
    from mertia.spice import run
    deck = DIVIDER.replace("print vb", "print vb\necho marker: done")
    run(deck, tmp_path, "divider", echo=re.compile(r"^marker: "))
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["  marker: done"]


def test_time_out_fails(tmp_path):
    from mertia.spice import run
    long_deck = RC_PULSE.format(stop="20m", max_step="1n")
    with pytest.raises(MeasurementError, match="ran past"):
        run(long_deck, tmp_path, "long", timeout=1)


def test_notes_do_not_split_printed_lines(tmp_path):
    from mertia.spice import run
    # printed lines stay whole, and the error stream ends up in the log
    deck = DIVIDER.replace("op\nlet vb = v(b)\nprint vb", "\n".join(
        ["let count = 0", "while count < 40", "op", "echo reading $&count done", "let count = count + 1",
         "end", "op", "let vb = v(b)", "print vb"]))
    text = run(deck, tmp_path, "divider")
    lines = [line for line in text.splitlines() if line.startswith("reading")]
    assert len(lines) == 40
    assert all(line.endswith(" done") for line in lines)
    assert not (tmp_path / "divider.stderr").exists()
