MERTIA trim comparator bench
.include $ROOT/cells/mertia_filter.spice

* supply and bias
vdda vdda 0 {vdd}
ibn vdda vbn 1u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
cvbn vbn 0 1p ; bias line decoupling

* trip-point cases
* The trip point at the reference's common mode is every run's. The two cases 10 mV above
* and below it run where a row asks for them with cm_cases = 1; the 30 mismatch samples of
* the offset rows read the first case alone.
.param cm_cases=0
.csparam cm_asked={cm_cases}

* demodulator outputs through the filter
vdmp dmp 0 {vdd/2 + 0.2}
vdmn dmn 0 {vdd/2 - 0.2}
vpd pd 0 0
vddd vddd 0 {vddd} ; the filter's range select supply, low range
xfilter dmp dmn outp outn pd 0 vddd 0 mertia_filter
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
vstrobe strobesrc 0 pulse(0 {vdd} 0.05u 5n 5n 0.6u 10u)
rstrobe strobesrc strobe 1k
ccmp cmp 0 1p

* start each decision from a cleared result latch, as at the start of a search
* Hold both latch nodes in the transient's operating point. A nodeset left the latch set
* at ss_hot_low and balanced at ff_cold_wcs, where it snapped at the strobe.
.ic v(cmp)=0 v(xcmp.cmpb)={vdd}

xcmp outp outn refp refn strobe search pd cmp vbn vdda 0 mertia_comparator

.control
set num_threads=1
save cmp vdda outp outn refp refn
op
let half_supply_op = v(vdda)/2
set half_supply_text = "$&half_supply_op"
destroy all
let half_supply = $half_supply_text

* Binary search of the trip point: each step restarts from its own operating point,
* so the networks are fully settled before its single strobe.
let cm_offsets = vector(3)
let cm_offsets[0] = 0
let cm_offsets[1] = 0.01
let cm_offsets[2] = -0.01
let trip_points = vector(3)
let half_span = vector(3)
let half_span[0] = 0.004
let half_span[1] = 0.001
let half_span[2] = 0.001
let step_counts = vector(3)
let step_counts[0] = 8
let step_counts[1] = 6
let step_counts[2] = 6
let uncleared_starts = 0
let case_count = 1 + 2 * cm_asked
let case_index = 0
while case_index < case_count
  let centre = 0
  if case_index > 0
    let centre = trip_points[0]
  end
  let low = centre - half_span[case_index]
  let high = centre + half_span[case_index]
  let low_pins = 0.4 + low
  let high_pins = 0.4 + high
  let step_index = 0
  while step_index < step_counts[case_index]
    let middle = (low + high)/2
    let dmp_level = half_supply + cm_offsets[case_index] + (0.4 + middle)/2
    let dmn_level = half_supply + cm_offsets[case_index] - (0.4 + middle)/2
    alter vdmp dc = $&dmp_level
    alter vdmn dc = $&dmn_level

    * Hold the step to 2.5 ns and read CMP after STROBE has fallen. With 5 ns steps one
    * mismatch sample stopped with "timestep too small" at VBN as the result latch switched.
    tran 2.5n 0.72u
    meas tran cmp_start find v(cmp) at=0.04u
    meas tran cmp_end find v(cmp) at=0.715u
    let pin_difference = v(outp) - v(outn)
    meas tran pins find pin_difference at=0.04u
    set start_level_text = "$&cmp_start"
    set decision = "$&cmp_end"
    set pins_text = "$&pins"
    destroy all
    let start_level = $start_level_text
    if start_level > 0.1*half_supply
      let uncleared_starts = uncleared_starts + 1
    end
    let cmp_level = $decision
    if cmp_level > half_supply
      let high = middle
      let high_pins = $pins_text
    else
      let low = middle
      let low_pins = $pins_text
    end
    let step_index = step_index + 1
  end
  let trip_points[case_index] = (low_pins + high_pins)/2 - 0.4
  let case_index = case_index + 1
end
let vos_mv = trip_points[0]*1000
if case_count > 1
  let vos_cm_plus_mv = trip_points[1]*1000
  let vos_cm_minus_mv = trip_points[2]*1000
  let vos_cm_shift_mv = max(abs(vos_cm_plus_mv - vos_mv), abs(vos_cm_minus_mv - vos_mv))
end

* withhold the figures of a search that started from an uncleared latch
if uncleared_starts > 0
  echo "error: $&uncleared_starts decisions started without a cleared result latch"
else
  if case_count > 1
    print vos_mv vos_cm_plus_mv vos_cm_minus_mv vos_cm_shift_mv
  else
    print vos_mv
  end
end

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
