#!/usr/bin/env python3
"""drift: the filter's -3 dB frequency with its code held at $SIGNOFF_CODE (default 33, whole's at tt), for the datasheet."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nowlip import measure  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
import model as bench  # noqa: E402


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    code = int(os.environ.get("SIGNOFF_CODE", 33))
    bench.simulate(folder, "filter", bench.filter_deck(env, float(env["vdd"]), [code]))
    frequency, response = bench.read_filter(folder, code)
    print(f"code = {code}")
    print(f"f3db_mhz = {measure.f3db(frequency, response) / 1e6:.4f}")
    print(f"gd_var_pct = {measure.group_delay_variation(frequency, response):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"drift: {error}")
