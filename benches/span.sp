MERTIA trim span at codes 0 and 63
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice
.param bits=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor at 0.40 uA
iin inn inp dc 0.4u
csensor inp inn 5p
rsensor inp inn 1g

* host clock and controls
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
rclk clk_s clk 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vsearch search_s 0 0
rsearch search_s search 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k
vtrim trim_s 0 {vddd*bits}
rtrim5 trim_s trim5 1k
rtrim4 trim_s trim4 1k
rtrim3 trim_s trim3 1k
rtrim2 trim_s trim2 1k
rtrim1 trim_s trim1 1k
rtrim0 trim_s trim0 1k
vrefp refp_s 0 {vdd/2+0.2}
vrefn refn_s 0 {vdd/2-0.2}
rrefp refp_s refp 10k
rrefn refn_s refn 10k
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)

* code 0
tran 20n 475u 0 100n
let vdiff = v(outp)-v(outn)
meas tran vcode0 avg vdiff from=325u to=475u
let tz_code0_mohm = vcode0/0.4e-6/1e6
print tz_code0_mohm

* code 63
alterparam bits=1
reset
tran 20n 475u 0 100n
let vdiff = v(outp)-v(outn)
meas tran vcode63 avg vdiff from=325u to=475u
let tz_code63_mohm = vcode63/0.4e-6/1e6
print tz_code63_mohm
.endc
.end
