MERTIA wake-up from power-down
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor at 0.25 uA, or 0.025 uA in the high range
iin inn inp dc {0.25u/(1+9*range)}

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 pwl(0 {vddd} 50u {vddd} 50.005u 0)
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* The final value is extrapolated from the last three chopping periods, read half a CLK
* period apart, which begin at 475 us, 41 us after the slowest wake-up seen has ended (384 us
* from the release, at ss_cold), and at 425 us in the high range. A wake-up that ends
* within them fails the post script.
tran 20n 575u 0 1u
wrdata wake.txt v(outp,outn)

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
