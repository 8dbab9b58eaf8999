# MERTIA photocurrent front end

MERTIA is a hard macro on IHP SG13G2 that converts a differential photodiode current of ±0.5 µA into a differential voltage at a transimpedance of 1.00 MΩ. The sensor current is chopped at the input, amplified by a transimpedance amplifier whose feedback works in the chopped frame, demodulated at the amplifier output and smoothed by a first-order RC filter. The demodulator opens for a guard time of about 5 µs after every chopping edge, so the filter never sees the amplifier settle, and the amplifier's offset and flicker noise leave as odd harmonics of the 20 kHz clock. A 6-bit gain trim, searched against a reference with the macro's own comparator, removes the spread of the rppd resistors. The RANGE pin selects a second range of 10.0 MΩ for ±50 nA, with its own feedback legs and trim code, which chops at 10 kHz and holds the filter for the clock's high half; the high range's rows are in the table below, and the curves and the model are of the low range. The macro takes about 47 µW at 1.2 V, draws below 100 nA from VDDA in power-down and wakes within 1 ms.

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

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDDA, VSS | supply | Analog supply and ground |
| VDDD | supply | Clock generator, switch drivers and trim logic, at the same voltage as VDDA. PD does not switch it off |
| INP, INN | analog input | Photodiode current, held at VCM = VDDA/2 |
| OUTP, OUTN | analog output | Filtered output, 1.00 V/µA (RANGE low) or 10.0 V/µA (RANGE high) differential around VCM, pulled to VSS in power-down. Each output comes through the filter's 1 MΩ rppd resistor and must be read by a high-impedance input with no DC load |
| CLK | digital input | Chopping clock |
| PD | digital input | Power-down, active high |
| RANGE | digital input | 0 selects 1.00 MΩ, 1 selects 10.0 MΩ. It may change while the channel runs or is powered down |
| TRIM5 to TRIM0 | digital input | Gain trim code, 0 gives the lowest transimpedance |
| SEARCH | digital input | High during the trim search. It shorts the half-LSB segment and enables the comparator |
| STROBE | digital input | Comparator clock, which decides on the rising edge |
| CMP | digital output | High when OUTP − OUTN is above REFP − REFN, held between strobes |
| REFP, REFN | analog input | Search reference, 0.400 V apart around VDDA/2 |

| Mode | PD | SEARCH | Behaviour |
|---|---|---|---|
| Normal | 0 | 0 | Chopped transimpedance amplifier and filter run, comparator idle with CMP low |
| Trim search | 0 | 1 | As normal, with the half-LSB segment shorted and the comparator clocked by STROBE |
| Power-down | 1 | any | Bias, amplifier, common-mode feedback, VCM and comparator off. The demodulator is open, the amplifier's outputs and virtual grounds rest at VDDA, and OUTP and OUTN at VSS |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD (equal) | 1.08 | 1.20 | 1.32 | V |
| Temperature | −20 | 27 | 85 | °C |
| Differential input current, RANGE low | −0.5 | | 0.5 | µA |
| Differential input current, RANGE high | −50 | | 50 | nA |
| Sensor capacitance across INP and INN | | 5 | | pF |
| CLK frequency | | 20 | | kHz |
| CLK duty cycle | 49.9 | 50 | 50.1 | % |
| REFP − REFN during the trim search | | 0.400 | | V |
| Load on each output | | 1 | | pF |

Every characteristic below was simulated with the sensor as a floating current source with 5 pF and 1 GΩ across INP and INN, with CLK, PD, TRIM, SEARCH and STROBE driven through 1 kΩ with 5 ns edges, with REFP and REFN taken through 10 kΩ, and with 1 pF and no DC load on each output. The three corners are tt (tt MOS, 1.20 V, 27 °C, typical passives), ss_cold (ss MOS, 1.08 V, −20 °C, rppd and cap_cmim at their high ends) and ff_hot (ff MOS, 1.32 V, 85 °C, passives at their low ends).

## Electrical characteristics

The table gives every row of the macro's sign-off as the CI run of commit d4c30a8 judged it, printed by `doc/results_table.py` from signoff's own report. The macro ended SIGNOFF OPEN in that run and the drawn core SIGNOFF PASS. Every row was met except offset_high and strobe_ripple_high, which have no value because two of their 30 mismatch samples stop with "timestep too small" at a rising CLK edge in the high range. The rows ending in `_high` are of the high range (10.0 MΩ), and the others of the low range (1.00 MΩ). The core was simulated from the extraction of its wired layout, the loop bench's chopper, amplifier and common-mode feedback from their own extractions, and every other block from its schematic. signoff calls a row "met on the schematic" whenever any block in its bench comes from a schematic. The inl row and the model_agreement row come from the real-number model of the low range, the logic rows from the trim logic in Icarus and the OpenROAD flow, and every other row from transistors. Mismatch rows give the range of their statistic over 30 fixed seeds at tt, and a dash marks a corner at which a row is not simulated.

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

The drawn core's rows below come from the same run, in which the core was simulated from the extraction of its wired layout. core_area is the wired core's bounding box, a figure of the layout that holds at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| core_pm_differential | ≥ 55 deg | 115.02 | 126.63 | 113.2 | met | extracted layout |
| core_area | no limit | 32431 | 32431 | 32431 | measured (stretch) | extracted layout |

The noise row is an estimate. ngspice has no periodic noise analysis, so the noise bench runs `.noise` with the chopper held in one phase and folds the noise around the odd harmonics of the chopping clock back to baseband, with the demodulator's duty counted. In that run the trim logic found code 31 at tt in the high range, and a successive approximation with the same comparator and strobe found codes 30, 9 and 53 in the low range at tt, ss_cold and ff_hot and codes 10 and 54 in the high range at ss_cold and ff_hot. tz_error is the worst trimmed error over every residue of the search, with the comparator's 3σ offset at its 0.5 mV budget and the amplifier offset's ripple at the strobe at its 0.15% budget added, because one channel run holds no mismatch.

## Typical curves

The curves below are drawn by `doc/curves.py` from the run folders of the CI run of commit 271c5fc, at tt unless a curve says otherwise. The model's records were run on the parameters that the model bench wrote at tt in the CI run of commit b069249, which are the same to every digit as those of the later run.

![Full-scale input steps](curves/steps.png)

The filtered output settles from one full-scale input to the other with a time constant of about 64 µs. The flat segments are the guard times, during which the filter holds.

![Wake-up from power-down](curves/wake.png)

PD falls at 50 µs with 0.25 µA at the input. The output is within 1% of its final value 249 to 384 µs later.

![Input-referred noise](curves/noise.png)

![Loop gain](curves/loop.png)

![Transimpedance against trim code](curves/trim.png)

![Comparator offset](curves/comparator_offset.png)

## Model records

The real-number model `model/mertia_model.sv` takes its parameters from block simulations at the same corner (feedback resistance at every code, feedback time constant, filter pole, guard time and folded noise) and agrees with a transistor channel run on the transimpedance within 0.07% at every corner in the table's run. It carries the records that are too long for transistors. `make records CORNER=tt` runs them in about two minutes.

| Record at tt, code 30 | Figure |
|---|---|
| Noise over 100 Hz to 1 kHz, 400 ms at zero input, 19 averages | 232.3 fA/√Hz |
| Noise at 100 Hz (75 to 125 Hz) | 269.8 fA/√Hz |
| Output at the strobe less the period average, 400 periods at 0.40 µA | 0.0007% mean, 0.0025% σ of 0.400 V |
| End-point INL, 41 points over ±0.5 µA | 0.0048% of full scale |

The model's noise is white at the folded estimate of the noise bench, so the record reproduces that estimate (240 fA/√Hz at tt) within the scatter of its averages. It holds no amplifier offset, so its ripple at the strobe shows only settling and noise, and the strobe_ripple row gives the offset's share over 30 mismatch samples. The model carries no nonlinearity of the transistors either, so its INL reads only its own noise and settling and says nothing of the circuit's linearity.

![Model noise record](curves/model_noise.png)

![Model linearity sweep](curves/model_linearity.png)

![Model ripple at the strobe](curves/model_ripple.png)

## Application notes

### Trim procedure

Trim the gain after power-up in each range that you use, with the channel running and settled, which takes 1 ms after PD falls. Select the range on RANGE, drive 0.40 µA (low range) or 0.040 µA (high range) into INP and INN, hold REFP − REFN at 0.400 V around VDDA/2, and then raise SEARCH. The search keeps the largest code whose output stays below the reference, most significant bit first. For each bit, set the trial code on TRIM, wait 8 CLK periods for the filter, raise STROBE at a rising CLK edge and read CMP after STROBE has fallen. CMP high means the output is above the reference, so the bit is cleared. The rising CLK edge matters because the strobe must fall inside the guard time, while the filter holds and carries no settling ripple. After the last bit, lower SEARCH and hold the code on TRIM. Normal operation adds the half-LSB segment back, so the quantisation error is ±LSB/2, with an LSB of 0.40 to 0.48% of the range's transimpedance over the corners.

The rppd legs that set the transimpedance drift with temperature, so a code holds the ±1% only near the temperature at which it was searched. A code searched at room temperature leaves the ±1% band near 85 °C. Repeat the search after the temperature has changed. The tz_error figures above are for a code searched at the corner where it is used.

`rtl/mertia_trim.sv` runs this search on CLK. It keeps one code and one valid flag for each range. A rising edge on START latches RANGE, clears that range's flag and begins the search, which takes 61 CLK periods (3.05 ms at 20 kHz). A move of RANGE during a search aborts it and keeps the old code. TRIM and DONE present the range that RANGE selects, so a code that was never searched, or was searched across a change of range, never shows with DONE high. A target outside the trim span ends cleanly at code 0 or 63. The logic stays powered from VDDD and keeps its codes through power-down of the macro. At tt in the high range the characteristics above come from the code that this logic found in the transistor channel through d_cosim, and at every other corner and range from the successive approximation.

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

### Clock duty cycle

The amplifier's offset and the chopper's residual charge cancel between the two chopping phases only when both conduct for equal times. Keep the CLK duty cycle within 50 ± 0.1%. At the 50.1% limit the offset over 30 mismatch samples stays within the characteristics below, and a 51% clock would leave about 75 pA.

### Power-down and wake-up

PD may be raised at any time. The outputs fall to VSS, the comparator's result latch is cleared, and the current from VDDA falls below 100 nA at every corner. PD does not switch off VDDD, which feeds the clock generator and the switch drivers. With CLK running at ff_hot, they draw 143.8 nA from VDDD in the low range (powerdown bench in the table's run) and 152.0 nA in the high range (design notes, Clock generator and comparator). The trim logic's own draw from VDDD was not simulated. CLK may keep running or stop. On release, the bias starts within 1 µs, the amplifier restarts from the state that power-down left it in, and the filtered output settles. Read the output, or start a trim search, no sooner than 1 ms after PD falls.

## Layout

The core (input chopper, amplifier and common-mode feedback) is drawn by `layout/mertia_core.py` from the kit's PCells as one wired cell of 235.0 µm × 138.0 µm, 32431 µm². Its three leaves, 216 µm² (chopper), 16198 µm² (amplifier) and 11847 µm² (CMFB), are placed as drawn: the amplifier at the left, the CMFB at its right and the chopper below the CMFB. A channel along the bottom joins them with a Metal3 track for each shared net and Metal4 verticals into the leaves, above a VDDA and a VSS strap. VDDA and VSS are pins on their straps at the left edge, and every other port a Metal4 pin on the bottom edge. The input pair is common-centroid with dummies. The core and each leaf pass DRC and LVS, and the channel's benches simulate the core's extraction, with the drawn wires between the leaves (CI run of commit d4c30a8). The other blocks are not drawn yet.

![Drawn core](core_layout.png)
