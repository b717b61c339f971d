import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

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
    # The drawing grid is 5 nm, so the plates are compared to the nanometre.
    sides = sorted(round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 3) for polygon in capm)
    assert sides == pytest.approx(sorted(schematic_sides()), abs=1e-6)


def schematic_sides():
    sides = []
    for line in (ROOT / "circuits/biquad.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            sides.append(float(fields[4].split("=")[1]))
    assert len(sides) == 4
    return sides


def test_c2_halves_are_equal_and_level_about_the_differential_axis(tmp_path):
    gds = tmp_path / "biquad.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/biquad.py"), "--out", str(gds)], check=True)
    top, = gdstk.read_gds(str(gds)).top_level()
    boxes = sorted((polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == (89, 44)),
                   key=lambda box: box[0][0])
    c2p, c2n = boxes[0], boxes[1]
    assert c2p[1][0] - c2p[0][0] == c2n[1][0] - c2n[0][0]
    assert c2p[0][1] == c2n[0][1] and c2p[1][1] == c2n[1][1]
