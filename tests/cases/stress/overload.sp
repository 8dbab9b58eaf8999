Overload at four times full scale
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* sensor at four times full scale
iin inn inp dc -2u

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 0
vrange range_s 0 0
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 540u 0 1u
meas tran out_v find v(outp) at=539u
print out_v
.endc
.end
