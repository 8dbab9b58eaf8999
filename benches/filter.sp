MERTIA output filter, differential bandwidth

.param vcm={vdd/2}

* range: 0 selects 1.00 MOhm, 1 selects 10.0 MOhm
.param range=0

* differential drive around the common mode
Vcm vcm 0 {vcm}
Vdmp dmp vcm dc 0 ac 0.5
Vdmn dmn vcm dc 0 ac -0.5

* power-down released through 1 kOhm
Vpd pds 0 0
Rpd pds pd 1k

* range select and its supply
Vddd vddd 0 {vddd}
Vrange range 0 {range*vddd}

Xdut dmp dmn outp outn pd range vddd 0 mertia_filter

* pin loads and comparator input stand-in
Cloadp outp 0 1p
Cloadn outn 0 1p
Ccmpp outp 0 0.5p
Ccmpn outn 0 0.5p

.control
set num_threads=1
ac dec 200 10 1e6
let gain = vdb(outp, outn)
meas ac gain_dc find gain at=10
let level = gain_dc - 3
meas ac f3db find frequency when gain = level fall=1
let f3db_khz = f3db / 1e3
let tau_us = 1e6 / (2 * pi * f3db)
print f3db_khz tau_us gain_dc

* print this run's CPU time
setcs cpu_script = $ROOT/benches/cpu_seconds.sh
set cpu_seconds = `sh $cpu_script`
echo cpu_s = $cpu_seconds
.endc
.end
