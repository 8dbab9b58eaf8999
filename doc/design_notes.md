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

**Some whole-channel runs still stop at a chopping edge.** In the CI run the channel's step run and the wake run at ss_cold and three of the 30 offset samples at tt stop with "timestep too small", again naming VBN, and which runs stop changes with any edit of the netlist. The wake run at ss_cold runs through once the comparator's tail stacks, whose internal nodes (mira, sta1, taila and their twins) hang on VBN-driven devices with no capacitance of their own, get 2 fF wire loads. That was tried on a copy of the failing deck only and is not in the cell yet, so these runs stay pending.

**The 1 pF cap_cmim on VBN stopped transients on its own too.** The kit's cap_cmim has 55 mΩ in series with its plate, so a bias line held only by gates and that capacitor has a time constant of femtoseconds. The capacitors were removed, since the bias lines ran cleanly without them.

## Core

**The loop latched with OTAP at VSS and OTAN at VDDA.** Each first-stage node had been taken to drive the opposite output. Each first-stage node now drives the output on its own side, with its Miller capacitor and zero resistor from that output.

**The output common mode sat 66 mV high at tt and 29 mV low at ss_cold, and stuck low at ff_hot.** The first-stage loads were split into fixed PMOS units and one unit under CMFB control, and the fixed part did not track the NMOS tail. All loads are now under CMFB control, so tail and loads both follow VBN, and the error is 3.5 to 4.3 mV.

**The CMFB return ratio at CMC starts near −180° at DC.** An inner positive common-mode loop stays closed: the output common mode reaches the virtual grounds through Rf and moves the tail's current through its finite output resistance. Its gain is about 250 at tt. The closed loop is stable because the CMFB gain is larger, and loop.sp prints both the CMC break and the whole common-mode loop broken at the outputs (74 to 76°). With about 17.5 dB less CMFB gain the loop would latch. A cascode on the tail and the CMFB sinks raises that margin to about 40 dB and was tried, but it did not make the inner loop negative and was not taken in. A small input common-mode transconductor feeding the first-stage loads would make it negative. It is an open point of the core.

**The OTA drew 4.5 nA per side at ff_hot in power-down.** The output sinks held off 1.32 V with a single short switch. Two stacked 2 µm/0.13 µm switches cost about 10 mV of headroom at 10 µA and cut the leakage severalfold.

**Using the tail cascodes as the power-down breaks raised the OTA's power-down current from 35.5 to 62 nA at ff_hot.** Long NMOS devices leak far more at Vgs = 0 than short ones. Short switches stay in series with every long device that must be off.

## Clock generator and comparator

**Delay cells gave only 0.6 to 1.2 ns of non-overlap, and with buf_2 and inv_2 drivers the clock generator leaked 120 nA at ff_hot.** The phases now wait for each other through 80 kΩ of rppd and 56 fF of cap_cmim, with inv_1 drivers and nor2 gates, which gives 4.5 to 7 ns and 47 nA of VDDD leakage at ff_hot.

**An inv_1 sensing the guard-time capacitor drew 14 to 46 µA while its input ramped slowly.** A weak custom threshold inverter senses the capacitor, and a snap PMOS pulls the capacitor high once it trips, which ends the crowbar current.

**The ±20% spread of the one-shot's RC almost filled the 4 to 6 µs window.** The threshold inverter's trip ratio moves against the RC spread (0.495 at ss_cold, 0.563 at ff_hot), so the guard time stays within 4.4 to 5.5 µs.

**The comparator's trip point moved about ±2 mV for a ±10 mV shift of the output common mode.** The tails were switched by the strobe, so the two common sources slewed from different levels during the decision. The tails now run for the whole search and the strobe only releases the reset, which left 0.8 to 1.0 mV.

**The two input pairs still differed by 7 to 10% in strength.** The upper pair's drains fall close to its common source late in the integration, which lowers its gain. The upper pair was made narrower and longer (40 µm/6.4 µm against 64 µm/4 µm), which lowers its gm/I by the same amount. The residual is at most 2.2%.

**Slower comparators failed in the channel though they passed the comparator bench.** The first comparator had a 4 µm²/1 µm latch NMOS, with its tails on for the whole search and a NOR latch holding the result, and its offset sigma was about 0.86 mV on the comparator bench. A fit of each sample's offset against its devices' threshold draws showed the latch NMOS entering divided by only about 5. A 16 µm² latch NMOS (8 µm/2 µm) and a NOR3 result latch that SEARCH low clears brought the sigma to 0.708 mV, and input pairs of four times the area then to 0.414 mV. Both passed the comparator bench, where each decision starts from the operating point with a 1 µA unit current. In the channel, where the unit current is the bias cell's (0.66 µA at ss_cold) and the filter floats during the guard time, both read outputs 1.5 to 11 mV from the reference on the wrong side, and the transient stopped at the strobe at tt. These runs were made at reltol = 1e-3, which itself blurs decisions by about 1 mV, and the stall at the strobe suggests that the slower regeneration lets both latch outputs fall past the result latch's inverters together. The first comparator, which had read the channel consistently, was restored, and its offset is taken from the 30-sample run. The slower comparators were not run again in the channel at reltol = 1e-4. A result latch that waits for the latch outputs to separate is needed before the latch or the input pairs can grow.

**The demodulator opened only 0.36 ns before the chopper switched at ff_hot.** The two paths differed by only two lightly loaded gates. Each phase gate now takes its enable through 40 kΩ of rppd and 56 fF of cap_cmim, which holds back the chopper edge by about 1 ns and leaves the guard time and the non-overlap as they were.

## Benches

**The first channel search took 14 transients of 430 µs, about 15 minutes a corner.** Each trial started from the operating point at its own code and waited eight chopping periods, as the logic will. Since the operating point already lies close to the chopped steady state, five periods settle the filter, the threshold bracket comes from the measured LSB, and the search-mode transimpedance is read from the trial records themselves.

**The offset record ended a rounding error short of its last whole period.** ngspice's last time point can lie a few femtoseconds before the stop time, so the averaging window was refused. A window edge within a millionth of the record's length of its ends is now taken as that end.

**The restored comparator drew 24 µA in power-down at tt and 75 µA at ff_hot.** Its NOR result latch can settle at its balanced point in the operating point and stay there, and nothing cleared it outside the search. SEARCH low now clears it through a NOR3, and the power-down current is back at 1.8 nA at tt and 68.9 nA at ff_hot.

**The noise deck aborted with "no data saved for Noise analysis".** A `save` line meant for the guard-time transient also limited what `.noise` kept. The deck saves everything.

**The span deck's measures found no vector `v(outp,outn)`.** ngspice's `meas` does not take a differential probe, so the deck forms the difference with `let` first.

**signoff refused the clock generator bench.** A deck must take its supply from `{vdd}`, and the bench used `{vddd}` alone. VDDD equals VDDA at every corner, so the bench now feeds the clock generator from `{vdd}`.
