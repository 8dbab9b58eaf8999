MERTIA input noise, chopper held in phase 1
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor as the noise input
iin inn inp dc 0 ac 1
csensor inp inn 5p
rsensor inp inn 1g

* clock held high, so the chopper and demodulator rest in phase 1
vclk clk_s 0 {vddd}
rclk clk_s clk 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vsearch search_s 0 0
rsearch search_s search 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k
vhigh high_s 0 {vddd}
vlow low_s 0 0
rtrim5 high_s trim5 1k
rtrim4 low_s trim4 1k
rtrim3 low_s trim3 1k
rtrim2 low_s trim2 1k
rtrim1 low_s trim1 1k
rtrim0 low_s trim0 1k
vrefp refp_s 0 {vdd/2+0.2}
vrefn refn_s 0 {vdd/2-0.2}
rrefp refp_s refp 10k
rrefn refn_s refn 10k
cloadp outp 0 1p
cloadn outn 0 1p

* second clock generator, running, for the guard time
vgclk gclk_s 0 pulse(0 {vddd} 5u 5n 5n 24.995u 50u)
rgclk gclk_s gclk 1k
xguard vddd 0 gclk 0 gph1 gph1b gph2 gph2b gdph1 gdph1b gdph2 gdph2b mertia_clkgen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u
meas tran tclock when v(gclk)={vddd/2} rise=1
meas tran tguard when v(gdph1)={vddd/2} rise=1
let guard_us = (tguard-tclock)*1e6
print guard_us

noise v(xdut.dmp,xdut.dmn) iin dec 40 10 2.5meg
setplot noise1
wrdata noise_dm.txt onoise_spectrum inoise_spectrum
noise v(outp,outn) iin dec 40 10 2.5meg
setplot noise3
wrdata noise_out.txt onoise_spectrum inoise_spectrum
.endc
.end
