MERTIA core bring-up
.include $ROOT/cells/mertia_ota.spice
.include $ROOT/cells/mertia_core.spice

* bias and core on separate supply sources, chopper in phase 1, fbnet at code 63
.subckt bringup pdlevel=0 dphlevel=1 code=1
vsb vdda_b 0 {vdd}
vsc vdda_c 0 {vdd}
vsd vddd 0 {vddd}
vpd pdin 0 {pdlevel*vddd}
rpd pdin pd 1k
vph1 vddd ph1 0
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b vddd ph2b 0
vdph1 dph1 0 {dphlevel*vddd}
vdph1b dph1b 0 {(1-dphlevel)*vddd}
vdph2 dph2 0 0
vdph2b vddd dph2b 0
vtrim trimin 0 {code*vddd}
rtrim trimin trim 1k
vsearch search 0 0
iin inn inp dc 0 pwl(0 0 50u 0 50.1u 0.5u 100u 0.5u 100.1u -0.5u)
csen inp inn 5p
rsen inp inn 1g
xbias vdda_b 0 pd vbn vbp vcm mertia_bias
xcore inp inn vgp vgn otap otan vcm vbn vbp ph1 ph1b ph2 ph2b pd vdda_c 0 mertia_core
xfb vgp vgn otap otan dmp dmn trim trim trim trim trim trim search dph1 dph1b dph2 dph2b vddd 0 mertia_fbnet
xfilt dmp dmn outp outn pd 0 mertia_filter
cop outp 0 1p
con outn 0 1p
.ends bringup

xon bringup pdlevel=0 dphlevel=1
xoff bringup pdlevel=1 dphlevel=0

.control
set num_threads=1
save i(v.xon.vsb) i(v.xon.vsc) i(v.xoff.vsb) i(v.xoff.vsc)
save v(xon.otap) v(xon.otan) v(xon.vgp) v(xon.vgn) v(xon.vcm) v(xon.vbn) v(xon.vbp) v(xon.inp) v(xon.inn)
save v(xoff.vdda_c) v(xoff.otap) v(xoff.vgp) v(xoff.vgn) v(xoff.vbn) v(xoff.vbp)
tran 0.1u 150u 0 0.5u
* operating point at rest
meas tran ib find i(v.xon.vsb) at=45u
meas tran ic find i(v.xon.vsc) at=45u
meas tran vcm find v(xon.vcm) at=45u
meas tran vop0 find v(xon.otap) at=45u
meas tran von0 find v(xon.otan) at=45u
meas tran vgp0 find v(xon.vgp) at=45u
meas tran vbn find v(xon.vbn) at=45u
meas tran vbp find v(xon.vbp) at=45u
let core_active_ua = -ic*1e6
let bias_active_ua = -ib*1e6
let vcm_mv = vcm*1e3
let cm_error_mv = ((vop0+von0)/2-vcm)*1e3
let vg_cm_error_mv = (vgp0-vcm)*1e3
* full-scale input +0.5 uA and -0.5 uA at code 63, about 0.29 V per side
meas tran vopp find v(xon.otap) at=95u
meas tran vonp find v(xon.otan) at=95u
meas tran vgpp find v(xon.vgp) at=95u
meas tran vgnp find v(xon.vgn) at=95u
meas tran vopn find v(xon.otap) at=145u
meas tran vonn find v(xon.otan) at=145u
meas tran vgpn find v(xon.vgp) at=145u
meas tran vgnn find v(xon.vgn) at=145u
let swing_pos_p_mv = (vopp-vcm)*1e3
let swing_pos_n_mv = (vonp-vcm)*1e3
let swing_neg_p_mv = (vopn-vcm)*1e3
let swing_neg_n_mv = (vonn-vcm)*1e3
let tz_pos_kohm = (vopp-vonp)/1u*1e-3
let tz_neg_kohm = (vonn-vopn)/1u*1e-3
let vg_error_pos_uv = (vgpp-vgnp)*1e6
let vg_error_neg_uv = (vgpn-vgnn)*1e6
let swing_cm_pos_mv = ((vopp+vonp)/2-vcm)*1e3
let swing_cm_neg_mv = ((vopn+vonn)/2-vcm)*1e3
* power-down
meas tran ibpd find i(v.xoff.vsb) at=145u
meas tran icpd find i(v.xoff.vsc) at=145u
meas tran vgpd find v(xoff.vgp) at=145u
meas tran vopd find v(xoff.otap) at=145u
meas tran vbnpd find v(xoff.vbn) at=145u
meas tran vbppd find v(xoff.vbp) at=145u
meas tran vsup find v(xoff.vdda_c) at=145u
let core_ipd_na = -(ibpd+icpd)*1e9
let bias_ipd_na = -ibpd*1e9
let ota_ipd_na = -icpd*1e9
let vg_pd_below_vdda_mv = (vsup-vgpd)*1e3
let out_pd_below_vdda_mv = (vsup-vopd)*1e3
let vbn_pd_mv = vbnpd*1e3
let vbp_pd_below_vdda_mv = (vsup-vbppd)*1e3
print core_active_ua bias_active_ua vcm_mv cm_error_mv vg_cm_error_mv
print swing_pos_p_mv swing_pos_n_mv swing_neg_p_mv swing_neg_n_mv swing_cm_pos_mv swing_cm_neg_mv
print tz_pos_kohm tz_neg_kohm vg_error_pos_uv vg_error_neg_uv
print core_ipd_na bias_ipd_na ota_ipd_na vg_pd_below_vdda_mv out_pd_below_vdda_mv vbn_pd_mv vbp_pd_below_vdda_mv
.endc
.end
