* MERTIA channel stimulus

* supplies and the channel
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xdut vdda vddd 0 inp inn outp outn clk pd range trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor capacitance and leakage
csensor inp inn 5p
rsensor inp inn 1g

* host pins through 1 kOhm
* The deck drives clk_s, pd_s and range_s, and sets the trim code on high_s (TRIM5) and low_s (TRIM4 to TRIM0).
rclk clk_s clk 1k
rpd pd_s pd 1k
vsearch search_s 0 0
rsearch search_s search 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k
rrange range_s range 1k
rtrim5 high_s trim5 1k
rtrim4 low_s trim4 1k
rtrim3 low_s trim3 1k
rtrim2 low_s trim2 1k
rtrim1 low_s trim1 1k
rtrim0 low_s trim0 1k

* comparator reference through 10 kOhm
vrefp refp_s 0 {vdd/2+0.2}
vrefn refn_s 0 {vdd/2-0.2}
rrefp refp_s refp 10k
rrefn refn_s refn 10k

* output loads
cloadp outp 0 1p
cloadn outn 0 1p

* cleared result latch
* The comparator's NAND result latch is symmetric and holds either state, so the operating
* point is started from the state that SEARCH low leaves behind.
.nodeset v(cmp)=0 v(xdut.xcmp.cmpb)=1

* amplifier
* The high range's operating point at ss_cold converged only from some chopping states
* until its nodes were started at VCM, where the loop holds them.
.nodeset v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2} v(xdut.otap)={vdd/2} v(xdut.otan)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* chopping state
* The high range's toggle flip-flop holds either state. The operating point is started
* in chopping phase 2, which the low range takes with CLK low; from phase 1 it failed at
* ss_cold in the high range.
.nodeset v(xdut.xclk.toggle)=0 v(xdut.xclk.toggle_q)={vddd}
