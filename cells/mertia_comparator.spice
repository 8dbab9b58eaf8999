* MERTIA trim comparator
.subckt mertia_comparator OUTP OUTN REFP REFN STROBE SEARCH PD CMP VBN VDDA VSS

* enable and strobe gating
* The tails run for the whole search, so each pair's common source has settled when the
* strobe releases the reset and both pairs integrate at their tail currents.
xsrchn search_n SEARCH VDDA VSS sg13g2_inv_1
xen enable search_n PD VDDA VSS sg13g2_nor2_1 ; high only in the search with PD low
xstr strobe_on STROBE enable VDDA VSS sg13g2_and2_1

* input networks
* Every gate sits behind the same series rppd and cap_cmim, so during a decision both
* gates of a pair take the same kick whatever drives them from outside.
xrop OUTP gop VSS rppd w=0.5u l=100u b=9 ; 0.5 MOhm; with 2 pF holds the kick for about 1 us
xron OUTN gon VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xrrp REFP grp VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xrrn REFN grn VSS rppd w=0.5u l=100u b=9 ; matched to the other three inputs
xcop gop VSS cap_cmim w=36.5u l=36.5u ; 2 pF
xcon gon VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs
xcrp grp VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs
xcrn grn VSS cap_cmim w=36.5u l=36.5u ; matched to the other three inputs

* upper pair, gates near VCM + 0.2 V
* Its drains come close to its common source late in the integration. W/L is set so
* that both pairs keep the same strength and a common-mode step between outputs and
* reference cancels.
xmop sidex gop taila VSS sg13_lv_nmos w=92u l=11.1u ng=10 ; 1021 um2 for sigma VT of 0.12 mV; W/L balances the lower pair
xmrp sidey grp taila VSS sg13_lv_nmos w=92u l=11.1u ng=10 ; matched to its partner
* lower pair, gates near VCM - 0.2 V
* The lower pair's gates sit at 0.34 V at ss_cold. Long low-threshold devices in
* weak inversion still leave about 0.15 V across its tail there.
xmon sidey gon tailb VSS sg13_lv_nmos w=128u l=8u ng=16 ; 1024 um2 for sigma VT of 0.12 mV
xmrn sidex grn tailb VSS sg13_lv_nmos w=128u l=8u ng=16 ; matched to its partner

* tails, about 1 uA each from the unit mirror
* Each tail is two stacks of two unit devices. The stack's longer channel keeps the
* lower tail, with about 0.15 V across it at ss_cold, at the same current as the
* upper tail with 0.5 V, so that both pairs keep the same transconductance.
xswa taila enable mira VSS sg13_lv_nmos w=1u l=0.13u ; a few mV drop at 1 uA; off outside the search and in power-down
xswb tailb enable mirb VSS sg13_lv_nmos w=1u l=0.13u ; a few mV drop at 1 uA; off outside the search and in power-down
xta1 mira VBN sta1 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xta2 sta1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xta3 mira VBN sta3 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xta4 sta3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xtb1 mirb VBN stb1 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xtb2 stb1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack
xtb3 mirb VBN stb3 VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, upper half of a stack
xtb4 stb3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit mirror device, lower half of a stack

* latch
* The pairs bring the input to the latch NMOS only about five times larger, so their
* area counts nearly as much as the input pairs'. A decision takes about 0.5 us at 1 uA.
xlnx outx outy sidex VSS sg13_lv_nmos w=16u l=4u ng=2 ; 64 um2 for sigma VT of 0.49 mV, about 0.14 mV at the input
xlny outy outx sidey VSS sg13_lv_nmos w=16u l=4u ng=2 ; matched to its partner
xlpx outx outy VDDA VDDA sg13_lv_pmos w=4u l=2u ; acts late in the decision, so 8 um2 is enough
xlpy outy outx VDDA VDDA sg13_lv_pmos w=4u l=2u ; matched to its partner

* reset to VDDA between strobes
xrsx outx strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; the nodes have microseconds to reset
xrsy outy strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdx sidex strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner
xrdy sidey strobe_on VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; small; matched to its partner

* result latch
* Both latch outputs high between strobes hold the decision, and enable low forces CMP
* low, so the latch never rests balanced. The latch outputs drive the bottom NMOS of each
* stack, whose source and drain stay at VSS in either state. On the top input the gate
* capacitance followed the stored state and moved the trip point by 0.16 mV.
xq CMP cmpb VDDA outx VDDA VSS sg13g2_nand3_1 ; goes high when outx falls, the OUTP side winning
xqb cmpb CMP enable outy VDDA VSS sg13g2_nand3_1 ; same gate and pin as the other side

* wire loads
xw1 sidex VSS cparasitic c=10f
xw2 sidey VSS cparasitic c=10f
xw3 outx VSS cparasitic c=5f
xw4 outy VSS cparasitic c=5f
xw5 strobe_on VSS cparasitic c=10f
xw6 enable VSS cparasitic c=10f
.ends mertia_comparator
