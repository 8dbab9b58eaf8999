Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan
alone. The reviewers worked concrete cases by hand from the kit's numbers and reported only
faults they could show. A second review of the plan added the cases R1 to R5. The table keeps
each failing case, its severity, the fix and the test or run that covers it, with the result of
that run on the current schematic. Figures name the run that made them, and every figure comes
from the schematic (no block is drawn yet).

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
     - tz_error 0.82% at tt and 0.86% at ff_hot. The comparator trips within 0.06% of the ideal point, and the filtered ripple at 0.40 µA is 0.011% at tt. Not measured at ss_cold, where the step run stops in ngspice (pending).
   * - F2
     - The same sawtooth keeps the instantaneous output outside 1% of final at 0.25 µA at
       ff_hot, and stretches settling at ss_cold.
     - blocks wake_up, function
     - Guard-time demodulation (F1). The wake bench reads the instantaneous filtered output.
     - wake and channel at every corner
     - wake_up 307 and 245 µs at tt and ff_hot. The run at ss_cold stops in ngspice (pending). function 0.007% FS at tt and 0.18% at ff_hot, not measured at ss_cold (pending).
   * - F3
     - The span was centred on 500 kΩ and the settling loss grows with the code, so code 63
       misses 1.02 MΩ at ff_hot while code 0 wastes span at ss_cold.
     - blocks trim_span_high
     - With the guard time the loss is small. R0 is 429 kΩ and RLSB 2.2 kΩ per side, chosen
       to balance the two span margins over the switch resistance.
     - span at every corner, with the loop running at the code in question
     - Code 0 gives 0.868, 0.948 and 0.789 MΩ and code 63 gives 1.146, 1.258 and 1.042 MΩ at tt, ss_cold and ff_hot. Met.
   * - F4
     - Trim switches at the virtual-ground end add 4 to 15 pF per side and cut the
       differential phase margin to 51 to 57°.
     - blocks pm_differential
     - Switch capacitance counted, switches kept small (paired series and bypass NMOS of
       8 µm/0.5 µm, about 0.5 pF per side), loop measured at codes 0 and 63.
     - loop at every corner, both codes
     - pm_dm_deg 108, 129 and 106° at tt, ss_cold and ff_hot, worst of the two codes. The trim switches add about 0.5 pF per side. Met.
   * - F5
     - At the strobe REFP, a bare gate behind 10 kΩ, dips far more than OUTP on the filter's
       capacitance, and the search runs to code 0.
     - blocks tz_error
     - All four comparator inputs sit behind matched local rppd and cap_cmim networks. The
       comparator bench uses the filter's network on OUTP/OUTN and 10 kΩ on REFP/REFN.
     - comparator, channel
     - The comparator bench reads 0.0005, 0.014 and −0.015 mV at tt, ss_cold and ff_hot, and the channel finds the trip point within 0.06% of 0.400 V at tt and ff_hot. Met where measured.
   * - F6
     - Each input pair was driven 0.4 V apart, so only one device per pair conducts and the
       common-mode difference between outputs and reference enters the decision.
     - margin on comparator_offset, risk to tz_error
     - Pairs grouped as (OUTP, REFP) and (OUTN, REFN), each with its own tail, balanced at
       the trip point.
     - comparator_offset (30 samples)
     - comparator_offset sigma 0.862 mV over 30 samples against 0.8 mV. Missed and pending.
   * - F7
     - With the outputs pulled to VSS through the OTA in power-down, the NMOS input pair is
       off at release and nothing raises the input common mode.
     - blocks wake_up
     - Power-down opens the demodulator, pulls only OUTP/OUTN low at the filter, and holds the
       OTA outputs and virtual grounds at VDDA.
     - wake at every corner from the power-down state; startup releases the OTA from either
       rail
     - The wake bench starts from the power-down state and meets its row at tt and ff_hot; its run at ss_cold stops in ngspice. The OTA released from either rail and after a supply ramp settles within 3.5 to 4.3 mV of VCM. Met.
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
     - CI wall time, recorded in the README
     - The whole CI run took 16 minutes of wall time on 8 cores.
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
     - 68.9 nA at ff_hot, 1.8 nA at tt and 0.3 nA at ss_cold. Met.
   * - F12
     - The demodulated OTA offset leaves a triangle of about ±0.17·Vos on the filter with its
       peak at the chopping edges, where the strobe falls.
     - margin on tz_error
     - Guard-time demodulation holds the filter at the edges. The channel bench measures the
       comparator's trip point in the channel, ripple included.
     - channel
     - The filtered ripple at 0.40 µA is 0.011% at tt and 0.015% at ff_hot, and the trip point lies within 0.06% of the ideal. Met where measured.
   * - R1
     - The tz_error row left out the comparator's offset and most of the quantisation error,
       because one nominal search leaves a chance residue.
     - blocks tz_error
     - The channel bench finds the comparator's trip point at the searched code by bisection
       and reports the worst error over every residue (one LSB below the threshold, plus the
       search segment) widened by the comparator's 3σ offset at the project's budget of
       0.5 mV, which the comparator_budget row holds.
     - channel at every corner; comparator_budget
     - tz_error 0.82% at tt and 0.86% at ff_hot with the comparator at its 0.8 mV limit. Not measured at ss_cold (pending).
   * - R2
     - The comparator's pairs are unequal at 0.74 V and 0.34 V in ss_cold, so an output
       common-mode shift becomes gain error.
     - margin on tz_error
     - NMOS pairs on equal current-source tails that run for the whole search. The upper pair is narrower and longer than the lower one, so both have the same gm/I at the trip point and still work at a 0.34 V gate in ss_cold.
     - comparator_common_mode row (output common mode moved ±10 mV)
     - The trip point moves at most 0.032, 0.232 and 0.205 mV at tt, ss_cold and ff_hot. Met.
   * - R3
     - After a supply ramp with PD low the OTA can stay latched with its outputs at VSS, and
       no figure shows it.
     - blocks function
     - A detector in the OTA pulls the virtual grounds up whenever both are low, whatever PD
       is. The startup bench reports the OTA's output common mode after the ramp and after a
       release from either rail.
     - ota_restart_ramp, ota_restart_low and ota_restart_high rows
     - 3.8, 3.5 and 4.3 mV at tt, ss_cold and ff_hot for all three cases. Met.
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
     - The absolute mean plus 3σ is 12.8 pA over the 27 of 30 samples that ran at the 50.1% duty limit, against 50 pA. Three samples stop in ngspice, so the row is pending.
