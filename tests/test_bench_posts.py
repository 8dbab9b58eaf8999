import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from mertia.waveform import MeasurementError, last_periods_start

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 50e-6
FIRST_RISE = 25e-6
FILTER_TAU = 64e-6


def write_record(path, time, output):
    rows = "".join(f" {t:.10e} {v:.10e}\n" for t, v in zip(time, output))
    path.write_text(" time v(outp,outn)\n" + rows)


def run_post(script, folder, high_range=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_RANGE", None)
    if high_range is not None:
        environment["SIGNOFF_RANGE"] = "1" if high_range else "0"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def settling(time, final, start=0.0, tau=FILTER_TAU, initial=0.0):
    """First-order settling from `initial` to `final`, starting at `start`."""
    elapsed = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


def edge_triangle(time, peak):
    """Zero-mean triangle that peaks at every rising CLK edge."""
    phase = ((time - FIRST_RISE) / PERIOD) % 1.0
    return peak * (2 * np.abs(2 * phase - 1) - 1)


# last whole periods

def test_last_periods_end_at_the_last_whole_period():
    time = np.linspace(0, 190e-6, 1901)
    assert last_periods_start(time, PERIOD, FIRST_RISE, 3) == pytest.approx(25e-6)
    time = np.linspace(0, 225e-6, 2251)
    assert last_periods_start(time, PERIOD, FIRST_RISE, 3) == pytest.approx(75e-6)


def test_last_periods_accept_a_record_a_rounding_error_short():
    time = np.linspace(0, 175e-6, 1751)
    time[-1] = 174.9999999e-6
    assert last_periods_start(time, PERIOD, FIRST_RISE, 3) == pytest.approx(25e-6)


def test_too_few_whole_periods_fail():
    time = np.linspace(0, 170e-6, 1701)
    with pytest.raises(MeasurementError):
        last_periods_start(time, PERIOD, FIRST_RISE, 3)


# offset

@pytest.mark.parametrize("offset, peak", [(-2.5e-6, 0.2e-3), (4.0e-6, -0.1e-3)])
def test_offset_reads_the_settled_offset_and_edge_ripple(tmp_path, offset, peak):
    time = np.linspace(0, 175e-6, 17501)
    output = settling(time, offset, initial=offset + 30e-6) + edge_triangle(time, peak)
    write_record(tmp_path / "offset.txt", time, output)
    code, figures = run_post("offset_post.py", tmp_path)
    assert code == 0
    assert figures["ios_pa"] == pytest.approx(offset * 1e6, abs=0.01)
    assert figures["strobe_ripple_pct"] == pytest.approx(100 * peak / 0.400, abs=1e-4)


def test_offset_reads_the_last_three_periods_of_a_longer_record(tmp_path):
    time = np.linspace(0, 225e-6, 22501)
    output = np.where(time < 75e-6, 1e-3, -2.5e-6)
    write_record(tmp_path / "offset.txt", time, output)
    code, figures = run_post("offset_post.py", tmp_path)
    assert code == 0
    assert figures["ios_pa"] == pytest.approx(-2.5, abs=1e-3)


@pytest.mark.parametrize("stop", [125e-6, 170e-6])
def test_offset_record_short_of_three_periods_fails(tmp_path, stop):
    time = np.linspace(0, stop, 1001)
    write_record(tmp_path / "offset.txt", time, np.full(time.size, -2.5e-6))
    code, _ = run_post("offset_post.py", tmp_path)
    assert code != 0


def test_garbled_offset_record_fails(tmp_path):
    (tmp_path / "offset.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    code, _ = run_post("offset_post.py", tmp_path)
    assert code != 0


def test_missing_offset_record_fails(tmp_path):
    code, _ = run_post("offset_post.py", tmp_path)
    assert code != 0


def high_range_ripple(time, peak):
    """Square ripple of the high range's 100 us chopping period, positive in the first CLK period."""
    return np.where(((time - FIRST_RISE) // PERIOD) % 2 == 0, peak, -peak)


@pytest.mark.parametrize("offset", [-25e-6, 40e-6])
def test_offset_in_the_high_range_reads_whole_chopping_periods(tmp_path, offset):
    time = np.linspace(0, 225e-6, 22501)
    output = settling(time, offset, initial=offset + 300e-6, tau=50e-6) + high_range_ripple(time, 0.5e-3)
    write_record(tmp_path / "offset.txt", time, output)
    code, figures = run_post("offset_post.py", tmp_path, high_range=True)
    assert code == 0
    assert figures["ios_pa"] == pytest.approx(offset / 10e6 * 1e12, abs=0.01)
    assert abs(figures["strobe_ripple_pct"]) == pytest.approx(100 * 0.5e-3 / 0.400, rel=0.05)


def test_offset_in_the_high_range_needs_two_chopping_periods_and_a_clock_period(tmp_path):
    time = np.linspace(0, 175e-6, 17501)
    write_record(tmp_path / "offset.txt", time, np.full(time.size, -2.5e-6))
    assert run_post("offset_post.py", tmp_path, high_range=False)[0] == 0
    assert run_post("offset_post.py", tmp_path, high_range=True)[0] != 0


def test_offset_with_a_garbled_range_fails(tmp_path):
    time = np.linspace(0, 225e-6, 22501)
    write_record(tmp_path / "offset.txt", time, np.full(time.size, -2.5e-6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RANGE="high")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "offset_post.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


# wake

def wake_record(path, delay, tau, final=0.25, stop=575e-6):
    """Output held at zero until `delay` after the release at 50 us, then settling."""
    time = np.linspace(0, stop, int(round(stop / 50e-9)) + 1)
    write_record(path / "wake.txt", time, settling(time, final, start=50e-6 + delay, tau=tau))


@pytest.mark.parametrize("delay, tau", [(20e-6, 64e-6), (60e-6, 48e-6)])
def test_wake_time_of_a_delayed_first_order_settling(tmp_path, delay, tau):
    wake_record(tmp_path, delay, tau)
    code, figures = run_post("wake_post.py", tmp_path)
    assert code == 0
    assert figures["wake_final_v"] == pytest.approx(0.25, abs=2e-5)
    assert figures["wake_us"] == pytest.approx((delay + tau * np.log(100)) * 1e6, abs=0.2)


def test_wake_in_the_high_range_reads_past_its_ripple(tmp_path):
    time = np.linspace(0, 575e-6, 11501)
    output = settling(time, 0.25, start=80e-6, tau=50e-6) + high_range_ripple(time, 0.2e-3) * (time > 80e-6)
    write_record(tmp_path / "wake.txt", time, output)
    code, figures = run_post("wake_post.py", tmp_path, high_range=True)
    assert code == 0
    assert figures["wake_final_v"] == pytest.approx(0.25, abs=2e-5)

    # the band of 2.5 mV less the 0.2 mV ripple
    assert figures["wake_us"] == pytest.approx((30e-6 + 50e-6 * np.log(0.25 / 2.3e-3)) * 1e6, abs=1.0)


def test_wake_that_ends_within_the_final_periods_fails(tmp_path):
    wake_record(tmp_path, 200e-6, 64e-6)
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


def test_wake_of_the_wrong_sign_fails(tmp_path):
    wake_record(tmp_path, 20e-6, 64e-6, final=-0.25)
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


def test_garbled_or_missing_wake_record_fails(tmp_path):
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0
    (tmp_path / "wake.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    code, _ = run_post("wake_post.py", tmp_path)
    assert code != 0


# span

def span_records(path, low, high, stop=225e-6, ripple=2e-3, current=0.4e-6):
    """Code 0 and code 63 records settling to `low` and `high` MOhm at `current`, with its column."""
    time = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    for code, value in ((0, low), (63, high)):
        output = settling(time, value * current * 1e6, initial=value * current * 1e6 * 0.97)
        output += edge_triangle(time, ripple) if current > 0.1e-6 else high_range_ripple(time, ripple)
        rows = "".join(f" {t:.10e} {v:.10e} {current:.10e}\n" for t, v in zip(time, output))
        (path / f"span_code{code}.txt").write_text(" time v(outp,outn) vsense#branch\n" + rows)


@pytest.mark.parametrize("low, high, current", [(0.8687, 1.1457, 0.4e-6), (0.9553, 1.0417, 0.4e-6),
                                                (8.653, 11.43, 0.04e-6), (9.495, 10.41, 0.04e-6)])
def test_span_reads_each_code_in_its_own_record(tmp_path, low, high, current):
    span_records(tmp_path, low, high, current=current)
    code, figures = run_post("span_post.py", tmp_path, high_range=current < 0.1e-6)
    assert code == 0
    assert figures["tz_code0_mohm"] == pytest.approx(low, rel=2e-5)
    assert figures["tz_code63_mohm"] == pytest.approx(high, rel=2e-5)


def test_span_of_the_high_range_read_over_clock_periods_is_not_taken(tmp_path):
    # windows of one CLK period keep the high range's ripple: the reading fails or misses
    span_records(tmp_path, 9.495, 10.41, current=0.04e-6)
    code, figures = run_post("span_post.py", tmp_path, high_range=False)
    assert code != 0 or abs(figures["tz_code0_mohm"] / 9.495 - 1) > 1e-3


def test_span_of_the_wrong_sign_fails(tmp_path):
    span_records(tmp_path, -0.8687, 1.1457)
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


@pytest.mark.parametrize("current", [-0.4e-6, 0.2e-6, 0.0])
def test_span_with_an_unknown_sensor_current_fails(tmp_path, current):
    span_records(tmp_path, 0.8687, 1.1457, current=current)
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


def test_span_with_a_changing_sensor_current_fails(tmp_path):
    span_records(tmp_path, 0.8687, 1.1457)
    path = tmp_path / "span_code63.txt"
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 4.1000000000e-07"
    path.write_text("\n".join(lines) + "\n")
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


def test_span_record_without_its_current_fails(tmp_path):
    span_records(tmp_path, 0.8687, 1.1457)
    time = np.linspace(0, 225e-6, 11251)
    write_record(tmp_path / "span_code0.txt", time, settling(time, 0.8687 * 0.4))
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


def test_span_record_short_of_three_periods_fails(tmp_path):
    span_records(tmp_path, 0.8687, 1.1457, stop=120e-6)
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


def test_garbled_or_missing_span_record_fails(tmp_path):
    span_records(tmp_path, 0.8687, 1.1457)
    (tmp_path / "span_code63.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0
    (tmp_path / "span_code63.txt").unlink()
    code, _ = run_post("span_post.py", tmp_path)
    assert code != 0


# range change

def range_records(path, up_tau=50e-6, overload_tau=62e-6):
    """Output before and after a change of RANGE at 85 us in each of the two records."""
    for name, stop, final, tau, initial in (("range_up", 525e-6, 0.25, up_tau, 0.025),
                                            ("range_down_overload", 600e-6, 0.25, overload_tau, 0.55)):
        time = np.linspace(0, stop, int(round(stop / 50e-9)) + 1)
        write_record(path / f"{name}.txt", time, settling(time, final, start=85e-6, tau=tau, initial=initial))


def test_range_change_times_each_direction(tmp_path):
    range_records(tmp_path)
    code, figures = run_post("range_post.py", tmp_path)
    assert code == 0
    assert figures["range_up_us"] == pytest.approx(50 * np.log(0.225 / 0.0025), abs=0.5)
    assert figures["range_down_overload_us"] == pytest.approx(62 * np.log(0.30 / 0.0025), abs=0.5)
    assert figures["change_us"] == pytest.approx(figures["range_down_overload_us"])


@pytest.mark.parametrize("taus", [(60e-6, 40e-6), (40e-6, 65e-6)])
def test_range_change_keeps_the_slowest(tmp_path, taus):
    range_records(tmp_path, *taus)
    code, figures = run_post("range_post.py", tmp_path)
    assert code == 0
    slowest = max(figures[name] for name in ("range_up_us", "range_down_overload_us"))
    assert figures["change_us"] == pytest.approx(slowest)
    assert slowest > 200


def test_range_change_that_settles_within_the_final_periods_fails(tmp_path):
    range_records(tmp_path, up_tau=120e-6)
    code, _ = run_post("range_post.py", tmp_path)
    assert code != 0


def test_range_change_to_the_wrong_level_fails(tmp_path):
    range_records(tmp_path)
    time = np.linspace(0, 525e-6, 10501)
    write_record(tmp_path / "range_up.txt", time, settling(time, 0.025, start=85e-6, initial=0.025))
    code, _ = run_post("range_post.py", tmp_path)
    assert code != 0


def test_missing_or_garbled_range_record_fails(tmp_path):
    range_records(tmp_path)
    (tmp_path / "range_down_overload.txt").unlink()
    assert run_post("range_post.py", tmp_path)[0] != 0
    (tmp_path / "range_down_overload.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    assert run_post("range_post.py", tmp_path)[0] != 0


# noise

def noise_folder(path, guard_us, ahead=300e-9, transimpedance=1e6):
    """White noise ahead of the demodulator and the deck's printed guard time."""
    frequency = np.geomspace(10, 2.5e6, 3000)
    for name in ("noise_dm.txt", "noise_out.txt"):
        rows = "".join(f" {f:.10e} {ahead:.10e} {ahead / transimpedance:.10e}\n" for f in frequency)
        (path / name).write_text(" frequency onoise_spectrum inoise_spectrum\n" + rows)
    (path / "run.log").write_text(f"guard_us = {guard_us}\n")


@pytest.mark.parametrize("high_range, guard_us, duty", [(False, 5.0, 0.8), (True, 25.0, 0.5)])
def test_noise_duty_follows_the_range(tmp_path, high_range, guard_us, duty):
    noise_folder(tmp_path, guard_us)
    code, figures = run_post("noise_post.py", tmp_path, high_range=high_range)
    assert code == 0
    assert figures["duty"] == pytest.approx(duty, abs=1e-4)
    assert figures["in_fa"] == pytest.approx(300 / np.sqrt(duty), rel=1e-3)


def test_noise_guard_beyond_half_the_low_range_period_fails(tmp_path):
    noise_folder(tmp_path, 30.0)
    assert run_post("noise_post.py", tmp_path, high_range=False)[0] != 0


def test_noise_without_a_guard_time_fails(tmp_path):
    noise_folder(tmp_path, 5.0)
    (tmp_path / "run.log").write_text("no figure here\n")
    assert run_post("noise_post.py", tmp_path)[0] != 0
