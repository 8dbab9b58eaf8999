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
