MERTIA range change while the channel runs
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* direction: 0 changes from the low range to the high one, 1 back
.param back=0

* sensor at half scale of the new range, 0.025 uA or 0.25 uA
iin inn inp dc {0.025u+0.225u*back}

* host clock and controls, code 32, RANGE changed in the middle of a CLK-high half
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 0
vrange range_s 0 pwl(0 {back*vddd} 85u {back*vddd} 85.005u {(1-back)*vddd})
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* change up at 0.025 uA
* Each record's final value is read from its last three chopping periods, half a CLK
* period apart, which begin after the slowest change seen: at 375 us in the high range,
* 23 us after the change up settled at ss_cold (267 us), and at 500 us in the low range,
* 39 us after the change back from overload settled there (376 us).
tran 20n 525u 0 1u
wrdata range_up.txt v(outp,outn)

* change back at 0.25 uA, where the high range starts in overload
alterparam back=1
reset
tran 20n 600u 0 1u
wrdata range_down_overload.txt v(outp,outn)

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
