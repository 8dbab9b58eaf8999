# Results table case: the project's rows

include = "tests/cases/results_spec.toml"

[[spec]]
name = "bandwidth"
figure = "filter.f3db_khz"
min = 1.0
unit = "kHz"
at = {vdd = [1.1, 1.3]}
about = "Filter -3 dB frequency | both supplies"

[[spec]]
name = "settling"
figure = "wake.settle_us"
max = 10.0
unit = "us"
about = "Settling to 1% after a step"
