# MERTIA

MERTIA is a hard-macro photocurrent front end for an optical sensor chip on IHP SG13G2. It converts a differential photodiode current of ±0.5 µA into a differential voltage at a transimpedance of 1.00 MΩ. The sensor current is chopped at the input, amplified by a transimpedance amplifier whose feedback works in the chopped frame, demodulated at the amplifier output and smoothed by a first-order RC filter. The demodulator opens for a guard time after every chopping edge, so the filter never sees the amplifier settle. A 6-bit gain trim, searched once against a reference with the macro's own comparator, removes the spread of the rppd resistors. The macro powers down below 100 nA and wakes within 1 ms.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, rppd, cap_cmim and standard cells. No block is drawn yet, so every figure below comes from the schematic with estimated wire loads.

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

@RESULTS@

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. Python packages are installed by the commands themselves.

Run the channel at the typical corner, with its trim search, figures and step-response plot (`build/channel_steps.png`):

    make demo

Run the tests that CI runs (the measurement code's unit tests, then `signoff run` on each configuration, then the pending list):

    make check

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while you work.

## Ports

| Port | Kind | Function |
|---|---|---|
| VDDA, VSS | supply | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | Clock, switch drivers and comparator latch, equal to VDDA |
| INP, INN | analog input | Photodiode current, ±0.5 µA full scale, inputs held at VCM = VDDA/2 |
| OUTP, OUTN | analog output | Filtered output, 1.00 V/µA differential around VCM, pulled to VSS in power-down |
| CLK | digital input | 20 kHz chopping clock from the host, duty cycle 50 ± 0.1% |
| PD | digital input | Power-down, active high |
| TRIM5 to TRIM0 | digital input | Gain trim code, 0 is the lowest transimpedance |
| SEARCH | digital input | High during the trim search, which shorts the half-LSB segment and enables the comparator |
| STROBE | digital input | Comparator clock, decision on the rising edge |
| CMP | digital output | High when OUTP − OUTN is above REFP − REFN |
| REFP, REFN | analog input | Search reference, 0.400 V apart around VDDA/2 |

The offset cancels only when both chopping phases conduct for equal times, so the host must hold the CLK duty cycle within 50 ± 0.1%. The offset bench runs at the 50.1% limit.

| Mode | PD | SEARCH | Behaviour |
|---|---|---|---|
| Normal | 0 | 0 | Chopped transimpedance amplifier and filter run, comparator idle |
| Trim search | 0 | 1 | As normal, with the half-LSB segment shorted and the comparator clocked |
| Power-down | 1 | any | Bias, OTA, CMFB, VCM and comparator off. Chopper held in phase 1, demodulator open, OTA outputs and virtual grounds held at VDDA, OUTP and OUTN at VSS |

## Trim

The search runs at 0.40 µA against the 0.400 V reference with SEARCH high. It keeps the largest code whose output stays below the reference, strobing the comparator at a rising CLK edge inside the guard time, 1 µs after the edge. Normal operation adds the half-LSB segment back, so the quantisation error is ±LSB/2. The search logic itself is not built yet; the channel bench runs the same search in Python.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a file. `mertia.spice` is the top, `mertia_core.spice` (chopper and OTA) the block that will be drawn |
| `benches/` | ngspice decks, one for each row, and the channel's trim search in Python |
| `mertia/` | Measurement code: whole-period averaging, settling, trim search, noise folding, step errors |
| `tests/` | Unit tests of the measurement code, with inputs in `tests/cases/` |
| `signoff/` | `mertia.toml` (every block on transistors), `core.toml` (the drawn core), the locked limits, and `pending` |
| `doc/` | Design review table and design notes |

## Sign-off

`signoff/mertia.limits.toml` and `signoff/core.limits.toml` hold the specification's rows and corners and are never edited here. `signoff/mertia.toml` adds the project's own rows, one for each case of the design review that a figure can show. Every row or part that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list.
