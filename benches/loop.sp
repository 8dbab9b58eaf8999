MERTIA core loop gain

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* One fixture per code and probe run: Tian's method needs a voltage-injection run and a
* current-injection run of the same loop, so each pair shares its code and differs in the probe.
.subckt loopfix code=0 vdm=0 idm=0 vcm=0 icm=0 voc=0 ioc=0 hold=0
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}
vpd pdin 0 0
rpd pdin pd 1k
vph1 ph1 0 {vddd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vddd}
vdph1 dph1 0 {vddd}
vdph1b dph1b 0 0
vdph2 dph2 0 0
vdph2b dph2b 0 {vddd}
vtrim trimin 0 {code*vddd}
rtrim trimin trim 1k
vsearch searchin 0 0
rsearch searchin search 1k
vrange rangein 0 {range*vddd}
rrange rangein range 1k
iin inn inp dc 0
csen inp inn 5p
rsen inp inn 1g
xbias vdda 0 pd vbn vbp vcmref mertia_bias
xchop inp inn vgp vgn ph1 ph1b ph2 ph2b vdda 0 mertia_chopper
xamp vgp vgn oap oan cmca vcmref vbn vbp pd vdda 0 mertia_ota_amp
xcmfb otap otan vcmref cmcf vbn vbp pd vdda 0 mertia_ota_cmfb
xfb vgp vgn otap otan dmp dmn trim trim trim trim trim trim search range dph1 dph1b dph2 dph2b vddd 0 mertia_fbnet
xfilt dmp dmn outp outn pd range vddd 0 mertia_filter
* The drawn core's wires between its leaves, which this bench opens: the capacitance that
* the extraction of mertia_core adds to each net over its three leaves' own extractions
* (signoff extract of all four, design notes, Core layout), rounded up to the femtofarad
xwgp vgp 0 cparasitic c=21f
xwgn vgn 0 cparasitic c=26f
xwop otap 0 cparasitic c=26f
xwon otan 0 cparasitic c=30f
xwcmc cmcf 0 cparasitic c=43f
xwvcm vcmref 0 cparasitic c=29f
cop outp 0 1p
con outn 0 1p
* output probe: antisymmetric injection for the differential loop, symmetric for the whole
* common-mode loop
vprp oap otap dc 0 ac {voc+vdm}
vprn oan otan dc 0 ac {voc-vdm}
iprp 0 oap dc 0 ac {ioc+idm}
iprn 0 oan dc 0 ac {ioc-idm}
* common-mode probe between the CMFB output and the first-stage loads
vprc cmcf cmcx dc 0 ac {vcm}
iprc 0 cmcf dc 0 ac {icm}
* hold=1 keeps the CMFB bias but grounds CMC for signals, leaving only the inner loop
lhold cmcx cmca {1p+hold*1meg}
chold cmca 0 {1a+hold}
.ends loopfix

xd0v loopfix code=0 vdm=1
xd0i loopfix code=0 idm=1
xd3v loopfix code=1 vdm=1
xd3i loopfix code=1 idm=1
xc0v loopfix code=0 vcm=1
xc0i loopfix code=0 icm=1
xc3v loopfix code=1 vcm=1
xc3i loopfix code=1 icm=1
xo0v loopfix code=0 voc=1
xo0i loopfix code=0 ioc=1
xi0v loopfix code=0 voc=1 hold=1
xi0i loopfix code=0 ioc=1 hold=1

.control
set num_threads=1
save v(xd0v.oap) v(xd0v.oan) v(xd0i.oap) v(xd0i.oan) i(v.xd0v.vprp) i(v.xd0v.vprn) i(v.xd0i.vprp) i(v.xd0i.vprn)
save v(xd3v.oap) v(xd3v.oan) v(xd3i.oap) v(xd3i.oan) i(v.xd3v.vprp) i(v.xd3v.vprn) i(v.xd3i.vprp) i(v.xd3i.vprn)
save v(xc0v.cmcf) v(xc0i.cmcf) i(v.xc0v.vprc) i(v.xc0i.vprc)
save v(xc3v.cmcf) v(xc3i.cmcf) i(v.xc3v.vprc) i(v.xc3i.vprc)
save v(xo0v.oap) v(xo0v.oan) v(xo0i.oap) v(xo0i.oan) i(v.xo0v.vprp) i(v.xo0v.vprn) i(v.xo0i.vprp) i(v.xo0i.vprn)
save v(xi0v.oap) v(xi0v.oan) v(xi0i.oap) v(xi0i.oan) i(v.xi0v.vprp) i(v.xi0v.vprn) i(v.xi0i.vprp) i(v.xi0i.vprn)
ac dec 40 10 1g

* Tian: T = -1/(1 - 1/(2(Iv*Vi - Vv*Ii) + Vv + Ii))
let vv = (v(xd0v.oap)-v(xd0v.oan))/2
let iv = (i(v.xd0v.vprp)-i(v.xd0v.vprn))/2
let vi = (v(xd0i.oap)-v(xd0i.oan))/2
let ii = (i(v.xd0i.vprp)-i(v.xd0i.vprn))/2
let tdm0 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let vv = (v(xd3v.oap)-v(xd3v.oan))/2
let iv = (i(v.xd3v.vprp)-i(v.xd3v.vprn))/2
let vi = (v(xd3i.oap)-v(xd3i.oan))/2
let ii = (i(v.xd3i.vprp)-i(v.xd3i.vprn))/2
let tdm3 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let vv = v(xc0v.cmcf)
let iv = i(v.xc0v.vprc)
let vi = v(xc0i.cmcf)
let ii = i(v.xc0i.vprc)
let tcm0 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let vv = v(xc3v.cmcf)
let iv = i(v.xc3v.vprc)
let vi = v(xc3i.cmcf)
let ii = i(v.xc3i.vprc)
let tcm3 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let vv = (v(xo0v.oap)+v(xo0v.oan))/2
let iv = (i(v.xo0v.vprp)+i(v.xo0v.vprn))/2
let vi = (v(xo0i.oap)+v(xo0i.oan))/2
let ii = (i(v.xo0i.vprp)+i(v.xo0i.vprn))/2
let tco0 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
let vv = (v(xi0v.oap)+v(xi0v.oan))/2
let iv = (i(v.xi0v.vprp)+i(v.xi0v.vprn))/2
let vi = (v(xi0i.oap)+v(xi0i.oan))/2
let ii = (i(v.xi0i.vprp)+i(v.xi0i.vprn))/2
let tin0 = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))

let mdm0 = mag(tdm0)
let mdm3 = mag(tdm3)
let mcm0 = mag(tcm0)
let mcm3 = mag(tcm3)
let pdm0 = 180+cph(tdm0)*180/pi
let pdm3 = 180+cph(tdm3)*180/pi
let pcm0 = 180+cph(tcm0)*180/pi
let pcm3 = 180+cph(tcm3)*180/pi
let mco0 = mag(tco0)
let pco0 = 180+cph(tco0)*180/pi
wrdata loop.txt mdm0 pdm0 mdm3 pdm3 mcm0 pcm0 mcm3 pcm3 mco0 pco0
meas ac fu_dm0 when mdm0=1 fall=1
meas ac fu_dm3 when mdm3=1 fall=1
meas ac fu_cm0 when mcm0=1 fall=1
meas ac fu_cm3 when mcm3=1 fall=1
meas ac pm_dm_code0_deg find pdm0 when mdm0=1 fall=1
meas ac pm_dm_code63_deg find pdm3 when mdm3=1 fall=1
meas ac pm_cm_code0_deg find pcm0 when mcm0=1 fall=1
meas ac pm_cm_code63_deg find pcm3 when mcm3=1 fall=1
* The CMC break leaves closed the inner loop (output common mode through Rf to the inputs, then
* the input common-mode transconductor and the tail's output resistance into both stages), which
* is negative; the whole common-mode loop, broken at the outputs, is printed beside it.
meas ac fu_co0 when mco0=1 fall=1
meas ac pm_cm_outputs_deg find pco0 when mco0=1 fall=1
let gco = db(mco0)
meas ac t_cm_outputs_dc_db find gco at=10
let gdm = db(mdm0)
let gcm = db(mcm0)
meas ac t_dm_dc_db find gdm at=10
meas ac t_cm_dc_db find gcm at=10
* DC phase 0 means negative feedback, -180 positive
let pcmdc = cph(tcm0)*180/pi
meas ac t_cm_dc_deg find pcmdc at=10
let gin = db(mag(tin0))
let pindc = cph(tin0)*180/pi
meas ac t_inner_dc_db find gin at=10
meas ac t_inner_dc_deg find pindc at=10
* A negative inner loop (positive real part) reads as a large margin
let rin = real(tin0)
meas ac t_inner_re find rin at=10
let inner_margin_db = t_cm_outputs_dc_db - 20*log10(max(-t_inner_re, 1e-6))

let pm_dm_deg = min(pm_dm_code0_deg, pm_dm_code63_deg)
let pm_cm_deg = min(min(pm_cm_code0_deg, pm_cm_code63_deg), pm_cm_outputs_deg)
let ugf_dm_code0_mhz = fu_dm0/1e6
let ugf_dm_code63_mhz = fu_dm3/1e6
let ugf_cm_code0_mhz = fu_cm0/1e6
let ugf_cm_code63_mhz = fu_cm3/1e6
let ugf_cm_outputs_mhz = fu_co0/1e6
print pm_dm_deg pm_cm_deg inner_margin_db
print ugf_dm_code0_mhz ugf_dm_code63_mhz ugf_cm_code0_mhz ugf_cm_code63_mhz ugf_cm_outputs_mhz

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
