MERTIA core start-up
.include $ROOT/cells/mertia_core.spice

* closed amplifier loop: chopper and demodulator held in phase 1, trim code 0, no input
.subckt channel vdda vddd pd otap otan vgp vgn vcm vbn
vph1 vddd ph1 0
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b vddd ph2b 0
vdph1 vddd dph1 0
vdph1b dph1b 0 0
vdph2 dph2 0 0
vdph2b vddd dph2b 0
vtrim trim 0 0
iin inn inp dc 0
csen inp inn 5p
rsen inp inn 1g
xbias vdda 0 pd vbn vbp vcm mertia_bias
xcore inp inn vgp vgn otap otan vcm vbn vbp ph1 ph1b ph2 ph2b pd vdda 0 mertia_core
xfb vgp vgn otap otan dmp dmn trim trim trim trim trim trim trim 0 dph1 dph1b dph2 dph2b vddd 0 mertia_fbnet
xfilt dmp dmn outp outn pd 0 vddd 0 mertia_filter
cop outp 0 1p
con outn 0 1p
.ends channel

* (a) bias release: supplies up, PD falls at 10 us
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vpda pdain 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
rpda pdain pda 1k
xrel vdda vddd pda otap_r otan_r vgp_r vgn_r vcm_r vbn_r channel
xmira dmira vbn_r 0 0 sg13_lv_nmos w=2u l=2u
vmira vdda dmira 0

* (b) 1 ms supply ramp with PD held low; the same loop, so it also gives the ramp case of (c)
vsar vddar 0 pwl(0 0 1m {vdd})
vsdr vdddr 0 pwl(0 0 1m {vddd})
vpdr pdr 0 0
xramp vddar vdddr pdr otap_m otan_m vgp_m vgn_m vcm_m vbn_m channel
xmirr dmirr vbn_m 0 0 sg13_lv_nmos w=2u l=2u
vmirr vddar dmirr 0

* (c) amplifier released from either rail, bias running
vpdl pdl 0 0
xlow vdda vddd pdl otap_l otan_l vgp_l vgn_l vcm_l vbn_l channel
xhigh vdda vddd pdl otap_h otan_h vgp_h vgn_h vcm_h vbn_h channel
.ic v(otap_l)=0 v(otan_l)=0 v(vgp_l)=0 v(vgn_l)=0
.ic v(otap_h)={vdd} v(otan_h)={vdd} v(vgp_h)={vdd} v(vgn_h)={vdd}

.control
set num_threads=1
save i(vmira) i(vmirr) v(otap_r) v(otan_r) v(vcm_r) v(otap_m) v(otan_m) v(vcm_m)
save v(otap_l) v(otan_l) v(vcm_l) v(otap_h) v(otan_h) v(vcm_h)
tran 0.1u 1.2m 0 0.5u
let ia = i(vmira)
let ifinal = ia[length(ia)-1]
let outside = abs(ia/ifinal-1) gt 0.05
let tout = time*outside
let start_us = (vecmax(tout)-10u)*1e6
meas tran iramp find i(vmirr) at=1.19m
meas tran irel find i(vmira) at=1.19m
let ramp_ratio = iramp/irel
let bias_ua = irel*1e6
meas tran cml find v(otap_l) at=1.19m
meas tran cnl find v(otan_l) at=1.19m
meas tran vcl find v(vcm_l) at=1.19m
meas tran cmh find v(otap_h) at=1.19m
meas tran cnh find v(otan_h) at=1.19m
meas tran vch find v(vcm_h) at=1.19m
meas tran cmm find v(otap_m) at=1.19m
meas tran cnm find v(otan_m) at=1.19m
meas tran vcmm find v(vcm_m) at=1.19m
meas tran cmr find v(otap_r) at=1.19m
meas tran cnr find v(otan_r) at=1.19m
meas tran vcr find v(vcm_r) at=1.19m
let ota_cm_low_mv = abs((cml+cnl)/2-vcl)*1e3
let ota_cm_high_mv = abs((cmh+cnh)/2-vch)*1e3
let ota_cm_ramp_mv = abs((cmm+cnm)/2-vcmm)*1e3
let ota_cm_release_mv = abs((cmr+cnr)/2-vcr)*1e3
let ota_dm_low_mv = abs(cml-cnl)*1e3
let ota_dm_high_mv = abs(cmh-cnh)*1e3
let ota_dm_ramp_mv = abs(cmm-cnm)*1e3
print start_us ramp_ratio bias_ua
print ota_cm_ramp_mv ota_cm_low_mv ota_cm_high_mv ota_cm_release_mv
print ota_dm_ramp_mv ota_dm_low_mv ota_dm_high_mv

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
