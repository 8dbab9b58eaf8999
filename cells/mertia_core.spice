* MERTIA core: input chopper, OTA amplifier and common-mode feedback, drawn as one wired cell
* (layout/mertia_core.py); the wires between the leaves come from its extraction.
.subckt mertia_core INP INN VGP VGN OTAP OTAN VCM VBN VBP PH1 PH1B PH2 PH2B PD VDDA VSS
XCHOP INP INN VGP VGN PH1 PH1B PH2 PH2B VDDA VSS mertia_chopper
XAMP VGP VGN OTAP OTAN CMC VCM VBN VBP PD VDDA VSS mertia_ota_amp
XCMFB OTAP OTAN VCM CMC VBN VBP PD VDDA VSS mertia_ota_cmfb
.ends mertia_core
