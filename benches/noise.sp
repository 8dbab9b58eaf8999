MERTIA input noise, chopper held in one phase
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor as the noise input
iin inn inp dc 0 ac 1

* clock held high, so the chopper and demodulator rest in phase 1
* In the high range the demodulator holds while CLK is high, so CLK is held low there, and
* the chopper and demodulator rest in the phase that the operating point leaves.
vclk clk_s 0 {(1-range)*vddd}

* controls, code 32
vpd pd_s 0 0
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

* second clock generator, running, for the guard time
vgclk gclk_s 0 pulse(0 {vddd} 5u 5n 5n 24.995u 50u)
rgclk gclk_s gclk 1k
xguard vddd 0 gclk 0 range gph1 gph1b gph2 gph2b gdph1 gdph1b gdph2 gdph2b mertia_clkgen

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 40u
let gdemodulator = v(gdph1) + v(gdph2)
meas tran tclock when v(gclk)={vddd/2} rise=1
meas tran tguard when gdemodulator={vddd/2} rise=1
let guard_us = (tguard-tclock)*1e6
print guard_us

noise v(xdut.dmp,xdut.dmn) iin dec 40 10 2.5meg
setplot noise1
wrdata noise_dm.txt onoise_spectrum inoise_spectrum
noise v(outp,outn) iin dec 40 10 2.5meg
setplot noise3
wrdata noise_out.txt onoise_spectrum inoise_spectrum

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
