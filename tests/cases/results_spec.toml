# Results table case: the specification's rows

kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 50.0
unit = "dB"
about = "Open-loop gain at 10 Hz"

[[spec]]
name = "offset"
figure = "offset.ios_pa"
min = -50.0
max = 50.0
unit = "pA"
samples = 30
statistic = "3sigma"
about = "Input offset current, |mean| + 3 sigma"

[[spec]]
name = "current"
figure = "power.idd_na"
max = 100.0
unit = "nA"
corners = ["tt"]
reason = "the specification states the current at the typical corner only"
about = "Supply current in power-down"

[[spec]]
name = "inl"
figure = "model.inl_pct"
max = 0.05
unit = "%FS"
stretch = true
about = "Integral nonlinearity"
