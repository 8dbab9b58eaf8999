import pathlib
import re

import numpy as np
import pytest

from mertia.clock import PERIOD
from mertia.cosim import (cosim_faults, done_time, host_lines, logic_report, pin_code, pin_level,
                          range_report, trial_readings)
from mertia.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_log():
    return (CASES / "channel_logic_run.log").read_text()


def test_pins_read_msb_first():
    assert pin_code([0.0, 1.2, 1.2, 1.2, 1.2, 0.0], 1.2) == 30
    assert pin_code([1.2, 0.0, 0.0, 0.0, 0.0, 1.2], 1.2) == 33


def test_pin_levels_follow_vddd():
    assert pin_level(0.35, 1.32) == 0
    assert pin_level(0.93, 1.32) == 1
    assert pin_level(0.76, 1.08) == 1


def test_unknown_pin_fails():
    # the dac_bridge's unknown level
    with pytest.raises(MeasurementError):
        pin_code([0.0, 1.2, 0.6, 1.2, 1.2, 0.0], 1.2)


def test_pin_near_threshold_fails():
    with pytest.raises(MeasurementError):
        pin_level(0.45, 1.2)


def test_missing_pin_fails():
    with pytest.raises(MeasurementError):
        pin_code([0.0, 1.2, 1.2, 1.2, 1.2], 1.2)


def test_report_replays_search():
    decisions, code = logic_report(read_log(), 8)
    assert code == 30
    assert [trial for _, trial, _ in decisions] == [32, 16, 24, 28, 30, 31]
    assert [comparator for _, _, comparator in decisions] == [1, 0, 0, 0, 0, 1]
    assert decisions[0][0] == 725004


def test_report_reads_the_range():
    assert range_report(read_log()) == [(25004, 0)]


def test_high_range_search_reads_high():
    text = read_log().replace("ns range 0", "ns range 1")
    _, code = logic_report(text, 8, high_range=True)
    assert code == 30


def test_range_other_than_the_deck_fails():
    with pytest.raises(MeasurementError, match="RANGE 0"):
        logic_report(read_log(), 8, high_range=True)
    with pytest.raises(MeasurementError, match="RANGE 1"):
        logic_report(read_log().replace("ns range 0", "ns range 1"), 8)


def test_range_moved_in_search_fails():
    text = read_log().replace("trim logic: 1725004 ns trial", "trim logic: 1525004 ns range 1\ntrim logic: 1725004 ns trial")
    assert range_report(text) == [(25004, 0), (1525004, 1)]
    with pytest.raises(MeasurementError, match="1525004"):
        logic_report(text, 8)


def test_missing_range_fails():
    text = read_log().replace("trim logic: 25004 ns range 0\n", "")
    with pytest.raises(MeasurementError, match="did not report RANGE"):
        logic_report(text, 8)


def test_unknown_range_fails():
    with pytest.raises(MeasurementError, match="cannot be read"):
        logic_report(read_log().replace("ns range 0", "ns range x"), 8)


def test_report_with_other_settle_count_fails():
    with pytest.raises(MeasurementError):
        logic_report(read_log(), 2)


def test_final_code_against_decisions():
    text = read_log().replace("done code 30", "done code 31")
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_flipped_decision_fails():
    # a high CMP on the first trial must clear bit 5 in every later trial code
    text = read_log().replace("trial code 32 CMP 1", "trial code 32 CMP 0")
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_unknown_cmp_fails():
    text = read_log().replace("trial code 28 CMP 0", "trial code 28 CMP x")
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_unknown_final_code_fails():
    text = read_log().replace("done code 30", "done code x")
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_missing_done_fails():
    text = "\n".join(line for line in read_log().splitlines() if "done code" not in line)
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_missing_decision_fails():
    text = "\n".join(line for line in read_log().splitlines() if "trial code 24" not in line)
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_decisions_out_of_order_fail():
    text = read_log().replace("1725004 ns trial", "1125004 ns trial")
    with pytest.raises(MeasurementError):
        logic_report(text, 8)


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        logic_report("", 8)


def test_cosim_warning_fails():
    text = read_log() + "\nInstance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n"
    with pytest.raises(MeasurementError, match="input counts"):
        cosim_faults(text)


def test_clean_log_has_no_cosim_fault():
    cosim_faults(read_log())


def test_bench_settle_default_is_the_logic_default():
    pattern = re.compile(r"parameter int SETTLE_PERIODS = (\d+)")
    rtl = pattern.findall((ROOT / "rtl" / "mertia_trim.sv").read_text())
    wrapper = pattern.findall((ROOT / "benches" / "channel_logic_wrapper.sv").read_text())
    bench = re.findall(r"^SETTLE_PERIODS = (\d+)$", (ROOT / "benches" / "channel.py").read_text(),
                       re.MULTILINE)
    assert len(rtl) == len(wrapper) == len(bench) == 1
    assert rtl == wrapper == bench


def test_done_follows_the_logic_timing():
    # DONE of a one-period search rose at the CLK edge at 1125 us in Icarus alone
    assert done_time(1) == pytest.approx(1.125e-3)
    assert done_time(8) == pytest.approx(3.225e-3)


def test_bridges_follow_vddd():
    text = "\n".join(host_lines(1.08))
    assert "adc_bridge in_low=0.54 in_high=0.54" in text
    assert "dac_bridge out_low=0 out_high=1.08 out_undef=0.54" in text
    assert "t_rise=5e-09 t_fall=5e-09" in text
    assert "pwl(0 0 5e-06 0 5.005e-06 1.08)" in text


def test_range_pin_is_bridged_into_the_logic():
    # the wrapper's host vector holds one bit for every bridged input, RANGE second from the end
    text = "\n".join(host_lines(1.2))
    assert "ahost [clk rst_n_s start_s range cmp] [clk_d rst_n_d start_d range_d cmp_d]" in text
    assert "alogic [clk_d rst_n_d start_d range_d cmp_d]" in text
    wrapper = (ROOT / "benches" / "channel_logic_wrapper.sv").read_text()
    assert re.findall(r"input\s+logic \[(\d+):0\] host", wrapper) == ["4"]
    assert "wire range_pin = host[1];" in wrapper


def test_logic_outputs_follow_the_clock_edge():
    assert "+ delay=2e-08" in host_lines(1.2)


def test_every_logic_output_reaches_its_pin():
    lines = host_lines(1.2)
    for pin in ["trim5", "trim0", "search", "strobe"]:
        assert f"r{pin} {pin}_s {pin} 1k" in lines


def settling_record(segments, stop):
    """Output that settles from segment to segment with a 64 us time constant.

    Each segment is (start, strobe, final). From 1 us after its strobe to the next start
    the output sits at 0.5 V, which no correct reading may include.
    """
    time = np.arange(0.0, stop, 20e-9)
    output = np.zeros_like(time)
    level = 0.0
    for start, strobe, final in segments:
        inside = (time >= start) & (time < strobe + 1e-6)
        output[inside] = final + (level - final) * np.exp(-(time[inside] - start) / 64e-6)
        output[(time >= strobe + 1e-6) & (time < strobe + 2 * PERIOD)] = 0.5
        level = final
    return time, output


def test_trial_readings_extrapolate_each_trial():
    first, second = 225e-6, 725e-6
    time, output = settling_record([(first, first + 8 * PERIOD, 0.41),
                                    (second, second + 8 * PERIOD, 0.39)], 1.3e-3)
    readings = trial_readings(time, output, [(725004, 32, 1), (1225004, 16, 0)], 8, 0.4e-6)
    assert readings[32][0] is True and readings[16][0] is False
    assert readings[32][1] == pytest.approx(1.025e6, rel=1e-5)
    assert readings[16][1] == pytest.approx(0.975e6, rel=1e-5)


def test_trial_readings_of_the_high_range_cancel_its_chopping_ripple():
    first, second = 225e-6, 725e-6
    time, output = settling_record([(first, first + 8 * PERIOD, 0.41),
                                    (second, second + 8 * PERIOD, 0.39)], 1.3e-3)
    ripple = np.where(((time - 25e-6) // PERIOD) % 2 == 0, 2e-3, -2e-3)
    decisions = [(725004, 32, 1), (1225004, 16, 0)]
    readings = trial_readings(time, output + ripple, decisions, 8, 0.04e-6, 2 * PERIOD)
    assert readings[32][1] == pytest.approx(10.25e6, rel=1e-4)
    assert readings[16][1] == pytest.approx(9.75e6, rel=1e-4)
    clock_periods = trial_readings(time, output + ripple, decisions, 8, 0.04e-6)
    assert abs(clock_periods[32][1] / 10.25e6 - 1) > 1e-3


def test_trial_reading_off_an_edge_fails():
    time, output = settling_record([(225e-6, 625e-6, 0.41)], 0.8e-3)
    with pytest.raises(MeasurementError, match="rising CLK edge"):
        trial_readings(time, output, [(750004, 32, 1)], 8, 0.4e-6)


def test_trial_reading_needs_three_periods():
    time, output = settling_record([(225e-6, 625e-6, 0.41)], 0.8e-3)
    with pytest.raises(MeasurementError):
        trial_readings(time, output, [(725004, 32, 1)], 2, 0.4e-6)


def test_trial_reading_past_the_record_fails():
    time, output = settling_record([(225e-6, 625e-6, 0.41)], 0.5e-3)
    with pytest.raises(MeasurementError):
        trial_readings(time, output, [(725004, 32, 1)], 8, 0.4e-6)


def test_missing_logic_file_fails():
    with pytest.raises(MeasurementError, match="Unable to open"):
        cosim_faults("missing_module: Unable to open input file.\n" + read_log())
