* MERTIA integrator step pilot

* The guard-time one-shot trips 4 to 6 us after every CLK edge on logic nodes that hold
* less charge than the default chgtol, so the truncation-error control cannot see the
* trip coming and a long step across it stops ngspice. A long step into a CLK edge can
* also leave a state from which no step after the edge converges. A 1.4 MHz tone on a
* 1 pF capacitor of its own, gated on from 1 us before each edge to 0.5 us after it and
* again from 2.5 to 7.5 us after it, holds the step near 20 ns there, and the integrator
* strides up to the deck's maximum step elsewhere. The gates ramp over 0.5 us, so their
* own breakpoints cut the step no shorter than 50 ns.
.option chgtol=1e-14

* gates, a half period apart from the first rising edge at 25 us
vpilotedge pilotedge 0 pulse(0 1 23.5u 0.5u 0.5u 1u 25u)
vpilotguard pilotguard 0 pulse(0 1 27.5u 0.5u 0.5u 4u 25u)

* gated tone
bpilot pilot 0 v = (v(pilotedge) + v(pilotguard)) * sin(2 * pi * 1.4meg * time)
cpilot pilot 0 1p

* toggle pilot
* In the high range the chopping state's flip-flop flips a few ns after each rising CLK
* edge. A 50 MHz tone, scaled by the RANGE pin's voltage and by a Gaussian window of 20 ns
* centred 10 ns after each rising edge, holds the step near 1 ns across the flip. The
* window is computed from time, because the breakpoints of a gating source that close to
* the edge stopped ngspice in both ranges.
bpilotflip pilotf 0 v = v(range) * exp(-((time - 25u - 50u * floor(time / 50u) - 10n) / 20n) ^ 2) * sin(2 * pi * 50meg * time)
cpilotflip pilotf 0 1p
