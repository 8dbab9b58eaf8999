MERTIA clock generator bench

* supply and host clock
vddd vddd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10u 5n 5n 24.995u 50u)
rclk clksrc clk 1k
vpd pdsrc 0 pwl(0 0 210u 0 210.005u {vdd})
rpd pdsrc pd 1k

xclk vddd 0 clk pd 0 ph1 ph1b ph2 ph2b dph1 dph1b dph2 dph2b mertia_clkgen

* second copy on a host clock with 1 us edges
vdddslow vdddslow 0 {vdd}
vclkslow clkslowsrc 0 pulse(0 {vdd} 10u 1u 1u 24u 50u)
rclkslow clkslowsrc clkslow 1k
xclkslow vdddslow 0 clkslow 0 0 sph1 sph1b sph2 sph2b sdph1 sdph1b sdph2 sdph2b mertia_clkgen
csl1 sdph1 0 100f
csl2 sdph2 0 100f

* switch gate loads
cl1 ph1 0 100f
cl2 ph1b 0 100f
cl3 ph2 0 100f
cl4 ph2b 0 100f
cl5 dph1 0 100f
cl6 dph1b 0 100f
cl7 dph2 0 100f
cl8 dph2b 0 100f

.control
set num_threads=1
save vddd clk clkslow sdph1 sdph2 pd ph1 ph2 dph1 dph2 dph1b dph2b ph1b ph2b vddd#branch
tran 20n 360u
let half_supply = v(vddd)[0]/2
let clock = v(clk) - half_supply
let phase1 = v(ph1) - half_supply
let phase2 = v(ph2) - half_supply
let demod1 = v(dph1) - half_supply
let demod2 = v(dph2) - half_supply

* guard times after the second rising and falling CLK edges
meas tran t_clock_rise when clock=0 rise=2
meas tran t_demod1_rise when demod1=0 rise=2
meas tran t_clock_fall when clock=0 fall=2
meas tran t_demod2_rise when demod2=0 rise=2
meas tran t_demod1_fall when demod1=0 fall=2
meas tran t_demod2_fall when demod2=0 fall=3
meas tran t_demod2_fall_early when demod2=0 fall=2
let tg_rise_us = (t_demod1_rise - t_clock_rise)*1e6
let tg_fall_us = (t_demod2_rise - t_clock_fall)*1e6

* guard times with slow CLK edges, from the middle of each edge
let clock_slow = v(clkslow) - half_supply
let demod1_slow = v(sdph1) - half_supply
let demod2_slow = v(sdph2) - half_supply
meas tran t_clock_slow_rise when clock_slow=0 rise=2
meas tran t_demod1_slow_rise when demod1_slow=0 rise=2
meas tran t_clock_slow_fall when clock_slow=0 fall=2
meas tran t_demod2_slow_rise when demod2_slow=0 rise=2
let tg_rise_slow_us = (t_demod1_slow_rise - t_clock_slow_rise)*1e6
let tg_fall_slow_us = (t_demod2_slow_rise - t_clock_slow_fall)*1e6

* non-overlap of the chopper phases at both edges
meas tran t_phase1_fall when phase1=0 fall=2
meas tran t_phase2_rise when phase2=0 rise=2
meas tran t_phase2_fall when phase2=0 fall=2
meas tran t_phase1_rise when phase1=0 rise=2
let gap_1to2 = (t_phase2_rise - t_phase1_fall)*1e9
let gap_2to1 = (t_phase1_rise - t_phase2_fall)*1e9
let nonoverlap_ns = gap_1to2
if gap_2to1 < gap_1to2
  let nonoverlap_ns = gap_2to1
end

* demodulator opened before the chopper switches
let open_rise_ns = (t_phase2_fall - t_demod2_fall_early)*1e9
let open_fall_ns = (t_phase1_fall - t_demod1_fall)*1e9

* demodulator conduction times over one period
let conduct1 = t_demod1_fall - t_demod1_rise
let conduct2 = t_demod2_fall - t_demod2_rise
let duty_error_pct = 100*(conduct1 - conduct2)/(conduct1 + conduct2)

* demodulator phases in power-down
meas tran demod1_pd_max max v(dph1) from=230u to=360u
meas tran demod2_pd_max max v(dph2) from=230u to=360u
meas tran phase1_pd_min min v(ph1) from=230u to=360u
meas tran phase2_pd_max max v(ph2) from=230u to=360u

* supply current over whole periods
meas tran i_active avg vddd#branch from=60u to=160u
meas tran i_powerdown avg vddd#branch from=260u to=360u
let idd_active_ua = -i_active*1e6
let idd_pd_na = -i_powerdown*1e9

print tg_rise_us tg_fall_us nonoverlap_ns duty_error_pct idd_active_ua idd_pd_na
print tg_rise_slow_us tg_fall_slow_us
print open_rise_ns open_fall_ns gap_1to2 gap_2to1 conduct1 conduct2 demod1_pd_max demod2_pd_max phase1_pd_min phase2_pd_max

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
