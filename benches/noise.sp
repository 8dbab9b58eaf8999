MERTIA input noise, chopper held in one phase
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor as the noise input
iin inn inp dc 0 ac 1

* clock held high, so the chopper and demodulator rest in phase 1
* In the high range the demodulator holds while CLK is high, so CLK is held low there, and
* the chopper and demodulator rest in the phase that the operating point leaves. The noise
* analyses take the clock's level at time zero. From 5 us the clock runs, and the transient
* times the guard after its first edge.
vclk clk_s 0 pulse({(1-range)*vddd} {range*vddd} 5u 5n 5n 24.995u 50u)

* controls, code 32
vpd pd_s 0 0
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 40u
let demodulator = v(xdut.dph1) + v(xdut.dph2)
meas tran tclock when v(clk)={vddd/2} cross=1
meas tran tguard when demodulator={vddd/2} rise=1 td=5.1u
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
