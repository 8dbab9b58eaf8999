MERTIA extracted core, differential loop gain
.include $ROOT/cells/mertia_bias.spice
.include $ROOT/cells/mertia_core.spice

* Tian's method needs a voltage-injection run and a current-injection run of the same loop
.subckt corefix vdm=0 idm=0
vsa vdda 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
vph1 ph1 0 {vddd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vddd}
csen inp inn 5p
rsen inp inn 1g
xbias vdda 0 pd vbn vbp vcm mertia_bias
xcore inp inn vgp vgn oap oan vcm vbn vbp ph1 ph1b ph2 ph2b pd vdda 0 mertia_core

* rppd and cap_cmim feedback, 500 kOhm and 1.4 pF a side as in the feedback network
xrp1 otap fp1 0 rppd w=0.5u l=240u b=0
xrp2 fp1 fp2 0 rppd w=0.5u l=240u b=0
xrp3 fp2 fp3 0 rppd w=0.5u l=240u b=0
xrp4 fp3 vgn 0 rppd w=0.5u l=240u b=0
xcfp vgn otap cap_cmim w=30.5u l=30.5u
xrn1 otan fn1 0 rppd w=0.5u l=240u b=0
xrn2 fn1 fn2 0 rppd w=0.5u l=240u b=0
xrn3 fn2 fn3 0 rppd w=0.5u l=240u b=0
xrn4 fn3 vgp 0 rppd w=0.5u l=240u b=0
xcfn vgp otan cap_cmim w=30.5u l=30.5u
cop otap 0 1p
con otan 0 1p

* antisymmetric probe between the core outputs and the feedback
vprp oap otap dc 0 ac {vdm}
vprn oan otan dc 0 ac {-vdm}
iprp 0 oap dc 0 ac {idm}
iprn 0 oan dc 0 ac {-idm}
.ends corefix

xv corefix vdm=1
xi corefix idm=1

.control
set num_threads=1
save v(xv.oap) v(xv.oan) v(xi.oap) v(xi.oan) i(v.xv.vprp) i(v.xv.vprn) i(v.xi.vprp) i(v.xi.vprn)
ac dec 40 10 1g

* Tian: T = -1/(1 - 1/(2(Iv*Vi - Vv*Ii) + Vv + Ii))
let vv = (v(xv.oap)-v(xv.oan))/2
let iv = (i(v.xv.vprp)-i(v.xv.vprn))/2
let vi = (v(xi.oap)-v(xi.oan))/2
let ii = (i(v.xi.vprp)-i(v.xi.vprn))/2
let tdm = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let mdm = mag(tdm)
let pdm = 180+cph(tdm)*180/pi
let gdm = db(mdm)
meas ac fu_dm when mdm=1 fall=1
meas ac pm_dm_deg find pdm when mdm=1 fall=1
meas ac t_dm_dc_db find gdm at=10
let ugf_dm_mhz = fu_dm/1e6
print pm_dm_deg ugf_dm_mhz t_dm_dc_db

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
