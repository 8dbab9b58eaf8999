MERTIA power-down current
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* sensor at full scale
iin inn inp dc 0.5u

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 {vddd}
vrange range_s 0 {range*vddd}
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
save i(vdda) i(vddd)
tran 20n 225u 0 1u
meas tran ianalog avg i(vdda) from=125u to=225u
meas tran idigital avg i(vddd) from=125u to=225u
let ipd_na = -ianalog*1e9
let ipd_digital_na = -idigital*1e9
print ipd_na ipd_digital_na

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
