MERTIA amplifier settling within the guard time
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor at the search current of the range
iin inn inp dc {0.4u/(1+9*range)}

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 0
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

* four CLK periods from the first chopping edge
.tran 20n 225u 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.otap) v(xdut.otan) v(xdut.dph1) v(xdut.dph2)
run
wrdata guard.txt v(xdut.otap,xdut.otan) v(xdut.dph1)+v(xdut.dph2)

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
