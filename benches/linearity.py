#!/usr/bin/env python3
"""linearity: HD3 of the filter against output swing at 50 MHz, at the code of $SIGNOFF_CODE (default 33, whole's at tt)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nowlip import measure  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.spicedata import read_wrdata  # noqa: E402
import model as bench  # noqa: E402
import whole  # noqa: E402

TONE = 50e6
PERIODS = 4
SETTLE_PERIODS = 4
# output swing, mVpp-diff, of a unity-gain filter for each source amplitude
SWINGS = (50, 100, 200, 300, 400, 500)


def deck(env, vdd, code, swing):
    peak = swing / 4e3
    circuit = bench.filter_deck(env, vdd, [code])
    head, _ = circuit.split(".options klu", 1)
    head = head.replace(f"vinp inp_source 0 dc {whole.VCM} ac 0.5", f"vinp inp_source 0 dc {whole.VCM} sin({whole.VCM} {peak} {TONE})")
    head = head.replace(f"vinn inn_source 0 dc {whole.VCM} ac -0.5", f"vinn inn_source 0 dc {whole.VCM} sin({whole.VCM} {-peak} {TONE})")
    levels = "\n".join(f"alter vbit{bit} dc = {vdd * (code >> bit & 1)}" for bit in range(6))
    stop = (SETTLE_PERIODS + PERIODS) / TONE
    return f"""{head}.options klu method=gear
.save v(outp) v(outn) v(inp_source) v(inn_source) {bench.FILTER_NODES}
.control
set num_threads=1
{levels}
tran 50p {stop} 0 50p
wrdata tone_{swing}.txt v(outp) v(outn) v(inp_source) v(inn_source) {bench.FILTER_NODES}
.endc
.end
"""


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    code = int(os.environ.get("SIGNOFF_CODE", 33))
    worst_cm = 0.0
    for swing in SWINGS:
        bench.simulate(folder, f"tone_{swing}", deck(env, vdd, code, swing))
        time, (outp, outn, inp, inn, *nodes) = read_wrdata(folder / f"tone_{swing}.txt", 4 + 2 * len(bench.SIGNAL_NODES))
        start = time[-1] - PERIODS / TONE
        common = max(measure.common_mode_error(time, plus, minus, whole.VCM, start, time[-1])
                     for plus, minus in zip(nodes[::2], nodes[1::2]))
        worst_cm = max(worst_cm, common)
        output = outp - outn
        print(f"cm_error_{swing}_mv = {1e3 * common:.3f}")
        print(f"hd3_{swing}_dbc = {measure.hd3_dbc(time, output, TONE, PERIODS):.3f}")
        print(f"swing_{swing}_mvpp = {1e3 * (output[time >= start].max() - output[time >= start].min()):.2f}")
    print(f"code = {code}")
    print(f"cm_error_mv = {1e3 * worst_cm:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"linearity: {error}")
