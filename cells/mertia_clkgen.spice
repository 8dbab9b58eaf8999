* MERTIA clock generator
.subckt mertia_clkgen VDDD VSS CLK PD PH1 PH1B PH2 PH2B DPH1 DPH1B DPH2 DPH2B

* input buffer
xclkb clkb CLK VDDD VSS sg13g2_inv_1 ; minimum load on the 1 kOhm host line
xclka clka clkb VDDD VSS sg13g2_inv_1 ; drives one gate

* channel enables, low in power-down
xen1 en1 clkb PD VDDD VSS sg13g2_nor2_1 ; high while CLK is high; drives the first one-shot
xen2 en2 clka PD VDDD VSS sg13g2_nor2_1 ; high while CLK is low; drives the second one-shot and ends phase 1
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
xp1 p1 phase1_stop ph2late VDDD VSS sg13g2_nor2_1 ; phase 1 while CLK is high or PD is high; drives one inverter
xp2 p2 phase2_stop ph1late VDDD VSS sg13g2_nor2_1 ; phase 2 while CLK is low; drives one inverter
xrd1 PH1 ph1late VSS rppd w=0.5u l=40u b=3 ; 80 kOhm; with 56 fF gives 4 to 7 ns of non-overlap
xcd1 ph1late VSS cap_cmim w=6.1u l=6.1u ; 56 fF delay capacitor
xrd2 PH2 ph2late VSS rppd w=0.5u l=40u b=3 ; matched to the phase 1 delay
xcd2 ph2late VSS cap_cmim w=6.1u l=6.1u ; matched to the phase 1 delay
xb1b PH1B p1 VDDD VSS sg13g2_inv_1 ; drives the chopper's PMOS gates, about 100 fF
xb1 PH1 PH1B VDDD VSS sg13g2_inv_1 ; drives the chopper's NMOS gates, about 100 fF
xb2b PH2B p2 VDDD VSS sg13g2_inv_1 ; drives the chopper's PMOS gates, about 100 fF
xb2 PH2 PH2B VDDD VSS sg13g2_inv_1 ; drives the chopper's NMOS gates, about 100 fF

* guard-time supply and trip reference
* The divider runs from ACTIVE, and the comparators' tails and loads take their
* gates from its tap, so in power-down nothing in the one-shots carries current.
* The comparators' mirrors stay on VDDD: each output then rests high in
* power-down and does not pass through the tripped state when PD falls, which
* had opened the demodulator for 160 ns after a release with CLK high.
xactive active PD VDDD VSS sg13g2_inv_1 ; supplies the divider, 0.6 uA
xrtop active ref VSS rppd w=0.5u l=100u b=19 ; 1.0 MOhm; the trip sits at half the supply whatever the corner
xrbot ref VSS VSS rppd w=0.5u l=100u b=19 ; matched to the upper half

* guard-time one-shot, phase 1
* The resistor is fed from the enable, so both of its ends sit at VSS while the
* channel is idle or powered down and it carries no static current. The timing
* capacitor is a thick-oxide varactor in accumulation, whose corner spread is about
* half that of cap_cmim and which leaks no gate current. Its well sits at VSS
* because the kit's well diode model fails above 52 C with the well biased positive.
xr1 en1 x1 VSS rppd w=0.5u l=94u b=39 ; 1.95 MOhm; with 3.5 pF and a trip at half the supply centres tg near 5 us
xc1a bank1 VSS bank1 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; 0.7 pF, the largest size the kit's model takes
xc1b bank1 VSS bank1 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; 0.7 pF, the largest size the kit's model takes
xc1c bank1 VSS bank1 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; 0.7 pF, the largest size the kit's model takes
xc1d bank1 VSS bank1 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; 0.7 pF, the largest size the kit's model takes
xc1e bank1 VSS bank1 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; 0.7 pF, the largest size the kit's model takes
xrst1 x1 en1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties 3.5 pF well within a half period
* Keep the varactors behind 1 kOhm. Tied straight to x1 and x2, they made ngspice
* crawl at 1 ps steps with the clock idle at ff_hot; the 3.5 ns it adds is negligible.
xbank1 x1 bank1 VSS rppd w=0.5u l=2u b=0 ; about 1 kOhm
xm1a out1 x1 tail1 VSS sg13_lv_nmos w=2u l=2u ; long pair keeps its threshold low at VDDD/2
xm1b diode1 ref tail1 VSS sg13_lv_nmos w=2u l=2u ; matched to the timing side
xl1a out1 diode1 VDDD VDDD sg13_lv_pmos w=1u l=2u ; mirror; out1 stays high until x1 passes ref
xl1b diode1 diode1 VDDD VDDD sg13_lv_pmos w=1u l=2u ; mirror diode on the reference side
xt1 tail1 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ; tail of about 0.3 uA at tt, off in power-down
xs1 sense1 out1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ; second stage gives a full swing
xk1 sense1 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ; load of about 0.3 uA at tt, off in power-down
xh1 sense1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; holds sense1 low in power-down
xy1 y1 sense1 VDDD VSS sg13g2_inv_1 ; y1 falls when the guard time ends
xo1 DPH1 en1b y1 VDDD VSS sg13g2_nor2_1 ; turns the demodulator's phase 1 on tg after CLK rises
xo1b DPH1B DPH1 VDDD VSS sg13g2_inv_1 ; drives the demodulator's PMOS gates, about 100 fF

* guard-time one-shot, phase 2
xr2 en2 x2 VSS rppd w=0.5u l=94u b=39 ; matched to the phase 1 resistor
xc2a bank2 VSS bank2 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; matched to phase 1
xc2b bank2 VSS bank2 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; matched to phase 1
xc2c bank2 VSS bank2 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; matched to phase 1
xc2d bank2 VSS bank2 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; matched to phase 1
xc2e bank2 VSS bank2 VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10 ; matched to phase 1
xrst2 x2 en2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; empties 3.5 pF well within a half period
xbank2 x2 bank2 VSS rppd w=0.5u l=2u b=0 ; matched to phase 1
xm2a out2 x2 tail2 VSS sg13_lv_nmos w=2u l=2u ; matched to phase 1
xm2b diode2 ref tail2 VSS sg13_lv_nmos w=2u l=2u ; matched to phase 1
xl2a out2 diode2 VDDD VDDD sg13_lv_pmos w=1u l=2u ; matched to phase 1
xl2b diode2 diode2 VDDD VDDD sg13_lv_pmos w=1u l=2u ; matched to phase 1
xt2 tail2 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ; matched to phase 1
xs2 sense2 out2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ; matched to phase 1
xk2 sense2 ref VSS VSS sg13_lv_nmos w=0.15u l=10u ; matched to phase 1
xh2 sense2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; holds sense2 low in power-down
xy2 y2 sense2 VDDD VSS sg13g2_inv_1 ; y2 falls when the guard time ends
xo2 DPH2 en2b y2 VDDD VSS sg13g2_nor2_1 ; turns the demodulator's phase 2 on tg after CLK falls
xo2b DPH2B DPH2 VDDD VSS sg13g2_inv_1 ; drives the demodulator's PMOS gates, about 100 fF

* wire loads
xw1 x1 VSS cparasitic c=20f ; route from the timing capacitor
xw2 x2 VSS cparasitic c=20f ; route from the timing capacitor
xw3 en1 VSS cparasitic c=10f ; route to the timing resistor
xw4 en2 VSS cparasitic c=10f ; route to the timing resistor
xw5 clka VSS cparasitic c=5f ; short local route
xw6 ref VSS cparasitic c=20f ; route to both comparators
xw7 active VSS cparasitic c=20f ; route to the divider
.ends mertia_clkgen
