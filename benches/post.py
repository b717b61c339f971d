#!/usr/bin/env python3
"""Figures from the tables that a bench deck wrote with wrdata, in its run folder ($SIGNOFF_DIR or the current one)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from nowlip import measure  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.spicedata import read_ac_point, read_operating_point, read_wrdata  # noqa: E402

CODES = ("code0", "nominal", "code63")
OFFSET_NODES = ("output", "midpoint", "first node 1", "second node 1")
# the latched state sits hundreds of millivolts off vcm; mismatch moves a held node by tens
HELD_VOLTS = 0.05


def loopgain(folder):
    """Tian probe: voltage_run.txt and current_run.txt each hold the probe current and the injection node's voltage."""
    frequency, (voltage_current, voltage_node) = read_wrdata(folder / "voltage_run.txt", 2, complex_values=True)
    again, (current_current, current_node) = read_wrdata(folder / "current_run.txt", 2, complex_values=True)
    if not np.allclose(frequency, again):
        raise MeasureError("the two probe runs have different sweeps")
    loop = measure.tian_loop_gain(voltage_current, voltage_node, current_current, current_node)
    margin, crossing = measure.phase_margin(frequency, loop)
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")


# the integration window opens and closes in the gaps after the rising edges at 20 and 100 ns
WINDOW = (20.5e-9, 100.5e-9)


def calamp(folder):
    """The boost loop's Tian probe runs, and swing.txt, the integrator's plates over one integration."""
    loopgain(folder)
    time, (positive, negative) = read_wrdata(folder / "swing.txt", 2)
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if time[0] > WINDOW[0] or time[-1] < WINDOW[1] or np.count_nonzero(inside) < 3:
        raise MeasureError("swing.txt does not cover the integration window")
    print(f"swing_v = {np.max(np.abs(positive - negative)[inside]):.5f}")


def biquad(folder):
    """biquad_CODE.txt holds the biquad's response and the lone cell's output, both differential."""
    for code in CODES:
        frequency, (response, cell) = read_wrdata(folder / f"biquad_{code}.txt", 2, complex_values=True)
        f0, q = measure.biquad_fit(frequency, response)
        print(f"f0_mhz_{code} = {f0 / 1e6:.4f}")
        print(f"q_{code} = {q:.5f}")
        print(f"gain_db_{code} = {20 * np.log10(abs(response[0])):.4f}")
        print(f"a0_db = {20 * np.log10(abs(cell[0])):.3f}")


def pair(folder):
    """pair.txt holds the two sections' cascade response and the first section's, both against the first's input."""
    frequency, (cascade, first) = read_wrdata(folder / "pair.txt", 2, complex_values=True)
    f0, q = measure.biquad_fit(frequency, first)
    print(f"gd_var_pct = {measure.group_delay_variation(frequency, cascade):.4f}")
    print(f"f3db_mhz = {measure.f3db(frequency, cascade) / 1e6:.4f}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"q = {q:.5f}")


def dac(folder):
    """dac.txt holds both legs' currents against the code, one row a code."""
    codes, (main, replica) = read_wrdata(folder / "dac.txt", 2)
    if not np.array_equal(np.round(codes), np.arange(64)):
        raise MeasureError("dac.txt does not hold codes 0 to 63 in order")
    legs = {"itail": measure.dac_figures(main), "irep": measure.dac_figures(replica)}
    lsb = (main[-1] - main[0]) / 63
    print(f"dnl_lsb = {max(figures['dnl_lsb'] for figures in legs.values()):.4f}")
    print(f"inl_lsb = {max(figures['inl_lsb'] for figures in legs.values()):.4f}")
    print(f"monotonic = {min(figures['monotonic'] for figures in legs.values())}")
    print(f"itail_code0_ua = {main[0] * 1e6:.3f}")
    print(f"itail_code63_ua = {main[-1] * 1e6:.3f}")
    print(f"half_lsb_ratio = {np.mean(main - replica) / lsb:.4f}")


def startup(folder):
    """startup_fast.txt and startup_slow.txt hold the supply, the bias outputs, the DAC output and the injector current."""
    settle = {}
    for ramp in ("fast", "slow"):
        time, (supply, *currents, injector) = read_wrdata(folder / f"startup_{ramp}.txt", 6)
        settled = measure.crossing(time, supply, 0.99 * supply[-1])
        settle[ramp] = max(measure.settling_time(time, current, 0.02, settled) for current in currents[:3])
        print(f"settle_{ramp}_ns = {settle[ramp] * 1e9:.2f}")
        print(f"itail_settle_{ramp}_ns = {measure.settling_time(time, currents[3], 0.02, settled) * 1e9:.2f}")
        if ramp == "fast":
            print(f"startup_on_ua = {np.max(np.abs(injector)) * 1e6:.3f}")
        print(f"startup_off_na_{ramp} = {abs(injector[-1]) * 1e9:.4f}")
    print(f"settle_ns = {max(settle.values()) * 1e9:.2f}")


def cmloops(folder):
    """cm_nodeN_codeC_voltage.txt and _current.txt hold the Tian probe runs of each node's common-mode loop."""
    for code in ("0", "63"):
        for node in ("1", "2"):
            stem = f"cm_node{node}_code{code}"
            frequency, (voltage_current, voltage_node) = read_wrdata(folder / f"{stem}_voltage.txt", 2, complex_values=True)
            again, (current_current, current_node) = read_wrdata(folder / f"{stem}_current.txt", 2, complex_values=True)
            if not np.allclose(frequency, again):
                raise MeasureError(f"the two probe runs of {stem} have different sweeps")
            loop = measure.tian_loop_gain(voltage_current, voltage_node, current_current, current_node)
            margin, crossing = measure.phase_margin(frequency, loop)
            print(f"pm_deg = {margin:.3f}")
            print(f"pm_deg_node{node}_code{code} = {margin:.3f}")
            print(f"ugf_mhz_node{node}_code{code} = {crossing / 1e6:.4f}")


# Windows of cm_startup.sp: the last 100 ns of each held code, and one tone period from
# 150 ns after the input common-mode step at 10.1 us.
CM_WINDOWS = (("nominal", 3.0e-6, 3.1e-6), ("code63", 6.0e-6, 6.1e-6), ("code0", 9.0e-6, 9.1e-6),
              ("step", 10.25e-6, 10.27e-6))
CM_NODES = ("node1_first", "midpoint", "node1_second", "output")
CM_STEPS = (("code63", 3.1e-6, 6.1e-6), ("code0", 6.1e-6, 9.1e-6), ("nominal_again", 9.1e-6, 10.1e-6))
CM_BAND = 0.02


def cm_startup(folder):
    """cm_startup.txt holds both sides of the four filter nodes, vcm, the filter's supply and its current."""
    time, columns = read_wrdata(folder / "cm_startup.txt", 11)
    for window, start, stop in CM_WINDOWS:
        vcm = measure.window_mean(time, columns[8], start, stop)
        print(f"vcm_error_mv_{window} = {1e3 * (vcm - 1.05):.3f}")
        for index, node in enumerate(CM_NODES):
            error = measure.common_mode_error_mv(time, columns[2 * index], columns[2 * index + 1], start, stop)
            print(f"cm_error_mv = {error:.3f}")
            print(f"cm_error_mv_{node}_{window} = {error:.3f}")
            print(f"cm_tracking_mv_{node}_{window} = {error - 1e3 * (vcm - 1.05):.3f}")
    _, start, stop = CM_WINDOWS[0]
    print(f"lpf_power_mw = {1e3 * measure.window_mean(time, columns[9] * columns[10], start, stop):.4f}")

    # excursion after each code step
    for step, start, stop in CM_STEPS:
        inside = (time >= start) & (time < stop)
        for index, node in enumerate(CM_NODES):
            error = (columns[2 * index][inside] + columns[2 * index + 1][inside]) / 2 - 1.05
            outside = np.nonzero(np.abs(error) > CM_BAND)[0]
            back = time[inside][outside[-1]] - start if outside.size else 0.0
            print(f"cm_peak_mv_{node}_{step} = {1e3 * error[np.argmax(np.abs(error))]:.3f}")
            print(f"cm_recovery_ns_{node}_{step} = {1e9 * back:.1f}")


# Cases of escape.sp: each window is the last 200 ns before the next case takes hold, and
# the first follows the supply ramp.
ESCAPE_CODES = (0, 63)
ESCAPE_CASES = (("startup", 4.0e-6), ("output_low", 8.0e-6), ("output_high", 12.0e-6), ("all_low", 16.0e-6),
                ("all_high", 20.0e-6))
ESCAPE_WINDOW = 0.2e-6


def escape(folder):
    """escape_codeN.txt holds both sides of the four filter nodes and vcm for code N."""
    worst = []
    for code in ESCAPE_CODES:
        time, columns = read_wrdata(folder / f"escape_code{code}.txt", 9)
        for case, stop in ESCAPE_CASES:
            errors = [measure.common_mode_error(time, columns[2 * index], columns[2 * index + 1], 1.05,
                                                stop - ESCAPE_WINDOW, stop) for index in range(len(CM_NODES))]
            print(f"cm_error_mv_code{code}_{case} = {1e3 * max(errors):.3f}")
            worst.append(max(errors))
    print(f"cm_error_mv = {1e3 * max(worst):.3f}")


def tracking(folder):
    """tracking.txt holds the eight main cells' gm, the replica's gm, the mean main tail, the replica's tail and its DAC leg, against the code."""
    codes, columns = read_wrdata(folder / "tracking.txt", 12)
    if not np.array_equal(np.round(codes), np.arange(64)):
        raise MeasureError("tracking.txt does not hold codes 0 to 63 in order")
    main_gm, replica_gm = columns[:8], columns[8]
    main_tail, replica_tail, replica_leg = columns[9:]

    # the replica leg is half an LSB low by design
    designed = (51.5 + 2 * codes) / (50.5 + 2 * codes)
    exponent = measure.gm_exponent(replica_leg, replica_gm)
    mean, cell = measure.tracking_pct(main_gm, replica_gm, designed**exponent)
    current, _ = measure.tracking_pct([main_tail], replica_tail, designed)
    print(f"tracking_pct = {measure.largest_deviation(mean):.4f}")
    print(f"tracking_cell_pct = {measure.largest_deviation(cell):.4f}")
    print(f"tracking_nominal_pct = {mean[27]:.4f}")
    print(f"tracking_current_pct = {measure.largest_deviation(current):.4f}")
    print(f"gm_exponent_nominal = {exponent[27]:.4f}")
    print(f"main_gm_nominal_ms = {np.mean([gm[27] for gm in main_gm]) * 1e3:.4f}")
    print(f"main_tail_nominal_ma = {main_tail[27] * 1e3:.4f}")


VCM_LOOPS = ("core", "ladder", "vrp", "vrn", "vcm")
VCM_LOADS = ("parked", "running")


def vcm_loops(folder):
    """voltage_LOOP_LOAD.txt and current_LOOP_LOAD.txt hold each vcm_ref loop's two probe runs, per tap load."""
    for loop in VCM_LOOPS:
        margins = {}
        for load in VCM_LOADS:
            frequency, (voltage_current, voltage_node) = read_wrdata(folder / f"voltage_{loop}_{load}.txt", 2, complex_values=True)
            again, (current_current, current_node) = read_wrdata(folder / f"current_{loop}_{load}.txt", 2, complex_values=True)
            if not np.allclose(frequency, again):
                raise MeasureError(f"the two probe runs of {loop} ({load}) have different sweeps")
            loop_gain = measure.tian_loop_gain(voltage_current, voltage_node, current_current, current_node)
            margins[load] = measure.phase_margin(frequency, loop_gain)
        worst = min(margins, key=lambda load: margins[load][0])
        print(f"pm_deg_{loop} = {margins[worst][0]:.3f}")
        print(f"ugf_mhz_{loop} = {margins[worst][1] / 1e6:.4f}")


VCM_TARGET = 1.05
TAP_TARGET = 0.05
PACKET_WINDOW = 10e-9


def vcm(folder):
    """vcm.txt holds vcm, both taps, the two top-plate gates and the block's supply current."""
    time, (common, positive, negative, phi1_gate, phi2_gate, current) = read_wrdata(folder / "vcm.txt", 6)
    supply = max(phi1_gate.max(), phi2_gate.max())
    opened = np.concatenate([measure.crossings(time, gate, supply / 2) for gate in (phi1_gate, phi2_gate)])
    start, stop = 2.5e-6, 3.0e-6
    steps = (3.3e-6, 3.4e-6), (3.8e-6, 3.9e-6)
    level = measure.average(time, common, start, stop)
    sampled, mean, droop = measure.tap_droop(time, positive - negative, np.sort(opened), start, stop)
    loaded = [measure.average(time, common, *window) for window in steps]
    print(f"vcm_v = {level:.5f}")
    print(f"vcm_error_mv = {1e3 * (level - VCM_TARGET):.3f}")
    print(f"vr_mv = {1e3 * mean:.4f}")
    print(f"vr_peak_mv = {1e3 * sampled:.4f}")
    print(f"droop_pct = {droop:.4f}")
    print(f"vcm_load_mv = {1e3 * max(abs(value - level) for value in loaded):.3f}")
    print(f"ivdd_ua = {1e6 * measure.average(time, current, start, stop):.2f}")


def vcm_startup(folder):
    """vcm_startup.txt holds the supply, vcm, both taps and the phi1 top-plate gate, which first falls when the loop starts."""
    time, (supply, common, positive, negative, phi1_gate) = read_wrdata(folder / "vcm_startup.txt", 5)
    ramped = measure.crossing(time, supply, 0.99 * supply[-1])
    started = measure.crossing(time, phi1_gate, supply[-1] / 2, rising=False, after=ramped)
    grid, common_mean = measure.running_mean(time, common, PACKET_WINDOW)
    _, tap_mean = measure.running_mean(time, positive - negative, PACKET_WINDOW)
    final = common_mean[-1]
    before = np.interp(started, grid, common_mean)
    after = grid >= started
    print(f"vcm_final_v = {final:.5f}")
    print(f"vcm_start_error_mv = {1e3 * (before - final):.3f}")
    print(f"vcm_run_mv = {1e3 * np.max(np.abs(common_mean[after] - before)):.3f}")
    try:
        settle = measure.settling_band(grid, common_mean, final, 10e-3, ramped, started)
    except MeasureError as error:
        print(f"post.py vcm_startup: vcm_settle_ns not measured: {error}", file=sys.stderr)
    else:
        print(f"vcm_settle_ns = {1e9 * settle:.2f}")
    print(f"vr_final_mv = {1e3 * tap_mean[-1]:.4f}")
    try:
        tap_settle = measure.settling_band(grid, tap_mean, TAP_TARGET, 0.02 * TAP_TARGET, ramped)
    except MeasureError as error:
        # The other figures stand, and the missing vr_settle_ns fails its row.
        print(f"post.py vcm_startup: vr_settle_ns not measured: {error}", file=sys.stderr)
    else:
        print(f"vr_settle_ns = {1e9 * tap_settle:.2f}")


def offset(folder):
    """offset.txt holds the operating point: vcm, both sides of the four filter nodes, then each node's trim line and integrator."""
    values = read_operating_point(folder / "offset.txt", 17)
    common, sides, controls = values[0], values[1:9], values[9:]
    # A node far from vcm is the latched state, not the filter at its code.
    for name, plus, minus in zip(OFFSET_NODES, sides[0::2], sides[1::2]):
        if abs((plus + minus) / 2 - common) > HELD_VOLTS:
            raise MeasureError(f"node {name} sits {1e3 * ((plus + minus) / 2 - common):.1f} mV off vcm at the operating point")
    print(f"offset_mv = {1e3 * (sides[0] - sides[1]):.4f}")
    print(f"output_cm_v = {(sides[0] + sides[1]) / 2:.5f}")
    for kind, group in (("vcmc", controls[:4]), ("vi", controls[4:])):
        for name, value in zip(("node1_first", "midpoint", "node1_second", "output"), group):
            print(f"{kind}_{name}_v = {value:.5f}")


def strongarm(folder):
    """strongarm.txt holds the decision, the clock and both inputs under a ramp from -15 to +15 mV."""
    time, (decision, clock, positive, negative) = read_wrdata(folder / "strongarm.txt", 4)
    level = clock.max() / 2
    flipped = measure.crossings(time, decision, level)
    if len(flipped) == 0:
        raise MeasureError("the comparator never decided high over the ramp")
    edges = measure.crossings(time, clock, level)
    edges = edges[edges < flipped[0]]
    if len(edges) == 0:
        raise MeasureError("the comparator decided high before the first clock edge")
    offset = np.interp(edges[-1], time, positive - negative)
    print(f"offset_mv = {1e3 * offset:.4f}")


def phase_gen(folder):
    """phase_gen.txt holds clk_ref, both top-plate gates, half A's bottom-plate gates, its polarity ra and the gap-latched controls."""
    time, (clock, phi1_gate, phi2_gate, pa_gate, na_gate, polarity, *controls) = read_wrdata(folder / "phase_gen.txt", 12)
    level = clock.max() / 2
    settled = 10e-9
    gap = min(measure.gaps(time, phi1_gate, phi2_gate, level, settled).min(), measure.gaps(time, phi2_gate, phi1_gate, level, settled).min())
    bottoms = np.sort(np.concatenate([measure.crossings(time, bottom, level, rising=True) for bottom in (pa_gate, na_gate)]))
    tops = np.sort(np.concatenate([measure.crossings(time, gate, level, rising=True) for gate in (phi1_gate, phi2_gate)]))
    lag = measure.lags(tops[tops > settled], bottoms, 1e-9).min()
    rising = measure.crossings(time, clock, level, rising=True)
    falling = measure.crossings(time, clock, level, rising=False)
    latch = measure.switching_margins(time, rising[rising > settled], controls, [phi1_gate], level, 3e-9)
    opened = measure.crossings(time, phi2_gate, level, rising=True)
    moved = np.sort(np.concatenate([measure.crossings(time, wave, level, rising) for wave in controls for rising in (True, False)]))
    early = measure.lags(opened[opened > settled], moved, 1.5e-9)
    half_a = measure.switching_margins(time, falling[falling > settled / 2], [polarity], [pa_gate, na_gate], level, 3e-9)
    print(f"nonoverlap_ps = {gap * 1e12:.2f}")
    print(f"bottom_lag_ps = {lag * 1e12:.2f}")
    print(f"latch_margin_ps = {latch.min() * 1e12:.2f}")
    print(f"latch_after_phi2_ps = {early.min() * 1e12:.2f}")
    print(f"half_a_margin_ps = {half_a.min() * 1e12:.2f}")
    commute, store = controls[2], controls[4]
    both = (commute > level) & (store > level)
    print(f"commutation_overlap_ps = {np.sum(np.diff(time)[both[:-1] & both[1:]]) * 1e12:.2f}")


# The loop settles at Cs*fclk/account, by the account of Cs in the calibration loop's
# documentation: chord compression (+1.32%), tap droop (+1.43%) and the switches, X and
# integrator (+4.65%) put the replica's gm above Cs*fclk.
ACCOUNT = 0.9298
REFERENCE_HZ = 100e6
# the plates sample the taps at the end of the charge phases near 69.4 and 79.4 ns
TAP_SAMPLES = (69.4e-9, 79.4e-9)
TAP_WINDOW = (50e-9, 80e-9)


def calloop(folder):
    """calloop_taps.txt holds both taps at the found code; chord_drive and chord_zero the replica's two operating
    points; gm_own and gm_main its AC at its own leg and at the main leg's current, with Cs's current."""
    time, (positive, negative) = read_wrdata(folder / "calloop_taps.txt", 2)
    tap = np.abs(positive - negative)
    mean = measure.average(time, tap, *TAP_WINDOW)
    sampled = float(np.mean(np.interp(TAP_SAMPLES, time, tap)))
    if mean <= 0:
        raise MeasureError("the taps carry no difference")
    drive = read_operating_point(folder / "chord_drive.txt", 4)
    zero = read_operating_point(folder / "chord_zero.txt", 4)
    swing = (drive[2] - drive[3]) - (zero[2] - zero[3])
    if swing == 0:
        raise MeasureError("the two operating points have the same drive")
    chord = ((drive[0] - drive[1]) - (zero[0] - zero[1])) / swing
    own = read_ac_point(folder / "gm_own.txt", 5)
    main = read_ac_point(folder / "gm_main.txt", 5)
    gm_own = abs(own[0] - own[1]) / abs(own[2] - own[3])
    gm_main = abs(main[0] - main[1]) / abs(main[2] - main[3])
    conductance = abs(REFERENCE_HZ * main[4].imag / (2 * np.pi * 1e6))
    target = conductance / ACCOUNT
    print(f"gm_error_pct = {100 * (target - gm_main) / target:.4f}")
    print(f"gm_rep_ms = {1e3 * gm_main:.5f}")
    print(f"cs_fclk_ms = {1e3 * conductance:.5f}")
    print(f"chord_pct = {100 * (chord / gm_own - 1):.4f}")
    print(f"tap_droop_pct = {100 * (sampled / mean - 1):.4f}")
    print(f"half_lsb_pct = {100 * (gm_main / gm_own - 1):.4f}")


FIGURES = {"loopgain": loopgain, "calamp": calamp, "cmloops": cmloops, "cm_startup": cm_startup, "biquad": biquad, "dac": dac, "startup": startup,
           "tracking": tracking, "vcm_loops": vcm_loops, "vcm": vcm, "vcm_startup": vcm_startup, "phase_gen": phase_gen,
           "strongarm": strongarm, "offset": offset, "pair": pair, "calloop": calloop, "escape": escape}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: post.py {'|'.join(FIGURES)}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        FIGURES[sys.argv[1]](folder)
    except MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
