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
    """dac.txt holds the code and both legs' currents, one row a code."""
    data = read_wrdata(folder / "dac.txt", 3)[1]
    codes, main, replica = data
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


FIGURES = {"loopgain": loopgain, "biquad": biquad, "dac": dac}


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
