#!/usr/bin/env python3
"""whole: supply ramp, reset, calibration and a 50 MHz tone through NOWLIP, then AC at the found code.

At the corners the same transient then takes the tone off, pulses rst_n low for 500 ns and
calibrates again; a mismatch sample stops after the tone. With slowramp the supplies ramp in 10 us, and a second run with the 100 ns ramp gives the code
that the slow ramp must reach.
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
from nowlip.kitcells import KitCellError, extracted_kit_cells  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.spicedata import read_operating_point, read_wrdata  # noqa: E402

# Both biquads come from the drawn biquad's extracted netlist in $SIGNOFF_NETLIST; the
# parents that hold them are schematics. The kit's standard cells in phase_gen and logic_if
# come from their extracted layouts (make extract), in place of the plain netlists there.
PARENTS = ["circuits/lpf.spice", "circuits/nowlip.spice"]
EXTRACTED_BIQUAD = "* biquad, extracted"
COSIM = ROOT / "build/cosim/tune_sar_cosim.so"
EXTRACTED_KIT_CELLS = ROOT / "build/extracted"
CELLS = "cells_kit_extracted.spice"

PERIOD = 10e-9
RAMP = 100e-9
SLOW_RAMP = 10e-6
RESET_AFTER_RAMP = 500e-9 + 3.3e-9
RESET_AT = RAMP + RESET_AFTER_RAMP
CYCLE_BUDGET = 96
TONE = 50e6
TONE_PERIODS = 4
# The filter's nodes are back within 20 mV about 220 ns after a large code step.
SETTLE_AFTER_DONE = 300e-9
# The second calibration: the tone off at the end of its window, rst_n low 20 ns later for 500 ns
SECOND_RESET_AFTER_TONE = 20e-9
SECOND_RESET_LOW = 500e-9
SOURCE_OHMS = 100
CLOCK_OHMS = 50
LOAD_FARADS = 30e-15
VCM = 1.05
HELD_VOLTS = 0.020
# The tone starts at 200 mVpp-diff at the source. Before the window the run pauses twice, reads
# the output's fundamental over the two periods before, and scales both sources so that the
# fundamental is 200 mVpp-diff at the output; 20 ns after each step the filter has settled.
TONE_PEAK_PER_SIDE = 0.05
OUTPUT_PEAK = 0.1
ADJUSTS = 2
ADJUST_PERIODS = 2
ADJUST_SETTLE = 20e-9
LOGIC_DELAY = 300e-12
EDGE = 50e-12
# signal nodes whose common mode is read, each as its two sides
SIGNAL_NODES = {
    "out": ("outp", "outn"),
    "mid": ("xdut.xlpf.midp", "xdut.xlpf.midn"),
    "bq1_n1": ("xdut.xlpf.xbq1.n1p", "xdut.xlpf.xbq1.n1n"),
    "bq2_n1": ("xdut.xlpf.xbq2.n1p", "xdut.xlpf.xbq2.n1n"),
}
NODE_VECTORS = " ".join(f"v({side})" for pair in SIGNAL_NODES.values() for side in pair)
LOGIC_OUTPUTS = ["strobe", "rev", "int_rst", "run", "cal_en", "done", "code5", "code4", "code3", "code2", "code1", "code0"]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"whole: {missing} is not set; run this bench through signoff")


def logic_supply(vdd):
    return float(os.environ.get("SIGNOFF_VDDD", vdd))


def extracted_biquad(netlist):
    """Fail unless the cells' netlist holds the biquad extracted from its layout."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        sys.exit(f"whole: cannot read the cells' netlist: {error}")
    if EXTRACTED_BIQUAD not in text or ".subckt biquad " not in text:
        sys.exit(f"whole: {netlist} holds no extracted biquad; run make extract and list the biquad with its layout")


def kit_cells_extracted(env):
    """The cells' netlist with the kit's cells from their extracted layouts, written in the run's folder."""
    cells = Path(env["dir"]) / CELLS
    try:
        replaced = extracted_kit_cells(env["netlist"], EXTRACTED_KIT_CELLS, cells)
    except (OSError, KitCellError) as error:
        sys.exit(f"whole: {error}")
    if not replaced:
        sys.exit(f"whole: {env['netlist']} holds no kit cell to take from its extracted layout")
    return cells, replaced


def includes(env):
    extracted_biquad(env["netlist"])
    cells, _ = kit_cells_extracted(env)
    lines = [f'.include "{env["header"]}"', f'.include "{cells}"']
    lines += [f'.include "{ROOT / path}"' for path in PARENTS]
    return "\n".join(lines)


def load_farads():
    """The output load a side: 30 fF, or the crossings' cload parameter."""
    return float(os.environ.get("SIGNOFF_CLOAD", LOAD_FARADS))


def output_load(vdd):
    """One gm cell's input pair (the next stage, on its own supply, bias and node loop) and the load capacitance a side."""
    return f"""vload vdd_load 0 {vdd}
iload_tail vdd_load load_itail 167u
xload_bias load_itail load_vbn vcm_load load_vbcn load_vbcp load_vbp vdd_load vss lpf_bias
xload outp outn loadp loadn load_vcmc load_vbn load_vbcn load_vbcp load_vbp vdd_load vss gm_cell
xload_cm loadp loadn vcm_load load_vcmc load_vbn vdd_load vss cm_amp
vload_vcm vcm_load 0 {VCM}
xload_cp loadp vss sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
xload_cn loadn vss sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
cload_outp outp vss {load_farads()}
cload_outn outn vss {load_farads()}"""


def reset_wave(vddd, released, second=None):
    """rst_n from the source: released once, or released, pulsed low for 500 ns from second and released again."""
    points = [(0, 0), (released, 0), (released + EDGE, vddd)]
    if second is not None:
        back = second + SECOND_RESET_LOW
        points += [(second, vddd), (second + EDGE, 0), (back, 0), (back + EDGE, vddd)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def tone_adjust_times(first):
    """The times at which the run pauses to set the output's amplitude, the first one given."""
    spacing = ADJUST_PERIODS / TONE + ADJUST_SETTLE
    return [first + index * spacing for index in range(ADJUSTS)]


def amplitude_control(adjust_times, tone_off=None):
    """Control lines: stop at each time, read the fundamental over the periods before it, scale both
    sources; then, where tone_off is given, stop there and set both sources to the common mode."""
    if not adjust_times:
        return "tran 0.5n {stop} 0 0.5n"
    stops = "\n".join([f"stop when time = {at:.6g}" for at in adjust_times] + ([f"stop when time = {tone_off:.9g}"] if tone_off else []))
    steps = []
    for at in adjust_times:
        steps.append(f"""let t_to = {at:.6g}
let t_from = {at - ADJUST_PERIODS / TONE:.6g}
let tone_out = v(outp) - v(outn)
let tone_sin = tone_out * sin(2 * pi * {TONE:g} * time)
let tone_cos = tone_out * cos(2 * pi * {TONE:g} * time)
meas tran tone_is integ tone_sin from=$&t_from to=$&t_to
meas tran tone_ic integ tone_cos from=$&t_from to=$&t_to
let tone_peak = 2 / (t_to - t_from) * sqrt(tone_is^2 + tone_ic^2)
let tone_amp = tone_amp * {OUTPUT_PEAK:g} / tone_peak
let tone_ampn = -tone_amp
echo "tone adjust at $&t_to: output fundamental $&tone_peak V peak, source $&tone_amp V peak a side"
alter @vinp[sin] = [ {VCM} $&tone_amp {TONE:g} 0 0 0 ]
alter @vinn[sin] = [ {VCM} $&tone_ampn {TONE:g} 0 0 0 ]
resume""")
    if tone_off:
        steps.append(f"""echo "tone off at {tone_off:.9g}"
alter @vinp[sin] = [ {VCM} 0 {TONE:g} 0 0 0 ]
alter @vinn[sin] = [ {VCM} 0 {TONE:g} 0 0 0 ]
resume""")
    return f"""let tone_amp = {TONE_PEAK_PER_SIDE}
{stops}
tran 0.5n {{stop}} 0 0.5n
""" + "\n".join(steps)


def window_mark(at):
    """A source whose corner makes the simulator take a time point at the tone window's end."""
    if at is None:
        return ""
    return f"* a time point at the tone window's end\nvwindow window_mark 0 pwl(0 0 {at:.9g} 0 {at + 1e-9:.9g} 1)\n"


def transient_deck(env, vdd, vddd, stop, ramp=RAMP, tone=True, adjust_times=(), tone_off=None, second_reset=None):
    peak = TONE_PEAK_PER_SIDE if tone else 0
    clock_start = ramp + 5e-9
    released = ramp + RESET_AFTER_RAMP
    bits = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    analog = " ".join(LOGIC_OUTPUTS)
    title = "reset, calibration and a 50 MHz tone" if peak else "reset and calibration"
    if second_reset is not None:
        title += ", then a reset pulse and a second calibration"
    return f"""* whole: {title} at {env['corner']}
{includes(env)}

* supplies
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.5
vsupplyd vddd_source 0 pwl(0 0 {ramp} {vddd})
rsupplyd vddd_source vddd 0.5
vground vss 0 0

* reference clock and reset
vclock clock_source 0 pulse(0 {vddd} {clock_start} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rclock clock_source clk_ref {CLOCK_OHMS}
vreset reset_source 0 pwl({reset_wave(vddd, released, second_reset)})
rreset reset_source rst_n {CLOCK_OHMS}

{window_mark(adjust_times[-1] + ADJUST_SETTLE + TONE_PERIODS / TONE if peak and adjust_times else None)}
* input tone
vinp inp_source 0 dc {VCM} sin({VCM} {peak} {TONE} 0 0 0)
vinn inn_source 0 dc {VCM} sin({VCM} {-peak} {TONE} 0 0 0)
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
.save {NODE_VECTORS}
.options method=gear reltol=1e-3 klu
.control
set num_threads=1
{amplitude_control(adjust_times if peak else (), tone_off).replace("{stop}", f"{stop:.9g}")}
rusage time
wrdata transient.txt v(clk_ref) v(rst_n) v(done) v(cmp) v(inp_source) v(inn_source) v(outp) v(outn) i(vsupply) i(vsupplyd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
wrdata nodes.txt {NODE_VECTORS}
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

.save {NODE_VECTORS}
.control
set num_threads=1
op
wrdata operating_point.txt {NODE_VECTORS}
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
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or any(word in text for word in ("Error", "error:", "aborted", "Timestep too small")):
        sys.exit(f"whole: ngspice failed in {name}; see {log}")


def code_at(time_axis, bits, at, half):
    return sum(int(np.interp(at, time_axis, bit) > half) << index for index, bit in enumerate(bits))


def mismatch_sample(env):
    """Whether this run is a mismatch sample: its header switches the kit's mismatch on."""
    try:
        text = Path(env["header"]).read_text()
    except OSError as error:
        sys.exit(f"whole: cannot read the run's header: {error}")
    return ".param MC_MM_SWITCH=1" in text


def second_calibration(time_axis, clock, reset, done, bits, half, first_code, second_reset):
    """The second calibration after the rst_n pulse from second_reset: its cycles and codes."""
    released_again = second_reset + SECOND_RESET_LOW + EDGE
    if np.interp(released_again - 10e-9, time_axis, done) > half:
        raise MeasureError("done is still high at the end of the second reset pulse")
    second_cycles = measure.calibration_cycles(time_axis, reset, done, clock, half, after=second_reset + EDGE)
    second_code = code_at(time_axis, bits, time_axis[-1], half)
    print(f"cal_cycles_second = {second_cycles}")
    print(f"code_second = {second_code}")
    print(f"recal_code_change = {abs(second_code - first_code)}")


def tone_window(time_axis, window_stop):
    """The points of the run up to the tone window's end, which the run marks with a time point, and
    that end as the simulator wrote it, so that every window read up to it lies inside the points."""
    kept = time_axis <= window_stop * (1 + 1e-9)
    if not kept.any() or abs(time_axis[kept][-1] - window_stop) > 1e-12:
        raise MeasureError(f"the run has no time point at the tone window's end, {window_stop:.6g} s")
    return kept, float(time_axis[kept][-1])


def tone_run(folder, env, vdd, vddd, ramp, again=False):
    """Calibration from the supply ramp, the tone 300 ns after done and the AC run at the found code;
    with again, the tone off, a 500 ns rst_n pulse and a second calibration in the same transient."""
    released = ramp + RESET_AFTER_RAMP
    adjusts = tone_adjust_times(released + CYCLE_BUDGET * PERIOD + SETTLE_AFTER_DONE)
    window_stop = adjusts[-1] + ADJUST_SETTLE + TONE_PERIODS / TONE
    stop, tone_off, second_reset = window_stop, None, None
    if again:
        tone_off = window_stop
        second_reset = window_stop + SECOND_RESET_AFTER_TONE
        stop = second_reset + SECOND_RESET_LOW + EDGE + CYCLE_BUDGET * PERIOD + 20e-9
    simulate(folder, "transient", transient_deck(env, vdd, vddd, stop, ramp=ramp, adjust_times=adjusts,
                                                 tone_off=tone_off, second_reset=second_reset))
    full_axis, full_columns = read_wrdata(folder / "transient.txt", 16)
    # the tone's figures from the run up to the end of its window
    kept, window_stop = tone_window(full_axis, window_stop)
    time_axis = full_axis[kept]
    clock, reset, done, _, inp, inn, outp, outn, supply, supplyd, *bits = (column[kept] for column in full_columns)

    half = vddd / 2
    cycles = measure.calibration_cycles(time_axis, reset, done, clock, half)
    finished = measure.crossing(time_axis, done, half, after=released)
    if window_stop - TONE_PERIODS / TONE < finished + 20e-9:
        raise MeasureError("the run ends before the tone window clears the end of calibration")
    code = code_at(time_axis, bits, window_stop, half)
    source = inp - inn
    output = outp - outn
    hd3 = measure.hd3_dbc(time_axis, output, TONE, TONE_PERIODS)
    gain = measure.tone_gain_db(time_axis, source, output, TONE, TONE_PERIODS)
    if finished > adjusts[0] - ADJUST_PERIODS / TONE:
        raise MeasureError("done rises after the first amplitude reading starts")
    # the output's fundamental, peak to peak, and the waveform's own peak to peak
    swing = 2e3 * measure.harmonics(time_axis, output, TONE, TONE_PERIODS)[0]
    window = time_axis >= window_stop - TONE_PERIODS / TONE
    peak_to_peak = 1e3 * (output[window].max() - output[window].min())
    power = measure.power_mw(time_axis, [(-supply, vdd), (-supplyd, vddd)], window_stop - TONE_PERIODS / TONE, window_stop)

    # common mode of every signal node over the tone window
    window_start = window_stop - TONE_PERIODS / TONE
    node_time, node_waves = read_wrdata(folder / "nodes.txt", 2 * len(SIGNAL_NODES))
    sides = dict(zip((side for pair in SIGNAL_NODES.values() for side in pair), node_waves))
    cm_errors = {name: measure.common_mode_error(node_time, sides[plus], sides[minus], VCM, window_start, window_stop)
                 for name, (plus, minus) in SIGNAL_NODES.items()}

    simulate(folder, "ac", ac_deck(env, vdd, vddd, code))
    frequency, (response,) = read_wrdata(folder / "response.txt", 1, complex_values=True)
    bandwidth = measure.f3db(frequency, response)
    variation = measure.group_delay_variation(frequency, response)

    # The AC run counts only if its operating point is the state that the transient holds.
    operating_point = read_operating_point(folder / "operating_point.txt", len(sides))
    held = {side: measure.window_mean(node_time, wave, window_start, window_stop) for side, wave in sides.items()}
    op_offsets = {side: abs(value - held[side]) for side, value in zip(sides, operating_point)}
    worst_side = max(op_offsets, key=op_offsets.get)

    print(f"cal_cycles = {cycles}")
    print(f"code = {code}")
    print(f"f3db_mhz = {bandwidth / 1e6:.4f}")
    print(f"gd_var_pct = {variation:.4f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"tone_gain_db = {gain:.4f}")
    print(f"swing_mvpp = {swing:.2f}")
    print(f"peak_to_peak_mvpp = {peak_to_peak:.2f}")
    print(f"power_mw = {power:.4f}")
    for name, error in cm_errors.items():
        print(f"cm_error_{name}_mv = {1e3 * error:.3f}")
    print(f"cm_error_mv = {1e3 * max(cm_errors.values()):.3f}")
    print(f"op_offset_mv = {1e3 * op_offsets[worst_side]:.3f}")
    if op_offsets[worst_side] > HELD_VOLTS:
        raise MeasureError(f"the AC run's operating point has {worst_side} {1e3 * op_offsets[worst_side]:.1f} mV from the state "
                           f"that the transient holds, so its response is not the calibrated filter's")
    if again:
        full_clock, full_reset, full_done = full_columns[0], full_columns[1], full_columns[2]
        second_calibration(full_axis, full_clock, full_reset, full_done, full_columns[10:], half, code, second_reset)
    return code


def fast_ramp_code(folder, env, vdd, vddd):
    """The code that a calibration finds after the 100 ns ramp, from a run that stops at done."""
    stop = RESET_AT + CYCLE_BUDGET * PERIOD + 20e-9
    simulate(folder, "fast_ramp", transient_deck(env, vdd, vddd, stop, tone=False))
    time_axis, columns = read_wrdata(folder / "transient.txt", 16)
    clock, reset, done, bits = columns[0], columns[1], columns[2], columns[10:]
    half = vddd / 2
    measure.calibration_cycles(time_axis, reset, done, clock, half)
    return code_at(time_axis, bits, time_axis[-1], half)


def main():
    started = time.monotonic()
    modes = {(): "tone", ("slowramp",): "slowramp"}
    mode = modes.get(tuple(sys.argv[1:]))
    if mode is None:
        sys.exit("usage: whole.py [slowramp]")
    env = environment()
    folder = Path(env["dir"])
    _, replaced = kit_cells_extracted(env)
    print(f"kit_cells_extracted = {len(replaced)}")
    vdd = float(env["vdd"])
    vddd = logic_supply(vdd)
    if not COSIM.is_file():
        sys.exit(f"whole: {COSIM.relative_to(ROOT)} is missing; run make cosim")
    if mode == "slowramp":
        code = tone_run(folder, env, vdd, vddd, SLOW_RAMP)
        reference = fast_ramp_code(folder, env, vdd, vddd)
        print(f"code_fast_ramp = {reference}")
        print(f"code_change = {abs(code - reference)}")
    else:
        # The second calibration is a corner figure; the mismatch samples stop after the tone.
        tone_run(folder, env, vdd, vddd, RAMP, again=not mismatch_sample(env))
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"whole: {error}")
