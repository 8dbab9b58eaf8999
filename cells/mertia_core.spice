* MERTIA core
.subckt mertia_core INP INN VGP VGN OTAP OTAN VCM VBN VBP PH1 PH1B PH2 PH2B PD VDDA VSS
XCHOP INP INN VGP VGN PH1 PH1B PH2 PH2B VDDA VSS mertia_chopper
XOTA VGP VGN OTAP OTAN VCM VBN VBP PD VDDA VSS mertia_ota

* Wire loads between chopper and amplifier
XWGP VGP VSS cparasitic c=50f
XWGN VGN VSS cparasitic c=50f
.ends mertia_core
