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
xmop sidex gop taila VSS sg13_lv_nmos w=40u l=6.4u ng=5 ; 256 um2 keeps sigma VT near 0.25 mV
xmrp sidey grp taila VSS sg13_lv_nmos w=40u l=6.4u ng=5 ; matched to its partner
* lower pair, gates near VCM - 0.2 V
* The lower pair's gates sit at 0.34 V at ss_cold. Long low-threshold devices in
* weak inversion still leave about 0.15 V across its tail there.
xmon sidey gon tailb VSS sg13_lv_nmos w=64u l=4u ng=8 ; 256 um2 keeps sigma VT near 0.25 mV
xmrn sidex grn tailb VSS sg13_lv_nmos w=64u l=4u ng=8 ; matched to its partner

* tails, about 1 uA each from the unit mirror
* Each tail is two stacks of two unit devices. The stack's longer channel keeps the
* lower tail, with about 0.15 V across it at ss_cold, at the same current as the
* upper tail with 0.5 V, so that both pairs keep the same transconductance.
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
xlnx outx outy sidex VSS sg13_lv_nmos w=4u l=1u ; 4 um2; fast regeneration, its offset reaches the input divided by about 5
xlny outy outx sidey VSS sg13_lv_nmos w=4u l=1u ; matched to its partner
xlpx outx outy VDDA VDDA sg13_lv_pmos w=2u l=1u ; acts late in the decision, so 2 um2 is enough
xlpy outy outx VDDA VDDA sg13_lv_pmos w=2u l=1u ; matched to its partner

* reset to VDDA between strobes
xrsx outx strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; nodes of about 100 fF have microseconds to reset
xrsy outy strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdx sidex strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdy sidey strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner

* result latch
* SEARCH low clears it, so it never rests in its balanced state, where it draws about
* 25 uA through both gates.
xsx setx outx VDDA VSS sg13g2_inv_1 ; high once the OUTP side wins
xsy sety outy VDDA VSS sg13g2_inv_1 ; equal load on the other output
xq CMP sety search_n cmpb VDDA VSS sg13g2_nor3_1 ; holds the decision between strobes, low outside the search
xqb cmpb setx CMP VDDA VSS sg13g2_nor2_1 ; holds the decision between strobes

* wire loads
xw1 sidex VSS cparasitic c=10f
xw2 sidey VSS cparasitic c=10f
xw3 outx VSS cparasitic c=5f
xw4 outy VSS cparasitic c=5f
xw5 strobe_on VSS cparasitic c=10f
.ends mertia_comparator
