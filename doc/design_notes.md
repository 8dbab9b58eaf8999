# Design notes

Each entry is a failure met while designing MERTIA, with its cause and the fix that went in.

## Feedback network and filter

**Trim chain read 380 MΩ.** The trim switch instances had their terminals in the order drain, source, gate. The kit's MOS subcircuits take drain, gate, source, bulk, so the port order was corrected.

**trimdac read a minimum step of 0.18% and a 6 kΩ difference between the sides at ff_hot.** About 3 nA of gate leakage from the conducting switches corrupted a single-point resistance reading. Each resistance is now read from two points, ±20 mV apart.

**Trim switches barely conducted at ss_cold.** A PMOS conducts 5 to 10 times worse than an NMOS at mid-rail, and a short NMOS has too high a threshold at 0.54 V. The trim switches are NMOS only, with L = 0.5 µm, which gives the least gate area per ohm at VCM.

**Output pull-downs leaked 0.44 nA each at ff_hot.** A single minimum NMOS was used. Two stacked minimum devices leak 0.15 nA at ff_hot and 1 pA at tt.

**Bench results vanished after each operating point.** Every ngspice analysis opens a new plot, so vectors set after an `op` were lost. The trimdac bench keeps its results in the `const` plot.

**Power-down current of the demodulator was about 25 nA at ff_hot.** In power-down the OTA outputs are held at VDDA while the filter pulls DMP and DMN to VSS, so the full supply sits across the open demodulator gates (NMOS and PMOS of 1 µm/0.25 µm). A PMOS of 2 µm/0.5 µm leaks far less for its on-conductance near VCM, and the macro's power-down current at ff_hot is about 54 nA with it.

**Whole-channel transients stopped with "timestep too small" at the end of a guard time.** The failures came at ss_cold first and later at every corner, always a few tens of ns before the demodulator closed, and ngspice named VBN as the troubled node. A 1 pF cap_cmim on VBN and VBP, a 2 fF wire load on internal nodes, other demodulator sizes, Gear in place of the trapezoidal method, a larger iteration limit, a 1e15 Ω shunt at every node and a looser reltol each moved the failure to another guard time without removing it. A looser reltol of 1e-3 also made the comparator's decisions in the channel inconsistent by about 1 mV. A deck that failed every time showed the cause: the guard-time one-shot had a PMOS "snap" switch that pulled its 3 pF timing capacitor high once the threshold inverter tripped. That positive-feedback loop around a cap_cmim, whose model has 55 mΩ in series with its plate, is faster than the simulator's smallest step. Without the snap switch every bench runs at reltol = 1e-4 with the trapezoidal method, and the threshold inverter's crowbar current of about 1 µA now lasts a few µs after each trip, about 0.2 µW in all. The demodulator had been stacked to cut its power-down leakage, and the stack was given up while the failure was being chased. It uses single 1 µm/0.25 µm NMOS devices beside 2 µm/0.5 µm PMOS devices, and the macro's power-down current at ff_hot is about 69 nA. Stacking it again is open.

**Some whole-channel runs still stopped at the end of a guard time.** The channel's step run and the wake run at ss_cold and three of the 30 offset samples at tt stopped with "timestep too small", again naming VBN. VBN is only the first node of the netlist: ngspice names the first node that has not converged, and VBN moves with the OTA outputs through the sinks' gate-drain capacitance whenever Newton's method wanders. Every stop came while the guard-time one-shot tripped. A run that passed shows why. The simulator took 100 ns steps right up to the trip, one step carried the threshold inverter's output from 0.96 to 0.74 V, and the next had to be cut to 35 ps before Newton converged. In a run that stopped, the cuts went on down to 1e-19 s, where the capacitors' C/h terms beside the cap_cmim's 55 mΩ plate resistors leave the matrix too ill-conditioned to converge. The truncation-error control never slowed down ahead of the trip because it ignores charge below `chgtol` (1e-14 C by default), and the logic nodes that switch at the trip carry far less. The cause was found with a deck that stops within a minute (wake at ss_cold, cut at 250 µs), run at eight to twelve sensor currents from 0.250 to 0.272 µA, each of which moves the trips against the simulator's time points. The table gives the runs that stopped.

| Variant of the wake deck at ss_cold | Stopped |
| --- | --- |
| first channel, as committed | 3 of 12 |
| first channel with a latch that finishes the one-shot's fall once it begins | 0 of 12 |
| new core (larger input pair, input common-mode transconductor) with that latch | 5 of 12 |
| the same, comparator tails held on | 6 of 12 |
| the same, `rshunt=1e12` | 3 of 8 |
| the same, ideal 3 pF timing capacitor | 2 of 8 |
| the same, ideal 2.1 MΩ timing resistor | 1 of 8 |
| the same, 50 fF more on the threshold inverter's output | 4 of 8 |
| the same, `chgtol=1e-15` | 4 of 8 |
| the same, `chgtol=1e-16` | 0 of 8 |
| the same, maximum step 20 ns | 0 of 8 |
| new core without the latch, `chgtol=1e-16` | 0 of 8 |

No circuit change removed the stops, because the circuit is not at fault: its trip is clean, and only the simulator's step control strides across it. `chgtol=1e-16` is now in the options of every configuration, and the latch was not kept. It costs about 1.6 times the run time of a long transient, as does a 20 ns maximum step. A comparator bench sample that stopped the same way while its result latch switched also runs through with it.

Two kinds of stop remain, both at an edge that no step control can see coming. A channel decision run at tt (code 30, 0.40154 µA) stopped exactly at the clock edge at 225 µs, with Gear and with the trapezoidal method alike, and ran through with a 20 ns maximum step. In the first CI run with `chgtol=1e-16`, three channel runs and the span deck at tt stopped the same way at clock edges. The channel bench therefore runs a stopped run again with a maximum step of 90, then 70, then 20 ns, each of which moves the time points against the edge, and prints how many runs it retried as `retried_runs`. The span deck, whose two runs are short, always uses a 20 ns maximum step. A deck whose clock comes from a behavioural source, which sets no breakpoints, stops at its first falling edge (49.97 µs at tt) even with `chgtol=1e-16`, and with the cap_cmim plate resistance raised from 55 mΩ to 10 Ω, and runs through with a 20 ns maximum step. Every bench clocks the macro from a pulse source, whose edges are breakpoints.

The table compares the figures at tt with and without `chgtol=1e-16`: with it from the CI run of commit 2908505, without it from `signoff sim --samples 0` on the same commit with the option removed. The AC, noise and operating-point benches (noise, loop, trimdac, filter, the comparator's common-mode shift, search_step) give identical figures, and the transient figures move only in their last digits.

| Figure at tt | With | Without |
| --- | --- | --- |
| power.active_uw | 47.393 | 47.394 |
| powerdown.ipd_na | 2.1156 | 2.1156 |
| startup.start_us | 0.277 | 0.247 |
| startup.ota_cm_ramp_mv | 9.690 | 9.690 |
| clkgen.tg_rise_us, tg_fall_us | 4.9455, 4.9458 | 4.9454, 4.9457 |
| clkgen.nonoverlap_ns | 5.37 | 5.36 |
| clkgen.open_rise_ns, open_fall_ns | 1.69, 2.88 | 1.68, 2.89 |
| offsetcheck.known_error_pa, ios_output_pa | 0.047, 49.894 | 0.048, 49.893 |
| span.tz_code0_mohm, tz_code63_mohm | stopped at 275 µs | 0.8687, 1.1458 |

The whole-channel benches were compared once their runs had been shortened, with the option from the CI run of commit b069249 and without it from `signoff sim` of the same benches with the option removed (commit 951f74e for the channel, wake and offset, whose runs are the same in both commits, and b069249 for the model). Without the option every one of these runs went through at tt, the channel with no rerun and all 30 offset samples included, and each figure agrees with the CI run's within its own resolution. The option stays, because the decks that stopped without it lie at other corners and currents (the wake deck at eight currents and the search trial at ss_cold, the overload at ff_hot), and `make stress` runs them with it.

| Figure at tt | With | Without |
| --- | --- | --- |
| channel.code | 30 | 30 |
| channel.tz_error_pct | −0.7460 | −0.7461 |
| channel.step_error_pct | 0.0233 | 0.0233 |
| channel.retried_runs | 0 | 0 |
| wake.wake_us | 311.54 | 311.57 |
| offset.ios_pa, 3σ of 30 samples | −10.114 to 5.321 | −10.099 to 5.306 |
| offset.strobe_ripple_pct, 3σ of 30 samples | −0.1134 to 0.1121 | −0.1134 to 0.1121 |
| model.tz_agreement_pct | 0.1006 | 0.1006 |
| model.inl_pct | 0.00539 | 0.00539 |

The decks that once stopped are kept in `tests/cases/stress/`, and `make stress` runs them with the whole-channel benches that stopped. With `chgtol=1e-16`, the wake deck at eight sensor currents (ss_cold), the search trial at code 18 (ss_cold) and the overload at −2 µA (ff_hot) ran through, and the behavioural clock (tt) stopped as above. It stays in as a known miss, so `make stress` fails on it.

**The 1 pF cap_cmim on VBN stopped transients on its own too.** The kit's cap_cmim has 55 mΩ in series with its plate, so a bias line held only by gates and that capacitor has a time constant of femtoseconds. The capacitors were removed, since the bias lines ran cleanly without them.

### High range, 10.0 MΩ

Each side carries a second leg of rppd beside the 1.00 MΩ leg, and RANGE selects one of them at the virtual-ground end. Both legs stay tied to the OTA outputs. One NMOS switch a leg connects the leg and its Cf to the virtual ground in its own range, so no switch sees the output swing and the unselected leg hangs from its OTA output without current. Two kit inverters on VDDD drive the select gates from RANGE, as the trim bits are driven, and TRIM and SEARCH drive the switches of both legs.

| Part, per side | Low range | High range |
| --- | --- | --- |
| R0 | 429 kΩ, four rppd of 0.5 µm | 4.29 MΩ, eight rppd of 0.5 µm × 1055.7 µm |
| Trim bits | 2.2 to 70.4 kΩ, rppd of 1 µm | 22 to 704 kΩ, rppd of 0.5 µm, bit 5 as two units of bit 4 |
| Half-LSB segment | 1.1 kΩ | 11 kΩ |
| Trim and search switches | NMOS 8 µm/0.5 µm | NMOS 2 µm/0.5 µm |
| Range select switch | NMOS 8 µm/0.5 µm | NMOS 2 µm/0.5 µm |
| Cf, drawn | 1.40 pF | 0.58 pF |
| Cf seen by the loop at tt (trimdac cf_pf) | 1.361 pF | 0.406 pF |

The high-range leg carries a tenth of the current, so its switches are a quarter of the width and all of them in series add about 1% of the leg at ss_cold. The eight units of R0 keep the leg's distributed capacitance in the loop. The leg takes about C/6 off its Cf, and the loop sees 0.41 pF of the drawn 0.58 pF at tt.

The network grew from 64 to 100 MOS, counting two for each kit inverter, and from 22 to 54 rppd. The trimdac deck's CPU time rose from 6.5 to 12.5 s at tt and the loop deck's from 17.7 to 22.8 s, and every whole-channel deck carries the same devices.

You run the benches in the high range with `--at range=1`. The trimdac and loop runs below are `signoff sim` of the cell and decks of commit edbc042, one corner at a time on two cores of a shared machine. The trimdac figures are normalised to the range's own nominal.

| Figure | tt low | tt high | ss_cold low | ss_cold high | ff_hot low | ff_hot high |
| --- | --- | --- | --- | --- | --- | --- |
| trimdac lsb_max_pct | 0.4405 | 0.4415 | 0.4828 | 0.4807 | 0.4048 | 0.4104 |
| trimdac step_min_pct | 0.4359 | 0.4288 | 0.4799 | 0.4793 | 0.3679 | 0.3223 |
| trimdac search_step_pct | 0.2204 | 0.2208 | 0.2397 | 0.2403 | 0.2029 | 0.2057 |
| code 0, differential, from r_code0_kohm | 0.8710 MΩ | 8.653 MΩ | 0.9577 MΩ | 9.495 MΩ | 0.7921 MΩ | 7.870 MΩ |
| code 63, differential, from r_code63_kohm | 1.1483 MΩ | 11.428 MΩ | 1.2604 MΩ | 12.523 MΩ | 1.0451 MΩ | 10.411 MΩ |
| trimdac cf_match_pct | 0.0010 | 0.0006 | 0.0008 | 0.0001 | 0.0008 | 0.0004 |
| loop pm_dm_deg | 110.13 | 105.78 | 124.05 | 113.63 | 108.99 | 106.98 |
| loop pm_cm_deg | 76.92 | 80.48 | 77.18 | 80.79 | 76.15 | 79.82 |
| loop inner_margin_db | 185.92 | 185.91 | 193.90 | 193.90 | 180.52 | 180.44 |

The span deck at tt, run with `signoff sim` on the working tree of this change, read 0.8701 and 1.1471 MΩ in the low range and 8.644 and 11.466 MΩ in the high range. The high-range span ran with the clock generator's low-range chopping at 20 kHz and its one-shot guard time, so it is indicative only.

The select switch put about 1.4 kΩ in series with the low range's legs, which raised the low range's span by about 0.0014 MΩ and took 2.6 to 3.0 degrees off its differential phase margin and about 1 degree off its common-mode margin. The low range's rows keep wide margins.

The powerdown deck at ff_hot read 69.996 nA in the low range and 70.134 nA in the high range, against 69.466 nA in the CI run of commit 0fa9a0d, so the new switches and select inverters add about 0.5 to 0.7 nA. The high-range run had the clock generator and filter of the main branch, which ignore RANGE.

**The high range settles to 0.25% in at most 17 µs after a chopping edge.** A scratch deck ran the extracted core, this network, the bias cell and the filter with the chopper driven by ideal phases that toggle every 50 µs, the demodulator open, 0.040 µA from the 5 pF sensor and codes 0 and 63 side by side. It read the OTA's differential output 25 µs after each of three chopping edges against its value 49.9 µs after the edge. The deck ran through `signoff sim` at tt, at ff_hot and at the nine corners of `tests/crossed.toml`, ss_cold among them, 14 to 26 s of CPU each.

| Corner | Residue at 25 µs, code 0 | Residue at 25 µs, code 63 | Settling to 0.25%, code 0 and 63 | Overshoot, code 0 and 63 |
| --- | --- | --- | --- | --- |
| tt | 0.0000% | 0.0007% | 10.1, 13.7 µs | 0.7, 3.7% |
| ss_cold | 0.0002% | 0.0149% | 12.8, 16.7 µs | 1.0, 2.9% |
| ff_hot | 0.0000% | 0.0003% | 8.5, 11.1 µs | 1.2, 5.7% |
| ss_hot_low | 0.0001% | 0.0098% | 11.7, 16.9 µs | 0.3, 1.8% |
| ss_hot_high | 0.0000% | 0.0051% | 9.9, 16.3 µs | 0.1, 1.2% |
| ff_cold_wcs | 0.0000% | 0.0064% | 8.9, 16.1 µs | 0.1, 1.6% |
| ff_hot_wcs | 0.0000% | 0.0026% | 11.1, 15.9 µs | 0.1, 0.8% |
| ss_cold_bcs | 0.0000% | 0.0002% | 8.9, 15.0 µs | 5.6, 10.0% |
| ss_hot_bcs | 0.0000% | 0.0004% | 8.7, 11.1 µs | 2.2, 6.8% |
| ff_hot_low | 0.0000% | 0.0005% | 8.7, 11.1 µs | 2.1, 6.6% |
| ff_cold_high | 0.0000% | 0.0000% | 8.3, 10.7 µs | 1.6, 6.6% |

The slowest crossings are ss_hot_low and ss_cold at code 63, and the largest residue at 25 µs is 0.015%. The settling times come from the deck's records and are not figures the deck prints. Code 63 settles later and rings more than code 0, because its larger Rf against the same Cf lowers the damping.

**The trimdac deck's operating point failed at ss_cold in the low range.** Newton's method found the matrix singular at the unselected high-range leg, which hangs from its OTA output behind a select switch that is off at −20 C, and gmin and source stepping failed after it. The deck now sets `rshunt=1e13`, 0.1 pA a volt at every node, and runs through. At tt and ff_hot its percentage figures agree with those without it within 0.0001 of a percentage point.

**The trimdac bench read the high range's steps 2.8% small at tt.** It took the leg's current at the OTA output, where the open demodulator's leakage to the filter lies beside the leg. By the difference between the two readings that leakage is a few hundred MΩ at tt and about 70 MΩ at ff_hot, against 5 MΩ of leg. The bench now reads the current at the virtual ground, which is the current that the loop balances. The low range's figures moved with it. At ff_hot step_min_pct fell from 0.3992 to 0.3679%, at the step from code 31 to code 32, and the main branch's network read the same with the new reading, so the change is the reading's and not the network's. The step's deficit doubles with each bit's weight, as a leakage conductance to the substrate inside the trim chain would make it, which the reading at the virtual ground counts and the reading at the OTA output almost cancels. The cause inside the chain was not pinned down. In the high range the same step reads 0.3223%, and every step stays positive.

**The trimdac bench's first capacitance reading was negative.** ngspice gives a voltage source's current flowing into its positive terminal, so the current that Cf carries into the virtual-ground source has a positive imaginary part. The bench stops when either side's reading is not positive.

The planted fault `tests/faults/range_cf_one_side.patch` ties side b's high-range Cf to VGP ahead of its select switch. On a scratch copy of the working tree with the patch applied, trimdac at tt read cf_match_pct 35.09% in the low range and 0.18% in the high range, against 0.0010 and 0.0006% without it.

**The high range's open switches leaked 5.3 nA into each output at ff_hot.** The transmission gates that take 15 pF of the filter's capacitance out in the high range first had the demodulator's 1 µm/0.25 µm NMOS. Open, that device holds the output's 0.66 V with its gate and source at VSS, and the filter bench read a DC loss of 0.037 dB (0.42%) in the high range at ff_hot. A minimum NMOS leaks 0.4 nA there, and the loss is 0.0025 dB. The switched plates are parked at VSS in the high range, because a floating plate would follow its output only through that leakage and return the charge through the 1 MΩ leg as slowly as the leakage allows.

**The minimum NMOS lowered the low range's corner by 2% at ss_cold.** The switches' resistance in series with the switched capacitor took filter_bandwidth from 2.617 to 2.565 kHz, because the 2 µm/0.5 µm PMOS beside the minimum NMOS conducted little near VCM at ss_cold. A 4 µm/0.25 µm PMOS gives 2.593 kHz, 0.9% below the filter without range switches. An 8 µm/0.5 µm PMOS gave 2.602 kHz, but its gate drew about 20 pA from each output at tt, against about 7 pA for the 4 µm/0.25 µm device.

## Core

**The loop latched with OTAP at VSS and OTAN at VDDA.** Each first-stage node had been taken to drive the opposite output. Each first-stage node now drives the output on its own side, with its Miller capacitor and zero resistor from that output.

**The output common mode sat 66 mV high at tt and 29 mV low at ss_cold, and stuck low at ff_hot.** The first-stage loads were split into fixed PMOS units and one unit under CMFB control, and the fixed part did not track the NMOS tail. All loads are now under CMFB control, so tail and loads both follow VBN, and the error is 3.5 to 4.3 mV.

**The CMFB return ratio at CMC started near −180° at DC.** An inner positive common-mode loop stayed closed: the output common mode reaches the virtual grounds through Rf and moved the tail's current through its finite output resistance. Only about 16.5 dB of CMFB gain stood between the channel and a latch. A cascode on the tail and the CMFB sinks raised that margin to about 40 dB but left the inner loop positive, and was not taken in. A degenerated input common-mode transconductor (VGP and VGN against VCM, 0.5 µA a device, 100 kΩ between the sources) now drives its own diode, CMI, which sets one of the three load units a side. The inner loop is negative at every corner, and the common-mode phase margin rose from 71 to 79 to 80°.

**The input common-mode transconductor's first reference half put the output common mode 14 to 19 mV off.** One 8 µm reference device faced two 4 µm sense devices, and their thresholds differ by about 15 mV. The reference half is now two devices of the sense width. The output common mode still sits 7.3 to 8.7 mV from VCM (it was 3.5 to 4.3 mV), because the unit-current errors of tail, sinks and loads are now shared between two loops and the CMFB mirror fell from 2:3 to 1:1.

**The OTA drew 4.5 nA per side at ff_hot in power-down.** The output sinks held off 1.32 V with a single short switch. Two stacked 2 µm/0.13 µm switches cost about 10 mV of headroom at 10 µA and cut the leakage severalfold.

**Using the tail cascodes as the power-down breaks raised the OTA's power-down current from 35.5 to 62 nA at ff_hot.** Long NMOS devices leak far more at Vgs = 0 than short ones. Short switches stay in series with every long device that must be off.

## Core layout

**DRC flagged minimum areas on Metal1, Metal3 and Metal4.** Lone gate pads, single-via tracks and stacked vias were too small. Pads were enlarged and every track is at least 0.6 µm long.

**DRC flagged NBL.a around thin wells and well ties.** The kit's deck derives a buried layer from NWell shrunk by 1.5 µm and grown by 0.5 µm, so thin wells and a tie's own buried layer across the well's edge left notches. Wells are at least 4 µm tall and reach 1.5 µm past every tie.

**DRC flagged latch-up spacing and Metal2 spacing in the first rows.** Devices lay more than 20 µm from a tap, and the gate via of 0.15 µm devices sat too close to their source and drain vias. Taps are inserted along each row and the gate contact is raised.

**The core was three leaves side by side with no wire between them.** `layout/mertia_core.py` placed the three leaves' GDS in `mertia_core.gds` with no wire and no pin of its own, and only the leaves were listed in `signoff/core.toml`, so no LVS checked how they join, and `cells/mertia_core.spice` and its OTA subcircuit carried estimated loads in place of the wires: 50 fF on VGP, VGN, OTAP and OTAN, 30 fF on CMC and 20 fF on VCM. With mertia_core listed, its LVS failed on every port, none of which had a label on a shape of the top cell. The core is now one wired cell. The amplifier sits at the left and the CMFB at its right with their tops aligned, and the chopper in the 12 µm that the shorter CMFB leaves below it. A channel along the bottom carries a Metal3 track for each of the nine nets that join two leaves, the virtual grounds at the top beside the outputs and the bias nets below them, above a VDDA and a VSS strap 2 µm wide. Metal4 verticals drop from each leaf's net, at its spine where it has one, to its track or strap, and keep clear of the leaves' Metal4 and Metal5 (the capacitors and their via stacks). Every port is a pin on the bottom edge, the supplies on their straps at the left edge. The schematic instantiates the three leaves with no loads, and `cells/mertia_ota.spice` is gone. The core is 235.0 µm × 138.0 µm, 32431 µm², against 264.3 µm × 126.3 µm for the side-by-side view. Its LVS matches 76 devices and 16 ports. Against the sum of the leaves' own extractions (`signoff extract signoff/core.toml` of all four cells) the core's extraction adds 20.1 fF to VGP, 25.4 to VGN, 25.5 to OTAP, 29.9 to OTAN, 42.3 to CMC and 28.9 to VCM. The loop bench, which opens the loop between the amplifier and the CMFB, carries these figures, rounded up, as its loads in place of the estimates.

**A cut wire could have passed LVS through the leaves' labels.** The leaves keep their port labels inside the core, and a label can join pieces of a net that no wire joins. A copy of the script without the CMC track failed the core's LVS with CMC split between the amplifier and the CMFB, and one without the VGP track failed with VGP split, so the labels join nothing. The first case is planted as the core_cmc_open fault.

**With VBN's track beside VGP's, the wake deck stopped at ss_cold in the high range.** The first wired core ran its channel tracks VBN, VGP, VGN and then the rest from the top, which gave VBN 3.2 fF to VGP where the amplifier leaf alone has 0.12 fF. In the clean-clone CI run of commit efa75aa (six cores) every row held as before except two. The wake deck at ss_cold in the high range stopped with "timestep too small" at 75.0025 µs, 2.5 ns after a rising CLK edge, naming VBN; the same deck with that one capacitor taken to VSS ran through. The model bench's noise deck at ss_cold failed its operating point in NaN after gmin stepping, source stepping and the transient fallback. The channel tracks now run VGP, VGN, OTAP, OTAN, CMC, VCM, VBN, VBP and PD from the top, so the virtual grounds lie beside each other and the outputs and VBN keeps 0.19 fF to VGP. The wake deck then read 386.09 and 260.76 µs at ss_cold in the two ranges (`signoff sim` of wake). The noise deck was the one deck of the channel without the start at VCM of the virtual grounds, the amplifier outputs and OUTP and OUTN (Second range); with it, it converged and the model bench read model_agreement −0.0328% at ss_cold, as before (`signoff sim` of model). In the same state the offset bench's high-range samples 4 and 23 stop with "timestep too small" 2.3 ns after rising CLK edges (at 25 and 175 µs), naming VBN, where sample 4 alone stopped before (`signoff sim` of offset at tt with 30 samples); the low range's offset read −11.30 to 6.78 pA. Rerun with more saved nodes, sample 23 stopped with CLK at 0.585 V on its way up, before the flip-flop had toggled and with VBN, the virtual grounds and the outputs still, so the stop lies in the step control at the clock's edge and not in the core's wires. offset_high and strobe_ripple_high had no value before and have none now, and stay pending.

In the clean-clone CI runs of commit d4c30a8 (six cores, 2011 s, and pinned to two cores, 5254 s) every row held where it held before, with both configurations ending as before (mertia SIGNOFF OPEN on the two high-range offset rows alone, core SIGNOFF PASS) and both planted layout faults caught. `make cost` summed 162.4 and 169.5 CPU minutes. The logic's search at tt in the high range stopped once at the rising CLK edge at 1075 µs and ran through at the bench's 90 ns rerun.

**The results table could not print the core's area.** `doc/results_table.py` took the first word of each value's place as its corner, and core_area, once measured, is taken at "the bounding box of mertia_core", so the script stopped on the core's run. A figure of the drawn layout is now printed in every corner's column, and a place that is neither a corner nor a layout's bounding box still fails.

**DRC flagged Metal4 area and notch at the supply verticals' lowest vias.** Each supply vertical ended at its strap's centre while its three vias reach 0.45 µm below it, which left a Metal4 pad apart from the vertical. Each supply vertical now runs to its lowest via.

## Clock generator and comparator

**Delay cells gave only 0.6 to 1.2 ns of non-overlap, and with buf_2 and inv_2 drivers the clock generator leaked 120 nA at ff_hot.** The phases now wait for each other through 80 kΩ of rppd and 56 fF of cap_cmim, with inv_1 drivers and nor2 gates, which gives 4.5 to 7 ns and 47 nA of VDDD leakage at ff_hot.

**An inv_1 sensing the guard-time capacitor drew 14 to 46 µA while its input ramped slowly.** A weak custom threshold inverter senses the capacitor, and a snap PMOS pulls the capacitor high once it trips, which ends the crowbar current.

**The ±20% spread of the one-shot's RC almost filled the 4 to 6 µs window.** The threshold inverter's trip ratio moves against the RC spread (0.495 at ss_cold, 0.563 at ff_hot), so the guard time stays within 4.4 to 5.5 µs.

**The comparator's trip point moved about ±2 mV for a ±10 mV shift of the output common mode.** The tails were switched by the strobe, so the two common sources slewed from different levels during the decision. The tails now run for the whole search and the strobe only releases the reset, which left 0.8 to 1.0 mV.

**The two input pairs still differed by 7 to 10% in strength.** The upper pair's drains fall close to its common source late in the integration, which lowers its gain. The upper pair was made narrower and longer (40 µm/6.4 µm against 64 µm/4 µm), which lowers its gm/I by the same amount. The residual is at most 2.2%.

**Slower comparators failed in the channel though they passed the comparator bench.** The first comparator had a 4 µm²/1 µm latch NMOS, with its tails on for the whole search and a NOR latch holding the result, and its offset sigma was about 0.86 mV on the comparator bench. A fit of each sample's offset against its devices' threshold draws showed the latch NMOS entering divided by only about 5. A 16 µm² latch NMOS (8 µm/2 µm) and a NOR3 result latch that SEARCH low clears brought the sigma to 0.708 mV, and input pairs of four times the area then to 0.414 mV. Both passed the comparator bench, where each decision starts from the operating point with a 1 µA unit current. In the channel, where the unit current is the bias cell's (0.66 µA at ss_cold) and the filter floats during the guard time, both read outputs 1.5 to 11 mV from the reference on the wrong side, and the transient stopped at the strobe at tt. These runs were made at reltol = 1e-3, which itself blurs decisions by about 1 mV, and the stall at the strobe suggests that the slower regeneration lets both latch outputs fall past the result latch's inverters together. The first comparator, which had read the channel consistently, was restored, and its offset is taken from the 30-sample run. The slower comparators were not run again in the channel at reltol = 1e-4. A result latch that waits for the latch outputs to separate is needed before the latch or the input pairs can grow.

**The demodulator opened only 0.36 ns before the chopper switched at ff_hot.** The two paths differed by only two lightly loaded gates. Each phase gate now takes its enable through 40 kΩ of rppd and 56 fF of cap_cmim, which holds back the chopper edge by about 1 ns and leaves the guard time and the non-overlap as they were.

**The larger input pairs broke the comparator's common-mode balance.** With the first W/L ratio kept, a 10 mV common-mode step moved the trip point by 0.36 mV at tt. The upper pair's W/L was raised to 8.3 (92 µm/11.1 µm against 128 µm/8 µm), which leaves 0.016 mV at tt and 0.167 mV at ss_cold.

**A NAND result latch driven on its top inputs moved the trip point by 0.16 mV.** That device's gate capacitance followed the stored state and loaded one StrongARM output more than the other. The StrongARM outputs now drive the bottom NMOS of each stack, whose source and drain stay at VSS in either state.

**A result latch left balanced at the strobe flipped a decision.** In the comparator bench a latch that came out of the operating point balanced snapped at the strobe edge, kicked the StrongARM outputs about 12 mV apart and read "low" for an input 0.2 mV above the trip point. The latch's third input, high only in the search with PD low, now forces CMP low outside the search, and the bench starts from a cleared latch. The wrong-side readings of the earlier slower comparators were not reproduced at reltol = 1e-4 in the channel at any corner, so their cause is not shown. A balanced result latch is the one mechanism found that gives errors of that size.

**The channel's operating point failed at ss_cold with the new result latch.** The two NAND3 gates form a symmetric latch, and the DC solver found neither state with SEARCH high, and only through its transient fallback with SEARCH low. Every bench that includes the top cell sets the latch to its cleared state with a `.nodeset`, and the operating point then converges directly.

**A kit flip-flop for the high range's chopping state leaked 20 to 22 nA at ff_hot.** An sg13g2_dfrbp_1 in reset draws that much from VDDD. The flip-flop and the range gates first sat on a supply that a 0.3 µm/0.5 µm PMOS header cut in power-down, where it passed 0.15 nA, with a delayed PD (500 kΩ of rppd and 300 fF of cap_cmim) holding the enables low and the flip-flop in reset until the header had brought the collapsed supply back, 99 to 141 ns after PD fell. On the clock generator bench that cell read 43.7 nA from VDDD in power-down at ff_hot in either range, against 46.7 nA before the second range.

**With the gated supply every whole-channel deck stopped with "timestep too small".** The guard deck at tt in the high range stopped at the rising CLK edge at 125 µs and the wake deck at tt in the low range 139 ns after PD fell, where the clock generator bench, which runs without the step pilot at chgtol = 1e-16, had run through. A MOS capacitor in place of the cap_cmim on the gated rail stopped at 125 µs, a 1 µm/0.13 µm header with or without it at 50 µs, and the guard deck ran through at chgtol = 1e-16. With the rail tied straight to VDDD both decks ran through with the pilot. The specification limits the power-down current of the analog supply, and the powerdown bench reads the same from VDDA with either supply of the range logic, 69.996 nA at ff_hot in the low range and 70.134 nA in the high range. The header and the delayed PD were therefore taken out: the flip-flop and the range gates sit on VDDD, PD holds the flip-flop in reset, and an AND gate with RANGE stops its clock in the low range, so no low-range deck carries its switching. VDDD then draws 143.8 nA in power-down at ff_hot in the low range and 152.0 nA in the high range (`signoff sim` of powerdown at ff_hot on the cell of commit 5464df0). The runs were made on a scratch copy of the tree; the cause of the stops on the gated rail is not known.

**The clock generator bench stopped at ss_cold in the high range with "timestep too small".** It stopped at the rising CLK edge at 110 µs, naming clk. The same deck with 1 µs, 500 ns, 250 ns or 200 ns maximum steps, or with the step pilot, stopped at other edges, mostly those of the copy on the slow host clock, and twice named an internal node of the flip-flop. That flip-flop toggles through its own Q_N, and behind two inverters a 1 µs host edge reached its clock in 5.3 ns at ss_cold, with Q_N changing just as the flip-flop's own clock inverters finished switching. A buf_1 sharpened that clock edge to 0.3 ns, and the bench ran through at every corner in both ranges; the AND gate that now stops the clock in the low range does the same. The cause of the stops is not shown: a deck cut to the slow copy stopped at the same time point with the buffer as without it, and ran through at eight clock phases both with the switched supply and with the range logic on VDDD. The buffer is kept because the race it removes is real. The bench's CPU time rose from 39 to 54 s a run to 85 to 107 s.

**The bench's check of range changes waited 123 µs.** After the change at 172 µs the high range reached its second demodulator phase only after the slow copy had been powered down at 230 µs, so the check waited for the wake. The changes now come at 97 µs (CLK low) and 165 µs (CLK high) and in power-down at 265 µs, with power-down from 240 to 290 µs, which leaves a whole high-range chopping period after each.

## Trim logic and flow

**The model stopped with "VVP ERROR: %cmp/u operand width mismatch" on any plusarg.** Icarus's `case` on a string against literals fails. It is now an if/else chain.

**The model's parameter file accepted comment and junk lines.** A `$fscanf` with `"%s %f"` skips bad tokens. Each line is read with `$fgets` and `$sscanf`, and a line without exactly two fields is fatal.

**The model lost inputs set at time 0.** An input change before the model's set-up block finished was dropped. The state has declaration initialisers, and the inputs are read again after the overrides.

**An unsynchronised reset gave a removal check that depended only on the input-delay assumption.** RST_N's release and START pass two-stage synchronisers and are false-pathed from their ports.

**`sta::find_corner` does not exist in the installed OpenROAD**, whose timer now names corners as scenes. The flow's timing script uses `sta::worst_slack -corner`.

**The trim logic in d_cosim counted two rising CLK edges for one.** An adc_bridge with in_low below in_high emits an unknown level while its input crosses the band, and Verilog takes 0, x, 1 as two rising edges. The bridge into the logic now has one threshold at VDDD/2. An unknown TRIM is still caught at the pins, because the dac_bridge's middle level falls between 0.3 and 0.7 VDDD, which the bench refuses.

**The compiled logic ran only one analysis a deck.** An `op` before the `tran` ended with "This VVP simulation has already run and can not be reused", and the `tran` then hung, as ngspice also does after its port-count warning when d_cosim cannot open the compiled file. The deck has only the `tran`, and the bench checks that the compiled file exists before it starts ngspice.

**The channel with the logic stopped at the logic's own output edges.** With d_cosim's default 1 ns delay the logic's 5 ns output ramps began 0.5 ns before the CLK edge ended, and a one-period search stopped there at 90 and 70 ns maximum steps. The logic's outputs now follow CLK by 20 ns, still far inside the guard time. The 100 ns deck also stops at the CLK edge at 225 µs at tt, with START held low as well, which is the clock-edge stop of the whole channel, so the bench reruns a stopped deck with shorter maximum steps as the channel bench does.

**The logic's search in the transistor channel took 41 to 54 minutes a corner.** Outside CI, on commit 401306b, the logic found codes 30, 9 and 53 at tt, ss_cold and ff_hot, the codes of the search that the channel bench then ran in Python, in 2912, 3257 and 2490 s with the three corners side by side. Each of its six decisions at tt matched the filtered output against 0.400 V. At that cost it was kept out of CI.

**ngspice ran the channel with the logic at 1.6 times the time points of the same channel without it.** As soon as a deck holds any XSPICE device, ngspice lowers trtol from 7 to 1 for the whole circuit and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). An 80 µs channel deck at tt took 2474 time points alone, 3868 with only an adc_bridge on a static node added, and 3868 with only a digital inverter that has no analog port. A 300 µs deck took 9104 time points alone and 14621 with the logic. The bridges and d_cosim hold no integration state, so the deck with the logic now sets `xtrtol=7`, which gives the channel the step control of every other channel run. The 80 µs deck with the logic then took 2488 time points.

**The channel bench now takes its code from the trim logic.** With the search at the step control of the other channel runs, the logic's run replaced the Python search in the channel bench, at every corner in CI. The bench reads each trial's search-mode transimpedance from the logic's own record, extrapolated from the eight period averages before its strobe, and brackets the comparator's threshold from the trials at the code and the next code as before. At tt these readings were 0.40285, 0.39936 and 0.40112 V for codes 32, 30 and 31, where the Python search's trials of the CI run of commit b069249 read 0.40285, 0.39937 and 0.40113 V. A first run of the bench stopped its record one period after DONE rose, one edge before the logic reports DONE, and failed on the missing line. The record now ends two periods after DONE, as the earlier bench had it.

**The model bench stopped in the first CI run with the logic in the channel.** It counts its runs through the channel bench's `note_run`, which the rewrite of the run loop had folded into `Channel.run`, so every model run ended with an AttributeError and model_agreement had no value (CI run of commit 009e7ae). `note_run` is back, both benches count through it, and a test holds that interface. The model bench then stopped on its feedback-network table, which lacked the reading at code 58 with the segment shorted: with ngspice's output and error streams going into one log file, the unbuffered notes of an operating point landed in the middle of a buffered printed line. The error stream is now written apart and appended to the log at the end, as before. Every other row of that run passed, and the channel found codes 30, 9 and 53 with tz_error −0.746, −0.866 and 0.788% and step_error 0.023, 0.337 and 0.159%, the figures of the earlier CI runs to within 0.001%.

**The logic's search at ss_cold and ff_hot now runs outside CI.** The channel bench keeps the logic's search at tt only (section Benches). You run it at another corner with `make logic-channel CORNER=ss_cold`, which sets `MERTIA_CHANNEL_SEARCH=logic` for the bench. signoff passes its own environment on to a bench's command, and a run with the variable set to a word the bench does not take stopped at once with the bench's own message, so the variable reaches the bench. The target's recorded result is the CI run of commit 271c5fc, in which the channel bench ran the logic at every corner. The target itself has not been run since.

| Corner | Code the logic found | tz_error | step_error, 600 µs hold |
| --- | --- | --- | --- |
| tt | 30 | −0.7460% | 0.0233% FS |
| ss_cold | 9 | −0.8656% | 0.3369% FS |
| ff_hot | 53 | 0.7877% | 0.1588% FS |

**The trim logic keeps one code and one valid flag for each range.** START latches the synchronised RANGE, and the search stores its code and sets its flag only in that range. TRIM and DONE present the range that the RANGE pin selects, through a selection without a clock, so the code changes together with the feedback leg and also while CLK is stopped in power-down. During a search TRIM carries the trial code and DONE is low.

| Event | Stored codes and flags | TRIM | DONE |
| --- | --- | --- | --- |
| Reset | both codes 0, both flags low | 0 | low |
| START | the synchronised RANGE is latched and that range's flag cleared | trial code | low |
| Search completes | the searched range's code is stored and its flag set | the selected range's code | the selected range's flag |
| RANGE moves during a search | the search aborts, the searched range keeps its code with its flag low | the selected range's code | the selected range's flag |
| RANGE moves while idle | unchanged | the selected range's code | the selected range's flag |

The abort compares both stages of RANGE's synchroniser with the latched range. The first stage sees a move up to the strobe's own CLK edge by the READ edge two periods later, so a decision taken after a move is never stored. After an abort DONE shows the newly selected range's flag, which is low unless that range holds a whole search of its own. The aborted range keeps its old code with its flag low, because START cleared it: a host that asked for a new search there sees DONE low until one has finished. A RANGE pulse that begins and ends between two rising CLK edges is not seen by the logic. RANGE is false-pathed in the flow like RST_N and START.

**The logic bench searches both ranges and covers both ways a wrong code could show with DONE high.** The real-number model is of the low range. For the high range the bench gives it the tenfold R0, RLSB and segment at a tenth of the search current, 0.040 µA, and a chopping clock at CLK/2 that toggles on each rising CLK edge, with a guard time of half a CLK period. Its filter then holds while CLK is high and conducts while CLK is low, as the high range's demodulator does. The high range's filter corner is 6.35 kHz (50 µs of filter time over duty), 5.305 kHz in the slow case, where the sizing limit of 60 µs leaves each trial 0.13% of its step after 8 periods, and its noise density is the high-range row's 250 fA/√Hz. These are the bench's assumptions, not simulated figures of the high-range filter. Seventeen cases were added to the eighteen of the low range.

| Cases | What they check |
| --- | --- |
| high_typical, high_slow_figures, high_fast_figures, high_code_0, high_code_63, high_comparator_high, high_ota_offset_low, high_reset | the search in the high range, as the low-range cases do |
| unsearched_high, unsearched_low | a range never searched presents DONE low and code 0 while the other range holds a code, in both orders |
| both_ranges, both_ranges_high_first | codes 29 and 18 searched in the two ranges are each kept and presented, in both orders |
| abort_unsearched, abort_unsearched_high | RANGE moved in the first search of a range leaves that range at code 0 with DONE low |
| abort_middle, abort_last_strobe | RANGE moved 4 periods before the third strobe, or 1 µs before the last one, stops the search within three CLK edges and keeps the old code with DONE low |
| abort_into_searched | an abort into a range that holds a code presents that code with DONE high |

A watcher fails any moment at which DONE is high in a range where no whole search ran at one RANGE level. `signoff sim signoff/mertia.toml logic` of this branch's commit gave failures 0 and reset_unknown 0 in three runs of 14.3 to 15.1 s of CPU. The reset test now also samples the high range after the reset. `tests/faults/range_valid_shared.patch` gives both ranges one valid flag, and on a scratch copy the bench counted 11 failed checks in 7 cases, all of them DONE high over a code never searched in its range. The comparator-sense fault, rewritten for the new code, gave 42. Once START also cleared the searched range's flag, `python3 benches/logic.py` gave failures 0 again, with the abort cases expecting DONE low in the aborted range.

**The channel bridges RANGE into the logic.** The wrapper's input vector is CLK, RST_N, START, RANGE and CMP, and `host_lines(vddd)` bridges the deck's `range` node, the macro's pin behind the 1 kΩ, with the same single threshold at VDDD/2 as CLK. The wrapper prints the range at the first rising CLK edge and at every edge that finds it moved, and `logic_report(log, settle_periods, high_range=False)` fails a run in which the logic read another range than the deck's. A high-range channel search passes `high_range=True` to both `channel_deck` and `logic_report`. A one-period run of the logic's deck at tt, to 80 µs, read range 1 at 25004 ns with `high_range=True` and range 0 without it, in 14 s of CPU each. It ran outside signoff on a scratch netlist of the core's extracted leaves from an earlier channel build on main and this branch's schematics of the other blocks, so it shows the bridge and nothing of the channel's figures.

**The flow warned that RANGE had no input delay.** The first flow run with the new port reported RANGE among the inputs without `set_input_delay`. RANGE now has the input delays of RST_N and START, and its false path keeps it out of the slacks. Setup and hold slack are 998.83 and 0.1298 ns, against 998.92 and 0.129 in the CI run of commit 0fa9a0d (`signoff sim signoff/mertia.toml flow` of this branch).

**The planted comparator-sense fault no longer applied.** The search now takes each decision in one expression, shared by the trial and the stored code, so the patch inverts CMP there.

**The reset test left RANGE undriven at first.** An undriven RANGE reads as the low range in the selection, so the high range's code and flag would have gone unsampled. The test drives RANGE and samples both ranges.

## Second range

**The high range chops at CLK/2, and its guard time is the CLK-high half.** With 5 MΩ of feedback a side the loop needs 8.5 to 16.9 µs after a chopping edge to settle to 0.25% at codes 0 and 63 over the corners and crossings (the settling study under "Feedback network and filter"). The rppd and cap_cmim one-shot spreads 3.72 to 6.72 µs at the crossings against 4.95 µs at tt, so a one-shot guard long enough at the slowest crossing would run past 30 µs at the fastest, and at 20 kHz a half period is 25 µs. In the high range the flip-flop in the clock generator toggles the chopping state on each rising CLK edge, the demodulator holds for the whole CLK-high half after it and passes while CLK is low. The guard is then 25 µs from the host's clock at every corner and the filter's duty 0.5, with no spread. The guard bench reads the amplifier's residue where the guard ends at 0.0007% at tt and 0.0019% at ss_cold against the row's 0.25% (`signoff sim` of guard on the cells of commit f6c50de), so the half period leaves wide margin. At the nine crossings of `tests/crossed.toml` the guard bench read 0.0002 to 0.0021%, the largest at ss_hot_low, with a guard of 25.000 µs at each, and the clock generator bench in the high range a duty of 0.4999 to 0.5000 (`signoff sim tests/crossed.toml` of guard and clkgen, outside CI).

**The benches read the high range over whole chopping periods a CLK period apart.** A chopping period of the high range is two CLK periods, and the amplifier offset's demodulated ripple alternates from one CLK period to the next. The offset, span, wake, range and channel benches average windows of one whole chopping period that begin a CLK period apart, and extrapolate the last three as before. Three such windows span four CLK periods, so the offset and span decks run 225 µs in the high range where the low range's three windows take 175 µs. The channel bench strobes its single decisions after four CLK periods in the high range and three in the low range. The noise bench holds CLK low in the high range, where the demodulator holds while CLK is high, and folds the noise at the 10 kHz chopping harmonics with the duty the deck measures.

**The first guard residue read the demodulator's own switching kick.** The guard bench first compared the amplifier output at the first time point with the demodulator conducting against the last one before the next guard. It read 0.11% at tt in both ranges, because the demodulator's switches kick the amplifier output by about 0.9 mV for some 50 ns as they turn on, and the chopper's edge moves it again at the end. The bench now reads 50 ns before the demodulator turns on and 0.5 µs before the next guard begins, and read 0.0006% on the same record.

**High-range decks stopped at the flip-flop's toggle.** With the step pilot's chgtol of 1e-14 the span deck at tt in the high range stopped with "timestep too small" 3 ns after the first rising CLK edge, where the chopping state's flip-flop toggles, and the guard deck first stopped the same way on the gated supply (see "Clock generator and comparator"). The flip-flop's internal nodes switch within a nanosecond on far less charge than chgtol, so the step control strides into the flip. The step pilot now adds a 50 MHz tone on its own 1 pF, scaled by the RANGE pin's voltage, so it holds the step near 1 ns across the flip in the high range and is silent in the low range. It was first gated by a pulse source on from 10 ns before to 30 ns after each rising CLK edge, and the span deck then ran through at tt in 68.6 s of CPU. In the next clean-clone CI run (commit 0fda78f, six cores) one low-range offset sample stopped at the rising edge at 75 µs and two high-range samples 32 ns after the edge at 25 µs, where that gate closed: its 1 ns ramps set breakpoints beside the CLK edge, in the low range too. The tone's window is now a Gaussian of 20 ns centred 10 ns after each rising edge, computed from time in the B-source itself, which sets no breakpoint. The two stopped decks of that run, with only the pilot changed, ran through (30.5 and 37.2 s of CPU).

**The channel's operating point failed at ss_cold in the high range.** The guard deck's operating point ended in NaN at every node after gmin stepping, source stepping and the transient fallback had failed. The toggle flip-flop holds either state, with its D on its own Q_N, so the solver had no state to start from. Every deck of the channel now starts the flip-flop in a given state with a `.nodeset`, as it starts the comparator's result latch. Started in chopping phase 1, the state that a reset leaves, the guard deck converged at ss_cold but the span deck's first operating point at code 0 failed the same way. Started in phase 2, which the low range's operating point takes with CLK low, the span deck converged and read 9.4964 and 12.531 MΩ at codes 0 and 63 (`signoff sim` of span at ss_cold in the high range), but then the channel bench's first decision at ss_cold, at code 32 in search mode, failed its operating point in phase 2 and converged in phase 1. Neither state converged everywhere, and a larger Newton iteration limit (itl1 = 1000) did not help. Started with the virtual grounds, the amplifier outputs and OUTP and OUTN at VCM as well, where the loop holds them, that decision's operating point converged at once in phase 2, the span deck read the same 9.4964 and 12.531 MΩ, and the low range's nominal offset at tt moved from −2.681 to −2.682 pA. Every deck of the channel now starts from those levels.

**The trim logic searches in the channel at tt in the high range only.** Where the logic's interface with the macro is under test, RANGE is now part of it, so the channel bench runs the logic's own search at tt in the high range. Every other corner and the low range at tt take the code from a successive approximation of six single decisions with the same comparator and strobe, which costs a third of the logic's transient. The logic's search at tt in the low range ran in every CI run from commit b069249 to 0fa9a0d and found code 30, as the approximation does. `make logic-channel CORNER=tt RANGE=0` runs it again.

**The noise deck's operating point failed at ss_cold in both ranges.** It held a second clock generator, running from its own clock, to time the guard while the channel's clock stood still for `.noise`. In the same CI run its operating point failed after gmin and source stepping at ss_cold, and with that second clock generator left out it converged at once; a nodeset on its flip-flop, a shunt of 1e12 Ω and the other level of the channel's clock each still failed. The deck now times the guard on the channel's own demodulator: its clock is a pulse that holds the level of the noise analyses at time zero and runs from 5 µs. It reads 4.941 and 5.460 µs at tt and ss_cold in the low range, where the clock generator bench reads 4.948 and 5.467 µs, and the noise is 239.84 and 214.14 fA/√Hz, against 239.98 and 214.33 in the CI run of commit 0fa9a0d (`signoff sim` of noise).

**One high-range offset sample still stops at the flip-flop's toggle.** In the clean-clone CI run of commit 91f5ac3 (six cores) every row was met except offset_high and strobe_ripple_high, whose sample 4 stopped with "timestep too small" 2.3 ns after the first rising CLK edge, where the chopping state's flip-flop toggles; the other 29 samples ran through. Rerun alone with a 100 MHz tone in a window of 10 ns centred 4 ns after each edge, that sample ran through, but of six other samples rerun the same way sample 2 then stopped at the falling edge at 50 µs, and the others took about 15% more CPU time. The window was left at 50 MHz, and both rows stand in `signoff/pending`. The stops follow the toggle of a flip-flop whose nodes hold far less charge than the pilot's chgtol of 1e-14; a clock generator whose chopping state needs no flip-flop in the high range, or a step control that sees those nodes without chgtol = 1e-16 everywhere, is the open fix. The CI run's `make cost` summed 189.0 CPU minutes: the channel 88 in six runs, the two 30-sample offset runs 31, the range bench 10 and the clock generator bench 6. A run of the same commit pinned to two cores was still running after 82 minutes with about a quarter of its work left, so CI with both ranges does not fit 100 minutes on two cores; the channel's six runs are the first to make cheaper.

**A rerun inside the offset deck ran sample 4 through, but signoff still refused the sample.** Sample 4's deck (above) stopped at its first toggle, 2.3 ns after the rising edge at 25 µs, naming VBN, while the host's CLK pin stood at mid-supply and before the flip-flop's own clock had risen. Rerun alone on the same record with any one of a chgtol of 1e-15 or 1e-16, a 100 ns maximum step, no toggle tone, or no pilot at all, it ran through, and so did a high-range search decision of the channel at ss_cold that stopped the same way at 75 µs with a 2 pF capacitor on VBN, a toggle window centred on the edge, or one twice as wide. The stop is a knife edge of the step control at the toggle, which no single setting was shown to remove, and with fixed seeds it falls on the same sample in every run. Each deck of the chopped channel with the step pilot then checked the end of each transient in its control block and ran a transient that stopped short once more at `chgtol=1e-16` with 100 ns steps. Sample 4's deck with that block ran through on the rerun in 60.7 s of CPU in all and read −0.546 pA and a strobe ripple of 0.0099%, where samples 3 and 5 of the CI run of commit 91f5ac3 read −0.380 and −0.214 pA (a run by hand of that run's deck). In the CI run of commit 011c9b3 signoff still gave offset_high and strobe_ripple_high no value for sample 4, because its log holds the first transient's "timestep too small" and "run simulation(s) aborted": a run whose analysis aborted gives no value, whatever the deck does next. The rerun was withdrawn from every deck, and both rows stand in `signoff/pending` with this as their third attempt, after the 50 MHz toggle window and the 100 MHz one above. The CI run of commit 91f5ac3 summed 189.0 CPU minutes on six cores here, and the CI of the same work that the project's record shows summed 203.2 and failed `make cost` against its ceiling of 200. The channel took 86 of them, its twelve decisions a corner most of that.

**The comparator's 30 mismatch samples ran its two common-mode cases for no row.** Each sample's deck found the trip point at the reference's common mode and 10 mV above and below it, 20 transients, while the sampled rows read the first trip point alone. The deck now runs the two common-mode cases only with cm_cases = 1, which the comparator_common_mode row asks for at each corner, so a sample runs 8 transients. At tt two samples took 6.4 and 7.0 s of CPU against 12.9 s for the corner with its three cases (`signoff sim` of comparator at tt with two samples).

**The readings now take windows half a CLK period apart.** A reading extrapolates three windows of a whole chopping period each. They began a CLK period apart, so that the high range could be read every CLK period, but any window of a whole chopping period holds both phases alike, so they now begin half a CLK period apart (`READ_STRIDE` in `mertia/clock.py`). The windows then span 100 µs in the low range and 150 µs in the high range, not 150 and 200. A channel decision strobes at 126 µs (low) and 176 µs (high) where it strobed at 176 and 226 µs, the transimpedance runs end at 125 and 175 µs where they ended at 225 µs, the span records at 125 and 175 µs where they ended at 175 and 225 µs, the wake record at 575 µs where it ended at 625 µs, and the range records at 525 and 600 µs where they ended at 575 and 650 µs; every final-value window begins where it began. On the records of the CI run of commit 91f5ac3 the new windows read the channel's decisions and transimpedance within 1.5 µV of the old ones in the low range and 4.2 µV in the high range, the span within 0.2 Ω in the low range and 99 Ω (0.001%) in the high range, the wake and range times within 0.3 µs and their final values within 30 µV. In the low range the output at the earlier strobe lies within 10 µV (0.0025%) of what a strobe a CLK period later sees, and every decision at a code shares that lag. In the high range the strobe now falls after four toggles, in chopping phase 2, where it fell in phase 1; the output at the strobe differs between the phases by up to 62 µV (0.016%) at ff_hot, within the 0.15% strobe-ripple budget that the trimmed error carries. The full-scale steps keep their 300 µs hold and windows a CLK period apart: with windows half a period apart and a 250 µs hold the step error read 0.71% FS in place of 0.09% at tt in the high range, because the step's settling in those windows is not first order, so the steps were left as they are.

**Low-range decisions take the step pilot, and the threshold bisection splits in thirds.** A single decision's STROBE comes from a pulse source whose breakpoints hold the step short through the latch's regeneration. In the low range it now runs with the pilot, its `chgtol` of 1e-14 and a 1 µs maximum step. At ss_cold two decisions 150 µV apart at the threshold gave the same decisions, readings within 1 µV, 3980 time points against 6150 and 37 s of CPU against 51 s. In the high range two of five decisions with the pilot stopped at the toggle at ss_cold, so high-range decisions keep `chgtol=1e-16` and 100 ns steps. The threshold bisection now takes two decisions a round, at the thirds of its bracket, and keeps a ninth of the search's bracket after two rounds (0.067% of the target at ss_cold). The trimmed error's lower bound takes the bracket's lower end and its upper bound the upper end, where both took the midpoint of a bracket of a sixteenth, so the bracket's width is in the figure (`narrow_threshold` in `mertia/search.py`). The trimmed error's LSB is now the search's own step, between the search-mode trials at the code and the next code, which every search tries; the normal-mode run at the next code is gone. On the runs below the two agree: 0.4425 against 0.4423% at tt and 0.4800 against 0.4815% at ss_cold in the low range. With all of this the channel at tt in the low range found code 30 with tz_error −0.7533% in 703 s of CPU (CI run of commit 91f5ac3: −0.7531% in 898 s), before the threshold change; at ss_cold in the high range code 10 with −0.8408% in 716 s (−0.841% in 790 s), also before it; and at ss_cold in the low range, with every change, code 9 with −0.8377% and step error 0.1294% FS in 663 s (−0.8482% and 0.1294% in 818 s). At ss_cold the threshold lay between 0.40027 and 0.40054 µA, and the CI run's bisection had put it between 0.40015 and 0.40030 µA (`signoff sim` of channel, one corner and range each). In the CI run of commit e2eeda9 the bisection put the threshold at ss_cold in the high range between 0.04013 and 0.04016 µA, where the run with the earlier bisection above had put it between 0.04015 and 0.04017 µA, and tz_error_high there reads −0.9013%; the midpoint of the same bracket would give about −0.864%. The bracket's ends cost up to 0.06% of margin against the midpoint of the earlier, narrower bracket.

**CI with both ranges now fits two cores, but not the cost ceiling on eight.** The CI run of commit e2eeda9 pinned to two cores (`taskset -c 0,1`, clean clone, empty HOME) exited 0 in 5616 s (94 minutes), with `make cost` at 180.0 CPU minutes: the channel 70.1, the 60 offset samples 37.0, the wake and range benches 11.1 and 10.9 and the clock generator 9.1. The six-core run beside it summed 195.0 and exited 0 in 2268 s. Both ended mertia SIGNOFF OPEN, with offset_high and strobe_ripple_high pending, and core SIGNOFF PASS. That day the 30 low-range offset samples took 19.3 to 21.7 CPU minutes where the same deck took 14.5 in the run of commit 91f5ac3, so the margin under 200 CPU minutes and 100 minutes is small on a slow machine. On all eight cores with nothing beside it (commit 3b28852, the same code) the run ended with the same verdicts in 2105 s, but `make cost` summed 216.5 CPU minutes and failed: the channel took 79.8, the offset samples 44.3 (22.1 for the low range's 30) and the clock generator 11.9, each more than on two or six cores. The CPU time of the same decks grows with the number of cores that run at once, so the ceiling binds hardest on eight cores, and about 25 CPU minutes more have to go there. A later eight-core run of commit 9b37478, the same code, summed 190.9 CPU minutes and passed in 1864 s, so the total on eight cores moves by about 25 CPU minutes from run to run.

**The range bench's record was too short at ss_cold.** Changed at 135 µs, the change back from overload settled at ss_cold at 492.5 µs, after its final value's periods had begun at 475 µs, and the post refused the 625 µs record. RANGE now changes at 85 µs, inside the second CLK-high half, and the change back has a 650 µs record. It then read 376.3 µs at ss_cold with its final periods beginning 39 µs after the settling ended (`signoff sim` of range at ss_cold on commit 162e373).

**The model bench stopped with a TypeError once the channel bench knew both ranges.** The model bench imports the channel bench's target and search current, which became tables by range, and its first format of a level failed. It now takes the low range's entries, since the model is of the low range, and read model_agreement 0.0599% at tt.

**The range change is timed at half scale of the new range in each direction.** The range bench changes RANGE in the middle of a CLK-high half at 0.025 µA from the low range to the high one, and at 0.25 µA from the high range, where that current overloads the amplifier, back to the low one. The output must stay within 1% of the new range's final value, which each record extrapolates from its last three chopping periods. A change up at 0.25 µA has no final value within the high range's swing. A change back at 0.025 µA, to within 0.25 mV, took 396.4 µs at tt against 221.7 µs up and 320.6 µs back from overload (`signoff sim` of range at tt on commit f6c50de), and its 875 µs record cost 2.9 CPU minutes a corner, so it runs outside CI.

## Crossed corners

The locked corners move process, passives, supply and temperature together. The block benches were run once more, outside CI, at the crossings that the specification's ranges also allow, from `tests/crossed.toml`. Each crossing's MOS corner, rppd and cap_cmim corner, supply and temperature are in the table, and VDDD always equals the supply. The comparator bench ran at the nominal draw only. The channel and offset benches were not run, and the slow-and-cold crossing is the locked ss_cold.

| Crossing | MOS, passives, supply, temperature | Benches run | Rows missed |
| --- | --- | --- | --- |
| ff_hot_low | ff, bcs, 1.08 V, 85 C | ten block benches | comparator_common_mode 0.352 mV |
| ss_hot_low | ss, wcs, 1.08 V, 85 C | ten block benches, wake | comparator_common_mode 0.567 mV, trimdac stopped (mended) |
| ss_hot_high | ss, wcs, 1.32 V, 85 C | ten block benches | guard_time_rise and guard_time_fall 6.32 µs, trimdac stopped (mended) |
| ff_cold_high | ff, bcs, 1.32 V, -20 C | ten block benches | none, trim_span_high 1.021 MΩ against 1.02 |
| ss_cold_bcs | ss, bcs, 1.08 V, -20 C | ten block benches | guard_time_rise and guard_time_fall 3.72 µs |
| ff_hot_wcs | ff, wcs, 1.32 V, 85 C | ten block benches, wake | guard_time_rise and guard_time_fall 6.72 µs |
| ss_hot_bcs | ss, bcs, 1.32 V, 85 C | filter, trimdac, loop, clkgen, comparator | trimdac stopped (mended) |
| ff_cold_wcs | ff, wcs, 1.08 V, -20 C | filter, trimdac, loop, clkgen, comparator | none |

The ten block benches are filter, trimdac, span, loop, startup, clkgen, comparator, powerdown, power and noise. Every other row run there was met. The wake-up at ss_hot_low and ff_hot_wcs was 397 and 414 µs at code 32.

**The guard time leaves its 4 to 6 µs window when MOS and passives move apart.** With the rppd and cap_cmim one-shot it is 6.32 µs at ss_hot_high, 6.72 µs at ff_hot_wcs and 3.72 µs at ss_cold_bcs. The RC alone spans 5.29 µs at bcs to 7.96 µs at wcs, because rppd (234 to 286 Ω/sq) and cap_cmim (0.9 to 1.1 of nominal) move together, a ratio of about 1.5 that fills the whole window. rsil (±14%) and rhigh (±25%) move the same way as rppd, and the threshold inverter's trip ratio adds 0.495 to 0.563 of the supply. On scratch decks with an ideal step and a trip at half the supply, over eleven corners, cap_cmim gave a ratio of 1.53, an lv PMOS gate capacitor 1.47 but with gate leakage at ff, 85 C and 1.32 V, and the thick-oxide varactor sg13_hv_svaricap 1.30, because its capacitance follows the MOS corner (oxide 0.96 to 1.04) and not the passives.

**A one-shot on a thick-oxide varactor met the window at every crossing on the clock generator bench, and was withdrawn after its CI run.** Its one-shots charged 3.5 pF of varactors (five of w = 9.74 µm, l = 0.8 µm, Nx = 10 a phase, well at VSS) through 1.95 MΩ of rppd, and a comparator a phase tripped against an rppd divider at half the supply, which removes the inverter's spread. The clock generator bench gave 4.37 to 5.73 µs at the nine crossings and 5.02, 5.34 and 4.69 µs at tt, ss_cold and ff_hot, with chopper_nonoverlap and both demodulator rows met everywhere (`signoff sim` of `tests/crossed.toml` and of `signoff/mertia.toml`, clkgen, on the cell of commit d81a923). The clock generator drew 2.0 µA from VDDD at tt while the macro ran, where it draws 0.3 µA, and 1.85 nA in power-down against 1.82 nA (55.1 against 46.7 nA at ff_hot). The guard time no longer tracked Rf·Cf through cap_cmim, but taken from the feedback time constant of about 0.57 µs at bcs and −20 C and 1.5 times that at wcs and 85 C it stayed above about 6 Rf·Cf at every crossing (an estimate, not simulated). In the CI run of commit d81a923 the wake deck at tt stopped with "timestep too small" at the clock edge at 275 µs, naming VBN, and the channel's search at tt stopped at the edge at 1225 µs with a 100 ns maximum step and ran through at 90 ns. Every other row was met, with tz_error −0.746, −0.829 and 0.787% and function 0.022, 0.329 and 0.158% FS at tt, ss_cold and ff_hot, and the run took 2882 s. The wake deck has no rerun, so the cell was withdrawn and the clock generator is again the one of commit 271c5fc. The cause of the new stops is not known. Finding it, or a wake bench that reruns a stopped deck with a shorter maximum step as the channel bench does, would let the varactor one-shot return.

Four failures came up on the way to that cell. ngspice crawled at 1 ps steps at ff_hot with the varactors tied straight to the timing node and the clock idle, and never ended; about 1 kΩ of rppd in series with each bank (3.5 ns) let the deck run in 2.6 minutes, and the cause was not found. Comparators supplied from the enable opened the demodulator for 160 ns when PD fell with CLK high, because the mirror pulled the output through the tripped state as it powered up; the mirrors were then put on VDDD and only the tails and loads switched, through the divider tap. Thin-oxide gates held at VDDD leaked about 10 nA in power-down at tt until they too took their gates from the tap. The varactor model stopped with "timestep too small" at 85 C with its well biased positive, because its well diode has no temperature coefficient for its junction potential, so the well was kept at VSS.

**The varactor one-shot ran the wake deck through in the clock generator with the second range, but the clock generator bench's operating point failed at ss_cold.** The one-shot of commit d81a923, with its divider, comparators and 3.5 pF varactor banks unchanged, replaced the rppd and cap_cmim one-shot in the clock generator of commit c659a42, which chops at CLK/2 in the high range from a gated supply, and its demodulator gates kept their third input for that range. With benches/step_pilot.inc in the deck, the wake deck ran through at tt (312.71 µs) and ss_cold (384.37 µs), where the same clock generator with the rppd and cap_cmim one-shot gave 311.75 and 386.4 µs. The clock generator bench gave guard times of 5.02 µs at tt and 4.69 µs at ff_hot with chopper_nonoverlap and both demodulator rows met, but at ss_cold its operating point failed after gmin and source stepping. On an earlier cell of the second range, which still clocked its flip-flop in the low range, the bench gave 5.02, 5.35 and 4.69 µs at tt, ss_cold and ff_hot, and the wake deck stopped at 525 µs (tt) and 50.15 µs (ss_cold), as that cell did without the varactors. The clock generator drew 2.0 µA from VDDD at tt while running, against 0.30 µA, and 61.6 nA in power-down at ff_hot, against 53.2 nA. The crossings, the channel and the offset benches were not run with it, and the one-shot stays off the main branch until the bench's operating point at ss_cold converges. That clock generator's gated supply was itself withdrawn afterwards (section Clock generator and comparator), so this attempt ran on a cell that is not the one committed; the runs are `signoff sim` of commit bc2b53c on its own branch.

**The trimdac deck stopped in its first operating point with ss MOS at 85 C.** The deck asked for reltol = 1e-7 together with abstol = 1e-16 A, which Newton's method could not meet there. It now uses abstol = 1e-15 A. At tt, ss_cold and ff_hot it prints the same figures as the CI run of commit 2908505 to every printed digit (lsb_max_pct 0.44086, step_min_pct 0.43988 and search_step_pct 0.22003 at tt), and it runs through at ss_hot_low, ss_hot_high and ss_hot_bcs with every row met (`signoff sim` of commit 951f74e).

**The comparator's trip point moves 0.35 to 0.54 mV with the output common mode at 1.08 V and 85 C.** The upper input pair's gates sit at VCM + 0.2 V, and with the low threshold at 85 C its common source rests only about 0.5 V below VDDA. At ss_hot_low the side nodes fell to that common source about 0.1 µs before the latch outputs separated, while the lower common source stayed at 0.24 V, so only the upper pair lost its drain room and the two pairs no longer weighed a common-mode step equally. The upper tail also carries 9 to 13% more current than the lower one, from its larger drain voltage, which the upper pair's lower W/L offsets.

Eight latch and pair sizes were run on the comparator bench at the crossings. Wider latch devices (NMOS 32 µm/1 µm, PMOS 16 µm/0.5 µm) stopped the outputs' common fall sooner, so the latch decided by about 0.2 µs with the side nodes still 30 to 50 mV above that common source, and an upper pair of 86 µm/11.9 µm rebalanced the pairs. On the comparator bench that cell met the row at every crossing and at tt and ff_hot (at most 0.222 mV, at ss_hot_low), with an offset σ of 0.327 mV over 30 samples, and the channel at tt found code 30 with tz_error 0.747%. In the CI run that followed, the channel at ss_cold misread the output: it read 0.412 V as above the 0.400 V reference and 0.442 to 0.445 V as below it, so the search ended at code 33 with the output 45 mV high. That cell was therefore withdrawn, and the comparator is the one the CI run of commit 2908505 passed with. Every other size missed the row at one corner at least on the comparator bench: a 64 µm/1 µm latch NMOS with the first PMOS gave 0.599 mV at ss_hot_low, so the PMOS is the lever, and a 24 µm/0.5 µm PMOS gave 0.254 mV there. The comparator bench decides on its own 1 µA bias with the filter's outputs driven from fixed sources, while the channel's comparator runs on the bias cell's unit current (0.66 µA at ss_cold) with the filter floating in the guard time, which is the same difference that hid the earlier failures of slower comparators. A fix must be checked in the channel at every corner, and a matched level shift on the upper pair's gates and the reference's is the structural one. Not mended.

**The comparator bench did not start every decision from a cleared result latch.** Its `.nodeset` on CMP left the latch set in every decision at ss_hot_low, and with one trial cell at ff_cold_wcs it left the latch balanced, so that it snapped at the strobe and read a 0.63 mV trip point. The bench now holds both latch nodes with `.ic` in each transient's operating point, and withholds its figures if any decision starts with CMP high. With the present cell the corrected bench reads 0.536 mV at ss_hot_low where it read 0.567 mV, and 0.136 mV at ss_cold where it read 0.167 mV.

**Source followers on the upper pair's gates met the common-mode row on the comparator bench, and were withdrawn after the channel at ss_cold.** In the cell of commit cd9029c each of the upper pair's gates took its input through an NMOS source follower of 72 µm/14 µm, on OUTP's network and REFP's alike, so that the pair's gates sat 0.13 to 0.26 V lower, and its common source at 0.44 V where it had sat at 0.59 V at ss_hot_low. The upper pair then had the lower pair's size, 128 µm/8 µm. The followers' gain is 0.89 to 0.91 from the body effect. Both pairs work in weak inversion, where transconductance follows the tail current and hardly the W/L, so the upper tail's mirror devices were made 6% wider (2.12 µm) to make up for that gain. Each follower ran on 0.6 to 1.2 µA from an 8 µm/32 µm sink on VBN behind two switches on enable, a PMOS on enable held its source at VDDA outside the search, and a PMOS on PD opened both followers' drains in power-down. The tail switches were also doubled. Longer followers were dropped, because their gate current, which grows with the inversion charge under the whole gate, flows from OUTP through the filter's 1 MΩ in the search. A 60 µm/33 µm follower drew 0.29 nA there at tt and 1.09 nA at ff_hot_low, where the committed cell draws 5 and 19 pA and this one 16 and 45 pA.

The table gives the cell's figures from `signoff sim` of commit cd9029c, the comparator bench with `--samples 0` and the power-down bench with `--at range=0`, against the committed cell's. The 30-sample offset was run on the same cell with three switches in series on each sink and tail, which differs from it in its switches only.

| Row | Corner | Committed cell | Follower cell |
| --- | --- | --- | --- |
| comparator_common_mode, mV | tt, ss_cold, ff_hot | 0.016, 0.136, 0.0305 | 0.034, 0.0995, 0.074 |
| comparator_common_mode, mV | ff_hot_low, ss_hot_low | 0.352, 0.536 | 0.144, 0.1245 |
| comparator_common_mode, mV | the other seven crossings of `tests/crossed.toml` | met | 0.087 to 0.138 |
| comparator_offset_budget, σ of 30 samples, mV | tt | 0.283 | 0.345 |
| powerdown_current, nA | ff_hot, tt, ss_cold | 69.466, 2.1156, 0.11413 | 68.998, 1.8957, 0.11375 |

The channel at ss_cold (`signoff sim signoff/mertia.toml channel --corner ss_cold --at range=0`) read codes 16, 24, 28 and 29 as below the reference at outputs of 0.412 to 0.437 V, and its search ended at code 29, where the committed cell finds code 9. The run was stopped during the threshold bisection, and the channel at tt was not run. The comparator was not at fault. In exactly those four decision runs, and in the transimpedance runs and one step run, ngspice's operating point failed (dynamic gmin, true gmin and source stepping) and fell back to its transient operating point, which left the filtered output at 27 to 29 mV. A decision run strobes 176 µs after its operating point, so at code 29 the output had reached only 0.392 V at the strobe, while the bench's reading, extrapolated to the settled level, gave 0.437 V. The two decisions whose operating point converged, at codes 30 and 32, read right. The bench does not notice the fallback.

The operating point of the ss_cold decision deck was then run alone, outside signoff, at 35 cases: 14 codes in the search at 0.40 µA and 7 codes out of it at 0.40, 0.50 and −0.50 µA. The table counts the cases that fell back.

| Comparator in the deck | Cases that fell back |
| --- | --- |
| committed cell | 0 of 35 |
| follower cell of commit cd9029c | 23 of 35 |
| the same with single tail and sink switches | 0 of 35 |
| the same with single 0.3 µm sink switches and two tail switches in series | 28 of 35 |

With single switches the follower cell decided codes 9 and 10 in the full 181 µs decision runs at ss_cold from a converged operating point, and read 0.3985 V as below and 0.4004 V as above the reference, as the committed cell's search does. The operating point of the power-down deck at ff_hot, run outside signoff, then drew 73.3 nA against the committed cell's 69.5 nA, because the followers' pull-ups hold the upper pair's gates at VDDA and its common source leaks through a single tail switch. Sink switches of 0.15 µm with tail switches of 0.5 or 0.3 µm brought that to 69.8 or 69.3 nA, and then the power-down operating point at ss_cold fell back to the transient one. The committed cell with three tail switches in series falls back there too, so the follower cell's stacked switches and pull-ups make the operating point fragile in a way no variant tried here avoided while the power-down current stayed put. The committed comparator therefore stands, and the row stays pending.

A whole-channel deck whose operating point falls back starts from an unsettled state, and the channel bench reads it without complaint. The misreadings of the slower comparators and of the wider latch, which also came at ss_cold, may have had this cause, but their records are not kept, so this is not shown. A follower cell can return once the bench fails a run whose operating point fell back, or once the cell passes an operating-point sweep like the one above at every corner of the channel before the channel runs.

## Model bench

**The parameter file refused R0.** The model's name check rejected any parameter name with a digit. It now takes letters, digits and underscores after a leading letter.

**The model's readings did not settle.** The three-period extrapolation used for the transistor records fails on the model's noisy output. Each level is held 24 periods and the last 8 are averaged.

**The model's record ended 1 ns before the last period closed.** The testbench records two more samples before it stops.

**The feedback-network sweep took 4.5 minutes at ss_cold.** Every operating point went into gmin stepping under reltol = 1e-7. The model bench's copy of the sweep uses reltol = 1e-6, which gives the same resistance table in 49 s. The trimdac deck keeps 1e-7 and about 2 minutes at ss_cold.

**The model's long noise record read 259 fA/√Hz against the 240 fA/√Hz it was given at tt.** The model bench handed the model the folded input noise, which already carries the 1/√d of the demodulator's duty, and the model draws its noise ahead of its own demodulator gate, which raised it by 1/√d once more. The bench now hands the model the folded figure times √d, and still prints the folded figure as noise_fa.

## Benches

**The first channel search took 14 transients of 430 µs, about 15 minutes a corner.** Each trial started from the operating point at its own code and waited eight chopping periods, as the logic will. Since the operating point already lies close to the chopped steady state, five periods settle the filter, the threshold bracket comes from the measured LSB, and the search-mode transimpedance is read from the trial records themselves.

**The channel bench passed its 45-minute limit in CI.** With `chgtol=1e-16`, the extracted core and the larger comparator, a 281 µs search trial takes about 2.5 minutes alone and 8 to 10 minutes when CI and other work share the cores, and the bench made 16 such runs one after another. Its independent runs now go side by side (the transimpedance pair, the step run, the threshold bracket), the search decides two bits a round from three trials, and the threshold is narrowed to a quarter a round from three decisions, so the longest chain is about eight runs. A stopped run is rerun with shorter maximum steps, and the limit is 100 minutes. The whole CI run is still about twice the 30-minute aim.

**The whole CI run took 58 to 67 minutes against a 30-minute aim.** Every run at a corner is a transient of the whole channel, which takes about 0.4 s of one core per simulated µs at tt with `chgtol=1e-16` and the extracted core (2.2 minutes for the 325 µs offset deck and 1.2 minutes without the option, with four such runs sharing the machine). The run folders of the CI run of commit 2908505 showed where the records were longer than their readings need, so the runs were cut as the table shows, each checked on those records. The channel's search trials and threshold decisions now wait three periods, whose period averages lie within 15 to 21 µV (0.005%) of the extrapolated settled value at every corner. The search's own decisions at the code and the next code bracket the threshold, so the two bracket runs were dropped. The transimpedance runs extrapolate four periods from the start, which gives the same settled value to 1 µV. The two full-scale steps run side by side from their own operating points, and each keeps its 600 µs hold, because the filter settles with a time constant of about 64 µs and a 500 µs hold would leave about 0.1% of full scale. The offset record keeps four periods, which moves the 30 samples' figures by at most 0.06 pA. At tt the channel bench now finds code 30 with tz_error −0.746% and step_error 0.023% in 19 runs, where it found code 30, 0.747% and 0.023% before (`signoff sim` of commits 951f74e and d9e2b19). The trimmed error's two bounds lie 0.002% apart in size, so the sign of the worst one follows the 0.005% settling lag. The CI run of commit b069249, with every run shortened, took 2627 s (44 minutes) on 8 cores while one other ngspice run shared them. That is still above the 30-minute aim. The channel's chain of runs ended after about 30 minutes, and the offsetcheck deck, whose three runs follow one another, ran last.

| Run | Before | After |
| --- | --- | --- |
| channel search trial and threshold decision | 281 µs, 17 runs | 181 µs, 15 runs |
| channel transimpedance pair | 375 µs | 225 µs |
| channel steps | one run of 1325 µs | two runs of 725 µs |
| offset, each of 30 samples, and offsetcheck, three runs | 325 µs | 225 µs |
| wake | 1325 µs | 1025 µs |
| span, two runs at a 20 ns maximum step | 475 µs | 375 µs |

**The strobe ripple read 6% low.** The offset bench averaged the output at the rising CLK edges over the fourth to sixth periods, while the ripple was still growing by half its remaining way each period. The edge deviation of the last three periods is now extrapolated like the period averages. Over the 30 samples of the CI run of commit 2908505 this reads 0.113% at 3σ, from four, five or six periods alike, where the plain average of periods four to six read 0.106%.

**`make demo` printed the channel bench's progress only when the bench had finished.** The script follows the bench's log through `sed`, which buffers its output when it writes to a file or pipe, so a run of `make demo` into a log showed every progress line at the end. `sed -u` now passes each line on as it comes.

**The offset record ended a rounding error short of its last whole period.** ngspice's last time point can lie a few femtoseconds before the stop time, so the averaging window was refused. A window edge within a millionth of the record's length of its ends is now taken as that end.

**The restored comparator drew 24 µA in power-down at tt and 75 µA at ff_hot.** Its NOR result latch can settle at its balanced point in the operating point and stay there, and nothing cleared it outside the search. SEARCH low now clears it through a NOR3, and the power-down current is back at 1.8 nA at tt and 68.9 nA at ff_hot.

**The noise deck aborted with "no data saved for Noise analysis".** A `save` line meant for the guard-time transient also limited what `.noise` kept. The deck saves everything.

**The span deck's measures found no vector `v(outp,outn)`.** ngspice's `meas` does not take a differential probe, so the deck forms the difference with `let` first.

**signoff refused the clock generator bench.** A deck must take its supply from `{vdd}`, and the bench used `{vddd}` alone. VDDD equals VDDA at every corner, so the bench now feeds the clock generator from `{vdd}`.

**The stress deck of eight wake runs printed no figure.** It counted its runs in a vector of the `const` plot that `destroy all` and each new analysis left out of reach, and measured at the last time point, which lies outside the interval. Each run now prints the output 1 µs before its end under a name of its own.

**Three noise tests could never fail.** `pytest.approx` adds an absolute tolerance of 1e-12, which swallows densities in A/√Hz (about 1e-13) and V²/Hz (about 1e-24), so a density multiplied by the duty instead of divided by it still passed. The tests now compare in fA/√Hz or scaled squares, as the curve tests already did, and each of seven planted slips in `mertia/noise.py` (swapped gains, the duty inverted, the baseband check removed and others) makes them fail.

**The channel bench showed nothing of its trim search for half an hour.** Icarus inside ngspice buffers its `$display` lines until ngspice exits, and the bench read the log only at the end. The logic's wrapper flushes each line, ngspice writes straight into the log, and the bench prints each decision line as it appears.

**The channel's trim logic added about 5 ms of transient a CI run.** Its search in the channel is 3.3 ms long at each corner, against the 1.6 ms of the Python search that it replaced, so the other records were cut again to what their figures need. The cuts were chosen on the records of the CI run of commit b069249 and then run once with `signoff sim` (offset at tt, span and wake at tt, span also at ss_cold and ff_hot). Each reading now extrapolates the last three whole periods of its record with the same first-order settling used elsewhere.

| Run | Before | After | Figure before | Figure after |
| --- | --- | --- | --- | --- |
| offset, each of 30 samples at tt | 225 µs | 175 µs | ios_pa 3σ −10.114 to 5.321 pA, strobe_ripple −0.11336 to 0.11206% | −10.138 to 5.336 pA, −0.11336 to 0.11207% |
| offsetcheck, three runs | 225 µs | 175 µs | known_error and ios_output as before to 0.005 pA on the CI records | not simulated on its own |
| span, two runs at a 20 ns maximum step | 375 µs, average of the last 150 µs | 175 µs, extrapolated | 0.8687005 and 1.1457485 MΩ at tt | 0.8687045 and 1.1457530 MΩ at tt |
| wake | 1025 µs | 625 µs | 311.54 µs at tt, 383.88 µs at ss_cold | 311.44 µs at tt, 383.88 µs at ss_cold (CI record cut) |

The span's plain average had still lagged its settled value by 1 to 11 Ω, most at ss_cold, where the filter is slowest, so its new figures are slightly higher. The wake record's last three periods begin 41 µs after the slowest wake-up seen (434 µs after the start at ss_cold), and a wake-up that ends inside them fails the post script.

With these cuts the CI run of commit 271c5fc took 2255 s (38 minutes) on 8 cores, which up to two clock-generator simulations of a study outside CI shared. Every other bench had finished after 21 minutes of signoff's run, and the channel bench ran alone for 13 more, then the planted faults for 2.6 minutes. The logic's searches took 1592, 1373 and 1401 s at tt, ss_cold and ff_hot, about 0.45 s of one core per simulated µs, and the one at tt first stopped at the clock edge at 225 µs and ran through at a 90 ns maximum step. In the CI run of commit 009e7ae, with the same searches and the same study beside it, they took 2387, 2046 and 2101 s and the whole run 55 minutes, and these runs do not show why. The CI run of commit bbacdc5, with the same code and nothing else running on the machine, took 1906 s (32 minutes) and gave the same figures to every printed digit. The 30-minute aim is out of reach while the search alone needs about 25 minutes of one core.

**The channel bench ran the logic's 3.3 ms search at every corner and held each full-scale step for 600 µs.** The channel at tt tests the logic's interface with the macro, so the logic keeps its own search there and only there. At ss_cold and ff_hot the code comes from the comparator and strobe through a successive approximation of six single decisions at 0.40 µA, one after another, each a 181 µs run from the operating point at its trial code, as in the first channel bench (`successive_approximation` in `mertia/search.py`). The search tries the kept code and the next one for any result from 1 to 62, so the threshold bracket, its bisection and both 3σ terms of tz_error work on its trials as on the logic's. The bench prints `search_logic = 1` where the logic searched and `0` elsewhere.

The full-scale steps now begin one period after the first CLK edge and hold 300 µs. The step error reads the settled level extrapolated from the last three whole periods with `settled_value`, where it took the last period's average. A step record shorter than three periods fails.

| Runs of the channel bench at one corner | Before | After |
| --- | --- | --- |
| trim search at tt | the logic, 3325 µs | the logic, 3325 µs |
| trim search at ss_cold and ff_hot | the logic, 3325 µs | six decisions of 181 µs |
| full-scale steps | two runs of 725 µs | two runs of 375 µs |
| transimpedance pair and threshold bisection | 2 × 225 µs and 6 or 7 × 181 µs | the same |
| whole bench at tt, without reruns | 6311 µs | 5611 µs |
| whole bench at ss_cold or ff_hot, without reruns | 6311 µs | 3372 µs |

The table compares the figures with the CI run of commit 271c5fc. The runs after the change are `signoff sim` of commit b69c331, one corner at a time, each held to two cores of a machine that other simulations shared.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
| --- | --- | --- | --- | --- | --- | --- |
| search_logic | | 1 | | 0 | | 0 |
| code | 30 | 30 | 9 | 9 | 53 | 53 |
| tz_error_pct | −0.7460 | −0.7460 | −0.8656 | −0.8656 | 0.7877 | 0.7877 |
| step_error_pct | 0.0233 | 0.0628 | 0.3369 | 0.1469 | 0.1588 | 0.1639 |
| tz_measured_pct | | 0.0646 | | −0.1412 | | 0.1528 |
| lsb_pct | | 0.4403 | | 0.4815 | | 0.4020 |
| segment_pct | | 0.2230 | | 0.2405 | | 0.2124 |
| runs, retried_runs | | 11, 1 | | 16, 0 | | 16, 0 |
| wall time of the search | 1592 s | 1001 s | 1373 s | 265 s | 1401 s | 235 s |
| wall time of the bench | | 21.8 min | | 9.2 min | | 8.6 min |
| user CPU time of the bench | | 1565 s | | 801 s | | 778 s |

A blank cell is a figure that the bench did not print then, or that the records kept here do not give for that run. The search's wall times before are the CI run's, on a machine that was shared differently, so they show the size of the change and no more. The search at tt after includes a first attempt that stopped at the clock edge at 225 µs, and the rerun at a 90 ns maximum step went through, as in the CI run. The logic's trials at codes 32, 30 and 31 read 0.40285, 0.39936 and 0.40112 V at tt, the readings that the section Trim logic and flow gives for the earlier runs.

The step error moved because the old reading still carried the filter's settling. The period averages after a step approach their settled level by a ratio of 0.473, 0.544 and 0.396 a period at tt, ss_cold and ff_hot (time constants of 67, 82 and 54 µs). The last period of a 600 µs hold therefore still lay 196, 952 and 26 µV short of the settled level, 0.039, 0.190 and 0.005% of full scale. Less that lag, the new step runs give 0.0237, 0.3373 and 0.1588%, within 0.0004% of the CI run's figures. The step errors now show the channel's gain error at full scale. At ss_cold the two steps read −0.147 and +0.145%, and tz_measured is −0.141% at 0.40 µA. Extrapolations from the three periods that end 250 µs and 300 µs after the step agree within 0.0006% of full scale at tt, 0.0012% at ss_cold and 0.0003% at ff_hot, so a longer hold would move the figure by about that much.

The channel's transient over the three corners falls from 18.9 to 12.4 ms. In CI the corners run side by side, so the wall time stays set by the logic's search at tt, and the saving shows on a machine with fewer cores than runs.

**A whole-channel transient spent half its time points in the 100 ns after each CLK edge.** The CI run of commit cb86a96 used 256 CPU minutes, about 128 minutes of wall time on two cores against CI's limit of 120. To find where ngspice's time goes, 100 µs of the offset deck at tt (commit cb86a96, four CLK edges) was run with `rusage all` at its end, six variants side by side. Matrix loading took 89% of the transient's time, factoring 5.6%, solving 1.7% and the truncation-error estimate 2.3%, so the cost follows the Newton iterations, each of which evaluates every device. The committed step control took 25.6 time points a simulated µs at 3.0 Newton iterations a point and rejected one point in five. Half of those points fell in the 100 ns after each CLK edge, where `chgtol=1e-16` makes the truncation-error control follow the small logic charges of the clock generator, the switches and the comparator, and 30% were 100 ns steps in the quiet 19 µs between a guard-time trip and the next edge.

| Step control | Accepted points | Rejected points | Newton iterations | CPU s |
| --- | --- | --- | --- | --- |
| 100 ns maximum step, `chgtol=1e-16` (before) | 2564 | 680 | 9723 | 20.0 |
| 1 µs, `chgtol=1e-16` | 1640 | 640 | 7606 | 17.0 |
| 100 ns, default `chgtol` (1e-14 C) | 1584 | 229 | 5683 | 12.4 |
| 1 µs, default `chgtol` | 706 | 227 | 3727 | 9.1 |
| 20 ns, default `chgtol` | 5548 | 222 | 13716 | 28.5 |

`chgtol=1e-16` cost 1.7 times the iterations at a 100 ns maximum step and 2.0 times at 1 µs, and the 100 ns maximum step cost 1.3 times with `chgtol=1e-16` and 1.5 times without it. The blocks' shares below come from their device counts in the expanded netlist and from the cost of one evaluation on a separate deck of 200 instances each (5.5 µs for a PSP MOS and 1.0 µs for an rppd), which add up to 1.5 ms a Newton iteration against the 1.4 ms measured on the offset deck. The core's 379 extracted wire capacitors cost almost nothing.

| Block | MOS | rppd | Share of the load time |
| --- | --- | --- | --- |
| core (extracted chopper, amplifier and CMFB) | 95 | 5 | 35% |
| feedback network | 62 | 22 | 24% |
| clock generator | 49 | 5 | 18% |
| comparator | 45 | 3 | 16% |
| bias | 14 | 3 | 5% |
| filter | 4 | 8 | 2% |

**Long steps stopped the channel at guard-time trips and at CLK edges.** With `chgtol=1e-16` and a 1 µs maximum step the eight-current wake stress deck at ss_cold stopped at trips 5.0 µs after the edges at 75 and 125 µs. With the default `chgtol`, a 1 µs maximum step and ngspice's KLU solver the overload stress deck at ff_hot stopped at a trip 4.0 µs after the edge at 275 µs. A tone on a capacitor of the bench's own, gated on from 2.5 to 7.5 µs after each edge, where the one-shot trips at every corner and crossing, holds the truncation-error control to about 20 ns steps there, the maximum step that had never stopped a trip. With that gate alone and the default `chgtol` all three trip cases of `make stress` ran through, but the wake deck at ss_cold stopped exactly at the CLK edge at 425 µs after crossing 16 edges, and so it did with a 0.9 µs maximum step. It ran through with `chgtol=1e-16`, with the KLU solver, and with a second gate from 1 µs before each edge to 0.5 µs after it. Breakpoints 50 ns ahead of each edge in place of that second gate let the wake deck through but stopped the behavioural-clock stress deck at the first such breakpoint, in a quiet circuit, where a 1 ns ramp had cut the step to 0.1 ns. `benches/step_pilot.inc` therefore holds a 1.4 MHz tone on 1 pF under both gates, whose 0.5 µs ramps cut no step below 50 ns, and restores the default `chgtol`. Every deck of the chopped channel that does not strobe the comparator includes it (offset, offsetcheck, wake, power, powerdown, span, the channel bench's transimpedance and step runs, the model bench's transistor run and three of the stress decks) and runs with a 1 µs maximum step, and the channel bench's rerun ladder for those runs is now 1 µs, 100, 70 and 20 ns. The other transient benches keep `chgtol=1e-16`. A gate of smooth windows with no breakpoints at all also let the failing wake deck and the behavioural clock through, but took 17% more iterations on the offset deck. On the 100 µs offset deck the pilot takes 1689 points and 6789 Newton iterations where the committed step control took 2564 and 9723, and 13.9 s of CPU against 17.5 s when the two ran side by side.

With the pilot, the wake deck at eight currents and the search trial at ss_cold, the overload at ff_hot and the behavioural clock at tt ran through (`signoff sim tests/stress.toml` on the working tree ahead of commit 59ec83c), so the behavioural-clock deck, which had stopped at its first falling edge with every earlier setting, is no longer a known miss. `make stress` as a whole, with the channel at ss_cold and 30 offset samples, was not run.

**With the step pilot the logic's search in the channel read code 24 as above the reference at tt.** Its first two trials were right, and the third read the output at code 24, about 2.6% below 0.400 V, as above. The comparator's StrongARM latch regenerates within nanoseconds on nodes that hold far less charge than the default `chgtol`, and the logic's STROBE comes through a dac_bridge that sets no breakpoint, so with the pilot the step over the strobe's edge was about 20 ns and the latch's decision followed the integration error. The channel bench's own decisions, whose strobe is a pulse source with breakpoints at its edges, gave the codes and thresholds of the earlier runs at ss_cold and ff_hot (tz_error −0.8658 and 0.7878% against −0.8656 and 0.7877%). With `chgtol=1e-16` restored in the logic's deck the search read codes 24 and 28 as below, as before, but the pilot's 20 ns steps then cost more than the committed 100 ns maximum step, and the channel at ff_hot took 997 s of CPU against 778 s without the pilot. Every deck that strobes the comparator, the logic's search and the channel bench's decisions and threshold bisection, therefore runs as before, without the pilot, at `chgtol=1e-16` and a 100 ns maximum step with the ladder of 90, 70 and 20 ns, and so does the search-trial stress deck.


**The CI run came to 106 CPU minutes and 56 minutes on two cores.** The CI run of commit 0fa9a0d ran `.ci/run` on two clean clones with an empty HOME side by side, one pinned to cores 0 and 1 (`taskset -c 0,1`) with nothing beside it and one pinned to the other six cores with a copy of the shared folder beside it. Both ended with mertia and core SIGNOFF PASS, every planted fault caught and the same figures in every row. On two cores the run took 3332 s (56 minutes), `make cost` summed 105.7 CPU minutes for the simulations against the ceiling of 200, and the whole `.ci/run` used 107 CPU minutes, tests, layout and sign-off included. On six cores it took 1434 s (24 minutes), with 104.4 and 106 CPU minutes. Of the two-core run's 105.7 CPU minutes the channel took 53.3 (26.4 at tt, where the logic's search ran and ran once more at 90 ns after its stop at the edge at 225 µs, and 12.9 and 14.0 at ss_cold and ff_hot), the 30 offset samples 15.6, the 30 comparator samples 7.6, the wake decks 4.3 and the planted faults 3.6. The logic's search at tt, with its rerun, remains the longest chain of runs, so more cores than six shorten the run little.

The table compares every figure at tt that moved with the CI run of commit 271c5fc, which ran the same circuit. The AC, noise and operating-point rows, the clock generator, the comparator, start-up, the model's inl and the logic and flow rows gave the same figures to every printed digit.

| Figure at tt | CI run of 271c5fc | CI run of 0fa9a0d | Why it moved |
| --- | --- | --- | --- |
| tz_error, % | −0.7460 | −0.7461 | the transimpedance runs with the pilot read tz_measured 0.0645 and the segment 0.2229% against 0.0646 and 0.2230% without it (`signoff sim` of commit b69c331) |
| function and function_typical, %FS | 0.0233 | 0.0627 | the step error now reads the settled level, where the last period of the 600 µs hold still lagged it by 0.039% of full scale (above) |
| offset, 3σ of 30 samples, pA | −10.138 to 5.3355 | −10.142 to 5.3421 | step control, at most 0.007 pA |
| strobe_ripple, 3σ of 30 samples, % | −0.11336 to 0.11207 | −0.11337 to 0.11207 | step control |
| offset_resolution, pA | 0.046 | 0.051 | step control; the error on the known 5 pA read 0.042 to 0.051 pA over four versions of the pilot, against its 1 pA limit |
| offset_output, pA | 49.893 | 49.888 | step control |
| wake_up, µs | 311.44 | 311.35 | the entry into the 1% band is now interpolated between time points, where the first point inside it was taken; with 100 ns steps that point lay up to 0.1 µs late, and with the pilot's 1 µs steps it would lie up to 1 µs late |
| trim_span_low and trim_span_high, MΩ | 0.8687 and 1.1458 | 0.8687 and 1.1458 | the same to the printed digit, 0.8687042 and 1.1457539 against 0.8687045 and 1.1457530 |
| model_agreement, % | 0.1006 | 0.1006 | the same at tt, −0.0139 and 0.1847 at ss_cold and ff_hot against −0.0141 and 0.1848 |

**Two CI runs started together on one machine broke each other's layout.** The six-core run of commit 45c4146, started a few seconds after the two-core run of the same commit, failed at `make layout`: KLayout could not read `/tmp/pnpMPA_code_pre.py`, and the chopper's NMOS PCell then drew nothing. The kit's PCell library writes each device's preprocessed code to a file of a fixed name in Python's temporary folder and deletes it once loaded, so the other run had deleted it. The Makefile now gives every command a temporary folder of its own, `build/tmp`, through TMPDIR, which the library's `tempfile.gettempdir()` follows, and signoff's own KLayout runs inherit it.

**The core's two layout faults broke each other's build in one CI run.** In the eight-core CI run of commit 3efc93d the core_cmc_open fault's build failed, because KLayout could not read `via_stack_code_pre.py` and the chopper's NMOS PCell drew nothing, so signoff counted no catch and the core ended SIGNOFF FAIL. signoff builds both faults side by side, each in its own copy, and their build commands called KLayout directly with the TMPDIR that the main tree's Makefile had exported. Both faults now build with `make layout`, whose Makefile gives each copy its own `build/tmp`. The runs of commits d4c30a8 and bed9d9d had passed the same race by chance.

**Every deck's CPU-time line came out empty in a clone whose path had capitals.** ngspice lowercases a control line outside a `setcs` value, so the backquoted call of `$ROOT/benches/cpu_seconds.sh` named a folder that did not exist, and the first clean-clone `.ci/run` after commit fd13255 failed in its unit tests before any sign-off. The decks now put the script's path into a `setcs` variable and call the script through it, and the unit test runs the script from a folder with capitals.
