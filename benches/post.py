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
from nowlip.spicedata import read_wrdata  # noqa: E402

CODES = ("code0", "nominal", "code63")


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


def biquad(folder):
    """biquad_CODE.txt holds the biquad's response and the lone cell's output, both differential."""
    for code in CODES:
        frequency, (response, cell) = read_wrdata(folder / f"biquad_{code}.txt", 2, complex_values=True)
        f0, q = measure.biquad_fit(frequency, response)
        print(f"f0_mhz_{code} = {f0 / 1e6:.4f}")
        print(f"q_{code} = {q:.5f}")
        print(f"gain_db_{code} = {20 * np.log10(abs(response[0])):.4f}")
        print(f"a0_db = {20 * np.log10(abs(cell[0])):.3f}")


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


FIGURES = {"loopgain": loopgain, "biquad": biquad, "dac": dac, "startup": startup}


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
