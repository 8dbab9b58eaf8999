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

.control
set num_threads=1
save v(outp) v(outn)

* step the sensor current in small steps
* Each current moves the guard-time trips against the simulator's time points, which
* is what decided whether a run stopped at a trip.
let const.completed = 0
foreach current 0.250u 0.252u 0.254u 0.256u 0.258u 0.260u 0.262u 0.264u
  alter iin dc = $current
  tran 20n 250u 0 100n
  meas tran end_us find time at=250u
  let const.completed = const.completed + (end_us gt 249e-6)
  echo "  sensor $current A: ran to 250 us"
  destroy all
end
setplot const
let completed_runs = completed
print completed_runs
.endc
.end
