* MERTIA clock generator
.subckt mertia_clkgen VDDD VSS CLK PD RANGE PH1 PH1B PH2 PH2B DPH1 DPH1B DPH2 DPH2B

* input buffer
xclkb clkb CLK VDDD VSS sg13g2_inv_1 ; minimum load on the 1 kOhm host line
xclka clka clkb VDDD VSS sg13g2_inv_1 ; drives the selector and the flip-flop's clock

* chopping state
* RANGE low: the state is CLK. RANGE high: the flip-flop toggles on each rising CLK edge.
xrangeb rangeb RANGE VDDD VSS sg13g2_inv_1 ; drives two gates
xreset reset_b PD VDDD VSS sg13g2_inv_1 ; holds the flip-flop in reset in power-down
* The flip-flop's D is its own Q_N. Behind only two inverters, a host edge of 1 us
* reached its clock in about 5 ns at ss_cold, and Q_N changed just as the flip-flop's
* own clock inverters finished switching. An AND gate sharpens that edge.
xclockff clock_ff clka RANGE VDDD VSS sg13g2_and2_1 ; sharpens the flip-flop's clock, and stops it in the low range
xtoggle toggle_q toggle clock_ff toggle reset_b VDDD VSS sg13g2_dfrbp_1 ; the state is Q_N, high after reset like phase 1
xchopb chopb clka rangeb toggle RANGE VDDD VSS sg13g2_a22oi_1 ; selects CLK or the flip-flop
xchop chop chopb VDDD VSS sg13g2_inv_1 ; drives one gate
xrclk clock_high rangeb clkb VDDD VSS sg13g2_nor2_1 ; high while RANGE and CLK are high; holds the demodulator open

* channel enables, low in power-down
* PD itself drives them too, so that they fall at once when power-down begins.
xen1 en1 chopb PD VDDD VSS sg13g2_nor2_1 ; high in chopping state 1; drives the first one-shot
xen2 en2 chop PD VDDD VSS sg13g2_nor2_1 ; high in chopping state 2; drives the second one-shot and ends phase 1
xen1b en1b en1 VDDD VSS sg13g2_inv_1 ; drives a small reset switch and one gate
xen2b en2b en2 VDDD VSS sg13g2_inv_1 ; drives a small reset switch, one gate and the phase 2 delay

* non-overlapping chopper phases
* Each phase waits for the other one's output to be seen low through an rppd and
* cap_cmim delay; this gives a few ns of gap without the leakage of delay cells.
* Both phases take their enables through one more rppd and cap_cmim delay, so the
* chopper switches over 1 ns after the demodulator has opened; the gap between the
* phases does not change because each still waits for the other.
xrs1 en2 phase1_stop VSS rppd w=0.5u l=20u b=1 ; 40 kOhm; with 56 fF delays the chopper by about 1 ns
xcs1 phase1_stop VSS cap_cmim w=6.1u l=6.1u ; 56 fF, same as the gap delay
xrs2 en2b phase2_stop VSS rppd w=0.5u l=20u b=1 ; matched to the phase 1 enable delay
xcs2 phase2_stop VSS cap_cmim w=6.1u l=6.1u ; matched to the phase 1 enable delay
xp1 p1 phase1_stop ph2late VDDD VSS sg13g2_nor2_1 ; phase 1 in chopping state 1 or while PD is high; drives one inverter
xp2 p2 phase2_stop ph1late VDDD VSS sg13g2_nor2_1 ; phase 2 in chopping state 2; drives one inverter
xrd1 PH1 ph1late VSS rppd w=0.5u l=40u b=3 ; 80 kOhm; with 56 fF gives 4 to 7 ns of non-overlap
xcd1 ph1late VSS cap_cmim w=6.1u l=6.1u ; 56 fF delay capacitor
xrd2 PH2 ph2late VSS rppd w=0.5u l=40u b=3 ; matched to the phase 1 delay
xcd2 ph2late VSS cap_cmim w=6.1u l=6.1u ; matched to the phase 1 delay
xb1b PH1B p1 VDDD VSS sg13g2_inv_1 ; drives the chopper's PMOS gates, about 100 fF
xb1 PH1 PH1B VDDD VSS sg13g2_inv_1 ; drives the chopper's NMOS gates, about 100 fF
xb2b PH2B p2 VDDD VSS sg13g2_inv_1 ; drives the chopper's PMOS gates, about 100 fF
xb2 PH2 PH2B VDDD VSS sg13g2_inv_1 ; drives the chopper's NMOS gates, about 100 fF

* guard-time one-shot, phase 1
* The resistor is fed from the enable, so both of its ends sit at VSS while the
* channel is idle or powered down and it carries no static current.
xr1 en1 x1 VSS rppd w=0.5u l=100u b=39 ; 2.0 MOhm; with 3 pF sets tg near 4.9 us at tt, same kind as Rf
xc1 x1 VSS cap_cmim w=44.7u l=44.7u ; 3.0 pF; same kind as Cf so tg tracks Rf*Cf
xrst1 x1 en1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties 3 pF well within a half period
* The threshold inverter has a weak long NMOS and a stronger PMOS: its threshold
* moves lower at ss_cold and higher at ff_hot, which offsets part of the RC spread
* and limits its crowbar current to about 1 uA while x1 ramps. No positive feedback
* speeds the trip: a snap switch around the inverter stalled the simulator at the trip.
xtp1 y1 x1 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ; sets the threshold near VDDD/2
xtn1 y1 x1 VSS VSS sg13_lv_nmos w=0.15u l=6u ; weak, limits the crowbar current
xo1 DPH1 en1b y1 clock_high VDDD VSS sg13g2_nor3_1 ; turns the demodulator's phase 1 on tg after CLK rises, or as CLK falls in the high range
xo1b DPH1B DPH1 VDDD VSS sg13g2_inv_1 ; drives the demodulator's PMOS gates, about 100 fF

* guard-time one-shot, phase 2
xr2 en2 x2 VSS rppd w=0.5u l=100u b=39 ; matched to the phase 1 resistor
xc2 x2 VSS cap_cmim w=44.7u l=44.7u ; matched to the phase 1 capacitor
xrst2 x2 en2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties 3 pF well within a half period
xtp2 y2 x2 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ; matched to the phase 1 threshold
xtn2 y2 x2 VSS VSS sg13_lv_nmos w=0.15u l=6u ; matched to the phase 1 threshold
xo2 DPH2 en2b y2 clock_high VDDD VSS sg13g2_nor3_1 ; turns the demodulator's phase 2 on tg after CLK falls, or as CLK falls in the high range
xo2b DPH2B DPH2 VDDD VSS sg13g2_inv_1 ; drives the demodulator's PMOS gates, about 100 fF

* wire loads
xw1 x1 VSS cparasitic c=20f ; route from the timing capacitor
xw2 x2 VSS cparasitic c=20f ; route from the timing capacitor
xw3 en1 VSS cparasitic c=10f ; route to the timing resistor
xw4 en2 VSS cparasitic c=10f ; route to the timing resistor
xw5 clka VSS cparasitic c=5f ; short local route
xw7 clock_high VSS cparasitic c=5f ; route to both demodulator gates
.ends mertia_clkgen
