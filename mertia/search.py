"""Trim search, its bounds and the comparator threshold bracket."""


def successive_approximation(output_above_reference, bits=6):
    """Largest code whose output stays below the reference.

    `output_above_reference(code)` runs one trial and returns the comparator's
    decision. The transimpedance rises with the code, so a bit is kept when its
    trial still leaves the output below the reference.
    """
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        above = output_above_reference(trial)
        if above not in (True, False):
            raise ValueError(f"decision for code {trial} is {above!r}, not a boolean")
        trials.append((trial, above))
        if not above:
            code = trial
    return code, trials


def threshold_bracket(trials, code, reference, margin=0.25):
    """Bracket of the comparator's threshold current at `code` from the search's own trials.

    `trials` maps each tried code to its decision at the reference current and its
    search-mode transimpedance. The search kept `code`, so its trial read below the
    reference, and it refused `code + 1`, whose trial read above. The threshold current at
    `code` therefore lies above `reference` and below `reference` times the ratio of the two
    transimpedances. The upper end is widened by `margin` of that step, because the two
    readings are settled period averages and not the output at the strobe.
    """
    if code not in trials or code + 1 not in trials:
        raise ValueError(f"the search left code {code} or {code + 1} untried")
    below, code_tz = trials[code]
    above, neighbour_tz = trials[code + 1]
    if below or not above:
        raise ValueError(f"the decisions at codes {code} and {code + 1} do not bracket the threshold")
    if not 0 < code_tz < neighbour_tz:
        raise ValueError(f"the transimpedance does not rise from code {code} to {code + 1}")
    return reference, reference * (1 + (1 + margin) * (neighbour_tz / code_tz - 1))


def narrow_threshold(decide, low, high, rounds, points):
    """Bisection of the comparator threshold's bracket [low, high].

    Each round splits the bracket into `points` + 1 equal parts and asks `decide` for the
    comparator's decision at the `points` inner points together; `decide(currents)` returns
    one decision a current, True where the output reads above the reference. The bracket
    keeps the highest point read below and the lowest read above. Returns the bracket and
    whether a decision read its upper end above.
    """
    if rounds < 1 or points < 1 or not low < high:
        raise ValueError("the bisection needs a round, a point and a bracket low below high")
    high_confirmed = False
    for _ in range(rounds):
        currents = [low + (high - low) * part / (points + 1) for part in range(1, points + 1)]
        decisions = list(decide(currents))
        if len(decisions) != len(currents) or not all(isinstance(above, bool) for above in decisions):
            raise ValueError(f"decisions {decisions!r} do not answer the {len(currents)} currents")
        for current, above in zip(currents, decisions):
            if above:
                high = current
                high_confirmed = True
                break
            low = current
    return low, high, high_confirmed


def trimmed_error_bounds(threshold, segment, lsb, target, spread):
    """Lowest and highest transimpedance error after trim, as fractions of the target.

    The search keeps the largest code whose search-mode transimpedance lies below the
    comparator's threshold, so that code lands up to one LSB below the threshold. Normal
    operation adds the search segment back. `spread` is any further symmetric error,
    such as the comparator's 3 sigma offset, as a fraction.
    """
    if lsb <= 0 or target <= 0 or spread < 0:
        raise ValueError("the LSB and target must be positive and the spread not negative")
    lowest = (threshold - lsb + segment) / target - 1 - spread
    highest = (threshold + segment) / target - 1 + spread
    return lowest, highest
