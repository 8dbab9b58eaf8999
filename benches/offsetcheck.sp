MERTIA offset bench resolution
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

.param iknown=0 ioutput=0

* sensor with a known current, and a known current into one filter output
iin inn inp dc {iknown}
ioutp 0 outp dc {ioutput}

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 0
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
tran 20n 175u 0 1u
wrdata offset_base.txt v(outp,outn)
alterparam iknown=5p
reset
tran 20n 175u 0 1u
wrdata offset_known.txt v(outp,outn)
alterparam iknown=0
alterparam ioutput=40p
reset
tran 20n 175u 0 1u
wrdata offset_output.txt v(outp,outn)

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
