Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan
alone. The reviewers worked concrete cases by hand from the kit's numbers and reported only
faults they could show. A second review of the plan added the cases R1 to R5. The first channel
on transistors was reviewed from its netlists, a clean clone's CI run and reruns of each failing
deck (L1 to L7), and the plan for the remaining work from the specification, the plan and the
design as built (M1 to M5), and the plan for the second range, the whole macro drawn and the
simulation cost from the netlists, the kit's rppd model and the design notes (N1 to N5). The table
keeps each failing case, its severity, the fix and the test or run that covers it, with its result
now.

Unless a row says otherwise, its result comes from the CI run of commit 271c5fc (`.ci/run` on a
clean clone, 38 minutes of wall time on 8 cores that up to two other simulations shared). In that run
the core's three leaves were simulated from their extracted layout and every other block from
its schematic, and both configurations ended SIGNOFF PASS.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - F1
     - Every CLK edge is a chopping edge, so a strobe from CLK-clocked logic lands on the peak
       of the filtered 40 kHz settling sawtooth and the search ends 0.6 to 1.5% low.
     - blocks tz_error
     - Guard-time demodulation: both demodulator phases open for a guard time after each edge,
       timed by an rppd and cap_cmim one-shot, and the strobe falls inside it.
     - channel at every corner, which also prints the filtered ripple at 0.40 µA
     - tz_error is −0.746, −0.866 and 0.788% at tt, ss_cold and ff_hot, with codes 30, 9 and 53 and a filtered ripple at 0.40 µA of 0.011, 0.008 and 0.015%. Met.
   * - F2
     - The same sawtooth keeps the instantaneous output outside 1% of final at 0.25 µA at
       ff_hot, and stretches settling at ss_cold.
     - blocks wake_up, function
     - Guard-time demodulation (F1). The wake bench reads the instantaneous filtered output.
     - wake and channel at every corner
     - wake_up 311.4, 383.9 and 249.1 µs at tt, ss_cold and ff_hot. function is 0.023, 0.337 and 0.159% FS at tt, ss_cold and ff_hot. Met.
   * - F3
     - The span was centred on 500 kΩ and the settling loss grows with the code, so code 63
       misses 1.02 MΩ at ff_hot while code 0 wastes span at ss_cold.
     - blocks trim_span_high
     - With the guard time the loss is small. R0 is 429 kΩ and RLSB 2.2 kΩ per side, chosen
       to balance the two span margins over the switch resistance.
     - span at every corner, with the loop running at the code in question
     - The span deck stopped at a clock edge at tt in the CI run of commit 2908505 and now uses a 20 ns maximum step. With it, the span gives 0.869, 0.955 and 0.789 MΩ at code 0 and 1.146, 1.259 and 1.042 MΩ at code 63 at tt, ss_cold and ff_hot. Met. At the crossing of ff MOS, bcs passives, 1.32 V and -20 C, code 63 gives 1.021 MΩ against 1.02.
   * - F4
     - Trim switches at the virtual-ground end add 4 to 15 pF per side and cut the
       differential phase margin to 51 to 57°.
     - blocks pm_differential
     - Switch capacitance counted, switches kept small (paired series and bypass NMOS of
       8 µm/0.5 µm, about 0.5 pF per side), loop measured at codes 0 and 63.
     - loop at every corner, both codes
     - pm_dm_deg 112.8, 127.1 and 111.6° at tt, ss_cold and ff_hot, worst of the two codes, with the core extracted. Met.
   * - F5
     - At the strobe REFP, a bare gate behind 10 kΩ, dips far more than OUTP on the filter's
       capacitance, and the search runs to code 0.
     - blocks tz_error
     - All four comparator inputs sit behind matched local rppd and cap_cmim networks. The
       comparator bench uses the filter's network on OUTP/OUTN and 10 kΩ on REFP/REFN.
     - comparator, channel
     - The comparator bench's nominal trip point is −0.015, 0.011 and −0.037 mV at tt, ss_cold and ff_hot, and the channel's threshold at code 30 lies between 0.39956 and 0.40220 µA at tt. Met where measured.
   * - F6
     - Each input pair was driven 0.4 V apart, so only one device per pair conducts and the
       common-mode difference between outputs and reference enters the decision.
     - margin on comparator_offset, risk to tz_error
     - Pairs grouped as (OUTP, REFP) and (OUTN, REFN), each with its own tail, balanced at
       the trip point.
     - comparator_offset (30 samples)
     - comparator_offset sigma 0.283 mV over 30 samples, against 0.8 mV and the 0.5 mV budget. Met.
   * - F7
     - With the outputs pulled to VSS through the OTA in power-down, the NMOS input pair is
       off at release and nothing raises the input common mode.
     - blocks wake_up
     - Power-down opens the demodulator, pulls only OUTP/OUTN low at the filter, and holds the
       OTA outputs and virtual grounds at VDDA.
     - wake at every corner from the power-down state; startup releases the OTA from either
       rail
     - The wake bench starts from the power-down state and meets its row at every corner (311.4, 383.9 and 249.1 µs). The OTA released from either rail and after a supply ramp settles within 8.7 to 10.0 mV of VCM. Met.
   * - F8
     - With 250 Ω switches the 31 to 32 step is 1.5 LSB and even-to-odd steps 0.9 LSB.
     - margin on tz_error
     - Each segment has a series switch driven by its bit and a matched bypass driven by the
       complement. Exactly one of each pair conducts, so every step equals its segment.
     - trimdac (largest and smallest step) at every corner
     - Largest step 0.441, 0.484 and 0.402% and smallest step 0.440, 0.480 and 0.399% at tt, ss_cold and ff_hot. Met.
   * - F9
     - The plan's bench times summed to about 150 CPU-minutes, over the 30-minute CI aim.
     - margin
     - Offset averaged over whole periods from the operating point and extrapolated, trim
       trials started at their own operating point, faults aimed at short benches.
     - CI wall time on two and on six cores and `make cost` against 200 CPU minutes,
       recorded in the README
     - The CI run of commit 2908505 took 67 minutes. Each record was then cut to what its reading needs (design notes), and the CI run of commit b069249 took 44 minutes on 8 cores that one other simulation shared, still over the 30-minute aim. A whole-channel transient costs about 0.4 s of one core per simulated µs, so the channel bench alone needs about 30 CPU-minutes a corner against the plan's 8, and `chgtol=1e-16` accounts for a factor of 1.8 of that. The channel bench now runs the trim logic's search, 3.3 ms of transient a corner, and the offset, span and wake records were cut again. The CI run of commit 271c5fc took 38 minutes. Every other bench had finished after 21 minutes of signoff's run, and the channel bench, whose search at tt was rerun once at a 90 ns maximum step, ran alone for 13 more before the planted faults took 2.6 minutes. The CI run of commit bbacdc5, with the same code and the machine to itself, took 32 minutes with the same figures. The logic's search alone costs about 28 minutes of one core at 0.5 s a simulated µs, so no CI run with the logic in the channel can reach 30 minutes at this cost. The CI run of commit cb86a96 used 256 CPU minutes, too many for a two-core machine. The step pilot, the successive approximation at ss_cold and ff_hot and the shorter step runs (design notes) brought the CI run of commit 0fa9a0d to 105.7 CPU minutes by `make cost`, and it took 56 minutes pinned to two cores and 24 minutes on six. The 30-minute aim is met on six cores and missed on two, where the run stays within 100 minutes.
   * - F10
     - The folding weight (2/nπ)² is per sideband; applied once per harmonic it halves the
       folded power.
     - minor
     - Each positive odd harmonic is folded with 4/(nπ)² on each of its two sidebands,
       8/(nπ)² in all.
     - tests/test_noise.py, in which a white spectrum folds to itself
     - passes
   * - F11
     - Power-down below 100 nA at ff_hot holds only with short or stacked switches, and a
       short switch costs headroom in a 10 µA branch.
     - margin
     - Each path is broken where it carries little current, with short or stacked devices.
     - powerdown at every corner
     - 69.5 nA at ff_hot, 2.1 nA at tt and 0.11 nA at ss_cold. Met.
   * - F12
     - The demodulated OTA offset leaves a triangle of about ±0.17·Vos on the filter with its
       peak at the chopping edges, where the strobe falls.
     - margin on tz_error
     - Guard-time demodulation holds the filter at the edges. The channel bench measures the
       comparator's trip point in the channel, ripple included.
     - channel
     - The ripple at the strobe over 30 offset samples at tt, extrapolated to its settled value, lies within ±0.113% at 3σ, against the 0.15% that tz_error counts (strobe_ripple row). Met.
   * - R1
     - The tz_error row left out the comparator's offset and most of the quantisation error,
       because one nominal search leaves a chance residue.
     - blocks tz_error
     - The channel bench finds the comparator's trip point at the searched code by bisection
       and reports the worst error over every residue (one LSB below the threshold, plus the
       search segment) widened by the comparator's 3σ offset at the project's budget of
       0.5 mV, which the comparator_offset_budget row holds.
     - channel at every corner; comparator_offset_budget
     - tz_error counts the comparator's 3σ at the 0.5 mV budget and the strobe ripple at 0.15%. It is −0.746, −0.866 and 0.788% at tt, ss_cold and ff_hot. Met.
   * - R2
     - The comparator's pairs are unequal at 0.74 V and 0.34 V in ss_cold, so an output
       common-mode shift becomes gain error.
     - margin on tz_error
     - NMOS pairs on equal current-source tails that run for the whole search. The upper pair is narrower and longer than the lower one, so both have the same gm/I at the trip point and still work at a 0.34 V gate in ss_cold.
     - comparator_common_mode row (output common mode moved ±10 mV)
     - The trip point moves at most 0.016, 0.136 and 0.031 mV at tt, ss_cold and ff_hot. Met at the locked corners. At 1.08 V and 85 C it moves 0.35 to 0.54 mV (crossed corners, listed in signoff/pending with the sizes tried).
   * - R3
     - After a supply ramp with PD low the OTA can stay latched with its outputs at VSS, and
       no figure shows it.
     - blocks function
     - A detector in the OTA pulls the virtual grounds up whenever both are low, whatever PD
       is. The startup bench reports the OTA's output common mode after the ramp and after a
       release from either rail.
     - ota_restart_ramp, ota_restart_low and ota_restart_high rows
     - 9.7, 8.7 and 10.0 mV at tt, ss_cold and ff_hot for all three cases. Met.
   * - R4
     - An offset bench that averages the demodulated OTA output misses offset added behind the
       demodulator, and one that averages the filtered output from a zero start reads about
       half of it.
     - blocks offset
     - ios_pa is taken at OUTP − OUTN from the operating point and extrapolated to its settled
       value from successive whole-period averages. A second bench injects 5 pA at the input
       and 40 pA into one filter output.
     - offset; offset_resolution and offset_output rows
     - The known 5 pA reads within 0.05, 0.55 and 0.41 pA at tt, ss_cold and ff_hot, and 40 pA at one filter output reads 49.9, 56.5 and 44.5 pA, which is 40 pA raised by the demodulator duty. Met at every corner.
   * - R5
     - The OTA offset cancels only for equal conduction times of the two phases, and a 51%
       host clock leaves about 75 pA.
     - blocks offset
     - The CLK duty cycle is specified as 50 ± 0.1% in the port table, and the offset bench
       runs at the 50.1% limit.
     - offset (30 samples)
     - The absolute mean plus 3σ is 10.1 pA over all 30 samples at the 50.1% duty limit, against 50 pA. Met.
   * - L1
     - Whole-channel transients stopped with "timestep too small" naming VBN: channel and wake
       at ss_cold, offset samples 23, 29 and 30 at tt, and a channel deck at tt clocked
       through a behavioural source. Option changes and netlist edits only moved the stops.
     - blocks tz_error, offset, wake_up, function
     - The cause is the simulator's step control, not the circuit (design notes). The
       truncation-error control ignores charge below `chgtol`, so it strode 100 ns steps
       across the guard-time trip, and Newton's method then failed at every smaller step.
       `chgtol=1e-16` is in the options of every configuration. The decks of the chopped
       channel, and the channel bench's single decisions in the low range, include a step
       pilot that restores the default `chgtol` and holds the step near 20 ns into every CLK
       edge and across every trip. A channel run that still stops is run again with shorter
       maximum steps and counted in `retried_runs`. Every deck that once stopped is a case
       that `make stress` runs.
     - CI at every corner and all 30 offset samples; `make stress`
     - In the CI run of commit b069249 every deck ran through at every corner, all 30 offset samples included, and the channel needed no rerun at any corner (retried_runs 0). Without `chgtol` the channel, wake, offset (30 samples) and model benches at tt also ran through and gave the same figures (design notes). `make stress`: the wake deck at eight currents (ss_cold), the search trial (ss_cold) and the overload (ff_hot) ran through on commit c661769, and the behavioural clock (tt) stopped. With the step pilot all four ran through, the behavioural clock included, and in the CI run of commit 0fa9a0d every deck ran through at every corner, with one rerun of the logic's search at tt (design notes).
   * - L2
     - The powerdown and span benches' operating points converged only through ngspice's
       transient fallback, so a node may float.
     - margin
     - The new comparator's symmetric NAND result latch made the operating point fail
       outright, so every bench with the top cell sets the latch's cleared state by
       `.nodeset`. The operating points then converge directly or through gmin stepping.
     - signoff's notes in the CI run
     - No run in the CI run needed the transient fallback, and signoff printed no such note. Met.
   * - L3
     - The OTA's inner common-mode loop (output common mode through Rf to the inputs, the
       tail and both stages) was positive, only about 16.5 dB below the whole loop.
     - risk to function, wake_up
     - A degenerated input common-mode transconductor (VGP and VGN against VCM) drives a
       third of the first-stage loads, so the inner loop is negative.
     - ota_inner_loop row (loop.inner_margin_db ≥ 30 dB) at every corner
     - inner_margin_db 185.9, 193.9 and 180.5 dB at tt, ss_cold and ff_hot (the inner loop is negative), and pm_common_mode 77.9, 78.2 and 77.1°. Met.
   * - L4
     - Comparator offset σ 0.862 mV against 0.8 mV, and larger comparators had read the
       channel on the wrong side.
     - blocks comparator_offset, margin on tz_error
     - A NAND result latch driven on the bottom inputs directly by the StrongARM outputs,
       with a third input that forces CMP low outside the search and in power-down; input
       pairs of about 1000 µm² and a 64 µm² latch NMOS. The wrong-side readings were not
       reproduced at reltol = 1e-4; a latch left balanced at the strobe is the one
       mechanism found that flips decisions by that much, and the clear removes it.
     - comparator_offset and comparator_offset_budget (σ ≤ 0.5 mV) over 30 samples; the
       channel, which reads CMP 2 µs after STROBE has fallen, at every corner
     - σ 0.283 mV over 30 samples, which meets both rows, and a common-mode shift of 0.016, 0.136 and 0.031 mV (CI run of commit b069249). In decks built from the channel's search trials the comparator decided on the right side of outputs 0.3 mV from the reference at every corner, read after STROBE had fallen. The channel bench, which reads CMP after STROBE has fallen, found the threshold at every corner in the CI run of commit b069249. Its decisions were monotonic in the input current, and the trip point lay within 0.3 mV of 0.400 V as read from the filtered output's period average (the output at the strobe also carries the ripple), which tz_error takes in through the bisection.
   * - L5
     - The OTA offset leaves a ripple at the strobe that tz_error did not count.
     - margin on tz_error
     - Input pair of 64 µm² a side, drawn as four common-centroid units. The offset bench
       prints the output at the rising CLK edges beyond the period average, held by the
       strobe_ripple row (3σ ≤ 0.15% of 0.400 V over 30 samples), and tz_error counts
       0.15% beside the comparator's 3σ at its 0.5 mV budget.
     - strobe_ripple row; tz_error at every corner
     - strobe_ripple, now extrapolated to its settled value, lies within ±0.113% at 3σ over 30 samples, against 0.15%, and tz_error, which counts it, is −0.746, −0.866 and 0.788% (CI run of commit b069249). Met.
   * - L6
     - The README's results table was made by a script that judged rows itself.
     - minor
     - `doc/results_table.py` only formats signoff's own `report.json`, `spec/table.md`
       and `spec/values.csv`, and fails on a file, row or status it cannot read.
     - the README table, regenerated from the run it names; tests/test_results_table.py
     - The README's tables are printed from the CI run of commit 271c5fc.
   * - L7
     - The review cited a `comparator_budget` row that did not exist, a bench was in no
       configuration, and seven decks repeated one stimulus block.
     - minor
     - R1 now cites comparator_offset_budget, which exists. `benches/core.sp` is removed
       (its figures were either covered by loop, startup, span, power and powerdown or
       were no row). The seven decks include `benches/channel_stimulus.inc`, and every
       figure they print at tt was unchanged by the move.
     - reading
     - Done.
   * - M1
     - A flat drawn core would leave the loop bench's breaks between amplifier and CMFB
       and at CMC with unknown subcircuits.
     - blocks pm_differential, pm_common_mode
     - The core is drawn as three leaves (mertia_chopper, mertia_ota_amp, mertia_ota_cmfb),
       listed with their layouts in both configurations beside the wired core; the loop
       bench carries the drawn wires' extracted capacitance between them.
     - loop and coreloop at every corner on the extracted leaves
     - pm_differential 112.8, 127.1 and 111.6° and pm_common_mode 77.9, 78.2 and 77.1° on the extracted leaves, coreloop 114.8, 126.3 and 113.0°, and the core configuration passes DRC, LVS and extraction (CI run of commit b069249). Met.
   * - M2
     - XSPICE's bridge levels suit no supply of this kit, so the logic in d_cosim would read
       CLK and CMP as unknown.
     - blocks tz_error and function once the logic runs in the channel
     - The bridges into the logic have one threshold at VDDD/2, and those out of it drive
       0 and VDDD with 5 ns edges. The channel bench runs the logic's search in the
       transistor channel through d_cosim at tt, and the code on the TRIM pins sets
       tz_error and function. At ss_cold and ff_hot the same comparator and strobe find
       the code by a successive approximation of single decisions, and
       `make logic-channel` runs the logic there.
     - the channel with the logic in d_cosim at tt, `make logic-channel` at ss_cold and
       ff_hot outside CI
     - The logic found codes 30, 9 and 53 at tt, ss_cold and ff_hot, with tz_error −0.746, −0.866 and 0.788% and function 0.023, 0.337 and 0.159% FS. In the CI run of commit 0fa9a0d the logic found code 30 at tt and the approximation 9 and 53 at the other corners, with tz_error −0.7461, −0.8658 and 0.7878% and function 0.063, 0.147 and 0.164% FS, which now reads the settled level. Met.
   * - M3
     - The OTA-offset ripple and the comparator spread would leave tz_error once the
       logic's own search sets the code.
     - margin
     - The threshold bisection stays, and both 3σ terms stand in tz_error's bounds at their
       budgets.
     - tz_error at every corner
     - tz_error counts both terms at their budgets: −0.746, −0.866 and 0.788% at tt, ss_cold and ff_hot in the CI run of commit b069249. Met.
   * - M4
     - A NAND result latch behind inverters reads "above" whenever the strobe is low, and
       one without a clear can rest balanced in power-down.
     - blocks tz_error, powerdown_current
     - NAND latch driven directly by the StrongARM outputs, cleared while SEARCH is low or
       PD high.
     - comparator rows, channel, powerdown
     - Both comparator offset rows are met, and the power-down current is 2.1, 0.11 and 69.5 nA at tt, ss_cold and ff_hot (CI run of commit b069249). Met.
   * - M5
     - A circuit fault in a block whose parameters the model takes moves the model and the
       transistor check together, so no model row catches it.
     - blocks the planted faults
     - The search segment's switch gates swapped in mertia_fbnet reverse the half-LSB step,
       which the fixed-limit search_step row catches and which moves the model's segment
       parameter from +0.22% to −0.22%.
     - the search_gates_swapped [[fault]]
     - Caught in the CI run of commit b069249 (faults 3 of 3). The patch turns search_step to −0.22, −0.24 and −0.20% and the model's segment parameter to −0.22% at tt.
   * - N1
     - A 5 MΩ rppd leg carries about 0.9 pF to substrate per side and takes about C/6 off Cf,
       which a leg of one or a few instances hides from the loop bench, so a Cf sized for 55°
       gives about 43°.
     - blocks the high range's phase margin
     - Each high-range R0 is eight rppd instances of 1055.7 µm, and Cf of 0.58 pF drawn
       (0.41 pF seen by the loop at tt) is sized with the term counted.
     - pm_differential_high and pm_common_mode_high at codes 0 and 63, every corner
     - pm_differential_high is 105.77, 113.62 and 106.98° and pm_common_mode_high 80.48, 80.79 and 79.82° at tt, ss_cold and ff_hot, the worst of codes 0 and 63 (CI runs of commits 91f5ac3 and e2eeda9), and 102.5 to 119.6° and 77.8 to 82.8° at the nine crossings of `tests/crossed.toml` (`signoff sim tests/crossed.toml loop` on commit e88b04f). Met.
   * - N2
     - Settling after a chopping edge goes with 1/ωn and needs 12 to 17 µs to reach 0.25%,
       and the one-shot spreads 1.8:1 over the crossings, so no one-shot guard time fits a
       25 µs half period.
     - blocks the high range
     - The high range chops at CLK/2, toggled on each rising CLK edge, and its guard time is
       the CLK-high half, 25 µs from the host's clock with a duty of 0.5 (design notes,
       Second range).
     - guard_settling_high, guard_time_high and guard_duty_high at every corner; the guard
       bench at the crossings of `tests/crossed.toml`
     - guard_settling_high is 0.0007, 0.0019 and 0.0002%, guard_time_high 25.001 to 25.002 µs and guard_duty_high 0.4998 to 0.4999 at tt, ss_cold and ff_hot (CI runs of commits 91f5ac3 and e2eeda9). At the nine crossings of `tests/crossed.toml` the guard bench read 0.0002 to 0.0021% (ss_hot_low) with a guard of 25.000 µs, and the clock generator bench in the high range a duty of 0.4999 to 0.5000, a non-overlap of 4.26 to 7.17 ns and the demodulator opening 1.93 to 4.48 ns before the chopper switches (`signoff sim tests/crossed.toml` of guard and clkgen on commit e88b04f). Met.
   * - N3
     - With τf/d of 117 µs at ss_cold the logic's 8 periods a bit leave 3.3% of each trial's
       step, so the code lands high and tz_error reaches about 1.35%.
     - blocks tz_error_high
     - RANGE switches 15 of the filter's 24 pF out, and the switched plates rest at VSS.
     - filter_tau_high (τf at most 30 µs, τf/d at most 60 µs) and tz_error_high at every
       corner
     - filter_tau_high is 20.65, 24.63 and 17.06 µs at tt, ss_cold and ff_hot, so τf/d is at most 49.3 µs, and tz_error_high is 0.799, −0.901 and 0.788% with codes 31 (the logic's own search), 10 and 54 (CI run of commit e2eeda9, whose bounds take the ends of the threshold's bracket; −0.739, −0.841 and −0.735% in the CI run of commit 91f5ac3, with its midpoint). Met.
   * - N4
     - Two ranges' searches at three corners and the range change would take the CI run
       past 200 CPU minutes, over 100 minutes on two cores.
     - blocks CI on a two-core machine
     - Every bench prints its CPU time and `make cost` sums it against 200 CPU minutes. The
       trim logic searches in the channel at tt in the high range, where RANGE joins its
       interface, and every other corner and range takes its code from six single
       decisions. The readings take windows half a CLK period apart, the low range's
       decisions take the step pilot, the threshold bisection takes two decisions a round,
       the LSB comes from the search's own trials, and the comparator's mismatch samples
       leave out the common-mode cases (design notes, Second range).
     - `make cost` in CI, and CI pinned to two cores
     - In the CI runs of commit e2eeda9 `make cost` summed 195.0 CPU minutes on six cores and 180.0 pinned to two cores (`taskset -c 0,1`), under the ceiling of 200, and the two-core run ended in 5616 s (94 minutes), inside 100 minutes, with `.ci/run` exiting 0 in both. On all eight cores the same code summed 216.5 CPU minutes, over the ceiling, and `.ci/run` exited 1 (commit 3b28852, README and doc/ alone changed): the same decks take more CPU time the more cores run at once, and that day they ran about 30% slower per time point than a day earlier. A later eight-core run of commit 9b37478 (a test and docs alone changed) summed 190.9 and exited 0, so the ceiling holds on eight cores only on some runs. Open.
   * - N5
     - One START and DONE with a code per range lets a code through that was never searched,
       or was searched across a range change, with DONE high.
     - blocks function_high
     - START latches RANGE and clears that range's valid flag, a move of RANGE aborts the
       search and keeps the old code, and DONE shows the selected range's flag.
     - the logic bench's cases for a range never searched and for RANGE moved in a search,
       and the range_valid_shared [[fault]]
     - logic_bench reads 0 failures over its 35 cases, and range_valid_shared was caught (CI runs of commits 91f5ac3 and e2eeda9); on a scratch copy that fault counted 11 failed checks in 7 cases. Met.
   * - N6
     - The drawn core was three unwired leaves: no LVS joined them; estimated loads stood
       for wires.
     - part missing
     - One wired cell, listed in both configurations and extracted.
     - the core's LVS, the core_cmc_open [[fault]]
     - Met (CI run of commit d4c30a8).
   * - N7
     - The documents counted VDDA alone in power-down, trimmed once at any temperature, gave
       the outputs no source resistance and left RANGE out of the datasheet's logic ports.
     - misleads the user
     - Both documents corrected.
     - the documents
     - No run checks it.
