Wake-up from power-down at eight sensor currents
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor
iin inn inp dc 0.25u
csensor inp inn 5p
rsensor inp inn 1g

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vddd} 50u {vddd} 50.005u 0)
rpd pd_s pd 1k
vsearch search_s 0 0
rsearch search_s search 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k
vhigh high_s 0 {vddd}
vlow low_s 0 0
rtrim5 high_s trim5 1k
rtrim4 low_s trim4 1k
rtrim3 low_s trim3 1k
rtrim2 low_s trim2 1k
rtrim1 low_s trim1 1k
rtrim0 low_s trim0 1k
vrefp refp_s 0 {vdd/2+0.2}
vrefn refn_s 0 {vdd/2-0.2}
rrefp refp_s refp 10k
rrefn refn_s refn 10k
cloadp outp 0 1p
cloadn outn 0 1p

* cleared result latch
.nodeset v(cmp)=0 v(xdut.xcmp.cmpb)=1

.control
set num_threads=1
save v(outp) v(outn)

* step the sensor current in small steps
* Each current moves the guard-time trips against the simulator's time points, which
* is what decided whether a run stopped at a trip.
alter iin dc = 0.250u
tran 20n 250u 0 100n
meas tran output_1_v find v(outp) at=249u
print output_1_v
destroy all

alter iin dc = 0.252u
tran 20n 250u 0 100n
meas tran output_2_v find v(outp) at=249u
print output_2_v
destroy all

alter iin dc = 0.254u
tran 20n 250u 0 100n
meas tran output_3_v find v(outp) at=249u
print output_3_v
destroy all

alter iin dc = 0.256u
tran 20n 250u 0 100n
meas tran output_4_v find v(outp) at=249u
print output_4_v
destroy all

alter iin dc = 0.258u
tran 20n 250u 0 100n
meas tran output_5_v find v(outp) at=249u
print output_5_v
destroy all

alter iin dc = 0.260u
tran 20n 250u 0 100n
meas tran output_6_v find v(outp) at=249u
print output_6_v
destroy all

alter iin dc = 0.262u
tran 20n 250u 0 100n
meas tran output_7_v find v(outp) at=249u
print output_7_v
destroy all

alter iin dc = 0.264u
tran 20n 250u 0 100n
meas tran output_8_v find v(outp) at=249u
print output_8_v
destroy all
.endc
.end
