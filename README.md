# MERTIA

MERTIA is a hard-macro photocurrent front end for an optical sensor chip on IHP SG13G2. It converts a differential photodiode current of ±0.5 µA into a differential voltage at a transimpedance of 1.00 MΩ, or ±50 nA at 10.0 MΩ when the RANGE pin selects the high range. The sensor current is chopped at the input, amplified by a transimpedance amplifier whose feedback works in the chopped frame, demodulated at the amplifier output and smoothed by a first-order RC filter. The demodulator opens for a guard time after every chopping edge, so the filter never sees the amplifier settle. In the high range the amplifier chops at half the clock rate and the guard time is the clock's high half. Each range has its own feedback legs and 6-bit gain trim, searched against a reference with the macro's own comparator, which removes the spread of the rppd resistors. The macro draws below 100 nA from VDDA in power-down and wakes within 1 ms.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rppd, cap_cmim and standard cells. The core (input chopper, OTA amplifier and common-mode feedback) is drawn by `layout/mertia_core.py` as one wired cell: its three leaf cells, the wires between them, VDDA and VSS straps and a labelled pin for every port. Every bench simulates the core from its extraction, except the loop bench, which opens the loop between the amplifier and the CMFB and so takes the extracted leaves, with the capacitance that the extraction gives the drawn wires between them as loads. The other blocks are simulated from their schematics with estimated wire loads. The trim search is also written as synthesisable SystemVerilog (`rtl/mertia_trim.sv`), which is placed and routed with the kit's OpenROAD flow.

## Block diagram

```
        CLK ─► clkgen ─► PH1/PH2 (chopper), DPH1/DPH2 (demodulator, guard time after each edge)
                              │                       │
 INP ──┐               ┌──────┴─────┐      ┌──────────┴─────┐
       │  ┌─────────┐  │   ┌─────┐  │      │  demodulator   │   ┌────────┐
 sensor├─►│ chopper ├─►├──►│ OTA ├──┼─────►│  (in fbnet)    ├──►│ filter ├──► OUTP, OUTN
       │  └─────────┘  │   │+CMFB│  │      └────────────────┘   └───┬────┘
 INN ──┘               │   └─────┘  │                                │
                       └── Rf ‖ Cf ◄┘  (fbnet: rppd + trim, cap_cmim) ▼
   bias ─► OTA, CMFB, comparator, VCM                     comparator ◄── REFP, REFN
                                                          (SEARCH, STROBE) ─► CMP
```

## Results

The tables below are printed by `doc/results_table.py` from signoff's own report of the CI run of commit d4c30a8 (`taskset -c 2-7 .ci/run` on a clean clone with an empty HOME, 2011 s of wall time on six cores, while a run of the same commit pinned to the other two cores shared the machine). The macro's configuration ended SIGNOFF OPEN in that run, and the drawn core's SIGNOFF PASS; `.ci/run` exited 0. Every row was met except offset_high and strobe_ripple_high, which stand in `signoff/pending`: two of their 30 mismatch samples, samples 4 and 23, stop with "timestep too small" 2.3 ns after a rising CLK edge in the high range, so the rows have no value (design notes, Second range and Core layout). The rows ending in `_high` judge the same benches with RANGE high (10.0 MΩ); the others judge the low range (1.00 MΩ) with the high range's legs, switches and flip-flop in place. The core was simulated from the extraction of its wired layout, the loop bench's chopper, amplifier and CMFB from their leaves' extractions, and every other block from its schematic. signoff calls a row "met on the schematic" whenever any block in its bench comes from a schematic, and the Netlist column repeats its word. Mismatch rows give the range that signoff printed for their statistic over 30 fixed seeds at tt, and a dash marks a corner at which a row is not simulated.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| tz_error | -1 to 1 % | 0.7848 | -0.8376 | 0.8111 | met on the schematic | schematic |
| offset (3sigma of 30 samples) | -50 to 50 pA | -11.3 to 6.7836 | – | – | met on the schematic | schematic |
| noise | ≤ 450 fA/rtHz | 239.81 | 214.1 | 275.13 | met on the schematic | schematic |
| pm_differential | ≥ 55 deg | 110.39 | 124.41 | 109.21 | met on the schematic | schematic |
| pm_common_mode | ≥ 55 deg | 76.955 | 77.217 | 76.187 | met on the schematic | schematic |
| active_power | ≤ 120 uW | 47.388 | – | – | met on the schematic | schematic |
| powerdown_current | ≤ 100 nA | 1.9633 | 0.11761 | 69.996 | met on the schematic | schematic |
| wake_up | ≤ 1000 us | 311.54 | 386.09 | 248.85 | met on the schematic | schematic |
| inl | ≤ 0.05 %FS | 0.00538 | 0.00468 | 0.00649 | met on the schematic (stretch) | schematic |
| trim_lsb | ≤ 1 % | 0.44053 | 0.4828 | 0.4048 | met on the schematic | schematic |
| trim_monotonic | ≥ 0 % | 0.43591 | 0.47994 | 0.36794 | met on the schematic | schematic |
| trim_span_low | ≤ 0.98 MOhm | 0.87005 | 0.95776 | 0.79008 | met on the schematic | schematic |
| trim_span_high | ≥ 1.02 MOhm | 1.1471 | 1.2614 | 1.0425 | met on the schematic | schematic |
| filter_bandwidth | ≥ 1 kHz | 3.1299 | 2.5928 | 3.8115 | met on the schematic | schematic |
| comparator_offset (sigma of 30 samples) | ≤ 0.8 mV | 0.30897 | – | – | met on the schematic | schematic |
| function_typical | ≤ 1 %FS | 0.1985 | – | – | met on the schematic | schematic |
| function | ≤ 1 %FS | 0.1985 | 0.1294 | 0.2403 | met on the schematic | schematic |
| bias_startup | ≤ 100 us | 0.26544 | 0.32719 | 0.72521 | met on the schematic | schematic |
| bias_supply_ramp | 0.95 to 1.05 | 1 | 1 | 1 | met on the schematic | schematic |
| model_agreement | -1 to 1 % | 0.0649 | -0.0328 | -0.0451 | met on the schematic | schematic |
| logic_bench | ≤ 0 | 0 | – | – | met | configured netlist |
| logic_reset | ≤ 0 | 0 | – | – | met | configured netlist |
| logic_setup_slack | ≥ 0 ns | 998.85 | – | – | met | configured netlist |
| logic_hold_slack | ≥ 0 ns | 0.1379 | – | – | met | configured netlist |
| logic_routing | ≤ 0 | 0 | – | – | met | configured netlist |
| ota_inner_loop | ≥ 30 dB | 185.92 | 193.9 | 180.52 | met on the schematic | schematic |
| ota_restart_ramp | ≤ 20 mV | 9.6829 | 8.716 | 9.9748 | met on the schematic | schematic |
| ota_restart_low | ≤ 20 mV | 9.6829 | 8.716 | 9.9747 | met on the schematic | schematic |
| ota_restart_high | ≤ 20 mV | 9.6829 | 8.716 | 9.9747 | met on the schematic | schematic |
| offset_resolution | ≤ 1 pA | 0.052 | 0.557 | 0.404 | met on the schematic | schematic |
| offset_output | ≥ 40 pA | 49.891 | 56.597 | 44.484 | met on the schematic | schematic |
| comparator_common_mode | ≤ 0.25 mV | 0.027 | 0.164 | 0.0195 | met on the schematic | schematic |
| comparator_offset_budget (sigma of 30 samples) | ≤ 0.5 mV | 0.30897 | – | – | met on the schematic | schematic |
| strobe_ripple (3sigma of 30 samples) | -0.15 to 0.15 % | -0.11425 to 0.11185 | – | – | met on the schematic | schematic |
| guard_time_rise | 4 to 6 us | 4.9434 | 5.4672 | 4.5625 | met on the schematic | schematic |
| guard_time_fall | 4 to 6 us | 4.9437 | 5.4678 | 4.5628 | met on the schematic | schematic |
| chopper_nonoverlap | ≥ 1 ns | 5.37 | 7.17 | 4.46 | met on the schematic | schematic |
| demodulator_first_rise | ≥ 1 ns | 1.69 | 2.43 | 1.27 | met on the schematic | schematic |
| demodulator_first_fall | ≥ 1 ns | 2.91 | 4.48 | 2.04 | met on the schematic | schematic |
| search_step | 0.1 to 0.35 % | 0.22035 | 0.23972 | 0.20289 | met on the schematic | schematic |
| tz_error_high | -1 to 1 % | 0.7991 | -0.9013 | 0.7877 | met on the schematic | schematic |
| function_high | ≤ 1 %FS | 0.0949 | 0.2349 | 0.1689 | met on the schematic | schematic |
| offset_high (3sigma of 30 samples) | -25 to 25 pA | no value | no value | no value | not measured, pending | none |
| strobe_ripple_high (3sigma of 30 samples) | -0.15 to 0.15 % | no value | no value | no value | not measured, pending | none |
| noise_high | ≤ 250 fA/rtHz | 70.13 | 64.25 | 87.25 | met on the schematic | schematic |
| pm_differential_high | ≥ 55 deg | 105.89 | 113.83 | 107.07 | met on the schematic | schematic |
| pm_common_mode_high | ≥ 55 deg | 80.56 | 80.865 | 79.908 | met on the schematic | schematic |
| wake_up_high | ≤ 1000 us | 214.1 | 260.76 | 169.45 | met on the schematic | schematic |
| active_power_high | ≤ 120 uW | 47.216 | – | – | met on the schematic | schematic |
| filter_bandwidth_high | ≥ 1 kHz | 7.7078 | 6.4626 | 9.3302 | met on the schematic | schematic |
| trim_lsb_high | ≤ 1 % | 0.4415 | 0.48072 | 0.4104 | met on the schematic | schematic |
| trim_monotonic_high | ≥ 0 % | 0.42882 | 0.47934 | 0.32227 | met on the schematic | schematic |
| search_step_high | 0.1 to 0.35 % | 0.2208 | 0.24031 | 0.2057 | met on the schematic | schematic |
| trim_span_low_high | ≤ 9.8 MOhm | 8.6454 | 9.4964 | 7.847 | met on the schematic | schematic |
| trim_span_high_high | ≥ 10.2 MOhm | 11.417 | 12.531 | 10.379 | met on the schematic | schematic |
| ota_inner_loop_high | ≥ 30 dB | 185.91 | 193.9 | 180.43 | met on the schematic | schematic |
| feedback_cf_match | ≤ 1 % | 0.0010173 | 0.00083338 | 0.00080355 | met on the schematic | schematic |
| feedback_cf_match_high | ≤ 1 % | 0.00061096 | 0.00013833 | 0.00041457 | met on the schematic | schematic |
| guard_settling_high | ≤ 0.25 % | 0.0008 | 0.0036 | 0.0002 | met on the schematic | schematic |
| chopper_nonoverlap_high | ≥ 1 ns | 5.37 | 7.17 | 4.47 | met on the schematic | schematic |
| demodulator_first_high | ≥ 1 ns | 2.79 | 4.48 | 2 | met on the schematic | schematic |
| guard_time_high | 24.5 to 25.5 us | 25.001 | 25.002 | 25.001 | met on the schematic | schematic |
| range_resume | ≤ 100 us | 45.499 | 45.508 | 45.499 | met on the schematic | schematic |
| range_resume_high | ≤ 100 us | 70.499 | 70.508 | 70.499 | met on the schematic | schematic |
| range_overlap | ≤ 0.5 | 0.071401 | 0.07274 | 0.074139 | met on the schematic | schematic |
| range_overlap_high | ≤ 0.5 | 0.071403 | 0.07274 | 0.074139 | met on the schematic | schematic |
| filter_tau_high | ≤ 30 us | 20.649 | 24.627 | 17.058 | met on the schematic | schematic |
| guard_duty_high | ≥ 0.4 | 0.49992 | 0.49986 | 0.49982 | met on the schematic | schematic |
| range_change | ≤ 1000 us | 328.83 | 376.19 | 275.95 | met on the schematic | schematic |

A dash marks a corner at which the run did not simulate the row.

The drawn core, from the same CI run (DRC, LVS and extraction of the wired core and its three leaves, and both planted layout faults, passed). core_area is the wired core's bounding box, a figure of the layout that holds at every corner:

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| core_pm_differential | ≥ 55 deg | 115.02 | 126.63 | 113.2 | met | extracted layout |
| core_area | no limit | 32431 | 32431 | 32431 | measured (stretch) | extracted layout |

A dash marks a corner at which the run did not simulate the row.

`make cost` summed 162.4 CPU minutes for the simulations of that run, against its ceiling of 200, and the whole `.ci/run` used 165 CPU minutes. The channel bench took 62.5 of them in its six runs (20.5 at tt in the high range, where the trim logic searches), the 60 offset samples 32.9, the range bench 11.2, the clock generator bench 9.5 and the wake bench 9.4. The run of the same commit pinned to two cores (`taskset -c 0,1 .ci/run` on its own clean clone with an empty HOME) also exited 0, with the same verdicts and the same figures in every row, in 5254 s (88 minutes) against the bound of 100; its `make cost` summed 169.5 CPU minutes and the whole run used 171. A later six-core run of commit b5cdc06, whose results-table script, tests and docs alone differ, exited 0 in 2114 s with the same figures and `make cost` at 177.1, while the two-core run shared the machine. The same decks take more CPU time the more cores run at once on this machine, and the time per point varies from day to day: the same code of commit e2eeda9 summed 180.0, 195.0 and 216.5 CPU minutes on two, six and eight cores, and 190.9 on eight cores in a later run, so a total under the ceiling in one run does not show that it holds on eight cores. No eight-core run of commit d4c30a8 was made.

In the channel bench the trim logic found code 31 at tt in the high range, and the successive approximation found codes 30, 9 and 53 in the low range at tt, ss_cold and ff_hot and 10 and 54 in the high range at ss_cold and ff_hot. The logic's search stopped once with "timestep too small" at the rising CLK edge at 1075 µs and ran through when the bench ran it again with a 90 ns maximum step, its rerun for a stopped run; no other run needed a rerun. The trimmed error's bounds now take the two ends of the comparator threshold's bracket, which the bisection narrows to a ninth of the search's bracket, about 0.06% of the target. tz_error_high at ss_cold therefore reads −0.901%, where the CI run of commit 91f5ac3, which took the midpoint of a bracket of a sixteenth, read −0.841%. This run's bracket at ss_cold in the high range, 0.04013 to 0.04016 µA, overlaps the 0.04015 to 0.04017 µA of a `signoff sim` of the channel there with the earlier bisection, which read −0.8408% (design notes, Second range). The inl row comes from the real-number model, which is linear in the input current and of the low range alone, so its figure reflects only the model's own noise and says nothing of the transistors' nonlinearity. The core's leaves measure 216 µm² (chopper), 16198 µm² (amplifier) and 11847 µm² (CMFB), 28261 µm² in all, and the wired core 235.0 µm × 138.0 µm, 32431 µm².

![Drawn core: the amplifier at the left, the CMFB at the right with the chopper below it, and the channel of wires and the VDDA and VSS straps along the bottom](doc/core_layout.png)

![Filtered output for full-scale steps at tt](doc/curves/steps.png)

The plot shows the filtered output of the channel bench's two full-scale step runs at tt in the CI run of commit 271c5fc, at code 30, which the trim logic found. The flat segments are the guard times, in which the filter holds. `doc/curves.py` draws it and the datasheet's other curves from a run's folders, and `make demo` draws the same plot into `build/`.

The datasheet, `doc/datasheet.md`, gives the same table with the pins, operating conditions, the main curves, the model's long records and application notes. What is not met yet stands in `signoff/pending`: two cases of the crossed corners that the design notes describe and the high range's two offset rows, each with three recorded attempts.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, KLayout, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. Python packages are installed by the commands themselves, and `.ci/run` installs Icarus Verilog and KLayout from Debian's packages where they are missing.

Run the channel at the typical corner in both ranges, with the trim logic's search in the high range, the figures and the low range's step-response plot (`build/channel_steps.png`). It prints the low range's decisions as they are made. The command has not been run since the second range was added; before it, it took about 20 minutes, most of it the logic's search:

    make demo

Run the tests that CI runs (the measurement code's unit tests, the core's layout, then `signoff run` on each configuration, then the pending list):

    make check

With both ranges and the wired core, the whole `.ci/run`, `make check` and `make cost` among it, took 34 minutes on six cores and 88 on two in the CI runs of commit d4c30a8 (56 minutes on two cores and 24 on six before the second range, commit 0fa9a0d). signoff runs as many benches side by side as the process may use cores (`taskset` narrows them).

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while you work. `make curves CURVE_RUNS=FOLDER` draws the datasheet's curves into `doc/curves/` from a run's `spec` folder, and `make records CORNER=tt` runs the model bench and then the model's long records (a 400 ms noise record, the ripple at the strobe over 400 periods and a 41-point linearity sweep), which take about two minutes of Icarus. `make stress` reruns every deck that once stopped ngspice with "timestep too small" (`tests/stress.toml` and the whole-channel benches that stopped). `make picture` redraws `doc/core_layout.png`. Every simulation runs with Gear integration at reltol = 1e-4 and one ngspice thread. The decks of the chopped channel include `benches/step_pilot.inc`, which lets the integrator take steps of up to 1 µs between CLK edges and guard-time trips and holds it to about 20 ns around them, and in the high range to about 1 ns across the toggle of the chopping state's flip-flop; so do the channel bench's single comparator decisions in the low range. Every other transient, the trim logic's search and the high range's comparator decisions among them, uses a charge tolerance of 1e-16 C and at most 100 ns steps (the design notes explain both).

Every bench prints the CPU time of its own simulations as its `cpu_s` figure. `make cost` reads the last `signoff run` of each configuration in `build/signoff/` and prints the CPU minutes of every bench and corner, of each planted fault and of the three most expensive runs, with the total. It fails when a run has no readable `cpu_s` or when the total is over the ceiling of 200 CPU minutes, and CI runs it after `make check`. `make cost COST_RUNS=build/signoff/core` reads one configuration alone.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDDA, VSS | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | Clock, switch drivers and trim logic, equal to VDDA. PD does not switch it off, and the clock generator and switch drivers draw up to 152.0 nA from it in power-down at ff_hot (design notes, Clock generator and comparator) |
| INP, INN | analog input | Photodiode current, ±0.5 µA full scale, inputs held at VCM = VDDA/2 |
| OUTP, OUTN | analog output | Filtered output, 1.00 V/µA (RANGE low) or 10.0 V/µA (RANGE high) differential around VCM, pulled to VSS in power-down. Each output comes through the filter's 1 MΩ rppd resistor and must be read by a high-impedance input with no DC load |
| CLK | digital input | 20 kHz chopping clock from the host, duty cycle 50 ± 0.1% |
| PD | digital input | Power-down, active high |
| RANGE | digital input | Range, 0 for 1.00 MΩ and ±0.5 µA, 1 for 10.0 MΩ and ±50 nA. It may change while the channel runs or is powered down |
| TRIM5 to TRIM0 | digital input | Gain trim code, 0 is the lowest transimpedance |
| SEARCH | digital input | High during the trim search, which shorts the half-LSB segment and enables the comparator |
| STROBE | digital input | Comparator clock, decision on the rising edge |
| CMP | digital output | High when OUTP − OUTN is above REFP − REFN |
| REFP, REFN | analog input | Search reference, 0.400 V apart around VDDA/2 |

The offset cancels only when both chopping phases conduct for equal times, so the host must hold the CLK duty cycle within 50 ± 0.1%. The offset bench runs at the 50.1% limit.

| Mode | PD | SEARCH | Behaviour |
|---|---|---|---|
| Normal | 0 | 0 | Chopped transimpedance amplifier and filter run, comparator idle. RANGE low chops at CLK with a 4 to 6 µs guard after each edge; RANGE high chops at CLK/2, toggled on each rising edge, and holds the filter while CLK is high |
| Trim search | 0 | 1 | As normal, with the half-LSB segment shorted and the comparator clocked |
| Power-down | 1 | any | Bias, OTA, CMFB, VCM and comparator off. Chopper held in phase 1, demodulator open, OTA outputs and virtual grounds held at VDDA, OUTP and OUTN at VSS |

## Trim

The search runs at 0.40 µA in the low range and 0.040 µA in the high range, against the 0.400 V reference with SEARCH high. It keeps the largest code whose output stays below the reference, strobing the comparator at a rising CLK edge inside the guard time. The comparator holds its decision after STROBE falls until the next strobe. Normal operation adds the half-LSB segment back, so the quantisation error is ±LSB/2. The rppd legs drift with temperature, so the search must be repeated after the temperature has changed, and tz_error is judged with the code searched at the corner where it is used.

`rtl/mertia_trim.sv` runs this search on CLK with 8 CLK periods of settling a bit, raises STROBE for one period from a rising edge, reads CMP after STROBE has fallen and then holds the code on TRIM with DONE high. It keeps one code and one valid flag for each range. START latches RANGE and clears that range's flag, a move of RANGE during a search aborts it and keeps the old code, and TRIM and DONE present the range that RANGE selects, so a code that was never searched, or was searched across a change of range, never shows with DONE high. Its bench runs it around the real-number model `model/mertia_model.sv` in both ranges. At tt in the high range the channel bench runs the logic itself in the transistor channel through d_cosim, driving the macro's pins through 1 kΩ, and the code that the logic leaves on TRIM sets the transimpedance and step figures. The bench prints each of the logic's decisions as ngspice reaches it, because its run spans 66 CLK periods (3.325 ms) of one ngspice. At the other corners, and in the low range at tt, the bench finds the code with the same comparator and strobe by a successive approximation of six single decisions, each a run of three (low range) or four (high range) CLK periods from the operating point, which costs about a third of the logic's transient. It prints `search_logic = 1` or `0` to say which search ran. `make logic-channel CORNER=ss_cold RANGE=0` runs the logic's own search at any corner and range, and the design notes give its recorded codes.

| Logic port | Direction | Function |
|---|---|---|
| CLK | input | Chopping clock |
| RST_N | input | Reset, active low, released through a synchroniser |
| START | input | A rising edge starts a search in the range that RANGE selects |
| RANGE | input | Range, 0 for 1.00 MΩ and 1 for 10.0 MΩ. A move during a search aborts it |
| CMP | input | Comparator decision |
| TRIM[5:0] | output | Trial code during the search, the selected range's code after it |
| SEARCH, STROBE | output | To the macro's pins of the same name |
| DONE | output | High while the selected range holds a code from a whole search in that range |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file. `mertia.spice` is the top, `mertia_core.spice` (chopper, amplifier and CMFB) the drawn block |
| `layout/` | The klayout.db script that draws the core's three leaves and wires them into the core |
| `benches/` | ngspice decks, one for each row, the channel bench with the trim logic in d_cosim and the model bench in Python, the logic and flow benches |
| `rtl/`, `model/`, `flow/` | Trim logic, real-number model of the channel, OpenROAD flow settings |
| `mertia/` | Measurement code: whole-period averaging, settling, trim search, noise folding, step errors, model parameters, logic and flow reports, the CPU time of a run |
| `tests/` | Unit tests of the measurement code with inputs in `tests/cases/`, planted faults in `tests/faults/`, the stress cases |
| `signoff/` | `mertia.toml` (every block on transistors), `core.toml` (the drawn core), the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes, the scripts for the results table and the curves, the curves and the layout picture |

## Sign-off

`signoff/mertia.limits.toml` and `signoff/core.limits.toml` hold the specification's rows and corners and are never edited here. `signoff/mertia.toml` adds the project's own rows, one for each case of the design review that a figure can show. Every row or part that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.

Seven planted faults are `[[fault]]` entries, each a patch in `tests/faults/` that signoff applies to a copy of the project: the bias start-up kick left unconnected (caught by bias_startup), the search segment's switch gates swapped (caught by search_step, and moving the model's segment parameter), one side's high-range feedback capacitor left in the loop in the low range (caught by feedback_cf_match), a missing gate contact in the drawn core's leaves (caught by LVS), the wire of CMC between the amplifier and the CMFB left out of the wired core (caught by the core's LVS), the trim logic reading the comparator inverted, and one valid flag shared by both ranges (both caught by the logic bench).
