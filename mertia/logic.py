"""Results of the trim logic's Icarus benches."""

import re

from .waveform import MeasurementError

CHECK = re.compile(r"^check (\w+): (pass|FAIL)\b", re.MULTILINE)
BENCH_SUMMARY = re.compile(r"^summary: checks = (\d+) failed = (\d+)\s*$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^summary: samples = (\d+) unknown = (\d+) power_up = (\d+)\s*$", re.MULTILINE)
RESET_SAMPLE = re.compile(r"^[\w ,]+: TRIM ([01xz]{6}) SEARCH ([01xz]) STROBE ([01xz]) DONE ([01xz])\s*$",
                          re.MULTILINE)


def bench_failures(log):
    """Failed checks of one self-checking bench run, cross-checked against its check lines."""
    summaries = BENCH_SUMMARY.findall(log)
    if len(summaries) != 1:
        raise MeasurementError(f"expected one bench summary line, found {len(summaries)}")
    checks, failed = (int(value) for value in summaries[0])
    lines = CHECK.findall(log)
    if len(lines) != checks:
        raise MeasurementError(f"the summary counts {checks} checks but the log holds {len(lines)}")
    if sum(verdict == "FAIL" for _, verdict in lines) != failed:
        raise MeasurementError(f"the summary counts {failed} failures, which the check lines do not match")
    if checks == 0:
        raise MeasurementError("the bench ran no check")
    return failed


def reset_unknown(log):
    """Output bits left unknown at some sample after reset in the reset test.

    The first sample comes before reset, so it shows that the test can see an unknown
    output. The count is taken from the sampled lines and must match the bench's summary.
    """
    summaries = RESET_SUMMARY.findall(log)
    if len(summaries) != 1:
        raise MeasurementError(f"expected one reset summary line, found {len(summaries)}")
    samples, unknown, power_up = (int(value) for value in summaries[0])

    lines = ["".join(groups) for groups in RESET_SAMPLE.findall(log)]
    if len(lines) < 2 or len(lines) != samples + 1:
        raise MeasurementError(f"the reset summary counts {samples} samples but the log holds {len(lines) - 1}")

    def unknown_bits(line):
        return {index for index, value in enumerate(line) if value in "xz"}

    if len(unknown_bits(lines[0])) != power_up or power_up == 0:
        raise MeasurementError("no output was unknown before reset, so the test cannot see an unknown")
    after = set().union(*(unknown_bits(line) for line in lines[1:]))
    if len(after) != unknown:
        raise MeasurementError(f"the reset summary counts {unknown} unknown outputs but the samples show {len(after)}")
    return unknown
