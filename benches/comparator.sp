MERTIA trim comparator bench
.include $ROOT/cells/mertia_filter.spice

* supplies and bias
vdda vdda 0 {vdd}
ibn vdda vbn 1u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
cvbn vbn 0 1p

* demodulator outputs through the filter
vdmp dmp 0 {vdd/2 + 0.2}
vdmn dmn 0 {vdd/2 - 0.2}
vpd pd 0 0
xfilter dmp dmn outp outn pd 0 mertia_filter
cop outp 0 1p
con outn 0 1p

* reference, 0.400 V apart around vdd/2
vrefp refpsrc 0 {vdd/2 + 0.2}
vrefn refnsrc 0 {vdd/2 - 0.2}
rrefp refpsrc refp 10k
rrefn refnsrc refn 10k

* controls
vsearch searchsrc 0 {vdd}
rsearch searchsrc search 1k
vstrobe strobesrc 0 pulse(0 {vdd} 0.05u 5n 5n 0.25u 10u)
rstrobe strobesrc strobe 1k
ccmp cmp 0 1p

xcmp outp outn refp refn strobe search cmp vbn vdda 0 mertia_comparator

.control
set num_threads=1
save cmp vdda outp outn refp refn
op
let vh = v(vdda)/2
set vhs = "$&vh"
destroy all
let vhalf = $vhs

* Binary search of the trip point: each step restarts from its own operating point,
* so the networks are fully settled before its single strobe.
let cms = vector(3)
let cms[0] = 0
let cms[1] = 0.01
let cms[2] = -0.01
let trips = vector(3)
let span = vector(3)
let span[0] = 0.008
let span[1] = 0.002
let span[2] = 0.002
let steps = vector(3)
let steps[0] = 9
let steps[1] = 7
let steps[2] = 7
let k = 0
while k < 3
  let centre = 0
  if k > 0
    let centre = trips[0]
  end
  let lo = centre - span[k]
  let hi = centre + span[k]
  let lo_pin = 0.4 + lo
  let hi_pin = 0.4 + hi
  let n = 0
  while n < steps[k]
    let mid = (lo + hi)/2
    let vp = vhalf + cms[k] + (0.4 + mid)/2
    let vn = vhalf + cms[k] - (0.4 + mid)/2
    alter vdmp dc = $&vp
    alter vdmn dc = $&vn
    tran 5n 0.45u
    meas tran cmp_end find v(cmp) at=0.44u
    let vdiff = v(outp) - v(outn)
    meas tran pins find vdiff at=0.04u
    set decision = "$&cmp_end"
    set pinval = "$&pins"
    destroy all
    let cmp_high = $decision
    if cmp_high > vhalf
      let hi = mid
      let hi_pin = $pinval
    else
      let lo = mid
      let lo_pin = $pinval
    end
    let n = n + 1
  end
  let trips[k] = (lo_pin + hi_pin)/2 - 0.4
  let k = k + 1
end
let vos_mv = trips[0]*1000
let vos_cm_plus_mv = trips[1]*1000
let vos_cm_minus_mv = trips[2]*1000
print vos_mv vos_cm_plus_mv vos_cm_minus_mv
.endc
.end
