Search trial at code 18
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd range trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor
iin inn inp dc 0.4u
csensor inp inn 5p
rsensor inp inn 1g

* host clock and controls through 1 kOhm
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
rclk clk_s clk 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vrange range_s 0 0
rrange range_s range 1k
vsearch search_s 0 {vddd}
rsearch search_s search 1k
vtrim5 trim5_s 0 0
rtrim5 trim5_s trim5 1k
vtrim4 trim4_s 0 {vddd}
rtrim4 trim4_s trim4 1k
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 1k
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 1k
vtrim1 trim1_s 0 {vddd}
rtrim1 trim1_s trim1 1k
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 1k
vstrobe strobe_s 0 pulse(0 {vddd} 276u 5n 5n 2u 1)
rstrobe strobe_s strobe 1k

* reference through 10 kOhm
vrefp refp_s 0 {vdd/2+0.2}
vrefn refn_s 0 {vdd/2-0.2}
rrefp refp_s refp 10k
rrefn refn_s refn 10k

* output loads
cloadp outp 0 1p
cloadn outn 0 1p

* cleared result latch
.nodeset v(cmp)=0 v(xdut.xcmp.cmpb)=1

.control
set num_threads=1
save v(outp) v(outn) v(cmp)
tran 20n 281u 0 100n
meas tran cmp_v find v(cmp) at=280u
print cmp_v
.endc
.end
