import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"inp", "inn", "outp", "outn", "vcm", "vbn", "vbcn", "vbcp", "vbp", "vdd", "vss"}
PIN_PURPOSE = 16


def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path):
    gds = tmp_path / "biquad.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/biquad.py"), "--out", str(gds)], check=True)
    library = gdstk.read_gds(str(gds))
    top, = library.top_level()
    assert top.name == "biquad"
    pins = {label.text for label in top.labels if label.texttype == PIN_PURPOSE and label.layer in (68, 69, 70, 71)}
    assert pins == PORTS


def test_the_biquad_holds_four_cells_two_amplifiers_and_four_plates(tmp_path):
    gds = tmp_path / "biquad.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/biquad.py"), "--out", str(gds)], check=True)
    top, = gdstk.read_gds(str(gds)).top_level()
    names = [reference.cell.name for reference in top.references]
    assert names.count("gm_cell") == 4
    assert names.count("cm_amp") == 2
    capm = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    sides = sorted(round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 2) for polygon in capm)
    assert sides == [11.37, 11.37, 36.84, 36.84]
