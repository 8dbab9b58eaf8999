| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain at 10 Hz | at least 50 | 61.2 | dB | ss_cold | 61.2 | 70.4 | met on the schematic |
| Input offset current, \|mean\| + 3 sigma | at least -50, at most 50 | -31.5 | pA | tt, 3sigma of 30 samples | -31.5 | 27.9 | met on the schematic |
| Supply current in power-down | at most 100 | 112.5 | nA | tt | 112.5 | 112.5 | missed on the schematic |
| Integral nonlinearity | at most 0.05 |  | %FS |  |  |  | not measured (stretch) |
| Filter -3 dB frequency \| both supplies | at least 1 | 0.8 | kHz | ff_hot vdd=1.3 | 0.8 | 3.1 | missed on the schematic |
| Settling to 0.1% after a step | at most 10 |  | us |  |  |  | not measured |
