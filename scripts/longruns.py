#!/usr/bin/env python3
"""Records too long for CI on the model fitted at each corner: PRBS eye, group delay over codes, calibration histograms."""

import argparse
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowlip import measure, model  # noqa: E402

# NRZ data at 600 Mb/s, whose Nyquist frequency is the filter's 300 MHz, PRBS7
BIT_RATE = 600e6
PRBS_ORDER = 7
SAMPLES_PER_BIT = 64
SWING = 0.2                    # V peak to peak, differential
FREQUENCY = np.logspace(6, np.log10(3e9), 1200)
EYE_PLOT = "doc/plots/longruns_eye.png"
DELAY_PLOT = "doc/plots/longruns_group_delay.png"
HISTOGRAM_PLOT = "doc/plots/longruns_calibration.png"

# Mismatch sigmas from the sign-off run of commit c1f744b: the StrongARM's input offset
# (comparator_offset, sigma of 20 samples) and the main cells' gm against eight replicas through
# the DAC's legs and both mirror chains (tracking, sample sigma of the 20 samples' worst codes)
COMPARATOR_SIGMA = 2.95e-3
TRACKING_SIGMA = 0.0097
# The replica pair's offset is not drawn: no mismatch run gives its sigma, the drive order
# cancels its first-order share, and the rest moves the landing by 0.02 code per mV.
DRAWS = 1000
SEED = 20261223


def prbs(order, length):
    """A maximal-length sequence from the taps of x^7 + x^6 + 1."""
    if order != 7:
        raise ValueError("only PRBS7 is built")
    state = 0x7F
    bits = []
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def filtered_pattern(nowlip, code):
    """One period of the filtered PRBS, steady state, by the DFT of the periodic pattern."""
    bits = prbs(PRBS_ORDER, 2**PRBS_ORDER - 1)
    wave = np.repeat(SWING * (bits - 0.5), SAMPLES_PER_BIT)
    step = 1 / (BIT_RATE * SAMPLES_PER_BIT)
    spectrum = np.fft.rfft(wave)
    frequency = np.fft.rfftfreq(wave.size, step)
    response = np.ones(frequency.size, dtype=complex)
    response[1:] = nowlip.response(code, frequency[1:])
    response[0] = abs(nowlip.response(code, np.array([1e3]))[0])
    return np.fft.irfft(spectrum * response, wave.size), bits


def eye(nowlip, code):
    """Eye opening at the best sampling phase (V) and the share of the UI where the eye is open.

    The output is first moved back by the filter's low-frequency group delay, rounded to a
    sample, so that each bit's trace holds that bit.
    """
    output, bits = filtered_pattern(nowlip, code)
    delay = measure.group_delay(FREQUENCY, nowlip.response(code, FREQUENCY))[0]
    output = np.roll(output, -int(round(delay * BIT_RATE * SAMPLES_PER_BIT)))
    traces = output.reshape(bits.size, SAMPLES_PER_BIT)
    ones, zeros = traces[bits == 1], traces[bits == 0]
    opening = ones.min(axis=0) - zeros.max(axis=0)
    best = int(np.argmax(opening))
    width = np.count_nonzero(opening > 0) / SAMPLES_PER_BIT
    return float(opening[best]), float(width), best, traces, bits


def histogram_draws(nowlip, rng):
    """Calibrated bandwidths of DRAWS mismatch draws at one corner."""
    figures = []
    for _ in range(DRAWS):
        loop = replace(nowlip.loop, comparator_offset=rng.normal(0, COMPARATOR_SIGMA))
        drawn = replace(nowlip, loop=loop, tracking_error=rng.normal(0, TRACKING_SIGMA))
        code = drawn.calibrate()
        figures.append((code, drawn.bandwidth(code, FREQUENCY)))
    return np.array(figures)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("models", nargs="+", type=Path)
    arguments = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = {}
    for path in arguments.models:
        nowlip, about = model.load(path)
        corners[about["corner"]] = (nowlip, about)
    print(f"longruns on commit {commit()}, models {', '.join(str(path) for path in arguments.models)}")

    # PRBS eye
    print(f"\nPRBS{PRBS_ORDER} eye at {BIT_RATE / 1e6:.0f} Mb/s, {1e3 * SWING:.0f} mVpp-diff, at each corner's calibrated code")
    print("corner code f3db_mhz eye_mv eye_pct width_ui")
    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 2.6), sharey=True)
    for axis, (corner, (nowlip, _)) in zip(np.atleast_1d(axes), corners.items()):
        code = nowlip.calibrate()
        opening, width, best, traces, _ = eye(nowlip, code)
        bandwidth = nowlip.bandwidth(code, FREQUENCY)
        print(f"{corner} {code} {bandwidth / 1e6:.1f} {1e3 * opening:.1f} {100 * opening / SWING:.1f} {width:.2f}")
        phase = np.arange(2 * SAMPLES_PER_BIT) / SAMPLES_PER_BIT
        for index in range(traces.shape[0] - 1):
            axis.plot(phase, 1e3 * np.concatenate([traces[index], traces[index + 1]]), color="tab:blue", lw=0.4, alpha=0.5)
        axis.set_title(f"{corner}, code {code}", fontsize=9)
        axis.set_xlabel("UI")
    np.atleast_1d(axes)[0].set_ylabel("mV")
    figure.tight_layout()
    figure.savefig(ROOT / EYE_PLOT, dpi=90)
    plt.close(figure)

    # group delay over corners and codes
    print("\nGroup-delay variation, 30 MHz to each code's -3 dB frequency (%), and that frequency (MHz)")
    codes = (0, 16, 32, 48, 63)
    print("corner " + " ".join(f"code{code}" for code in codes) + " calibrated")
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner, (nowlip, _) in corners.items():
        cells = []
        for code in codes + (nowlip.calibrate(),):
            response = nowlip.response(code, FREQUENCY)
            cells.append(f"{measure.group_delay_variation(FREQUENCY, response):.2f}/{measure.f3db(FREQUENCY, response) / 1e6:.0f}")
        print(f"{corner} " + " ".join(cells))
        code = nowlip.calibrate()
        response = nowlip.response(code, FREQUENCY)
        band = FREQUENCY <= 1.5 * measure.f3db(FREQUENCY, response)
        axis.plot(FREQUENCY[band] / 1e6, 1e9 * measure.group_delay(FREQUENCY, response)[band], label=f"{corner}, code {code}")
    axis.set_xscale("log")
    axis.set_xlabel("MHz")
    axis.set_ylabel("group delay (ns)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / DELAY_PLOT, dpi=90)
    plt.close(figure)

    # calibration histograms
    print(f"\nCalibrated bandwidth over {DRAWS} mismatch draws a corner (seed {SEED})")
    print("corner mean_mhz sigma_mhz least_mhz greatest_mhz outside_282_318 codes")
    rng = np.random.default_rng(SEED)
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner, (nowlip, _) in corners.items():
        draws = histogram_draws(nowlip, rng)
        bandwidths = draws[:, 1] / 1e6
        outside = np.count_nonzero((bandwidths < 282) | (bandwidths > 318))
        print(f"{corner} {bandwidths.mean():.1f} {bandwidths.std():.2f} {bandwidths.min():.1f} {bandwidths.max():.1f} "
              f"{outside} {int(draws[:, 0].min())}-{int(draws[:, 0].max())}")
        axis.hist(bandwidths, bins=40, alpha=0.6, label=corner)
    axis.axvline(282, color="k", lw=0.8)
    axis.axvline(318, color="k", lw=0.8)
    axis.set_xlabel("calibrated f-3dB (MHz)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / HISTOGRAM_PLOT, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        sys.exit(f"longruns: {error}")
