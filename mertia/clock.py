"""Chopping clock of the benches."""

CHOP_FREQUENCY = 20e3
PERIOD = 1 / CHOP_FREQUENCY

# The bench clock starts low and first rises here, so whole periods begin on rising edges.
FIRST_RISE = 25e-6

# The high range chops at CLK/2, toggled on each rising CLK edge.
HIGH_RANGE_CHOP_FREQUENCY = CHOP_FREQUENCY / 2

# Readings extrapolate windows of a whole chopping period that begin half a CLK period
# apart. Any whole chopping period holds both chopping phases alike, so a window may begin
# on either CLK edge.
READ_STRIDE = PERIOD / 2


def chopping_period(high_range):
    """Chopping period of the selected range."""
    return PERIOD * (2 if high_range else 1)


def range_selected(environment):
    """True where the run selects the high range through the range parameter."""
    value = environment.get("SIGNOFF_RANGE", "0")
    try:
        level = float(value)
    except ValueError:
        level = None
    if level not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_RANGE is {value!r}; it takes 0 or 1")
    return level == 1.0
