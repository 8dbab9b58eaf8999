* MERTIA bias generator
.subckt mertia_bias VDDA VSS PD VBN VBP VCM

* Beta multiplier core
XNREF VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit device of the macro, 1 uA at tt
XNDEG NDRAIN VBN NSRC VSS sg13_lv_nmos w=2u l=2u m=4 ; four units against the reference set the gm ratio
XRDEG NSRC VSS VSS rppd w=0.5u l=31u b=3 ; sets the unit current, about 1 uA at tt
XPREF VBN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ; PMOS unit, mirrors 1 uA into the reference
XPDIO VBP VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ; PMOS unit device of the macro, diode

* Power-down breaks
XNCUT VBP PDB NDRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ; short, keeps the leaky long NMOS off the held VBP; 1 uA drops 10 mV
XNCLN VBN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; pulls VBN to VSS, carries no current
XPCLP VBP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; pulls VBP to VDDA, carries no current
XPINV PDB PD VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ; inverter pull-up, longer than minimum for lower leakage
XNINV PDB PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; inverter pull-down, minimum size

* Start-up
XPSUP START PD VDDA VDDA sg13_lv_pmos w=0.15u l=10u ; weak pull-up, about 0.1 uA, off in power-down
XNSEN START VBN VSS VSS sg13_lv_nmos w=2u l=2u ; unit copy, overpowers the pull-up once the core runs
XNKIK NDRAIN START VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; kick into the diode leg; short for low leakage at rest
XNSPD START PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; holds the start node low in power-down

* Common-mode reference
XPVCM VCMTOP PD VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ; short switch breaks the divider; 0.6 uA drops under 2 mV
XRVCMT VCMTOP VCM VSS rppd w=0.5u l=60u b=31 ; upper half, about 1 MOhm
XRVCMB VCM VSS VSS rppd w=0.5u l=60u b=31 ; lower half, about 1 MOhm
XCVCM VCM VSS cap_cmim w=40u l=40u ; 2.4 pF holds VCM against gate kicks

* Wire loads
XWBN VBN VSS cparasitic c=100f
XWBP VBP VSS cparasitic c=100f
XWCM VCM VSS cparasitic c=50f
.ends mertia_bias
