* MERTIA OTA common-mode feedback
.subckt mertia_ota_cmfb OTAP OTAN VCM CMC VBN VBP PD VDDA VSS

* Output common-mode sense
XRSP OTAP SENSE VSS rppd w=0.5u l=60u b=31 ; about 1 MOhm, light load next to Rf
XRSN OTAN SENSE VSS rppd w=0.5u l=60u b=31 ; about 1 MOhm, light load next to Rf
XCSP OTAP SENSE cap_cmim w=12u l=12u ; 0.2 pF bypass of the sense pole
XCSN OTAN SENSE cap_cmim w=12u l=12u ; 0.2 pF bypass of the sense pole

* Degenerated pair
XNCS CMC SENSE SRCS VSS sg13_lv_nmos w=8u l=1u ; weak inversion keeps the sources high at VCM=0.54 V
XNCR REFD VCM SRCR VSS sg13_lv_nmos w=8u l=1u ; reference half, same size as the sense device
XRDEG SRCS SRCR VSS rppd w=0.5u l=24u b=7 ; about 100 kOhm, cuts the common-mode loop gain for phase margin
XNKS KS VBN VSS VSS sg13_lv_nmos w=2u l=2u m=2 ; two units, 2 uA
XNKR KR VBN VSS VSS sg13_lv_nmos w=2u l=2u m=2 ; two units, 2 uA
XNSWS SRCS PDB KS VSS sg13_lv_nmos w=0.5u l=0.13u ; breaks the sink in power-down; 2 uA drops about 5 mV
XNSWR SRCR PDB KR VSS sg13_lv_nmos w=0.5u l=0.13u ; breaks the sink in power-down; 2 uA drops about 5 mV

* Loads
XPDC CMC CMC VDDA VDDA sg13_lv_pmos w=4u l=2u m=2 ; two units, mirrors 1:1 into the first-stage loads
XPDR REFD REFD VDDA VDDA sg13_lv_pmos w=4u l=2u m=2 ; two units, balances the control diode

* Power-down
XPINV PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ; longer than minimum for lower leakage
XNINV PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size
XPHC CMC PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; turns the control loads off, carries no current
.ends mertia_ota_cmfb
