* MERTIA input chopper
.subckt mertia_chopper INP INN VGP VGN PH1 PH1B PH2 PH2B VDDA VSS

* Phase 1: straight
XN1P INP PH1 VGP VSS sg13_lv_nmos w=0.6u l=0.5u ; L=0.5u conducts at VCM=0.54 V in ss_cold
XP1P INP PH1B VGP VDDA sg13_lv_pmos w=0.6u l=0.5u ; NMOS area, injections cancel
XN1N INN PH1 VGN VSS sg13_lv_nmos w=0.6u l=0.5u ; L=0.5u conducts at VCM=0.54 V in ss_cold
XP1N INN PH1B VGN VDDA sg13_lv_pmos w=0.6u l=0.5u ; NMOS area, injections cancel

* Phase 2: crossed
XN2P INP PH2 VGN VSS sg13_lv_nmos w=0.6u l=0.5u ; L=0.5u conducts at VCM=0.54 V in ss_cold
XP2P INP PH2B VGN VDDA sg13_lv_pmos w=0.6u l=0.5u ; NMOS area, injections cancel
XN2N INN PH2 VGP VSS sg13_lv_nmos w=0.6u l=0.5u ; L=0.5u conducts at VCM=0.54 V in ss_cold
XP2N INN PH2B VGP VDDA sg13_lv_pmos w=0.6u l=0.5u ; NMOS area, injections cancel
.ends mertia_chopper
