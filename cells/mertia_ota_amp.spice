* MERTIA OTA, two-stage amplifier
.subckt mertia_ota_amp VGP VGN OTAP OTAN CMC VCM VBN VBP PD VDDA VSS

* Input pair, four separate units a side for the common centroid
XNINP1 STAGEP VGP TAIL VSS sg13_lv_nmos w=16u l=1u ; 64 um2 a side, about 0.5 mV offset sigma
XNINP2 STAGEP VGP TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGP side
XNINP3 STAGEP VGP TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGP side
XNINP4 STAGEP VGP TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGP side
XNINN1 STAGEN VGN TAIL VSS sg13_lv_nmos w=16u l=1u ; 64 um2 a side, weak inversion at 3 uA
XNINN2 STAGEN VGN TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGN side
XNINN3 STAGEN VGN TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGN side
XNINN4 STAGEN VGN TAIL VSS sg13_lv_nmos w=16u l=1u ; unit of the VGN side
XNTAIL TAILD VBN VSS VSS sg13_lv_nmos w=2u l=2u m=6 ; six units, 6 uA
XNTSW TAIL PDB TAILD VSS sg13_lv_nmos w=1u l=0.13u ; breaks the tail in power-down; 6 uA drops about 6 mV

* First-stage loads, output and input common-mode parts
XPLP STAGEP CMC VDDA VDDA sg13_lv_pmos w=4u l=2u m=2 ; two units, 2 uA from the 2 uA CMFB diode
XPLN STAGEN CMC VDDA VDDA sg13_lv_pmos w=4u l=2u m=2 ; two units, 2 uA
XPLIP STAGEP CMI VDDA VDDA sg13_lv_pmos w=4u l=2u ; one unit, 1 uA from the input common-mode diode
XPLIN STAGEN CMI VDDA VDDA sg13_lv_pmos w=4u l=2u ; one unit, 1 uA

* Input common-mode transconductor
* It makes the loop through Rf, the input common mode and the tail negative: the input common
* mode pulls CMI down harder than the tail's output resistance pulls the stages down.
XNISP CMI VGP ISRC VSS sg13_lv_nmos w=4u l=1u ; weak inversion at 0.5 uA keeps the sources high
XNISN CMI VGN ISRC VSS sg13_lv_nmos w=4u l=1u ; senses VGN, same size
XNIRP IREFD VCM IREF VSS sg13_lv_nmos w=4u l=1u ; reference half against VCM
XNIRN IREFD VCM IREF VSS sg13_lv_nmos w=4u l=1u ; reference half, same size
XRIDEG ISRC IREF VSS rppd w=0.5u l=24u b=7 ; about 100 kOhm, sets the transconductor near half the CMFB's
XNIKS IKS VBN VSS VSS sg13_lv_nmos w=2u l=2u ; one unit, 1 uA
XNIKR IKR VBN VSS VSS sg13_lv_nmos w=2u l=2u ; one unit, 1 uA
XNISWS ISRC PDB IKS VSS sg13_lv_nmos w=0.5u l=0.13u ; breaks the sink in power-down
XNISWR IREF PDB IKR VSS sg13_lv_nmos w=0.5u l=0.13u ; breaks the sink in power-down
XPIC CMI CMI VDDA VDDA sg13_lv_pmos w=4u l=2u ; one unit, diode of the input common-mode loads
XPIR IREFD IREFD VDDA VDDA sg13_lv_pmos w=4u l=2u ; one unit, balances the CMI diode
XPHI CMI PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; turns the input common-mode loads off, carries no current

* Second stage, VGP inverted to OTAN
XPOUTP OTAP STAGEP VDDA VDDA sg13_lv_pmos w=12u l=0.5u ; 10 uA near weak inversion, short for a high second pole
XPOUTN OTAN STAGEN VDDA VDDA sg13_lv_pmos w=12u l=0.5u ; 10 uA near weak inversion, high second pole
XNSKP SINKP VBN VSS VSS sg13_lv_nmos w=2u l=2u m=10 ; ten units, 10 uA
XNSKN SINKN VBN VSS VSS sg13_lv_nmos w=2u l=2u m=10 ; ten units, 10 uA
XNSWP OTAP PDB STACKP VSS sg13_lv_nmos w=2u l=0.13u ; breaks the sink in power-down; 10 uA drops about 5 mV
XNSTP STACKP PDB SINKP VSS sg13_lv_nmos w=2u l=0.13u ; stacked break, cuts the power-down leakage severalfold
XNSWN OTAN PDB STACKN VSS sg13_lv_nmos w=2u l=0.13u ; breaks the sink in power-down; 10 uA drops about 5 mV
XNSTN STACKN PDB SINKN VSS sg13_lv_nmos w=2u l=0.13u ; stacked break, cuts the power-down leakage severalfold

* Miller compensation
XCCP STAGEP MIDP cap_cmim w=32u l=32u ; 1.5 pF sets GBW near 8 MHz
XRZP MIDP OTAP VSS rppd w=0.5u l=15u b=1 ; about 8 kOhm, above 1/gm2, zero in the left half plane
XCCN STAGEN MIDN cap_cmim w=32u l=32u ; 1.5 pF sets GBW near 8 MHz
XRZN MIDN OTAN VSS rppd w=0.5u l=15u b=1 ; about 8 kOhm, zero in the left half plane

* Power-down inverter
XPINV PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ; longer than minimum for lower leakage
XNINV PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size

* Outputs held at VDDA in power-down
XPHOP OTAP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; sinks a sensor current of 0.5 uA with little drop
XPHON OTAN PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; sinks a sensor current of 0.5 uA with little drop

* Both virtual grounds low: start-up detector
XPDTA DETM VGP VDDA VDDA sg13_lv_pmos w=0.15u l=10u ; long and narrow, tens of nA when the inputs sit at VCM
XPDTB LOW VGN DETM VDDA sg13_lv_pmos w=0.15u l=10u ; stacked, conducts only when both inputs are low
XNDTP LOW VGP VSS VSS sg13_lv_nmos w=0.5u l=0.3u ; outweighs the PMOS stack at VCM in ss_cold
XNDTN LOW VGN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ; outweighs the PMOS stack at VCM in ss_cold

* Hold gate: low in power-down or with both inputs low
XPHGA HOLDM PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ; minimum size logic
XPHGB HOLDB LOW HOLDM VDDA sg13_lv_pmos w=0.15u l=0.13u ; minimum size logic
XNHGA HOLDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size logic
XNHGB HOLDB LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size logic
XPHGP VGP HOLDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; narrow to add little capacitance and leakage
XPHGN VGN HOLDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; narrow to add little capacitance and leakage
.ends mertia_ota_amp
