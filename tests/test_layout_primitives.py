import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import primitives  # noqa: E402


def shapes(cell, layer):
    number, datatype = primitives.LAYERS[layer]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_input_pair_device_has_its_fingers_and_width():
    cell = gdstk.Cell("pair")
    terminals = primitives.mosfet(cell, "nfet_01v8_lvt", 4, 0.4, 16)
    ((x0, y0), (x1, y1)), = shapes(cell, "diff")
    assert y1 - y0 == pytest.approx(4)

    gates = [box for box in shapes(cell, "poly") if box[0][1] < y0 and box[1][1] > y1]
    assert len(gates) == 16
    assert all(box[1][0] - box[0][0] == pytest.approx(0.4) for box in gates)

    # even nf puts sources at both ends
    assert len(terminals.source) == 9
    assert len(terminals.drain) == 8
    assert terminals.source[0][0] < terminals.drain[0][0] < terminals.source[1][0]
    assert len(shapes(cell, "lvtn")) == 1
    assert shapes(cell, "nwell") == []


def test_pmos_sits_in_its_own_well():
    cell = gdstk.Cell("load")
    terminals = primitives.mosfet(cell, "pfet_01v8", 8, 0.5, 4, gate_ends="both")
    ((dx0, dy0), (dx1, dy1)), = shapes(cell, "diff")
    ((wx0, wy0), (wx1, wy1)), = shapes(cell, "nwell")
    enclosure = primitives.RULES["difftap.8"]
    assert dx0 - wx0 >= enclosure - 1e-9 and wy1 - dy1 >= enclosure - 1e-9
    assert len(terminals.gate) == 2
    assert shapes(cell, "lvtn") == []


def test_mim_plate_is_the_drawn_size():
    cell = gdstk.Cell("c2")
    terminals = primitives.cap_mim(cell, 36.84, 36.84)
    ((x0, y0), (x1, y1)), = shapes(cell, "capm")
    assert (x1 - x0, y1 - y0) == (pytest.approx(36.84), pytest.approx(36.84))
    assert len(terminals.top) == 1 and len(terminals.bottom) == 1


def test_sizes_without_a_model_are_refused():
    cell = gdstk.Cell("bad")
    with pytest.raises(ValueError):
        primitives.mosfet(cell, "pfet_01v8_lvt", 2, 0.15, 2)
    with pytest.raises(ValueError):
        primitives.mosfet(cell, "nfet_01v8_lvt", 0.3, 0.5, 2)
    with pytest.raises(ValueError):
        primitives.tap_strip(cell, "guard", 5)
