"""Chopping clock of the benches."""

CHOP_FREQUENCY = 20e3
PERIOD = 1 / CHOP_FREQUENCY

# The bench clock starts low and first rises here, so whole periods begin on rising edges.
FIRST_RISE = 25e-6
