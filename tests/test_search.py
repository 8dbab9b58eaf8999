import pytest

from mertia.search import narrow_threshold, successive_approximation, threshold_bracket, trimmed_error_bounds


@pytest.mark.parametrize("threshold", [0, 1, 17, 31, 32, 40, 62, 63])
def test_finds_largest_code_below_reference(threshold):
    # output rises with the code and first reaches the reference at code threshold + 1
    code, trials = successive_approximation(lambda trial: trial > threshold)
    assert code == threshold
    assert len(trials) == 6


def test_output_always_above_gives_zero():
    code, _ = successive_approximation(lambda trial: True)
    assert code == 0


def test_trial_order_is_msb_first():
    _, trials = successive_approximation(lambda trial: trial > 40)
    assert [trial for trial, _ in trials] == [32, 48, 40, 44, 42, 41]
    assert [above for _, above in trials] == [False, True, False, True, True, True]


def test_non_boolean_decision_fails():
    with pytest.raises(ValueError):
        successive_approximation(lambda trial: None)


def test_search_tries_the_code_and_the_next():
    # the threshold bracket needs both trials for every code the bench accepts
    for threshold in range(1, 63):
        tried = set()

        def decide(trial):
            tried.add(trial)
            return trial > threshold

        code, _ = successive_approximation(decide)
        assert code == threshold
        assert {code, code + 1} <= tried


def test_ideal_search_gives_half_lsb_either_way():
    lowest, highest = trimmed_error_bounds(1.0e6, 2e3, 4e3, 1.0e6, 0.0)
    assert lowest == pytest.approx(-0.002)
    assert highest == pytest.approx(0.002)


def test_threshold_and_spread_shift_and_widen():
    lowest, highest = trimmed_error_bounds(1.003e6, 2e3, 4e3, 1.0e6, 0.006)
    assert lowest == pytest.approx(0.001 - 0.006)
    assert highest == pytest.approx(0.005 + 0.006)


def test_missing_search_segment_biases_low():
    lowest, highest = trimmed_error_bounds(1.0e6, 0.0, 4e3, 1.0e6, 0.0)
    assert (lowest, highest) == pytest.approx((-0.004, 0.0))


def test_bad_lsb_fails():
    with pytest.raises(ValueError):
        trimmed_error_bounds(1.0e6, 2e3, 0.0, 1.0e6, 0.0)


def test_threshold_bracket_from_the_search_trials():
    trials = {30: (False, 1.000e6), 31: (True, 1.004e6), 32: (True, 1.008e6)}
    low, high = threshold_bracket(trials, 30, 0.4e-6)
    assert low == pytest.approx(0.4e-6)
    assert high == pytest.approx(0.4e-6 * (1 + 1.25 * 0.004))
    assert threshold_bracket(trials, 30, 0.4e-6, margin=0)[1] == pytest.approx(0.4016e-6)


def test_threshold_bracket_needs_both_trials():
    with pytest.raises(ValueError):
        threshold_bracket({30: (False, 1.000e6)}, 30, 0.4e-6)
    with pytest.raises(ValueError):
        threshold_bracket({31: (True, 1.004e6)}, 30, 0.4e-6)


def test_threshold_bracket_refuses_swapped_decisions():
    with pytest.raises(ValueError):
        threshold_bracket({30: (True, 1.000e6), 31: (False, 1.004e6)}, 30, 0.4e-6)
    with pytest.raises(ValueError):
        threshold_bracket({30: (False, 1.000e6), 31: (False, 1.004e6)}, 30, 0.4e-6)


def test_threshold_bracket_refuses_a_falling_transimpedance():
    with pytest.raises(ValueError):
        threshold_bracket({30: (False, 1.004e6), 31: (True, 1.000e6)}, 30, 0.4e-6)


@pytest.mark.parametrize("threshold", [0.4001e-6, 0.4010e-6, 0.4023e-6])
def test_bisection_in_thirds_keeps_the_threshold_in_a_ninth(threshold):
    asked = []

    def decide(currents):
        asked.append(list(currents))
        return [current > threshold for current in currents]

    low, high, confirmed = narrow_threshold(decide, 0.4e-6, 0.4027e-6, 2, 2)
    assert low <= threshold < high
    assert high - low == pytest.approx(0.0027e-6 / 9)
    assert [len(currents) for currents in asked] == [2, 2]
    assert confirmed == (high < 0.4027e-6)


def test_bisection_with_every_point_below_leaves_the_upper_end_unconfirmed():
    low, high, confirmed = narrow_threshold(lambda currents: [False] * len(currents), 0.0, 9.0, 2, 2)
    assert (low, high, confirmed) == (8.0, 9.0, False)


def test_bisection_with_every_point_above_narrows_from_below():
    low, high, confirmed = narrow_threshold(lambda currents: [True] * len(currents), 0.0, 9.0, 2, 2)
    assert (low, high, confirmed) == (0.0, 1.0, True)


@pytest.mark.parametrize("answer", [[True], [True, None], [1.0, 0.0]])
def test_bisection_refuses_missing_or_garbled_decisions(answer):
    with pytest.raises(ValueError):
        narrow_threshold(lambda currents: answer, 0.0, 9.0, 1, 2)
