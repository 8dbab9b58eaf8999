MERTIA trim DAC, feedback resistance at every code

.param vcm={vdd/2}
.param vdrop=20m

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* supplies and operating point
Vddd vddd 0 {vddd}
Vcm vcm 0 {vcm}
Vvgn vgn 0 {vcm}
Vvgp vgp 0 {vcm}
Votap otap 0 dc {vcm+vdrop} ac 1
Votan otan 0 dc {vcm-vdrop} ac 1
Vdmp dmp vcm 0
Vdmn dmn vcm 0

* demodulator held open
Vdph1 dph1 0 0
Vdph2 dph2 0 0
Vdph1b dph1b 0 {vddd}
Vdph2b dph2b 0 {vddd}

* code and search inputs through 1 kOhm
Vt5 t5s 0 0
Vt4 t4s 0 0
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Vsearch searchs 0 0
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rsearch searchs search 1k
Vrange ranges 0 {range*vddd}
Rrange ranges range 1k

* the range's nominal differential resistance in MOhm, read by the control block
Vnominal nominal 0 {1+9*range}

Xdut vgp vgn otap otan dmp dmn t5 t4 t3 t2 t1 t0 search range dph1 dph1b dph2 dph2b vddd 0 mertia_fbnet

.control
set num_threads=1

* The tight reltol resolves the 2 kOhm steps of 1 MOhm. An abstol of 1e-16 A stopped the
* first operating point with ss MOS at 85 C, and 1e-15 A gives the same figures to nine digits.
option reltol=1e-7 abstol=1e-15 vntol=1e-10 rshunt=1e13
op
let supply = v(vddd)
let across = v(otap) - v(vgn)
let middle = v(vgn)
let nominal = v(nominal) * 1e6
set supplytext = "$&supply"
set acrosstext = "$&across"
set middletext = "$&middle"
set nominaltext = "$&nominal"

* results live in the const plot, visible after every later op
setplot const
let high = $supplytext
let drop = $acrosstext
let vmid = $middletext
let rnom = $nominaltext
let iup = vector(2)
let rside = vector(64)
let rother = vector(64)
let rhalf = vector(2)

* sweep the code
* Take each resistance from two points at opposite drops, because gate leakage of the on switches
* shifts a single reading by about 1.5% at ff_hot. Read the current at the virtual ground, because
* the open demodulator's leakage at the OTA output lies beside the leg and not in the feedback.
let code = 0
while code < 64
  let bit = code
  let level = vector(6)
  let k = 0
  while k < 6
    let level[k] = high * (bit - 2 * floor(bit / 2))
    let bit = floor(bit / 2)
    let k = k + 1
  end
  alter vt0 dc = level[0]
  alter vt1 dc = level[1]
  alter vt2 dc = level[2]
  alter vt3 dc = level[3]
  alter vt4 dc = level[4]
  alter vt5 dc = level[5]
  alter votap dc = vmid + drop
  alter votan dc = vmid - drop
  op
  let iup[0] = i(vvgn)
  let iup[1] = -i(vvgp)
  alter votap dc = vmid - drop
  alter votan dc = vmid + drop
  op
  let rside[code] = 2 * drop / (iup[0] - i(vvgn))
  let rother[code] = 2 * drop / (iup[1] + i(vvgp))
  setplot const
  let code = code + 1
end

* step sizes in % of the range's nominal differential resistance
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = 2 * (rside[k + 1] - rside[k]) / rnom * 100
  let k = k + 1
end
let lsb_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let r_code0_kohm = rside[0] / 1e3
let r_code63_kohm = rside[63] / 1e3
let side_mismatch_ohm = vecmax(abs(rside - rother))

* half-LSB segment shorted at mid code
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = high
alter votap dc = vmid + drop
op
let iup[0] = i(vvgn)
alter votap dc = vmid - drop
op
let rhalf[0] = 2 * drop / (iup[0] - i(vvgn))
alter vsearch dc = high
alter votap dc = vmid + drop
op
let iup[0] = i(vvgn)
alter votap dc = vmid - drop
op
let rhalf[1] = 2 * drop / (iup[0] - i(vvgn))
setplot const
let search_step_pct = 2 * (rhalf[0] - rhalf[1]) / rnom * 100

* feedback capacitance of each side at the selected range
* The selected leg's own distributed capacitance takes about C/6 off its Cf, and the reading keeps
* that term. 10 kHz lies far below the legs' RC corners, where the reading does not depend on the frequency.
ac lin 1 10k 10k
let cfa = imag(i(vvgn)) / (2 * pi * 10e3)
let cfb = imag(i(vvgp)) / (2 * pi * 10e3)
if cfa <= 0 or cfb <= 0
  echo trimdac: feedback capacitance not positive on side a or b: $&cfa $&cfb F
  quit 1
end
let cf_pf = (cfa + cfb) / 2 * 1e12
let cf_match_pct = 200 * abs(cfa - cfb) / (cfa + cfb)

print lsb_max_pct step_min_pct r_code0_kohm r_code63_kohm search_step_pct side_mismatch_ohm
print cf_pf cf_match_pct

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
