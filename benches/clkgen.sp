MERTIA clock generator bench

* supply and host clock
vddd vddd 0 {vddd}
vclk clksrc 0 pulse(0 {vddd} 10u 5n 5n 24.995u 50u)
rclk clksrc clk 1k
vpd pdsrc 0 pwl(0 0 210u 0 210.005u {vddd})
rpd pdsrc pd 1k

xclk vddd 0 clk pd ph1 ph1b ph2 ph2b dph1 dph1b dph2 dph2b mertia_clkgen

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
save vddd clk pd ph1 ph2 dph1 dph2 dph1b dph2b ph1b ph2b vddd#branch
tran 20n 360u
let vh = v(vddd)[0]/2
let c = v(clk) - vh
let p1 = v(ph1) - vh
let p2 = v(ph2) - vh
let d1 = v(dph1) - vh
let d2 = v(dph2) - vh

* guard times after the second rising and falling CLK edges
meas tran t_clk_rise when c=0 rise=2
meas tran t_d1_rise when d1=0 rise=2
meas tran t_clk_fall when c=0 fall=2
meas tran t_d2_rise when d2=0 rise=2
meas tran t_d1_fall when d1=0 fall=2
meas tran t_d2_fall when d2=0 fall=3
meas tran t_d2_fall2 when d2=0 fall=2
let tg_rise_us = (t_d1_rise - t_clk_rise)*1e6
let tg_fall_us = (t_d2_rise - t_clk_fall)*1e6

* non-overlap of the chopper phases at both edges
meas tran t_p1_fall when p1=0 fall=2
meas tran t_p2_rise when p2=0 rise=2
meas tran t_p2_fall when p2=0 fall=2
meas tran t_p1_rise when p1=0 rise=2
let gap12 = (t_p2_rise - t_p1_fall)*1e9
let gap21 = (t_p1_rise - t_p2_fall)*1e9
let nonoverlap_ns = gap12
if gap21 < gap12
  let nonoverlap_ns = gap21
end

* demodulator opened before the chopper switches
let open_rise_ns = (t_p2_fall - t_d2_fall2)*1e9
let open_fall_ns = (t_p1_fall - t_d1_fall)*1e9

* demodulator conduction times over one period
meas tran t_d1_rise3 when d1=0 rise=3
let on1 = t_d1_fall - t_d1_rise
let on2 = t_d2_fall - t_d2_rise
let duty_error_pct = 100*(on1 - on2)/(on1 + on2)

* demodulator phases in power-down
meas tran d1_pd_max max v(dph1) from=230u to=360u
meas tran d2_pd_max max v(dph2) from=230u to=360u
meas tran p1_pd_min min v(ph1) from=230u to=360u
meas tran p2_pd_max max v(ph2) from=230u to=360u

* supply current over whole periods
meas tran i_act avg vddd#branch from=60u to=160u
meas tran i_pd avg vddd#branch from=260u to=360u
let idd_active_ua = -i_act*1e6
let idd_pd_na = -i_pd*1e9

print tg_rise_us tg_fall_us nonoverlap_ns duty_error_pct idd_active_ua idd_pd_na
print open_rise_ns open_fall_ns gap12 gap21 on1 on2 d1_pd_max d2_pd_max p1_pd_min p2_pd_max
.endc
.end
