#!/usr/bin/env python3
"""whole: supply ramp, reset, calibration and a 50 MHz tone through NOWLIP, then AC at the found code.

Prints f3db_mhz, gd_var_pct, cal_cycles, hd3_dbc, tone_gain_db, power_mw, code, swing_mvpp, run_s.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowlip import measure  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.spicedata import read_wrdata  # noqa: E402

PARENTS = ["circuits/biquad.spice", "circuits/lpf.spice", "circuits/nowlip.spice"]
COSIM = ROOT / "build/cosim/tune_sar_cosim.so"

PERIOD = 10e-9
RAMP = 100e-9
RESET_AT = RAMP + 500e-9 + 3.3e-9
CYCLE_BUDGET = 96
TONE = 50e6
TONE_PERIODS = 4
SETTLE_AFTER_DONE = 60e-9
SOURCE_OHMS = 100
CLOCK_OHMS = 50
LOAD_FARADS = 30e-15
VCM = 1.05
# 200 mVpp-diff at the output of a unity-gain filter
TONE_PEAK_PER_SIDE = 0.05
LOGIC_DELAY = 300e-12
EDGE = 50e-12
LOGIC_OUTPUTS = ["strobe", "rev", "int_rst", "run", "cal_en", "done", "code5", "code4", "code3", "code2", "code1", "code0"]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"whole: {missing} is not set; run this bench through signoff")


def logic_supply(vdd):
    return float(os.environ.get("SIGNOFF_VDDD", vdd))


def includes(env):
    lines = [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / path}"' for path in PARENTS]
    return "\n".join(lines)


def output_load(vdd):
    """One gm cell's input pair (the next stage, on its own supply and bias) and 30 fF a side."""
    return f"""vload vdd_load 0 {vdd}
iload_tail vdd_load load_itail 100u
xload_bias load_itail load_vbcn load_vbcp vdd_load vss lpf_bias
xload outp outn loadp loadn loadp loadn vcm_load load_vcmc load_itail load_vbcn load_vbcp vdd_load vss gm_cell
vload_vcm vcm_load 0 {VCM}
cloadp loadp vss 0.75p
cloadn loadn vss 0.75p
cload_outp outp vss {LOAD_FARADS}
cload_outn outn vss {LOAD_FARADS}"""


def transient_deck(env, vdd, vddd, stop):
    bits = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(LOGIC_OUTPUTS)
    return f"""* whole: reset, calibration and a 50 MHz tone at {env['corner']}
{includes(env)}

* supplies
vsupply vdd_source 0 pwl(0 0 {RAMP} {vdd})
rsupply vdd_source vdd 0.5
vsupplyd vddd_source 0 pwl(0 0 {RAMP} {vddd})
rsupplyd vddd_source vddd 0.5
vground vss 0 0

* reference clock and reset
vclock clock_source 0 pulse(0 {vddd} {RAMP + 5e-9} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rclock clock_source clk_ref {CLOCK_OHMS}
vreset reset_source 0 pwl(0 0 {RESET_AT} 0 {RESET_AT + EDGE} {vddd})
rreset reset_source rst_n {CLOCK_OHMS}

* input tone
vinp inp_source 0 dc {VCM} sin({VCM} {TONE_PEAK_PER_SIDE} {TONE} 0 0 0)
vinn inn_source 0 dc {VCM} sin({VCM} {-TONE_PEAK_PER_SIDE} {TONE} 0 0 0)
rinp inp_source inp {SOURCE_OHMS}
rinn inn_source inn {SOURCE_OHMS}

* device under test
xdut inp inn outp outn clk_ref code0 code1 code2 code3 code4 code5 cal_en run int_rst rev strobe cmp vdd vddd vss nowlip
{output_load(vdd)}

* calibration logic
alogic_in [clk_ref rst_n cmp] [d_clk d_rst_n d_cmp] logic_in
.model logic_in adc_bridge in_low={0.3 * vddd} in_high={0.7 * vddd} rise_delay=20p fall_delay=20p
alogic [d_cmp d_rst_n d_clk] [{bits}] tune_sar
.model tune_sar d_cosim simulation="{COSIM}" delay={LOGIC_DELAY}
alogic_out [{bits}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

.save v(clk_ref) v(rst_n) v(done) v(cmp) v(inp_source) v(inn_source) v(outp) v(outn) i(vsupply) i(vsupplyd)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
tran 0.5n {stop} 0 0.5n
rusage time
wrdata transient.txt v(clk_ref) v(rst_n) v(done) v(cmp) v(inp_source) v(inn_source) v(outp) v(outn) i(vsupply) i(vsupplyd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
"""


def ac_deck(env, vdd, vddd, code):
    levels = {f"code{bit}": vddd * (code >> bit & 1) for bit in range(6)}
    levels |= {"cal_en": 0, "run": 0, "int_rst": vddd, "rev": 0, "strobe": 0}
    sources = "\n".join(f"vset_{name} {name} 0 {value}" for name, value in levels.items())
    return f"""* whole: AC of the filter at code {code}, {env['corner']}
{includes(env)}

vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vground vss 0 0
vclock clk_ref 0 0
{sources}
vinp inp_source 0 dc {VCM} ac 0.5
vinn inn_source 0 dc {VCM} ac -0.5
rinp inp_source inp {SOURCE_OHMS}
rinn inn_source inn {SOURCE_OHMS}

xdut inp inn outp outn clk_ref code0 code1 code2 code3 code4 code5 cal_en run int_rst rev strobe cmp vdd vddd vss nowlip
{output_load(vdd)}

* The filter's common mode has a second, latched state, so the operating point starts from
* the intended one on every signal node.
.nodeset v(outp)={VCM} v(outn)={VCM} v(xdut.xlpf.midp)={VCM} v(xdut.xlpf.midn)={VCM}
.nodeset v(xdut.xlpf.xbq1.n1p)={VCM} v(xdut.xlpf.xbq1.n1n)={VCM} v(xdut.xlpf.xbq2.n1p)={VCM} v(xdut.xlpf.xbq2.n1n)={VCM}

.save v(outp) v(outn)
.control
set num_threads=1
ac dec 100 1meg 3g
wrdata response.txt v(outp)-v(outn)
.endc
.end
"""


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or any(word in text for word in ("Error", "error:", "aborted", "Timestep too small")):
        sys.exit(f"whole: ngspice failed in {name}; see {log}")


def main():
    started = time.monotonic()
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    vddd = logic_supply(vdd)
    if not COSIM.is_file():
        sys.exit(f"whole: {COSIM.relative_to(ROOT)} is missing; run make cosim")

    stop = RESET_AT + CYCLE_BUDGET * PERIOD + SETTLE_AFTER_DONE + TONE_PERIODS / TONE
    simulate(folder, "transient", transient_deck(env, vdd, vddd, stop))
    time_axis, (clock, reset, done, _, inp, inn, outp, outn, supply, supplyd, *bits) = read_wrdata(folder / "transient.txt", 16)

    half = vddd / 2
    cycles = measure.calibration_cycles(time_axis, reset, done, clock, half)
    finished = measure.crossing(time_axis, done, half, after=RESET_AT)
    window_stop = time_axis[-1]
    if window_stop - TONE_PERIODS / TONE < finished + 20e-9:
        raise MeasureError("the run ends before the tone window clears the end of calibration")
    code = sum(int(np.interp(window_stop, time_axis, bit) > half) << index for index, bit in enumerate(bits))
    source = inp - inn
    output = outp - outn
    hd3 = measure.hd3_dbc(time_axis, output, TONE, TONE_PERIODS)
    gain = measure.tone_gain_db(time_axis, source, output, TONE, TONE_PERIODS)
    window = time_axis >= window_stop - TONE_PERIODS / TONE
    swing = 1e3 * (output[window].max() - output[window].min())
    power = measure.power_mw(time_axis, [(-supply, vdd), (-supplyd, vddd)], window_stop - TONE_PERIODS / TONE, window_stop)

    simulate(folder, "ac", ac_deck(env, vdd, vddd, code))
    frequency, (response,) = read_wrdata(folder / "response.txt", 1, complex_values=True)
    bandwidth = measure.f3db(frequency, response)
    variation = measure.group_delay_variation(frequency, response)

    print(f"cal_cycles = {cycles}")
    print(f"code = {code}")
    print(f"f3db_mhz = {bandwidth / 1e6:.4f}")
    print(f"gd_var_pct = {variation:.4f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"tone_gain_db = {gain:.4f}")
    print(f"swing_mvpp = {swing:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"whole: {error}")
