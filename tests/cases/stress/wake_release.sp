Wake-up from power-down at eight sensor currents
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.include $ROOT/benches/channel_stimulus.inc

* sensor
iin inn inp dc 0.25u

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
vpd pd_s 0 pwl(0 {vddd} 50u {vddd} 50.005u 0)
vrange range_s 0 0
vhigh high_s 0 {vddd}
vlow low_s 0 0

* integrator step pilot
.include $ROOT/benches/step_pilot.inc

.control
set num_threads=1
save v(outp) v(outn)

* step the sensor current in small steps
* Each current moves the guard-time trips against the simulator's time points, which
* is what decided whether a run stopped at a trip.
alter iin dc = 0.250u
tran 20n 250u 0 1u
meas tran output_1_v find v(outp) at=249u
print output_1_v
destroy all

alter iin dc = 0.252u
tran 20n 250u 0 1u
meas tran output_2_v find v(outp) at=249u
print output_2_v
destroy all

alter iin dc = 0.254u
tran 20n 250u 0 1u
meas tran output_3_v find v(outp) at=249u
print output_3_v
destroy all

alter iin dc = 0.256u
tran 20n 250u 0 1u
meas tran output_4_v find v(outp) at=249u
print output_4_v
destroy all

alter iin dc = 0.258u
tran 20n 250u 0 1u
meas tran output_5_v find v(outp) at=249u
print output_5_v
destroy all

alter iin dc = 0.260u
tran 20n 250u 0 1u
meas tran output_6_v find v(outp) at=249u
print output_6_v
destroy all

alter iin dc = 0.262u
tran 20n 250u 0 1u
meas tran output_7_v find v(outp) at=249u
print output_7_v
destroy all

alter iin dc = 0.264u
tran 20n 250u 0 1u
meas tran output_8_v find v(outp) at=249u
print output_8_v
destroy all
.endc
.end
