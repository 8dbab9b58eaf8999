Channel clocked through a behavioural source
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* sensor
iin inn inp dc 0.4u

* host clock and controls, code 32
* The clock comes through a behavioural source, which sets no breakpoints.
bclk clk_s 0 v = {vddd} * (0.5 + 0.5 * tanh(4e8 * 5e-9 * sin(2 * 3.14159265 * 20e3 * (time - 25e-6)) / (2 * 3.14159265 * 20e3 * 5e-9)))
vpd pd_s 0 0
vrange range_s 0 0
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 325u 0 1u
meas tran out_v find v(outp) at=324u
print out_v
.endc
.end
