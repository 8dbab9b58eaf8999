* MERTIA OTA
.subckt mertia_ota VGP VGN OTAP OTAN VCM VBN VBP PD VDDA VSS
XAMP VGP VGN OTAP OTAN CMC VBN VBP PD VDDA VSS mertia_ota_amp
XCMFB OTAP OTAN VCM CMC VBN VBP PD VDDA VSS mertia_ota_cmfb
.ends mertia_ota
