* MERTIA photocurrent front end

.subckt mertia VDDA VDDD VSS INP INN OUTP OUTN CLK PD RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEARCH STROBE CMP REFP REFN

* bias and clocks
xbias VDDA VSS PD VBN VBP VCM mertia_bias
xclk VDDD VSS CLK PD RANGE PH1 PH1B PH2 PH2B DPH1 DPH1B DPH2 DPH2B mertia_clkgen

* chopper and amplifier
xcore INP INN VGP VGN OTAP OTAN VCM VBN VBP PH1 PH1B PH2 PH2B PD VDDA VSS mertia_core

* feedback, trim and demodulator
xfb VGP VGN OTAP OTAN DMP DMN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH
+ RANGE DPH1 DPH1B DPH2 DPH2B VDDD VSS mertia_fbnet

* output filter and trim comparator
xfilt DMP DMN OUTP OUTN PD RANGE VDDD VSS mertia_filter
xcmp OUTP OUTN REFP REFN STROBE SEARCH PD CMP VBN VDDA VSS mertia_comparator

* block-to-block wiring
xwvgp VGP VSS cparasitic c=20f
xwvgn VGN VSS cparasitic c=20f
xwotap OTAP VSS cparasitic c=30f
xwotan OTAN VSS cparasitic c=30f
xwoutp OUTP VSS cparasitic c=40f
xwoutn OUTN VSS cparasitic c=40f
.ends mertia
