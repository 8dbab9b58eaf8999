MERTIA offset bench resolution
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice
.include $ROOT/cells/mertia.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

.param iknown=0 ioutput=0

* sensor with a known current, and a known current into one filter output
iin inn inp dc {iknown}
ioutp 0 outp dc {ioutput}
csensor inp inn 5p
rsensor inp inn 1g

* host clock and controls, code 32
vclk clk_s 0 pulse(0 {vddd} 25u 5n 5n 24.995u 50u)
rclk clk_s clk 1k
vpd pd_s 0 0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20n 325u 0 100n
wrdata offset_base.txt v(outp,outn)
alterparam iknown=5p
reset
tran 20n 325u 0 100n
wrdata offset_known.txt v(outp,outn)
alterparam iknown=0
alterparam ioutput=40p
reset
tran 20n 325u 0 100n
wrdata offset_output.txt v(outp,outn)
.endc
.end
