import pytest

from mertia.clock import PERIOD, chopping_period, range_selected


def test_high_range_chops_at_half_the_clock():
    assert chopping_period(False) == pytest.approx(PERIOD)
    assert chopping_period(True) == pytest.approx(2 * PERIOD)


def test_range_parameter_is_read():
    assert range_selected({}) is False
    assert range_selected({"SIGNOFF_RANGE": "0"}) is False
    assert range_selected({"SIGNOFF_RANGE": "1"}) is True
    assert range_selected({"SIGNOFF_RANGE": "1.0"}) is True
    assert range_selected({"SIGNOFF_RANGE": "0.0"}) is False


@pytest.mark.parametrize("value", ["2", "high", "", "0.5", "nan"])
def test_garbled_range_fails(value):
    with pytest.raises(ValueError):
        range_selected({"SIGNOFF_RANGE": value})
