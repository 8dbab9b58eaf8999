MERTIA input offset current
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor, no light
iin inn inp dc 0

* host clock at the 50.1% duty limit, controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 25.045u 50u)
vpd pd_s 0 0
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

* three chopping periods, each read a CLK period after the last
.tran 20n {175u+50u*range} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
wrdata offset.txt v(outp,outn)

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
