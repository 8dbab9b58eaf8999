* MERTIA feedback network and demodulator

.subckt mertia_fbnet VGP VGN OTAP OTAN DMP DMN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH RANGE DPH1 DPH1B DPH2 DPH2B VDDD VSS

* trim drivers
* Each bit drives a bypass switch (low bit) and a matched series switch in its segment (high bit).
* Exactly one switch of each pair conducts, so a step adds its segment whatever the on-resistance.
XDRVB5 trimb5 TRIM5 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT5 trimt5 trimb5 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVB4 trimb4 TRIM4 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT4 trimt4 trimb4 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVB3 trimb3 TRIM3 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT3 trimt3 trimb3 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVB2 trimb2 TRIM2 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT2 trimt2 trimb2 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVB1 trimb1 TRIM1 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT1 trimt1 trimb1 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVB0 trimb0 TRIM0 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVT0 trimt0 trimb0 VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only
XDRVSB searchb SEARCH VDDD VSS sg13g2_inv_1 ; input buffer, gate load of two switches only
XDRVST searcht searchb VDDD VSS sg13g2_inv_1 ; true phase, gate load of two switches only

* side a, VGN to OTAP
XRAH VGN ah VSS rppd w=1u l=4.01u b=0 ; half LSB, 1.1k with its contacts
XMAHS ah searchb a0 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, 1.2k at ss_cold, L=0.5u gives the least area per ohm near VCM
XMAHB VGN searcht a0 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched to its series switch
XRA0 a0 a0r VSS rppd w=1u l=8.29u b=0 ; bit 0, 2.2k
XMA0S a0r trimt0 a1 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA0B a0 trimb0 a1 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA1 a1 a1r VSS rppd w=1u l=16.853u b=0 ; bit 1, 4.4k
XMA1S a1r trimt1 a2 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA1B a1 trimb1 a2 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA2 a2 a2r VSS rppd w=1u l=33.978u b=0 ; bit 2, 8.8k
XMA2S a2r trimt2 a3 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA2B a2 trimb2 a3 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA3 a3 a3r VSS rppd w=1u l=68.229u b=0 ; bit 3, 17.6k
XMA3S a3r trimt3 a4 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA3B a3 trimb3 a4 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA4 a4 a4r VSS rppd w=1u l=136.73u b=0 ; bit 4, 35.2k
XMA4S a4r trimt4 a5 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA4B a4 trimb4 a5 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA5 a5 a5r VSS rppd w=1u l=273.74u b=0 ; bit 5, 70.4k
XMA5S a5r trimt5 a6 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMA5B a5 trimb5 a6 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRA01 a6 a61 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0 = 429k, narrow for less substrate capacitance
XRA02 a61 a62 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XRA03 a62 a63 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XRA04 a63 OTAP VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XCFA VGN OTAP cap_cmim w=30.5u l=30.5u ; 1.4 pF, tau 0.7 us with Rf
XWA5 a5 VSS cparasitic c=5f ; trim wiring
XWA6 a6 VSS cparasitic c=10f ; trim to R0 wiring
XWA61 a61 VSS cparasitic c=10f ; R0 meander wiring
XWA62 a62 VSS cparasitic c=10f ; R0 meander wiring
XWA63 a63 VSS cparasitic c=10f ; R0 meander wiring

* side b, VGP to OTAN
XRBH VGP bh VSS rppd w=1u l=4.01u b=0 ; half LSB, 1.1k with its contacts
XMBHS bh searchb b0 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, 1.2k at ss_cold, L=0.5u gives the least area per ohm near VCM
XMBHB VGP searcht b0 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched to its series switch
XRB0 b0 b0r VSS rppd w=1u l=8.29u b=0 ; bit 0, 2.2k
XMB0S b0r trimt0 b1 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB0B b0 trimb0 b1 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB1 b1 b1r VSS rppd w=1u l=16.853u b=0 ; bit 1, 4.4k
XMB1S b1r trimt1 b2 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB1B b1 trimb1 b2 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB2 b2 b2r VSS rppd w=1u l=33.978u b=0 ; bit 2, 8.8k
XMB2S b2r trimt2 b3 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB2B b2 trimb2 b3 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB3 b3 b3r VSS rppd w=1u l=68.229u b=0 ; bit 3, 17.6k
XMB3S b3r trimt3 b4 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB3B b3 trimb3 b4 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB4 b4 b4r VSS rppd w=1u l=136.73u b=0 ; bit 4, 35.2k
XMB4S b4r trimt4 b5 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB4B b4 trimb4 b5 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB5 b5 b5r VSS rppd w=1u l=273.74u b=0 ; bit 5, 70.4k
XMB5S b5r trimt5 b6 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, matched pair
XMB5B b5 trimb5 b6 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched pair
XRB01 b6 b61 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0 = 429k, narrow for less substrate capacitance
XRB02 b61 b62 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XRB03 b62 b63 VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XRB04 b63 OTAN VSS rppd w=0.5u l=210.93u b=0 ; quarter of R0
XCFB VGP OTAN cap_cmim w=30.5u l=30.5u ; 1.4 pF, tau 0.7 us with Rf
XWB5 b5 VSS cparasitic c=5f ; trim wiring
XWB6 b6 VSS cparasitic c=10f ; trim to R0 wiring
XWB61 b61 VSS cparasitic c=10f ; R0 meander wiring
XWB62 b62 VSS cparasitic c=10f ; R0 meander wiring
XWB63 b63 VSS cparasitic c=10f ; R0 meander wiring

* output demodulator
* In power-down the full supply sits across every open gate, so the PMOS is of medium length, which
* leaks least for its on-conductance near VCM.
XMD1PN OTAP DPH1 DMP VSS sg13_lv_nmos w=1u l=0.25u ; phase 1 straight, a few 10k against the 1M filter leg
XMD1PP OTAP DPH1B DMP VDDD sg13_lv_pmos w=2u l=0.5u ; phase 1 straight, L=0.5u leaks little for its on-conductance
XMD1NN OTAN DPH1 DMN VSS sg13_lv_nmos w=1u l=0.25u ; phase 1 straight, same as the OTAP side
XMD1NP OTAN DPH1B DMN VDDD sg13_lv_pmos w=2u l=0.5u ; phase 1 straight, same as the OTAP side
XMD2PN OTAP DPH2 DMN VSS sg13_lv_nmos w=1u l=0.25u ; phase 2 crossed, same as phase 1
XMD2PP OTAP DPH2B DMN VDDD sg13_lv_pmos w=2u l=0.5u ; phase 2 crossed, same as phase 1
XMD2NN OTAN DPH2 DMP VSS sg13_lv_nmos w=1u l=0.25u ; phase 2 crossed, same as phase 1
XMD2NP OTAN DPH2B DMP VDDD sg13_lv_pmos w=2u l=0.5u ; phase 2 crossed, same as phase 1
XWDP DMP VSS cparasitic c=10f ; route to the filter
XWDN DMN VSS cparasitic c=10f ; route to the filter

.ends mertia_fbnet
