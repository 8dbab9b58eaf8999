#!/usr/bin/env python3
"""MERTIA model against transistors."""

import math
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel as channel_bench  # noqa: E402
from channel import Channel  # noqa: E402
from mertia import spice  # noqa: E402
from mertia.deck import TOP_INCLUDES, start_levels  # noqa: E402
from mertia.clock import CHOP_FREQUENCY, FIRST_RISE, PERIOD  # noqa: E402
from mertia.model import (agreement_pct, endpoint_inl, read_fbnet_table, settled_levels,  # noqa: E402
                          trim_parameters, write_parameter_file)
from mertia.noise import chopped_input_noise  # noqa: E402
from mertia.tools import print_cpu_seconds, run_tool  # noqa: E402
from mertia.waveform import MeasurementError, read_wrdata  # noqa: E402

CODE = 32
# The model is of the low range.
TARGET = channel_bench.TARGET[False]
REFERENCE_CURRENT = channel_bench.REFERENCE_CURRENT[False]
FULL_SCALE_CURRENT = 0.5e-6
INL_POINTS = 21
HOLD_PERIODS = 24
AVERAGE_PERIODS = 8
NOISE_BAND = (100.0, 1000.0)

MODEL = ROOT / "model" / "mertia_model.sv"
MODEL_BENCH = ROOT / "benches" / "model_tb.sv"
BENCH_INCLUDES = ROOT / "benches"


def head(channel, title, includes=()):
    lines = [f"MERTIA model parameters, {title}", f".include {channel.header}", f".include {channel.netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in includes]
    return "\n".join(lines) + "\n"


def fbnet_deck(channel):
    bits = "\n".join(f"  alter vt{bit} dc = high * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))"
                     for bit in range(6))
    return head(channel, "feedback network") + f"""
.param vcm={{vdd/2}}
.param vdrop=20m

* operating point of trimdac.sp
Vddd vddd 0 {{vddd}}
Vcm vcm 0 {{vcm}}
Vvgn vgn 0 {{vcm}}
Vvgp vgp 0 {{vcm}}
Votap otap 0 dc {{vcm+vdrop}} ac 1
Votan otan 0 {{vcm-vdrop}}
Vdmp dmp vcm 0
Vdmn dmn vcm 0
Vdph1 dph1 0 0
Vdph2 dph2 0 0
Vdph1b dph1b 0 {{vddd}}
Vdph2b dph2b 0 {{vddd}}

* code and search inputs through 1 kOhm
{chr(10).join(f"Vt{bit} t{bit}s 0 0{chr(10)}Rt{bit} t{bit}s t{bit} 1k" for bit in range(6))}
Vsearch searchs 0 0
Rsearch searchs search 1k

Xdut vgp vgn otap otan dmp dmn t5 t4 t3 t2 t1 t0 search 0 dph1 dph1b dph2 dph2b vddd 0 mertia_fbnet

.control
set num_threads=1

* Solve to 1e-6 rather than trimdac.sp's 1e-7. At ss_cold the tighter tolerances sent every
* operating point into gmin stepping, six times slower, for the same six printed digits.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let supply = v(vddd)
let across = v(otap) - v(vgn)
let middle = v(vgn)
set supplytext = "$&supply"
set acrosstext = "$&across"
set middletext = "$&middle"
setplot const
let high = $supplytext
let drop = $acrosstext
let vmid = $middletext
let iup = vector(2)
let ra = 0
let rb = 0

* sweep every code, segment in and shorted
* Each side's resistance comes from opposite drops, which cancels the switches' gate leakage.
let shorted = 0
while shorted < 2
  alter vsearch dc = high * shorted
  let code = 0
  while code < 64
{bits}
    alter votap dc = vmid + drop
    alter votan dc = vmid - drop
    op
    let iup[0] = -i(votap)
    let iup[1] = i(votan)
    alter votap dc = vmid - drop
    alter votan dc = vmid + drop
    op
    let ra = 2 * drop / (iup[0] + i(votap))
    let rb = 2 * drop / (iup[1] - i(votan))
    echo fbnet $&code $&shorted $&ra $&rb
    setplot const
    let code = code + 1
  end
  let shorted = shorted + 1
end

* feedback pole at the model's code, segment in
let code = {CODE}
{bits}
alter vsearch dc = 0
alter votap dc = vmid
alter votan dc = vmid
ac dec 50 1k 100meg
let transfer = 1 / abs(i(vvgn))
meas ac transfer_dc find transfer at=1k
let level = transfer_dc / sqrt(2)
meas ac feedback_pole when transfer = level fall=1
let feedback_tau_us = 1e6 / (2 * pi * feedback_pole)
print feedback_tau_us
.endc
.end
"""


def filter_deck(channel):
    return head(channel, "output filter") + """
.param vcm={vdd/2}

* filter.sp drive and loads
Vcm vcm 0 {vcm}
Vdmp dmp vcm dc 0 ac 0.5
Vdmn dmn vcm dc 0 ac -0.5
Vpd pds 0 0
Rpd pds pd 1k
Vddd vddd 0 {vddd}
Xdut dmp dmn outp outn pd 0 vddd 0 mertia_filter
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
print f3db_khz
.endc
.end
"""


def clkgen_deck(channel):
    return head(channel, "clock generator") + """
* clkgen.sp drive and loads
vddd vddd 0 {vddd}
vclk clksrc 0 pulse(0 {vddd} 10u 5n 5n 24.995u 50u)
rclk clksrc clk 1k
vpd pdsrc 0 0
rpd pdsrc pd 1k
xclk vddd 0 clk pd 0 ph1 ph1b ph2 ph2b dph1 dph1b dph2 dph2b mertia_clkgen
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
save vddd clk dph1 dph2
tran 20n 100u
let half_supply = v(vddd)[0]/2
let clock = v(clk) - half_supply
let demod1 = v(dph1) - half_supply
let demod2 = v(dph2) - half_supply

* guard times after the second rising and falling CLK edges
meas tran t_clock_rise when clock=0 rise=2
meas tran t_demod1_rise when demod1=0 rise=2
meas tran t_clock_fall when clock=0 fall=2
meas tran t_demod2_rise when demod2=0 rise=2
let tg_rise_us = (t_demod1_rise - t_clock_rise)*1e6
let tg_fall_us = (t_demod2_rise - t_clock_fall)*1e6
print tg_rise_us tg_fall_us
.endc
.end
"""


def noise_deck(channel):
    return head(channel, "input noise", TOP_INCLUDES) + f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
xdut vdda vddd 0 inp inn outp outn clk pd 0 trim5 trim4 trim3 trim2 trim1 trim0
+ search strobe cmp refp refn mertia

* sensor as the noise input
iin inn inp dc 0 ac 1
csensor inp inn 5p
rsensor inp inn 1g

* noise.sp controls, clock held high in phase 1, code {CODE}
vclk clk_s 0 {{vddd}}
rclk clk_s clk 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vsearch search_s 0 0
rsearch search_s search 1k
vstrobe strobe_s 0 0
rstrobe strobe_s strobe 1k
vhigh high_s 0 {{vddd}}
vlow low_s 0 0
{chr(10).join(f"rtrim{bit} {'high' if (CODE >> bit) & 1 else 'low'}_s trim{bit} 1k" for bit in range(5, -1, -1))}
vrefp refp_s 0 {{vdd/2+0.2}}
vrefn refn_s 0 {{vdd/2-0.2}}
rrefp refp_s refp 10k
rrefn refn_s refn 10k
cloadp outp 0 1p
cloadn outn 0 1p

{chr(10).join(start_levels(channel.vdd, channel.vddd))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xdut.dmp,xdut.dmn) iin dec 40 10 2.5meg
setplot noise1
wrdata noise_dm.txt onoise_spectrum inoise_spectrum
noise v(outp,outn) iin dec 40 10 2.5meg
setplot noise3
wrdata noise_out.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def printed(text, names, deck):
    values = spice.printed_values(text)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{deck}: ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def simulate(channel, name, deck):
    print(f"model: simulating {name}", flush=True)
    channel.note_run()
    return spice.run(deck, channel.folder, name)


def block_parameters(channel):
    """Model parameters from block simulations at the corner."""

    # read the feedback network at every code
    fbnet_log = simulate(channel, "fbnet", fbnet_deck(channel))
    trim = trim_parameters(*read_fbnet_table(fbnet_log))
    feedback_tau_us, = printed(fbnet_log, ["feedback_tau_us"], "fbnet")
    print(f"  fbnet: R0 {trim['r0'] / 1e3:.3f} kOhm, RLSB {trim['rlsb']:.2f} Ohm, "
          f"segment {trim['segment']:.2f} Ohm, fit residual {trim['residual']:.2f} Ohm, "
          f"tau {feedback_tau_us:.4f} us", flush=True)

    # read the filter pole and the guard time
    f3db_khz, = printed(simulate(channel, "filter", filter_deck(channel)), ["f3db_khz"], "filter")
    rise_us, fall_us = printed(simulate(channel, "clkgen", clkgen_deck(channel)),
                               ["tg_rise_us", "tg_fall_us"], "clkgen")
    guard = (rise_us + fall_us) / 2 * 1e-6
    if not 0 < guard < PERIOD / 2:
        raise MeasurementError(f"guard time {guard * 1e6:.4g} us lies outside half a period")
    print(f"  filter {f3db_khz:.4f} kHz, guard {rise_us:.4f} and {fall_us:.4f} us", flush=True)

    # fold the input noise as the noise bench does
    simulate(channel, "noise", noise_deck(channel))
    demodulator = read_wrdata(channel.folder / "noise_dm.txt", ["onoise", "inoise"])
    output = read_wrdata(channel.folder / "noise_out.txt", ["onoise", "inoise"])
    if not np.array_equal(demodulator["time"], output["time"]):
        raise MeasurementError("the two noise records have different frequency grids")
    density = chopped_input_noise(
        demodulator["time"], (demodulator["onoise"], demodulator["inoise"]),
        (output["onoise"], output["inoise"]), CHOP_FREQUENCY, 1 - 2 * guard / PERIOD, *NOISE_BAND)
    print(f"  noise {density * 1e15:.2f} fA/rtHz", flush=True)

    # Draw the model's noise ahead of its demodulator gate, whose duty raises it by
    # 1/sqrt(duty) as the folded figure already counts, so the model reads that figure.
    # Take both offsets as zero. The nominal OTA and comparator hold no mismatch, and their
    # spread, which the mismatch rows hold, does not enter the normal-mode transimpedance.
    return {
        "r0": trim["r0"],
        "rlsb": trim["rlsb"],
        "segment": trim["segment"],
        "feedback_tau": feedback_tau_us * 1e-6,
        "guard_time": guard,
        "filter_corner": f3db_khz * 1e3,
        "ota_offset": 0.0,
        "comparator_offset": 0.0,
        "noise_density": density * math.sqrt(1 - 2 * guard / PERIOD),
        "vdda": channel.vdd,
        "seed": 1,
    }, trim["residual"], density


def model_readings(folder, parameters, levels):
    """Settled model output at each current level, code CODE, normal mode."""
    print("model: running the model in Icarus", flush=True)

    # write the parameters and levels
    write_parameter_file(folder / "model_parameters.txt", parameters,
                         f"mertia_model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown')}")
    (folder / "model_levels.txt").write_text("".join(f"{level:.9e}\n" for level in levels))

    # compile and run the model
    run_tool(["iverilog", "-g2012", "-I", str(BENCH_INCLUDES), "-o", "model.vvp", "-s", "model_tb", str(MODEL),
              str(MODEL_BENCH)], folder, "model_compile")
    run_tool(["vvp", "-n", "model.vvp", "+mertia_parameters=model_parameters.txt", f"+trim={CODE}",
              f"+hold_periods={HOLD_PERIODS}", "+levels=model_levels.txt", "+record=model_record.txt"],
             folder, "model_run")

    # read each level's settled output
    record = read_wrdata(folder / "model_record.txt", ["output"])
    return settled_levels(record["time"], record["output"], len(levels), HOLD_PERIODS, AVERAGE_PERIODS,
                          FIRST_RISE, PERIOD)


def main():
    began = time.monotonic()
    channel = Channel()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # take the parameters from the blocks
    print(f"model at {corner}: block simulations", flush=True)
    parameters, residual, folded_noise = block_parameters(channel)

    # run the model at the reference current, then the linearity sweep
    sweep = np.linspace(-FULL_SCALE_CURRENT, FULL_SCALE_CURRENT, INL_POINTS)
    readings = model_readings(channel.folder, parameters, np.concatenate(([REFERENCE_CURRENT], sweep)))
    model_tz = readings[0] / REFERENCE_CURRENT
    inl = endpoint_inl(sweep, readings[1:], FULL_SCALE_CURRENT)
    print(f"  model: {model_tz / 1e6:.6f} MOhm at code {CODE}, INL {inl:.5f} %FS", flush=True)

    # run the transistors at the same code
    print(f"model: channel transient at code {CODE}", flush=True)
    transistor_tz, _ = channel.transimpedance("tz_transistor", CODE, False)
    print(f"  transistors: {transistor_tz / 1e6:.6f} MOhm", flush=True)
    agreement = agreement_pct(model_tz, transistor_tz)
    print(f"model: {channel.runs} ngspice runs in {time.monotonic() - began:.0f} s", flush=True)

    # print the figures
    print(f"code = {CODE}")
    print(f"r0_mohm = {parameters['r0'] / 1e6:.6f}")
    print(f"rlsb_pct = {100 * parameters['rlsb'] / TARGET:.5f}")
    print(f"segment_pct = {100 * parameters['segment'] / TARGET:.5f}")
    print(f"fit_residual_pct = {100 * residual / TARGET:.5f}")
    print(f"feedback_tau_us = {parameters['feedback_tau'] * 1e6:.5f}")
    print(f"guard_time_us = {parameters['guard_time'] * 1e6:.5f}")
    print(f"filter_corner_khz = {parameters['filter_corner'] / 1e3:.5f}")
    print(f"noise_fa = {folded_noise * 1e15:.3f}")
    print(f"tz_model_mohm = {model_tz / 1e6:.6f}")
    print(f"tz_transistor_mohm = {transistor_tz / 1e6:.6f}")
    print(f"tz_agreement_pct = {agreement:.4f}")
    print(f"inl_pct = {inl:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_cpu_seconds()
