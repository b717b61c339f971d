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


def test_pads_keep_met1_to_a_short_piece_at_each_net_bar():
    cell = gdstk.Cell("cascode")
    terminals = primitives.mosfet(cell, "pfet_01v8", 8, 0.35, 4, pads={"source": 1.0, "drain": 3.0})
    for strip in terminals.source:
        assert strip[3] - strip[1] == pytest.approx(primitives.PAD_HEIGHT)
        assert strip[1] < 1.0 < strip[3]
    for strip in terminals.drain:
        assert strip[1] < 3.0 < strip[3]
    # the li strips still join every contact of a column
    columns = [box for box in shapes(cell, "li") if box[1][1] - box[0][1] > 7]
    assert len(columns) == 5


def test_a_pad_off_its_strip_is_refused():
    cell = gdstk.Cell("narrow")
    with pytest.raises(ValueError, match="does not fit"):
        primitives.mosfet(cell, "nfet_01v8_lvt", 2, 0.5, 2, pads={"source": 0.35, "drain": 1.95})


def area_inside(boxes, frame):
    total = 0.0
    for (x0, y0), (x1, y1) in boxes:
        width = min(x1, frame[1][0]) - max(x0, frame[0][0])
        height = min(y1, frame[1][1]) - max(y0, frame[0][1])
        total += max(width, 0) * max(height, 0)
    return total


def test_mim_top_plate_straps_cover_a_fifth_of_the_plate_at_most():
    for side in (8.74, 36.09):
        cell = gdstk.Cell("mim")
        primitives.cap_mim(cell, side, side)
        capm, = shapes(cell, "capm")
        assert 0 < area_inside(shapes(cell, "met4"), capm) <= 0.2 * side * side


def test_every_via3_of_the_mim_lies_under_a_strap():
    cell = gdstk.Cell("mim")
    terminals = primitives.cap_mim(cell, 36.09, 36.09)
    straps = shapes(cell, "met4")
    for (x0, y0), (x1, y1) in shapes(cell, "via3"):
        assert any(sx0 <= x0 and x1 <= sx1 and sy0 <= y0 and y1 <= sy1 for (sx0, sy0), (sx1, sy1) in straps)
    bar = terminals.top[0]
    assert bar[3] < shapes(cell, "capm")[0][0][1]
