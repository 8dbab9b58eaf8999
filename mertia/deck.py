"""Decks of the whole channel."""

import pathlib

from .clock import FIRST_RISE, PERIOD

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP_INCLUDES = ["mertia.spice"]
REFERENCE_VOLTAGE = 0.400


def start_levels(vdd, vddd):
    """The levels from which every deck of the whole channel starts its operating point."""
    return [
        "* cleared result latch",
        "* The comparator's NAND result latch is symmetric and holds either state, so the",
        "* operating point is started from the state that SEARCH low leaves behind.",
        ".nodeset v(cmp)=0 v(xdut.xcmp.cmpb)=1",
        "",
        "* amplifier",
        "* The high range's operating point at ss_cold converged only from some chopping states",
        "* until its nodes were started at VCM, where the loop holds them.",
        f".nodeset v(xdut.vgp)={vdd / 2} v(xdut.vgn)={vdd / 2} v(xdut.otap)={vdd / 2} v(xdut.otan)={vdd / 2}",
        f".nodeset v(outp)={vdd / 2} v(outn)={vdd / 2}",
        "",
        "* chopping state",
        "* The high range's toggle flip-flop holds either state. The operating point is started",
        "* in chopping phase 2, which the low range takes with CLK low; from phase 1 it failed at",
        "* ss_cold in the high range.",
        f".nodeset v(xdut.xclk.toggle)=0 v(xdut.xclk.toggle_q)={vddd}",
        "",
    ]


def channel_deck(title, header, netlist, vdd, vddd, sensor, host, analysis, pilot=True, high_range=False):
    """The top cell with the benches' sensor, clock, reference and loads.

    `sensor` is the current source between INN and INP, `host` the lines that drive TRIM,
    SEARCH and STROBE, and `analysis` the control lines after the common settings.
    `pilot` includes the integrator step pilot, and `high_range` selects 10.0 MOhm.
    """
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'cells' / name}" for name in TOP_INCLUDES]
    lines += [
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vddd}",
        "xdut vdda vddd 0 inp inn outp outn clk pd range trim5 trim4 trim3 trim2 trim1 trim0",
        "+ search strobe cmp refp refn mertia",
        "",
        "* sensor",
        sensor,
        "csensor inp inn 5p",
        "rsensor inp inn 1g",
        "",
        "* host clock, power-down and range through 1 kOhm",
        f"vclk clk_s 0 pulse(0 {vddd} {FIRST_RISE} 5n 5n {PERIOD / 2 - 5e-9} {PERIOD})",
        "rclk clk_s clk 1k",
        "vpd pd_s 0 0",
        "rpd pd_s pd 1k",
        f"vrange range_s 0 {vddd if high_range else 0}",
        "rrange range_s range 1k",
        "",
        *host,
        "",
        "* reference through 10 kOhm",
        f"vrefp refp_s 0 {vdd / 2 + REFERENCE_VOLTAGE / 2}",
        f"vrefn refn_s 0 {vdd / 2 - REFERENCE_VOLTAGE / 2}",
        "rrefp refp_s refp 10k",
        "rrefn refn_s refn 10k",
        "",
        "* output loads",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        *start_levels(vdd, vddd),
        *(["* integrator step pilot", f".include {ROOT / 'benches' / 'step_pilot.inc'}", ""] if pilot else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
