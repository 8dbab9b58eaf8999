* MERTIA trim comparator
.subckt mertia_comparator OUTP OUTN REFP REFN STROBE SEARCH CMP VBN VDDA VSS

* strobe gating
* The tails run for the whole search, so each pair's common source has settled when the
* strobe releases the reset and both pairs integrate at their tail currents.
xsrchn search_n SEARCH VDDA VSS sg13g2_inv_1 ; clears the result latch outside the search
xsrch search_on search_n VDDA VSS sg13g2_inv_1 ; turns the tails on for the search
xstr strobe_on STROBE SEARCH VDDA VSS sg13g2_and2_1 ; the latch evaluates only while SEARCH is high

* input networks
* Every gate sits behind the same series rppd and cap_cmim, so during a decision both
* gates of a pair take the same kick whatever drives them from outside.
xrop OUTP gop VSS rppd w=0.5u l=100u b=9 ; 0.5 MOhm; with 2 pF holds the kick for about 1 us
xron OUTN gon VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xrrp REFP grp VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xrrn REFN grn VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xcop gop VSS cap_cmim w=36.5u l=36.5u ; 2 pF, several times the input gate capacitance
xcon gon VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs
xcrp grp VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs
xcrn grn VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs

* upper pair, gates near VCM + 0.2 V
* The upper pair's drains come within about 0.15 V of its common source late in the
* integration, which costs it some gain. A narrower, longer device runs it closer to
* moderate inversion and lowers its gm/I by the same few percent, so both pairs keep
* equal strength and a common-mode step between outputs and reference cancels.
xmop sidex gop taila VSS sg13_lv_nmos w=40u l=6.4u ng=5 ; 256 um2 for sigma VT of 0.24 mV; W/L balances the lower pair
xmrp sidey grp taila VSS sg13_lv_nmos w=40u l=6.4u ng=5 ; matched to its partner
* lower pair, gates near VCM - 0.2 V
* The lower pair's gates sit at 0.34 V at ss_cold. Wide long devices in weak inversion
* need only 0.2 V there and leave about 0.15 V across the tail.
xmon sidey gon tailb VSS sg13_lv_nmos w=64u l=4u ng=8 ; 256 um2 for sigma VT of 0.24 mV; wide for a low gate-source voltage
xmrn sidex grn tailb VSS sg13_lv_nmos w=64u l=4u ng=8 ; matched to its partner

* tails, about 1 uA each from the unit mirror
* Each tail is two stacks of two unit devices. The longer channel of a stack makes its
* current depend less on the voltage across it, which at ss_cold is about 0.15 V for
* the lower tail and 0.5 V for the upper one.
xswa taila search_on mira VSS sg13_lv_nmos w=1u l=0.13u ; a few mV drop at 1 uA; off outside the search
xswb tailb search_on mirb VSS sg13_lv_nmos w=1u l=0.13u ; a few mV drop at 1 uA; off outside the search
xta1 mira VBN sta1 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xta2 sta1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xta3 mira VBN sta3 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xta4 sta3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xtb1 mirb VBN stb1 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xtb2 stb1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xtb3 mirb VBN stb3 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xtb4 stb3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack

* latch
xlnx outx outy sidex VSS sg13_lv_nmos w=8u l=2u ; 16 um2; its offset reaches the input divided by about 5
xlny outy outx sidey VSS sg13_lv_nmos w=8u l=2u ; matched to its partner
xlpx outx outy VDDA VDDA sg13_lv_pmos w=2u l=1u ; acts late; its offset reaches the input divided by about 150
xlpy outy outx VDDA VDDA sg13_lv_pmos w=2u l=1u ; matched to its partner

* reset to VDDA between strobes
xrsx outx strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; nodes of about 100 fF reset within 10 ns
xrsy outy strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdx sidex strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdy sidey strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner

* result latch
* SEARCH low clears it, so it never rests in its balanced state; a latch that starts
* balanced draws about 25 uA through both gates.
xsx setx outx VDDA VSS sg13g2_inv_1 ; high once the OUTP side wins
xsy sety outy VDDA VSS sg13g2_inv_1 ; equal load on the other output
xq CMP sety search_n cmpb VDDA VSS sg13g2_nor3_1 ; holds the decision between strobes, low outside the search
xqb cmpb setx CMP VDDA VSS sg13g2_nor2_1 ; holds the decision between strobes

* wire loads
xw1 sidex VSS cparasitic c=10f ; route between the two pairs and the latch
xw2 sidey VSS cparasitic c=10f ; route between the two pairs and the latch
xw3 outx VSS cparasitic c=5f ; short route to the result latch
xw4 outy VSS cparasitic c=5f ; short route to the result latch
xw5 strobe_on VSS cparasitic c=10f ; strobe route to four reset switches
.ends mertia_comparator
