* MERTIA OTA
.subckt mertia_ota VGP VGN OTAP OTAN VCM VBN VBP PD VDDA VSS
XAMP VGP VGN OTAP OTAN CMC VCM VBN VBP PD VDDA VSS mertia_ota_amp
XCMFB OTAP OTAN VCM CMC VBN VBP PD VDDA VSS mertia_ota_cmfb

* Wire loads between amplifier and CMFB
XWOP OTAP VSS cparasitic c=50f
XWON OTAN VSS cparasitic c=50f
XWCMC CMC VSS cparasitic c=30f
XWVCM VCM VSS cparasitic c=20f
.ends mertia_ota
