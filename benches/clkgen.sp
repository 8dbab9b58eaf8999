MERTIA clock generator bench

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* supply and host clock
vddd vddd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 10u 5n 5n 24.995u 50u)
rclk clksrc clk 1k
vpd pdsrc 0 pwl(0 0 210u 0 210.005u {vdd})
rpd pdsrc pd 1k
vrange range 0 {range*vdd}

xclk vddd 0 clk pd range ph1 ph1b ph2 ph2b dph1 dph1b dph2 dph2b mertia_clkgen

* second copy on a host clock with 1 us edges
* After its guard times have been read, RANGE changes with CLK low at 97 us, with CLK
* high at 165 us and in power-down at 265 us, and the copy wakes again at 290 us.
vdddslow vdddslow 0 {vdd}
vclkslow clkslowsrc 0 pulse(0 {vdd} 10u 1u 1u 24u 50u)
rclkslow clkslowsrc clkslow 1k
vpdslow pdslowsrc 0 pwl(0 0 240u 0 240.005u {vdd} 290u {vdd} 290.005u 0)
rpdslow pdslowsrc pdslow 1k
vrangeslow rangeslowsrc 0 pwl(0 {range*vdd} 97u {range*vdd} 97.005u {(1-range)*vdd}
+ 165u {(1-range)*vdd} 165.005u {range*vdd} 265u {range*vdd} 265.005u {(1-range)*vdd})
rrangeslow rangeslowsrc rangeslow 1k
xclkslow vdddslow 0 clkslow pdslow rangeslow sph1 sph1b sph2 sph2b sdph1 sdph1b sdph2 sdph2b mertia_clkgen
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
save vddd range clk clkslow pd ph1 ph2 dph1 dph2 dph1b dph2b ph1b ph2b vddd#branch
save sph1 sph2 sdph1 sdph2
tran 20n 360u
let half_supply = v(vddd)[0]/2
let high_range = v(range)[0] > half_supply
let clock = v(clk) - half_supply
let phase1 = v(ph1) - half_supply
let phase2 = v(ph2) - half_supply
let demod1 = v(dph1) - half_supply
let demod2 = v(dph2) - half_supply

* chopping edges after 55 us, one of each direction
* The high range chops on rising CLK edges alone, and the direction of each depends on
* the flip-flop's state, so each edge is found from the phase that ends there.
meas tran t_phase1_fall when phase1=0 fall=1 td=55u
meas tran t_phase2_rise when phase2=0 rise=1 td=55u
meas tran t_phase2_fall when phase2=0 fall=1 td=55u
meas tran t_phase1_rise when phase1=0 rise=1 td=55u
meas tran t_demod1_fall when demod1=0 fall=1 td=55u
meas tran t_demod2_fall when demod2=0 fall=1 td=55u
let edge_search_1to2 = t_phase1_fall - 1u
let edge_search_2to1 = t_phase2_fall - 1u
meas tran t_edge_1to2 when clock=0 cross=1 td=$&edge_search_1to2
meas tran t_edge_2to1 when clock=0 cross=1 td=$&edge_search_2to1

* non-overlap of the chopper phases at both edges
let gap_1to2 = (t_phase2_rise - t_phase1_fall)*1e9
let gap_2to1 = (t_phase1_rise - t_phase2_fall)*1e9
let nonoverlap_ns = gap_1to2
if gap_2to1 < gap_1to2
  let nonoverlap_ns = gap_2to1
end

* demodulator opened before the chopper switches
let open_1to2_ns = (t_phase1_fall - t_demod1_fall)*1e9
let open_2to1_ns = (t_phase2_fall - t_demod2_fall)*1e9

* guard time from each chopping edge to the next demodulator phase
meas tran t_demod2_on when demod2=0 rise=1 td=$&t_phase1_fall
meas tran t_demod1_on when demod1=0 rise=1 td=$&t_phase2_fall
let guard_1to2_us = (t_demod2_on - t_edge_1to2)*1e6
let guard_2to1_us = (t_demod1_on - t_edge_2to1)*1e6
let guard_us = guard_1to2_us
if guard_2to1_us < guard_1to2_us
  let guard_us = guard_2to1_us
end

* demodulator duty over 100 us, two low-range or one high-range chopping periods
meas tran demod1_avg avg v(dph1) from=55u to=155u
meas tran demod2_avg avg v(dph2) from=55u to=155u
let duty = (demod1_avg + demod2_avg)/v(vddd)[0]

* demodulator conduction times in each chopping state
meas tran t_demod1_end when demod1=0 fall=1 td=$&t_demod1_on
meas tran t_demod2_end when demod2=0 fall=1 td=$&t_demod2_on
let conduct1 = t_demod1_end - t_demod1_on
let conduct2 = t_demod2_end - t_demod2_on
let duty_error_pct = 100*(conduct1 - conduct2)/(conduct1 + conduct2)

* demodulator phases in power-down
meas tran demod1_pd_max max v(dph1) from=230u to=360u
meas tran demod2_pd_max max v(dph2) from=230u to=360u
meas tran phase1_pd_min min v(ph1) from=230u to=360u
meas tran phase2_pd_max max v(ph2) from=230u to=360u

* supply current over whole chopping periods
meas tran i_active avg vddd#branch from=60u to=160u
meas tran i_powerdown avg vddd#branch from=260u to=360u
let idd_active_ua = -i_active*1e6
let idd_pd_na = -i_powerdown*1e9

* range changes on the slow copy
* Both phases and both demodulator phases must switch again from 1 us after each change,
* which a state that switched once at the change and then stuck would not do, and
* the phases must never be high together; range_overlap is the larger geometric mean
* of the two phases over the whole run, as a fraction of the supply.
let overlap_product = v(sph1)*v(sph2)
meas tran overlap_max max overlap_product from=0 to=360u
let range_overlap = sqrt(overlap_max)/v(vddd)[0]
let slow_phase1 = v(sph1) - half_supply
let slow_phase2 = v(sph2) - half_supply
let slow_demod1 = v(sdph1) - half_supply
let slow_demod2 = v(sdph2) - half_supply
let range_resume_us = 0
foreach change 97e-6 165e-6 290e-6
  let settled = $change + 1e-6
  meas tran t_resume_phase1 when slow_phase1=0 cross=1 td=$&settled
  meas tran t_resume_phase2 when slow_phase2=0 cross=1 td=$&settled
  meas tran t_resume_demod1 when slow_demod1=0 cross=1 td=$&settled
  meas tran t_resume_demod2 when slow_demod2=0 cross=1 td=$&settled
  let resume = t_resume_phase1
  if t_resume_phase2 > resume
    let resume = t_resume_phase2
  end
  if t_resume_demod1 > resume
    let resume = t_resume_demod1
  end
  if t_resume_demod2 > resume
    let resume = t_resume_demod2
  end
  let resume_us = (resume - $change)*1e6
  if resume_us > range_resume_us
    let range_resume_us = resume_us
  end
end

if high_range
  let open_rise_ns = open_1to2_ns
  if open_2to1_ns < open_1to2_ns
    let open_rise_ns = open_2to1_ns
  end
  print nonoverlap_ns open_rise_ns duty guard_us idd_active_ua idd_pd_na
else
  * guard times after the second rising and falling CLK edges
  meas tran t_clock_rise when clock=0 rise=2
  meas tran t_demod1_rise when demod1=0 rise=2
  meas tran t_clock_fall when clock=0 fall=2
  meas tran t_demod2_rise when demod2=0 rise=2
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

  print tg_rise_us tg_fall_us nonoverlap_ns duty_error_pct idd_active_ua idd_pd_na
  print tg_rise_slow_us tg_fall_slow_us duty guard_us
  let open_rise_ns = open_2to1_ns
  let open_fall_ns = open_1to2_ns
  print open_rise_ns open_fall_ns
end
print range_overlap range_resume_us
print gap_1to2 gap_2to1 open_1to2_ns open_2to1_ns conduct1 conduct2
print demod1_pd_max demod2_pd_max phase1_pd_min phase2_pd_max

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
