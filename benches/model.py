#!/usr/bin/env python3
"""model: block runs at one corner, the model fitted to them, and its calibrated bandwidth against the transistors' (doc/model.rst).

With the argument ratio it fits the model without the transistor search and prints its code and the
main cell's gm against eight replicas' alone.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nowlip import measure, model  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.model import ModelError  # noqa: E402
from nowlip.spicedata import read_operating_point, read_wrdata  # noqa: E402
import whole  # noqa: E402

# Codes at which the filter's AC fits the biquad; the found codes lie between them at every corner.
FIT_CODES = (12, 56)
# The integrator's and its reset's share of the balance, which no block run isolates: at tt
# the transistors land at code 30, where the replica's in-loop chord gm lies 0.64% to 1.75%
# above Cs's in-loop conductance (model bench at tt, run by hand with those two shares printed,
# on the circuits with the commutation switches of two 1 um devices a type), and the middle of
# that code step is taken.
INTEGRATOR = 0.0119
# Each side of Cint (cal_integrator), which scales the plate voltage and so the comparator's offset.
CINT = 0.82e-12
# Plates move 4.5 mV for 12 mV of the replica's offset and 18.7 mV for a code step of about
# 0.8% of gm at code 31 (calibration loop's documentation): a residue of 0.02 code per mV,
# which is 0.02 * 0.008 * DRIVE / 1 mV of the offset's charge.
OFFSET_RESIDUE = 0.02 * 0.008 * model.DRIVE / 1e-3
# calloop's stimulus: the search decides at the end of each 116 ns transient, and the plates
# sample the taps at the end of the charge phases near 69.4 and 79.4 ns
SEARCH_STOP = 116e-9
FIRST_TRIAL = 1 << (model.BITS - 1)
# The integration window opens and closes in the gaps after the rising edges at 20 and 100 ns,
# eight cycles of drive, so its ends fall where no packet moves
INTEGRATE = (20.4e-9, 100.4e-9)
FAILURE_WORDS = ("Error", "error:", "aborted", "Timestep too small")
NOISE_BAND = (50e6, 500e6)
# the filter's AC: 40 points a decade place the -3 dB point within 0.1% by log interpolation
AC_POINTS, AC_START, AC_STOP = 40, 1e6, 3e9
# whole's signal nodes, with the filter instantiated at the top level
SIGNAL_NODES = {name: tuple(side.removeprefix("xdut.") for side in pair) for name, pair in whole.SIGNAL_NODES.items()}
# the code swept with the inputs at +0.5 mV and then at -0.5 mV, into the plots dc1 and dc2
SMALL_SIGNAL_SWEEPS = """dc Vcode 0 63 1
alter Vhp dc = -0.5m
alter Vhn dc = 0.5m
dc Vcode 0 63 1"""
FILTER_NODES = " ".join(f"v({side})" for pair in SIGNAL_NODES.values() for side in pair)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench through signoff (make model)")


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or any(word in text for word in FAILURE_WORDS):
        raise MeasureError(f"ngspice failed in {name}; see {log}")


def circuit_of(bench):
    """A project bench's circuit: its lines without title, models, includes and control block."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()[1:]
    kept, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if not control and not word.startswith((".lib", ".include", ".end")):
            kept.append(line)
        if word.startswith(".endc"):
            control = False
    return "\n".join(kept)


def header(env, parents=()):
    lines = [f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += [f'.include "{ROOT / path}"' for path in parents]
    return "\n".join(lines)


# Block runs

TRACKING_REPLICA = """Xcore vinp vinn rn rp irep gl vss vss gm_replica_core
Vrn vdr rn 0
Vrp vdr rp 0
Vgl gl vss 0.95"""
# The replica as the loop holds it: its cascodes, their bias and the fed-forward loads, with
# the outputs on the integrator's virtual ground at vcm. The lone core of the tracking bench
# shows about 4% more gm at the same code.
LOOP_REPLICA = """Xrep vinp vinn rp rn irep vcmi ren vdd vss gm_replica
Vren ren vss {vdd}
Vx vx vss 1.05
Vrn vx rn 0
Vrp vx rp 0"""


# The main pairs as the cells hold them: each under a cascode of the cell's size on a gate line
# built as lpf_bias builds vbcn (a copy of the pair on vcm, a tail copy and the diode, fed with
# 0.2 of itail), with the drains on vcm, as the replica runs under its own. The tracking bench
# holds their drains on a 0.7 V source. At ff the model bench by hand gave 311.04 MHz at the
# model's code with the cascodes; the model fitted by an earlier run at ff without them, taken
# again with this INTEGRATOR, gives 311.23 MHz. The ratio at code 13 moves by about 0.01%.
TRACKING_MAIN_DRAINS = "Vn{k} vdr an{k} 0\nVp{k} vdr ap{k} 0"
MAIN_CASCODES = """XKA{k} cn{k} vbcm an{k} vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XKB{k} cp{k} vbcm ap{k} vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn{k} vx cn{k} 0
Vp{k} vx cp{k} 0"""
MAIN_CASCODE_BIAS = """XMRPm vdd vcmi rtm rtm sky130_fd_pr__nfet_01v8_lvt L=0.4 W=6.22 nf=1 ad=1.8 as=1.8 pd=13.02 ps=13.02
XMRSm rtm itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
XMCDm vbcm vbcm rtm vss sky130_fd_pr__nfet_01v8_lvt L=0.8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCNm vcpm itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPm vcpm vcpm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=3.63 pd=22.9 ps=28.6
XMCLm vbcm vcpm vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=48 nf=8 ad=6.96 as=8.12 pd=50 ps=60"""


def main_cascoded(circuit):
    """The tracking bench's circuit with the main pairs under their cascodes, drains on vcm."""
    for k in range(1, 9):
        drains = TRACKING_MAIN_DRAINS.format(k=k)
        if drains not in circuit:
            raise MeasureError("the tracking bench's main drain lines have changed; the model bench cannot add the cascodes")
        circuit = circuit.replace(drains, MAIN_CASCODES.format(k=k))
    return circuit + "\n" + MAIN_CASCODE_BIAS + "\n"


def blocks_deck(env):
    circuit = circuit_of("tracking.sp")
    if TRACKING_REPLICA not in circuit:
        raise MeasureError("the tracking bench's replica lines have changed; the model bench cannot swap in the loop's replica")
    return f"""* model blocks: DAC legs, main and replica gm over the codes, and Cs, at {env['corner']}
{header(env)}
{main_cascoded(circuit.replace(TRACKING_REPLICA, LOOP_REPLICA))}
Vcs cs 0 dc 0 ac 1
XCS1 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS2 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS3 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS4 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
.control
set num_threads=1
{SMALL_SIGNAL_SWEEPS}
alter Vhp dc = 25m
alter Vhn dc = -25m
dc Vcode 0 63 1
alter Vhp dc = -25m
alter Vhn dc = 25m
dc Vcode 0 63 1
let gmmain = (dc1.i(Vn1) - dc1.i(Vp1) - dc2.i(Vn1) + dc2.i(Vp1) + dc1.i(Vn2) - dc1.i(Vp2) - dc2.i(Vn2) + dc2.i(Vp2) + dc1.i(Vn3) - dc1.i(Vp3) - dc2.i(Vn3) + dc2.i(Vp3) + dc1.i(Vn4) - dc1.i(Vp4) - dc2.i(Vn4) + dc2.i(Vp4) + dc1.i(Vn5) - dc1.i(Vp5) - dc2.i(Vn5) + dc2.i(Vp5) + dc1.i(Vn6) - dc1.i(Vp6) - dc2.i(Vn6) + dc2.i(Vp6) + dc1.i(Vn7) - dc1.i(Vp7) - dc2.i(Vn7) + dc2.i(Vp7) + dc1.i(Vn8) - dc1.i(Vp8) - dc2.i(Vn8) + dc2.i(Vp8)) / 8 / 2m
let gmrep = (dc1.i(Vrn) - dc1.i(Vrp) - dc2.i(Vrn) + dc2.i(Vrp)) / 2m
let chord = (dc3.i(Vrn) - dc3.i(Vrp) - i(Vrn) + i(Vrp)) / 100m
wrdata blocks.txt gmmain gmrep chord dc1.i(Vleg_main) dc1.i(Vleg_rep)
ac lin 1 1e6 1e6
let cs_farads = imag(i(Vcs)) / (2 * pi * 1e6)
wrdata cs.txt cs_farads
.endc
.end
"""


def cell_deck(env):
    """One filter cell over the codes: the DAC's main leg into lpf_bias, the cell with its common-mode amplifier, outputs held at vcm."""
    stimulus = circuit_of("tracking.sp")
    codes = "\n".join(line for line in stimulus.splitlines() if line.startswith(("Vcode", "Bd", "Rd", "Vlv", "Vlc")))
    return f"""* model cell: one filter cell's gm over the codes, at {env['corner']}
{header(env, ["circuits/lpf.spice"])}
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
{codes}
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd vss tune_dac
xrep_diode irep irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
Cwire_itail itail vss 60f
Vcm vcm 0 {whole.VCM}
Xlpf_bias itail vbn vcm vbcn vbcp vbp vdd vss lpf_bias
Vhp vinp vcm dc 0.5m
Vhn vinn vcm dc -0.5m
Xcell vinp vinn op on vcmc vbn vbcn vbcp vbp vdd vss gm_cell
Xcm op on vcm vcmc vbn vdd vss cm_amp
Vop vcm op 0
Von vcm on 0
.options klu
.control
set num_threads=1
{SMALL_SIGNAL_SWEEPS}
let gmcell = (dc1.i(Von) - dc1.i(Vop) - i(Von) + i(Vop)) / 2m
wrdata cell.txt gmcell
.endc
.end
"""


def read_blocks(folder):
    codes, (gm_main, gm_rep, chord, leg_main, leg_rep) = read_wrdata(folder / "blocks.txt", 5)
    if codes.size != model.CODES or not np.allclose(codes, np.arange(model.CODES)):
        raise MeasureError("blocks.txt does not hold one row a code, 0 to 63")
    # The DAC's legs source current into the mirrors: the probes read it negative.
    leg_main, leg_rep = np.abs(leg_main), np.abs(leg_rep)
    for name, values in (("main gm", gm_main), ("replica gm", gm_rep), ("chord gm", chord)):
        if np.any(values <= 0):
            raise MeasureError(f"blocks.txt: the {name} is not positive at every code")
    cs = capacitance(folder / "cs.txt")
    cell_codes, (gm_cell,) = read_wrdata(folder / "cell.txt", 1)
    if not np.allclose(cell_codes, codes):
        raise MeasureError("cell.txt does not hold one row a code, 0 to 63")
    if np.any(gm_cell <= 0):
        raise MeasureError("cell.txt: the cell's gm is not positive at every code")
    gm_main = gm_cell
    return codes.astype(int), gm_main, gm_rep, chord, leg_main, leg_rep, cs


def capacitance(path):
    """Cs from the one-point AC run's table, whose last column is the capacitance."""
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] != 1 or not np.isfinite(table[0, -1]) or not 1e-12 < abs(table[0, -1]) < 20e-12:
        raise MeasureError(f"{path.name} does not hold one capacitance of a few picofarads")
    return abs(float(table[0, -1]))


CALLOOP_SC = "Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res"
# Cs's charge into X through probes of its own, so a run gives the charge of each side
PROBED_SC = """Xsc vrp vrn vcm xsp xsn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Vscp xsp xp 0
Vscn xsn xn 0"""
SEARCH_VECTORS = "v(cmp) v(vrp) v(vrn) v(rinp) v(rinn) i(Vmp) i(Vmn) i(Vscp) i(Vscn) v(phi1_b) v(phi2_b)"


def search_deck(env, trial):
    circuit = circuit_of("calloop.sp")
    if CALLOOP_SC not in circuit:
        raise MeasureError("the calloop bench's sc_res line has changed; the model bench cannot probe its charge")
    return f"""* model search: calloop's circuit at trial code {trial}, {env['corner']}
{header(env, ["circuits/lpf.spice"])}
{circuit.replace(CALLOOP_SC, PROBED_SC)}
.save {SEARCH_VECTORS}
.options klu
.control
set num_threads=1
alterparam code = {trial}
reset
tran 20p {SEARCH_STOP}
wrdata search_{trial}.txt {SEARCH_VECTORS}
.endc
.end
"""


def loop_charges(times, columns, vdd):
    """From the first trial's run: the tap droop, Cs's effective conductance and the replica's in the loop.

    Over the eight integrate cycles each current is demodulated by the sign of the replica's
    drive, and the conductance is its charge over the integral of the drive's magnitude, which
    is what the replica's gm multiplies. Positive currents flow into X.
    """
    _, positive, negative, drive_p, drive_n, rep_p, rep_n, sc_p, sc_n, phi1, phi2 = columns
    gates = np.sort(np.concatenate([measure.crossings(times, gate, vdd / 2) for gate in (phi1, phi2)]))
    sampled, mean, _ = measure.tap_droop(times, positive - negative, gates, *INTEGRATE)
    droop = sampled / mean - 1
    window = (times >= INTEGRATE[0]) & (times <= INTEGRATE[1])
    drive = (drive_p - drive_n)[window]
    sign = np.sign(drive)
    span = np.trapezoid(np.abs(drive), times[window])
    if span <= 0:
        raise MeasureError("the replica saw no drive in the integrate window")
    conductance_sc = -np.trapezoid((sc_p - sc_n)[window] * sign, times[window]) / span
    conductance_rep = np.trapezoid((rep_p - rep_n)[window] * sign, times[window]) / span
    if conductance_sc <= 0 or conductance_rep <= 0:
        raise MeasureError("the demodulated charges of Cs and the replica do not have the expected signs")
    return droop, float(conductance_sc), float(conductance_rep)


def search_trial(folder, env, vdd, trial):
    """One trial of the search on transistors: whether the comparator decides up, and the run's waves."""
    simulate(folder, f"search_{trial}", search_deck(env, trial))
    times, columns = read_wrdata(folder / f"search_{trial}.txt", 11)
    if times[-1] < SEARCH_STOP * 0.999:
        raise MeasureError(f"the search run at code {trial} ended at {times[-1]:.4g} s")
    return columns[0][-1] > 0.5 * vdd, times, columns


def transistor_search(folder, env, vdd):
    """The successive approximation on transistors, one run a bit, and the loop's charges from the first trial."""
    code, charges = 0, None
    for bit in reversed(range(model.BITS)):
        trial = code + (1 << bit)
        up, times, columns = search_trial(folder, env, vdd, trial)
        if up:
            code = trial
        if charges is None:
            charges = loop_charges(times, columns, vdd)
    return code, charges


def filter_deck(env, vdd, codes):
    """The filter alone as the whole circuit holds it: bias, DAC at each code, lpf and its next stage.

    vcm comes from a source through 50 ohm and 20 pF, as in the calibration loop's bench; the
    AC of the whole circuit at its found code is the whole bench's.
    """
    runs = []
    for code in codes:
        runs += [f"alter vbit{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(model.BITS)]
        runs += ["op", f"wrdata op_{code}.txt {FILTER_NODES}", f"ac dec {AC_POINTS} {AC_START} {AC_STOP}",
                 f"wrdata ac_{code}.txt v(outp)-v(outn)"]
    bits = "\n".join(f"vbit{bit} lc{bit} vss 0\nxbuf{bit} lc{bit} vss vss vdd vdd d{bit} sky130_fd_sc_hd__buf_2"
                     for bit in range(model.BITS))
    body = "\n".join(runs)
    return f"""* model filter: AC of the filter at codes {', '.join(map(str, codes))}, {env['corner']}
{header(env, ["circuits/lpf.spice"])}

vsupply vdd 0 {vdd}
vground vss 0 0
vcm_source vcm_source 0 {whole.VCM}
rcm vcm_source vcm 50
ccm vcm vss 20p
vlv vdd ib_vcm 0.9
vlc vdd ib_cal 0.9
xbias ib_dac ib_vcm ib_cal vdd vss bias
xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd vss tune_dac
* the replica leg into a copy of the replica's tail diode
xrep_diode irep irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
cwire_itail itail vss 60f
{bits}

vinp inp_source 0 dc {whole.VCM} ac 0.5
vinn inn_source 0 dc {whole.VCM} ac -0.5
rinp inp_source inp {whole.SOURCE_OHMS}
rinn inn_source inn {whole.SOURCE_OHMS}
xlpf inp inn outp outn itail vcm vbcn vdd vss lpf
{whole.output_load(vdd)}

.options klu
.save {FILTER_NODES}
.control
set num_threads=1
{body}
.endc
.end
"""


def read_filter(folder, code):
    """The AC response at one code, after checking that its operating point holds every node pair near vcm."""
    sides = [side for pair in SIGNAL_NODES.values() for side in pair]
    values = dict(zip(sides, read_operating_point(folder / f"op_{code}.txt", len(sides))))
    for name, (plus, minus) in SIGNAL_NODES.items():
        common = (values[plus] + values[minus]) / 2 - whole.VCM
        if abs(common) > whole.HELD_VOLTS:
            raise MeasureError(f"at code {code} the operating point holds {name} {1e3 * common:.1f} mV off vcm")
    frequency, (response,) = read_wrdata(folder / f"ac_{code}.txt", 1, complex_values=True)
    return frequency, response


def noise_deck(env, vdd):
    return f"""* model noise: one gm cell with its common-mode amplifier and bias, {env['corner']}
{header(env, ["circuits/lpf.spice"])}
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {whole.VCM}
vref ref 0 {2 * whole.VCM}
itail vdd itail 167u
xbias itail vbn vcm vbcn vbcp vbp vdd vss lpf_bias
* a differential source: inn mirrors inp about vcm
vin inp 0 dc {whole.VCM} ac 1
ein inn 0 ref inp 1
xcell inp inn outp outn vcmc vbn vbcn vbcp vbp vdd vss gm_cell
xcm outp outn vcm vcmc vbn vdd vss cm_amp
* a differential load well below the cell's output resistance, so the gain is gm R
rload outp outn 2k
.control
set num_threads=1
op
ac dec 20 1meg 3g
wrdata gain.txt v(outp)-v(outn)
noise v(outp,outn) vin dec 20 1meg 3g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def cell_noise(folder):
    """The cell's differential input-referred noise density, V^2/Hz, over the white band."""
    frequency, (gain,) = read_wrdata(folder / "gain.txt", 1, complex_values=True)
    noise_frequency, (output,) = read_wrdata(folder / "noise.txt", 1)
    if noise_frequency[0] < frequency[0] or noise_frequency[-1] > frequency[-1] * 1.001:
        raise MeasureError("the noise sweep reaches outside the gain sweep")
    # ngspice's noise sweep falls on slightly other points than the AC one: the gain is
    # interpolated on a log axis. The input source swings inp by 1 and inn by -1, so the
    # differential input is 2.
    magnitude = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(np.abs(gain))))
    referred = output ** 2 / (magnitude / 2) ** 2
    band = (noise_frequency >= NOISE_BAND[0]) & (noise_frequency <= NOISE_BAND[1])
    if band.sum() < 3:
        raise MeasureError("the noise sweep does not cover the white band")
    return float(np.mean(referred[band]))


# The model

def fitted_model(blocks, charges, noise_density, frequency, fit_responses):
    codes, gm_main, gm_rep, chord, leg_main, leg_rep, cs = blocks
    droop, conductance_sc, conductance_rep = charges
    main_dac = model.Dac.fit(codes, leg_main)
    replica_dac = model.Dac.fit(codes, leg_rep)
    main_gm = model.GmLaw.fit(leg_main, gm_main)
    replica_gm = model.GmLaw.fit(leg_rep, gm_rep)
    chord_gm = model.GmLaw.fit(leg_rep, chord)
    fit_gms = [float(main_gm(main_dac.current(code))) for code in FIT_CODES]
    biquad, residue = model.fit_biquad(frequency, fit_responses, fit_gms)
    # what Cs delivers beyond Cs*fclk and the droop: switches, settling and X
    remainder = conductance_sc / (cs * model.F_CLK * (1 + droop)) - 1
    loop = model.Loop(cs=cs, cint=CINT, droop=droop, remainder=remainder, integrator=INTEGRATOR, offset_residue=OFFSET_RESIDUE)
    in_loop = conductance_rep / float(chord_gm(replica_dac.current(FIRST_TRIAL)))
    nowlip = model.Nowlip(main_dac=main_dac, replica_dac=replica_dac, main_gm=main_gm, replica_gm=replica_gm, chord=chord_gm,
                          biquad=biquad, loop=loop, cell_noise=noise_density, replica_in_loop=in_loop)
    return nowlip, residue


def model_runs(folder, env, vdd, search=True):
    """The block runs, the loop's charges, the filter's AC and the cell's noise, and the model fitted to them.

    With search, the successive approximation on transistors gives the charges from its first trial
    and the transistor code, whose AC is run too; without it, the first trial alone gives the charges.
    """
    simulate(folder, "blocks", blocks_deck(env))
    simulate(folder, "cell", cell_deck(env))
    blocks = read_blocks(folder)
    if search:
        transistor_code, charges = transistor_search(folder, env, vdd)
    else:
        transistor_code = None
        _, times, columns = search_trial(folder, env, vdd, FIRST_TRIAL)
        charges = loop_charges(times, columns, vdd)
    codes = sorted(set(FIT_CODES) | ({transistor_code} if search else set()))
    simulate(folder, "filter", filter_deck(env, vdd, codes))
    responses = {code: read_filter(folder, code) for code in codes}
    frequency = responses[codes[0]][0]
    simulate(folder, "noise", noise_deck(env, vdd))
    density = cell_noise(folder)
    nowlip, residue = fitted_model(blocks, charges, density, frequency, [responses[code][1] for code in FIT_CODES])
    return blocks, transistor_code, responses, frequency, density, nowlip, residue


def gm_ratio(nowlip, code):
    """The main cell's gm against eight replicas' at the main leg's current at code."""
    leg = nowlip.main_dac.current(code)
    return nowlip.main_gm(leg) / (model.MAIN_TO_REPLICA * nowlip.replica_gm(leg)) - 1


def main():
    started = time.monotonic()
    if sys.argv[1:] not in ([], ["ratio"]):
        sys.exit("usage: model.py [ratio]")
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    if sys.argv[1:] == ["ratio"]:
        # the model without the transistor search, which only the agreement with the transistors needs
        *_, nowlip, _ = model_runs(folder, env, vdd, search=False)
        model_code = nowlip.calibrate()
        print(f"model_code = {model_code}")
        print(f"replica_in_loop_pct = {100 * (nowlip.replica_in_loop - 1):.4f}")
        print(f"ratio_pct = {100 * gm_ratio(nowlip, model_code):.4f}")
        print(f"run_s = {time.monotonic() - started:.1f}")
        return

    blocks, transistor_code, responses, frequency, density, nowlip, residue = model_runs(folder, env, vdd)
    model_code = nowlip.calibrate()
    transistor_bandwidth = measure.f3db(frequency, responses[transistor_code][1])
    model_bandwidth = nowlip.bandwidth(model_code, frequency)
    error = 100 * (model_bandwidth - transistor_bandwidth) / transistor_bandwidth

    codes_all, gm_main, gm_rep, chord, leg_main, leg_rep, cs = blocks
    stage = nowlip.stage(model_code)
    noise_rms = model.integrated_noise(frequency, nowlip.output_noise(model_code, frequency))
    print(f"code = {transistor_code}")
    print(f"model_code = {model_code}")
    print(f"f3db_mhz = {transistor_bandwidth / 1e6:.4f}")
    print(f"model_f3db_mhz = {model_bandwidth / 1e6:.4f}")
    print(f"bw_error_pct = {abs(error):.4f}")
    print(f"bw_error_signed_pct = {error:.4f}")
    print(f"fit_rms = {residue:.5f}")
    print(f"cs_pf = {1e12 * cs:.4f}")
    print(f"droop_pct = {100 * nowlip.loop.droop:.4f}")
    print(f"remainder_pct = {100 * nowlip.loop.remainder:.4f}")
    print(f"replica_in_loop_pct = {100 * (nowlip.replica_in_loop - 1):.4f}")
    print(f"ratio_pct = {100 * gm_ratio(nowlip, model_code):.4f}")
    print(f"chord_pct = {100 * (gm_rep[model_code] / chord[model_code] - 1):.4f}")
    print(f"f0_mhz = {stage.f0 / 1e6:.3f}")
    print(f"q = {stage.q:.4f}")
    print(f"go1_us = {1e6 * stage.go1:.3f}")
    print(f"go2_us = {1e6 * stage.go2:.3f}")
    print(f"tau_ps = {1e12 * stage.tau:.2f}")
    print(f"cx_ff = {1e15 * stage.cx:.2f}")
    print(f"cell_noise_nv = {1e9 * np.sqrt(density):.3f}")
    print(f"noise_uv = {1e6 * noise_rms:.2f}")
    model.save(nowlip, folder / "model.json", corner=env["corner"], transistor_code=transistor_code, model_code=model_code,
               transistor_f3db_hz=transistor_bandwidth, model_f3db_hz=model_bandwidth, fit_codes=list(FIT_CODES),
               fit_rms=residue)
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError) as error:
        sys.exit(f"model: {error}")
