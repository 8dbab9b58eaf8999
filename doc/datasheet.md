# MERTIA photocurrent front end

MERTIA is a hard macro on IHP SG13G2 that converts a differential photodiode current of ±0.5 µA into a differential voltage at a transimpedance of 1.00 MΩ. The sensor current is chopped at the input, amplified by a transimpedance amplifier whose feedback works in the chopped frame, demodulated at the amplifier output and smoothed by a first-order RC filter. The demodulator opens for a guard time of about 5 µs after every chopping edge, so the filter never sees the amplifier settle, and the amplifier's offset and flicker noise leave as odd harmonics of the 20 kHz clock. A 6-bit gain trim, searched once against a reference with the macro's own comparator, removes the spread of the rppd resistors. The RANGE pin selects a second range of 10.0 MΩ for ±50 nA, with its own feedback legs and trim code, which chops at 10 kHz and holds the filter for the clock's high half; the high range's rows are in the table below, and the curves and the model are of the low range. The macro draws about 47 µW at 1.2 V, powers down below 100 nA and wakes within 1 ms.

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
| VDDD | supply | Clock generator, switch drivers and trim logic, at the same voltage as VDDA |
| INP, INN | analog input | Photodiode current, held at VCM = VDDA/2 |
| OUTP, OUTN | analog output | Filtered output, 1.00 V/µA (RANGE low) or 10.0 V/µA (RANGE high) differential around VCM, pulled to VSS in power-down |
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

Every characteristic below was simulated with the sensor as a floating current source with 5 pF and 1 GΩ across INP and INN, with CLK, PD, TRIM, SEARCH and STROBE driven through 1 kΩ with 5 ns edges, with REFP and REFN taken through 10 kΩ, and with 1 pF on each output. The three corners are tt (tt MOS, 1.20 V, 27 °C, typical passives), ss_cold (ss MOS, 1.08 V, −20 °C, rppd and cap_cmim at their high ends) and ff_hot (ff MOS, 1.32 V, 85 °C, passives at their low ends).

## Electrical characteristics

The table gives every row of the macro's sign-off as the CI run of commit 0fa9a0d judged it, printed by `doc/results_table.py` from signoff's own report. Both the macro and the drawn core ended SIGNOFF PASS in that run. The core's three leaves (input chopper, amplifier and common-mode feedback) were simulated from their extracted layout, and every other block from its schematic with estimated wire loads. signoff calls a row "met on the schematic" whenever any block in its bench comes from a schematic. The inl row and the model_agreement row come from the real-number model, the logic rows from the trim logic in Icarus and the OpenROAD flow, and every other row from transistors. Mismatch rows give the range of their statistic over 30 fixed seeds at tt, and a dash marks a corner at which a row is not simulated.

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| tz_error | -1 to 1 % | -0.7461 | -0.8658 | 0.7878 | met on the schematic | schematic |
| offset (3sigma of 30 samples) | -50 to 50 pA | -10.142 to 5.3421 | – | – | met on the schematic | schematic |
| noise | ≤ 450 fA/rtHz | 239.98 | 214.33 | 274.68 | met on the schematic | schematic |
| pm_differential | ≥ 55 deg | 112.81 | 127.09 | 111.59 | met on the schematic | schematic |
| pm_common_mode | ≥ 55 deg | 77.884 | 78.186 | 77.093 | met on the schematic | schematic |
| active_power | ≤ 120 uW | 47.393 | – | – | met on the schematic | schematic |
| powerdown_current | ≤ 100 nA | 2.1156 | 0.11413 | 69.466 | met on the schematic | schematic |
| wake_up | ≤ 1000 us | 311.35 | 383.81 | 248.97 | met on the schematic | schematic |
| inl | ≤ 0.05 %FS | 0.00539 | 0.00467 | 0.00648 | met on the schematic (stretch) | schematic |
| trim_lsb | ≤ 1 % | 0.44086 | 0.48351 | 0.40247 | met on the schematic | schematic |
| trim_monotonic | ≥ 0 % | 0.43988 | 0.47987 | 0.39916 | met on the schematic | schematic |
| trim_span_low | ≤ 0.98 MOhm | 0.8687 | 0.95533 | 0.78922 | met on the schematic | schematic |
| trim_span_high | ≥ 1.02 MOhm | 1.1458 | 1.2589 | 1.0417 | met on the schematic | schematic |
| filter_bandwidth | ≥ 1 kHz | 3.1342 | 2.6169 | 3.8121 | met on the schematic | schematic |
| comparator_offset (sigma of 30 samples) | ≤ 0.8 mV | 0.28276 | – | – | met on the schematic | schematic |
| function_typical | ≤ 1 %FS | 0.0627 | – | – | met on the schematic | schematic |
| function | ≤ 1 %FS | 0.0627 | 0.1471 | 0.164 | met on the schematic | schematic |
| bias_startup | ≤ 100 us | 0.27712 | 0.32094 | 0.71524 | met on the schematic | schematic |
| bias_supply_ramp | 0.95 to 1.05 | 1 | 1 | 1 | met on the schematic | schematic |
| model_agreement | -1 to 1 % | 0.1006 | -0.0139 | 0.1847 | met on the schematic | schematic |
| logic_bench | ≤ 0 | 0 | – | – | met | configured netlist |
| logic_reset | ≤ 0 | 0 | – | – | met | configured netlist |
| logic_setup_slack | ≥ 0 ns | 998.92 | – | – | met | configured netlist |
| logic_hold_slack | ≥ 0 ns | 0.129 | – | – | met | configured netlist |
| logic_routing | ≤ 0 | 0 | – | – | met | configured netlist |
| ota_inner_loop | ≥ 30 dB | 185.92 | 193.9 | 180.54 | met on the schematic | schematic |
| ota_restart_ramp | ≤ 20 mV | 9.6898 | 8.7167 | 10.036 | met on the schematic | schematic |
| ota_restart_low | ≤ 20 mV | 9.6898 | 8.7167 | 10.036 | met on the schematic | schematic |
| ota_restart_high | ≤ 20 mV | 9.6898 | 8.7167 | 10.036 | met on the schematic | schematic |
| offset_resolution | ≤ 1 pA | 0.051 | 0.544 | 0.416 | met on the schematic | schematic |
| offset_output | ≥ 40 pA | 49.888 | 56.514 | 44.488 | met on the schematic | schematic |
| comparator_common_mode | ≤ 0.25 mV | 0.016 | 0.136 | 0.0305 | met on the schematic | schematic |
| comparator_offset_budget (sigma of 30 samples) | ≤ 0.5 mV | 0.28276 | – | – | met on the schematic | schematic |
| strobe_ripple (3sigma of 30 samples) | -0.15 to 0.15 % | -0.11337 to 0.11207 | – | – | met on the schematic | schematic |
| guard_time_rise | 4 to 6 us | 4.9455 | 5.4643 | 4.5641 | met on the schematic | schematic |
| guard_time_fall | 4 to 6 us | 4.9458 | 5.465 | 4.5643 | met on the schematic | schematic |
| chopper_nonoverlap | ≥ 1 ns | 5.37 | 7.17 | 4.46 | met on the schematic | schematic |
| demodulator_first_rise | ≥ 1 ns | 1.69 | 2.42 | 1.26 | met on the schematic | schematic |
| demodulator_first_fall | ≥ 1 ns | 2.88 | 4.49 | 1.98 | met on the schematic | schematic |
| search_step | 0.1 to 0.35 % | 0.22003 | 0.23967 | 0.20064 | met on the schematic | schematic |

The drawn core's rows below come from the CI run of commit d4c30a8, in which the core was drawn as one wired cell and simulated from its extraction, and its configuration ended SIGNOFF PASS. core_area is the wired core's bounding box, a figure of the layout that holds at every corner.

| Drawn core | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| core_pm_differential | ≥ 55 deg | 115.02 | 126.63 | 113.2 | met | extracted layout |
| core_area | no limit | 32431 | 32431 | 32431 | measured (stretch) | extracted layout |

The noise row is an estimate. ngspice has no periodic noise analysis, so the noise bench runs `.noise` with the chopper held in one phase and folds the noise around the odd harmonics of the chopping clock back to baseband, with the demodulator's duty counted. The trim logic found codes 30, 9 and 53 at tt, ss_cold and ff_hot in the transistor channel. tz_error is the worst trimmed error over every residue of the search, with the comparator's 3σ offset at its 0.5 mV budget and the amplifier offset's ripple at the strobe at its 0.15% budget added, because one channel run holds no mismatch.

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

The real-number model `model/mertia_model.sv` takes its parameters from block simulations at the same corner (feedback resistance at every code, feedback time constant, filter pole, guard time and folded noise) and agrees with a transistor channel run on the transimpedance within 0.19% at every corner. It carries the records that are too long for transistors. `make records CORNER=tt` runs them in about two minutes.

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

Trim the gain once after power-up, with the channel running and settled, which takes 1 ms after PD falls. Drive 0.40 µA into INP and INN and hold REFP − REFN at 0.400 V around VDDA/2, then raise SEARCH. The search keeps the largest code whose output stays below the reference, most significant bit first. For each bit, set the trial code on TRIM, wait 8 chopping periods for the filter, raise STROBE at a rising CLK edge and read CMP after STROBE has fallen. CMP high means the output is above the reference, so the bit is cleared. The rising CLK edge matters because the strobe must fall inside the guard time, while the filter holds and carries no settling ripple. After the last bit, lower SEARCH and hold the code on TRIM. Normal operation adds the half-LSB segment back, so the quantisation error is ±LSB/2, with an LSB of 0.40 to 0.48% of 1.00 MΩ over the corners.

`rtl/mertia_trim.sv` runs this search on CLK. A rising edge on START begins it, it takes 61 chopping periods (3.05 ms at 20 kHz), and it raises DONE once the code is held. A target outside the trim span ends cleanly at code 0 or 63. The logic stays powered from VDDD and keeps its code through power-down of the macro. The characteristics above come from the code that this logic found in the transistor channel through d_cosim at tt, and at ss_cold and ff_hot from a successive approximation with the same comparator and strobe, which found the codes that this logic found there in the CI run of commit 271c5fc.

| Logic port | Direction | Function |
|---|---|---|
| CLK | input | Chopping clock |
| RST_N | input | Reset, active low, released through a synchroniser |
| START | input | A rising edge starts a search from idle or after DONE |
| CMP | input | Comparator decision |
| TRIM[5:0] | output | Trial code during the search, the result after it |
| SEARCH, STROBE | output | To the macro's pins of the same name |
| DONE | output | High once the code is held |

### Clock duty cycle

The amplifier's offset and the chopper's residual charge cancel between the two chopping phases only when both conduct for equal times. Keep the CLK duty cycle within 50 ± 0.1%. At the 50.1% limit the offset over 30 mismatch samples stays within the characteristics below, and a 51% clock would leave about 75 pA.

### Power-down and wake-up

PD may be raised at any time. The outputs fall to VSS, the comparator's result latch is cleared, and the supply current falls below 100 nA at every corner. CLK may keep running or stop. On release, the bias starts within 1 µs, the amplifier restarts from the state that power-down left it in, and the filtered output settles. Read the output, or start a trim search, no sooner than 1 ms after PD falls.

## Layout

The core (input chopper, amplifier and common-mode feedback) is drawn by `layout/mertia_core.py` from the kit's PCells as one wired cell of 235.0 µm × 138.0 µm, 32431 µm². Its three leaves, 216 µm² (chopper), 16198 µm² (amplifier) and 11847 µm² (CMFB), are placed as drawn: the amplifier at the left, the CMFB at its right and the chopper below the CMFB. A channel along the bottom joins them with a Metal3 track for each shared net and Metal4 verticals into the leaves, above a VDDA and a VSS strap. VDDA and VSS are pins on their straps at the left edge, and every other port a Metal4 pin on the bottom edge. The input pair is common-centroid with dummies. The core and each leaf pass DRC and LVS, and the channel's benches simulate the core's extraction, with the drawn wires between the leaves (CI run of commit d4c30a8). The other blocks are not drawn yet.

![Drawn core](core_layout.png)
