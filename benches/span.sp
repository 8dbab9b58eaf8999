MERTIA trim span at codes 0 and 63
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.param bits=0
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor at 0.40 uA in the low range and 0.040 uA in the high range
* The post divides by the current that the sense source records beside the output.
iin inn isense dc {0.4u*(1-0.9*range)}
vsense isense inp 0

* host clock and controls, code 0, or 63 with bits=1
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 0
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd*bits}
vlow low_s 0 {vddd*bits}

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

* three chopping periods, each read half a CLK period after the last
.tran 20n {125u+50u*range} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) vsense#branch

* code 0
run
wrdata span_code0.txt v(outp,outn) vsense#branch

* code 63
alterparam bits=1
reset
run
wrdata span_code63.txt v(outp,outn) vsense#branch

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
