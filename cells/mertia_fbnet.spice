* MERTIA feedback network and demodulator

.subckt mertia_fbnet VGP VGN OTAP OTAN DMP DMN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH RANGE DPH1 DPH1B DPH2 DPH2B VDDD VSS

* trim drivers
* Each bit drives a bypass switch (low bit) and a matched series switch in its segment (high bit), in both legs.
* Exactly one switch of each pair conducts, so a step adds its segment whatever the on-resistance.
XDRVB5 trimb5 TRIM5 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT5 trimt5 trimb5 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVB4 trimb4 TRIM4 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT4 trimt4 trimb4 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVB3 trimb3 TRIM3 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT3 trimt3 trimb3 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVB2 trimb2 TRIM2 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT2 trimt2 trimb2 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVB1 trimb1 TRIM1 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT1 trimt1 trimb1 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVB0 trimb0 TRIM0 VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVT0 trimt0 trimb0 VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only
XDRVSB searchb SEARCH VDDD VSS sg13g2_inv_1 ; input buffer, gate load of four switches only
XDRVST searcht searchb VDDD VSS sg13g2_inv_1 ; true phase, gate load of four switches only

* range drivers
* Each leg meets its virtual ground through one switch, on in its own range only, so an unselected
* leg floats at its OTA output and carries no current.
XDRVRB rangeb RANGE VDDD VSS sg13g2_inv_1 ; input buffer, low-range select gates
XDRVRT ranget rangeb VDDD VSS sg13g2_inv_1 ; true phase, high-range select gates

* side a, low range, VGN to OTAP
XMAL VGN rangeb al VSS sg13_lv_nmos w=8u l=0.5u ; range select, matched to the trim switches, 1.2k at ss_cold
XRAH al ah VSS rppd w=1u l=4.01u b=0 ; half LSB, 1.1k with its contacts
XMAHS ah searchb a0 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, 1.2k at ss_cold, L=0.5u gives the least area per ohm near VCM
XMAHB al searcht a0 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched to its series switch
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
XCFA al OTAP cap_cmim w=30.5u l=30.5u ; 1.4 pF, tau 0.7 us with Rf
XWA5 a5 VSS cparasitic c=5f ; trim wiring
XWA6 a6 VSS cparasitic c=10f ; trim to R0 wiring
XWA61 a61 VSS cparasitic c=10f ; R0 meander wiring
XWA62 a62 VSS cparasitic c=10f ; R0 meander wiring
XWA63 a63 VSS cparasitic c=10f ; R0 meander wiring

* side a, high range, VGN to OTAP
* A tenth of the low range's current, so switches of a quarter of the width add at most 1% together.
XMHAL VGN ranget hal VSS sg13_lv_nmos w=2u l=0.5u ; range select, matched to the trim switches, 5k at ss_cold
XRHAH hal hah VSS rppd w=0.5u l=21.39u b=0 ; half LSB, 11k with its contacts
XMHAHS hah searchb ha0 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, L=0.5u as in the low range
XMHAHB hal searcht ha0 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched to its series switch
XRHA0 ha0 ha0r VSS rppd w=0.5u l=43.05u b=0 ; bit 0, 22k
XMHA0S ha0r trimt0 ha1 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA0B ha0 trimb0 ha1 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA1 ha1 ha1r VSS rppd w=0.5u l=86.37u b=0 ; bit 1, 44k
XMHA1S ha1r trimt1 ha2 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA1B ha1 trimb1 ha2 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA2 ha2 ha2r VSS rppd w=0.5u l=173.02u b=0 ; bit 2, 88k
XMHA2S ha2r trimt2 ha3 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA2B ha2 trimb2 ha3 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA3 ha3 ha3r VSS rppd w=0.5u l=346.32u b=0 ; bit 3, 176k
XMHA3S ha3r trimt3 ha4 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA3B ha3 trimb3 ha4 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA4 ha4 ha4r VSS rppd w=0.5u l=692.93u b=0 ; bit 4, 352k
XMHA4S ha4r trimt4 ha5 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA4B ha4 trimb4 ha5 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA5 ha5 ha5m VSS rppd w=0.5u l=692.93u b=0 ; bit 5, 704k as two units of bit 4
XRHA5M ha5m ha5r VSS rppd w=0.5u l=692.93u b=0 ; second unit of bit 5
XMHA5S ha5r trimt5 ha6 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHA5B ha5 trimb5 ha6 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHA01 ha6 ha61 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0 = 4.29M, eight units keep the leg's distributed capacitance in the loop
XRHA02 ha61 ha62 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA03 ha62 ha63 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA04 ha63 ha64 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA05 ha64 ha65 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA06 ha65 ha66 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA07 ha66 ha67 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHA08 ha67 OTAP VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XCFHA hal OTAP cap_cmim w=19.6u l=19.6u ; 0.58 pF, near critical damping with the leg's -C/6
XWHA5 ha5 VSS cparasitic c=5f ; trim wiring
XWHA6 ha6 VSS cparasitic c=10f ; trim to R0 wiring
XWHA61 ha61 VSS cparasitic c=10f ; R0 meander wiring
XWHA62 ha62 VSS cparasitic c=10f ; R0 meander wiring
XWHA63 ha63 VSS cparasitic c=10f ; R0 meander wiring
XWHA64 ha64 VSS cparasitic c=10f ; R0 meander wiring
XWHA65 ha65 VSS cparasitic c=10f ; R0 meander wiring
XWHA66 ha66 VSS cparasitic c=10f ; R0 meander wiring
XWHA67 ha67 VSS cparasitic c=10f ; R0 meander wiring

* side b, low range, VGP to OTAN
XMBL VGP rangeb bl VSS sg13_lv_nmos w=8u l=0.5u ; range select, matched to the trim switches, 1.2k at ss_cold
XRBH bl bh VSS rppd w=1u l=4.01u b=0 ; half LSB, 1.1k with its contacts
XMBHS bh searchb b0 VSS sg13_lv_nmos w=8u l=0.5u ; series switch, 1.2k at ss_cold, L=0.5u gives the least area per ohm near VCM
XMBHB bl searcht b0 VSS sg13_lv_nmos w=8u l=0.5u ; bypass, matched to its series switch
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
XCFB bl OTAN cap_cmim w=30.5u l=30.5u ; 1.4 pF, tau 0.7 us with Rf
XWB5 b5 VSS cparasitic c=5f ; trim wiring
XWB6 b6 VSS cparasitic c=10f ; trim to R0 wiring
XWB61 b61 VSS cparasitic c=10f ; R0 meander wiring
XWB62 b62 VSS cparasitic c=10f ; R0 meander wiring
XWB63 b63 VSS cparasitic c=10f ; R0 meander wiring

* side b, high range, VGP to OTAN
* A tenth of the low range's current, so switches of a quarter of the width add at most 1% together.
XMHBL VGP ranget hbl VSS sg13_lv_nmos w=2u l=0.5u ; range select, matched to the trim switches, 5k at ss_cold
XRHBH hbl hbh VSS rppd w=0.5u l=21.39u b=0 ; half LSB, 11k with its contacts
XMHBHS hbh searchb hb0 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, L=0.5u as in the low range
XMHBHB hbl searcht hb0 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched to its series switch
XRHB0 hb0 hb0r VSS rppd w=0.5u l=43.05u b=0 ; bit 0, 22k
XMHB0S hb0r trimt0 hb1 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB0B hb0 trimb0 hb1 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB1 hb1 hb1r VSS rppd w=0.5u l=86.37u b=0 ; bit 1, 44k
XMHB1S hb1r trimt1 hb2 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB1B hb1 trimb1 hb2 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB2 hb2 hb2r VSS rppd w=0.5u l=173.02u b=0 ; bit 2, 88k
XMHB2S hb2r trimt2 hb3 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB2B hb2 trimb2 hb3 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB3 hb3 hb3r VSS rppd w=0.5u l=346.32u b=0 ; bit 3, 176k
XMHB3S hb3r trimt3 hb4 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB3B hb3 trimb3 hb4 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB4 hb4 hb4r VSS rppd w=0.5u l=692.93u b=0 ; bit 4, 352k
XMHB4S hb4r trimt4 hb5 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB4B hb4 trimb4 hb5 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB5 hb5 hb5m VSS rppd w=0.5u l=692.93u b=0 ; bit 5, 704k as two units of bit 4
XRHB5M hb5m hb5r VSS rppd w=0.5u l=692.93u b=0 ; second unit of bit 5
XMHB5S hb5r trimt5 hb6 VSS sg13_lv_nmos w=2u l=0.5u ; series switch, matched pair
XMHB5B hb5 trimb5 hb6 VSS sg13_lv_nmos w=2u l=0.5u ; bypass, matched pair
XRHB01 hb6 hb61 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0 = 4.29M, eight units keep the leg's distributed capacitance in the loop
XRHB02 hb61 hb62 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB03 hb62 hb63 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB04 hb63 hb64 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB05 hb64 hb65 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB06 hb65 hb66 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB07 hb66 hb67 VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XRHB08 hb67 OTAN VSS rppd w=0.5u l=1055.7u b=0 ; eighth of R0
XCFHB hbl OTAN cap_cmim w=19.6u l=19.6u ; 0.58 pF, near critical damping with the leg's -C/6
XWHB5 hb5 VSS cparasitic c=5f ; trim wiring
XWHB6 hb6 VSS cparasitic c=10f ; trim to R0 wiring
XWHB61 hb61 VSS cparasitic c=10f ; R0 meander wiring
XWHB62 hb62 VSS cparasitic c=10f ; R0 meander wiring
XWHB63 hb63 VSS cparasitic c=10f ; R0 meander wiring
XWHB64 hb64 VSS cparasitic c=10f ; R0 meander wiring
XWHB65 hb65 VSS cparasitic c=10f ; R0 meander wiring
XWHB66 hb66 VSS cparasitic c=10f ; R0 meander wiring
XWHB67 hb67 VSS cparasitic c=10f ; R0 meander wiring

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
