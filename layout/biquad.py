"""Layout of one NOWLIP biquad: four gm cells, two common-mode amplifiers and the node MIMs."""

import argparse
import math
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import primitives as prim  # noqa: E402

snap = prim.snap
rect = prim.rect

# met2 bar levels above a device's diffusion edge
LEVEL_PITCH = 0.45
LEVEL_START = 0.35
SPINE_WIDTH = 0.4
DEVICE_GAP = 1.0


def level(index):
    return LEVEL_START + index * LEVEL_PITCH


def fet_length(nf, l):
    return nf * (l + 0.28) + 0.29


# Vias

def via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(cell, "met3", x - 0.2, y - 0.185, x + 0.2, y + 0.185)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def is_vertical(box):
    return box[3] - box[1] > box[2] - box[0]


class Block:
    """A cell whose nets are met2 bars tied to vertical met3 spines."""

    def __init__(self, name, route=True):
        self.cell = gdstk.Cell(name)
        self.route = route
        self.bars = []
        self.spines = {}
        self.ports = {}
        self.spine_extra = {}

    def fet(self, device, w, l, nf, x, y, gate, source, drain, levels, ends="top"):
        source_y = snap(y + level(levels[source]))
        drain_y = snap(y + level(levels[drain]))
        pads = {"source": source_y, "drain": drain_y} if self.route else None
        fet = prim.mosfet(self.cell, device, w, l, nf, (x, y), ends, pads=pads)
        self.bars.append((source, source_y, fet.source))
        if fet.drain:
            self.bars.append((drain, drain_y, fet.drain))
        for box in fet.gate:
            self.bars.append((gate, snap((box[1] + box[3]) / 2), [box]))
        return fet

    def tap(self, kind, net, length, x, y):
        tap = prim.tap_strip(self.cell, kind, length, (x, y))
        box = tap.bulk[0]
        self.bars.append((net, snap((box[1] + box[3]) / 2), [box]))
        return tap

    def spine(self, net, x, port=None):
        """Add a spine at x. port is the y a port's spine runs to, None for an internal net."""
        self.spines.setdefault(net, []).append(snap(x))
        if port is not None:
            self.ports[net] = port

    # Routing

    def finish(self):
        if not self.route:
            return
        groups = {}
        for net, y, boxes in self.bars:
            groups.setdefault((net, y), []).extend(boxes)

        drawn = []
        spine_ys = {}
        for (net, y), boxes in groups.items():
            if net not in self.spines:
                raise ValueError(f"{self.cell.name}: net {net} has no spine")
            x0 = min(box[0] for box in boxes)
            x1 = max(box[2] for box in boxes)
            # A bar takes every spine of its net that it spans, or else the nearest one.
            taken = [x for x in self.spines[net] if x0 - 0.5 <= x <= x1 + 0.5]
            if not taken:
                taken = [min(self.spines[net], key=lambda x: min(abs(x - x0), abs(x - x1)))]
            x0 = min([x0] + [x - 0.2 for x in taken])
            x1 = max([x1] + [x + 0.2 for x in taken])
            for box in boxes:
                if is_vertical(box):
                    via1(self.cell, snap((box[0] + box[2]) / 2), y)
                else:
                    for cut in prim.cut_positions(box[0] + 0.085, box[2] - 0.085, 0.15, 0.35):
                        via1(self.cell, cut + 0.075, y)
            rect(self.cell, "met2", x0 - 0.1, y - 0.13, x1 + 0.1, y + 0.13)
            for x in taken:
                via2(self.cell, x, y)
                spine_ys.setdefault((net, x), []).append(y)
            drawn.append((net, y, x0 - 0.1, x1 + 0.1))

        for index, (net, y, x0, x1) in enumerate(drawn):
            for other, y_other, u0, u1 in drawn[index + 1:]:
                if abs(y - y_other) < 0.43 and x0 < u1 + 0.2 and u0 < x1 + 0.2:
                    raise ValueError(f"{self.cell.name}: met2 bars of {net} and {other} collide "
                                     f"at y {y:.3f}/{y_other:.3f}")

        for net, xs in self.spines.items():
            for x in xs:
                ys = spine_ys.get((net, x), []) + self.spine_extra.get(net, [])
                if net in self.ports:
                    ys.append(self.ports[net])
                low, high = min(ys) - 0.2, max(ys) + 0.2
                rect(self.cell, "met3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
                if net in self.ports:
                    at_bottom = self.ports[net] - 0.2 <= low + 1e-6
                    box = (x - SPINE_WIDTH / 2, low if at_bottom else high - 0.8,
                           x + SPINE_WIDTH / 2, low + 0.8 if at_bottom else high)
                    prim.label(self.cell, "met3", net, box)
        xs = sorted(x for spines in self.spines.values() for x in spines)
        for left, right in zip(xs, xs[1:]):
            if right - left < SPINE_WIDTH + 0.3:
                raise ValueError(f"{self.cell.name}: spines at {left} and {right} too close")


def nwell(cell, box):
    rect(cell, "nwell", *box)


# gm cell

GM_PORTS = ["inp", "inn", "outp", "outn", "vcmc", "vbn", "vbcn", "vbcp", "vbp", "vdd", "vss"]


def gm_cell(route=True):
    block = Block("gm_cell", route)
    nfet = "nfet_01v8_lvt"
    pfet = "pfet_01v8"
    left = 1.0
    tail_length = fet_length(36, 1.5)
    center = snap(left + tail_length / 2)

    # vss tap and tail
    block.tap("ptap", "vss", tail_length, left, 0.5)
    tail_levels = {"vss": 0, "tail": 1}
    for y in (2.3, 8.0):
        block.fet(nfet, 4, 1.5, 36, left, y, "vbn", "vss", "tail", tail_levels)

    # input pair in its own deep n-well, body on the tail
    # Two rows of quarter devices, ABBA over BAAB, so both halves share one centroid.
    pair_length = fet_length(4, 0.4)
    pair_span = 4 * pair_length + 3 * DEVICE_GAP
    pair_rows = (19.0, 25.0)
    # The well is wide enough for the tail sense copy at its left end.
    deep = (snap(center - pair_span / 2 - 4.6), 14.5, snap(center + pair_span / 2 + 4.6), pair_rows[1] + 7.1)
    rect(block.cell, "dnwell", *deep)
    outer = prim.grow(deep, 0.4)
    inner = prim.grow(deep, -1.03)
    for box in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])):
        nwell(block.cell, box)
    block.tap("ntap", "vdd", deep[2] - deep[0] - 2.0, deep[0] + 1.0, deep[3] - 0.7)
    block.tap("ptap", "tail", pair_span, center - pair_span / 2, 17.0)
    pair_levels = {"tail": 0, "dn": 1, "dp": 2}
    for y, order in zip(pair_rows, (("p1", "p2", "p2", "p1"), ("p2", "p1", "p1", "p2"))):
        x = center - pair_span / 2
        for name in order:
            if name == "p1":
                block.fet(nfet, 4, 0.4, 4, x, y, "inp", "tail", "dn", pair_levels, "top")
            else:
                block.fet(nfet, 4, 0.4, 4, x, y, "inn", "tail", "dp", pair_levels, "bottom")
            x += pair_length + DEVICE_GAP
        # Dummy poly only: a dummy transistor would be an extra device in LVS.
        for dummy_x in (center - pair_span / 2 - 0.2 - 0.4, center + pair_span / 2 + 0.2):
            rect(block.cell, "poly", dummy_x, y - 0.13, dummy_x + 0.4, y + 4.13)

    # tail sense copy of the pair, one device a row beside the pair, in its well
    sense_x = center - pair_span / 2 - 2.6
    sense_levels = {"ts": 0, "vbq": 1}
    block.fet(nfet, 3.56, 0.4, 1, sense_x, pair_rows[0], "inp", "ts", "vbq", sense_levels, "top")
    block.fet(nfet, 3.56, 0.4, 1, sense_x, pair_rows[1], "inn", "ts", "vbq", sense_levels, "top")

    # its four tail units, left of the well with a substrate tie of their own
    sense_tail_x = center - 24.0
    block.tap("ptap", "vss", fet_length(4, 1.5), sense_tail_x, pair_rows[0])
    block.fet(nfet, 4, 1.5, 4, sense_tail_x, pair_rows[0] + 1.0, "vbn", "vss", "ts", {"vss": 0, "ts": 2}, "top")

    # NMOS cascodes with the trim sinks
    # The outputs get spare levels around them to keep coupling off the filter nodes.
    cascode_levels = {"vss": 0, "dn": 1, "dp": 2, "vcmc": 3, "outn": 5, "outp": 7}
    cascode_length = fet_length(8, 0.25)
    trim_length = fet_length(2, 0.5)
    row = [("r1", trim_length), ("c1", cascode_length), ("c2", cascode_length),
           ("c2", cascode_length), ("c1", cascode_length), ("r2", trim_length),
           ("rd", fet_length(1, 0.5))]
    span = sum(length for _, length in row) + DEVICE_GAP * (len(row) - 1)
    x = center - span / 2
    tie_y = deep[3] + 1.1
    y = tie_y + 2.1
    # substrate tie within latch-up reach of the cascodes, the pair's tap is isolated
    block.tap("ptap", "vss", span, x, tie_y)
    for name, length in row:
        if name == "c1":
            block.fet(nfet, 4, 0.25, 8, x, y, "vbcn", "dn", "outn", cascode_levels, "top")
        elif name == "c2":
            block.fet(nfet, 4, 0.25, 8, x, y, "vbcn", "dp", "outp", cascode_levels, "top")
        elif name == "r1":
            block.fet(nfet, 3, 0.5, 2, x, y, "vcmc", "vss", "dn", cascode_levels, "bottom")
        elif name == "r2":
            block.fet(nfet, 3, 0.5, 2, x, y, "vcmc", "vss", "dp", cascode_levels, "bottom")
        else:
            block.fet(nfet, 2, 0.5, 1, x, y, "vcmc", "vss", "vcmc", cascode_levels, "bottom")
        x += length + DEVICE_GAP

    # PMOS cascodes and loads in one n-well
    well_bottom = max(y + 5.3, deep[3] + 4.6)
    load_length = fet_length(18, 0.5)
    load_span = 4 * load_length + 3 * DEVICE_GAP
    block.tap("ntap", "vdd", load_span, center - load_span / 2, well_bottom + 0.6)
    k_length = fet_length(16, 0.35)
    k_span = 4 * k_length + 3 * DEVICE_GAP
    k_levels = {"sn": 0, "vdd": 2, "outn": 4, "sq": 6, "outp": 8, "vbq": 10, "sp": 12}
    x = center - k_span / 2
    y = well_bottom + 2.0
    for name in ("k1", "k2", "k2", "k1"):
        if name == "k1":
            block.fet(pfet, 8, 0.35, 16, x, y, "vbcp", "sn", "outn", k_levels)
        else:
            block.fet(pfet, 8, 0.35, 16, x, y, "vbcp", "sp", "outp", k_levels)
        x += k_length + DEVICE_GAP

    # cascoded sense diode, the diode left of the cascodes and its cascode right of them
    block.fet(pfet, 6.665, 0.5, 8, center - k_span / 2 - DEVICE_GAP - fet_length(8, 0.5), y, "vbq", "vdd", "sq", k_levels)
    block.fet(pfet, 5.925, 0.35, 4, center + k_span / 2 + DEVICE_GAP, y, "vbcp", "sq", "vbq", k_levels)

    # Loads: one quarter a side on vbp, the rest on vbq. The vbp quarters sit diagonally
    # about the array's centre and take their gates at the bottom, clear of the vbq bars.
    load_levels = {"vdd": 0, "sn": 1, "sp": 2}
    for row_y, order, fed in ((y + 9.6, ("l1", "l2", "l2", "l1"), 1), (y + 19.2, ("l2", "l1", "l1", "l2"), 2)):
        x = center - load_span / 2
        for index, name in enumerate(order):
            drain = "sn" if name == "l1" else "sp"
            if index == fed:
                block.fet(pfet, 8, 0.5, 18, x, row_y, "vbp", "vdd", drain, load_levels, "bottom")
            else:
                block.fet(pfet, 8, 0.5, 18, x, row_y, "vbq", "vdd", drain, load_levels)
            x += load_length + DEVICE_GAP
    top_tap = y + 19.2 + 8.0 + 1.4
    block.tap("ntap", "vdd", load_span, center - load_span / 2, top_tap)
    nwell(block.cell, (center - load_span / 2 - 0.6, well_bottom, center + load_span / 2 + 0.6, top_tap + 0.8))

    # spines, ports run to the bottom edge
    order = ["vbn", "vss", "vcmc", "inp", "tail", "dn", "outn", "sn", "vbcp", "vdd",
             "sp", "outp", "dp", "vbcn", "inn", "vbp"]
    for index, net in enumerate(order):
        block.spine(net, center + (index - 7.5) * 1.0, 0.0 if net in GM_PORTS else None)
    # Extra supply spines across the width share a row's current among five via2s. One via2
    # is good for 0.48 mA and a tail row carries up to 1.1 mA at code 63.
    for offset in (-28.0, -14.0, 14.0, 28.0):
        block.spine("vss", center + offset - 1.0, 0.0)
        block.spine("vdd", center + offset + 1.0, 0.0)
    # the tail sense's nets, left of the pair; vbn's second spine reaches the sense tail
    block.spine("vbq", center - 11.0)
    block.spine("ts", center - 12.0)
    block.spine("sq", center - 25.5)
    # sq has a single bar; the spine is drawn past it for met3's minimum area
    block.spine_extra["sq"] = [snap(y + level(k_levels["sq"]) + 0.6)]
    block.spine("vbn", center - 20.3, 0.0)
    block.finish()
    return block


# common-mode amplifier

CM_PORTS = ["senp", "senn", "vcm", "vcmc", "vbn", "vdd", "vss"]


def place_row(block, devices, x, y, levels):
    for device, w, l, nf, gate, source, drain, ends in devices:
        block.fet(device, w, l, nf, x, y, gate, source, drain, levels, ends)
        x += fet_length(nf, l) + DEVICE_GAP
    return x


def cm_amp(route=True):
    block = Block("cm_amp", route)
    nlvt = "nfet_01v8_lvt"
    nstd = "nfet_01v8"
    plvt = "pfet_01v8_lvt"
    left = 1.0

    # NMOS rows
    block.tap("ptap", "vss", 40.0, left, 0.5)
    tail_row = [
        (nlvt, 4, 1.5, 1, "vbn", "vss", "sa", "top"),
        (nlvt, 4, 1.5, 1, "vbn", "vss", "sb", "top"),
        (nlvt, 4, 1.5, 12, "vbn", "vss", "si", "top"),
        (nstd, 2, 4.0, 1, "nx", "vss", "nx", "bottom"),
        (nstd, 2, 4.0, 1, "nx", "vss", "vi", "bottom"),
    ]
    place_row(block, tail_row, left, 2.3, {"vss": 0, "nx": 1, "vi": 2, "sa": 3, "sb": 4, "si": 5})
    sense_row = [
        (nlvt, 4, 1.0, 2, "senp", "sa", "x", "top"),
        (nlvt, 4, 1.0, 2, "vcm", "sa", "y", "bottom"),
        (nlvt, 4, 1.0, 2, "vcm", "sb", "y", "bottom"),
        (nlvt, 4, 1.0, 2, "senn", "sb", "x", "top"),
        (nlvt, 4, 1.0, 8, "vi", "si", "vdd", "top"),
        (nlvt, 4, 1.0, 8, "vcm", "si", "pd", "bottom"),
    ]
    place_row(block, sense_row, left, 8.4, {"x": 0, "y": 1, "sa": 2, "sb": 3, "vdd": 4, "si": 5, "pd": 6})

    # PMOS rows
    well_bottom = 13.6
    block.tap("ntap", "vdd", 53.4, left, 14.0)
    diode_row = [
        (plvt, 2, 1.0, 10, "x", "vdd", "x", "bottom"),
        (plvt, 2, 1.0, 10, "x", "vdd", "vcmc", "bottom"),
        (plvt, 8, 4.0, 1, "x", "vdd", "nx", "bottom"),
        (plvt, 2, 1.0, 10, "y", "vdd", "y", "bottom"),
        (plvt, 8, 4.0, 1, "y", "vdd", "vi", "bottom"),
    ]
    right = place_row(block, diode_row, left, 15.4, {"vdd": 0, "x": 1, "y": 2, "vcmc": 3, "nx": 4, "vi": 5})
    mirror_row = [
        (plvt, 4, 0.5, 16, "pd", "vdd", "pd", "top"),
        (plvt, 4, 0.5, 16, "pd", "vdd", "vcmc", "top"),
    ]
    place_row(block, mirror_row, left, 25.0, {"vdd": 0, "pd": 1, "vcmc": 2})
    block.tap("ntap", "vdd", right - left, left, 30.4)
    nwell(block.cell, (left - 0.6, well_bottom, right + 0.6, 31.6))

    # integrating capacitor below the devices, top plate vi and bottom plate vdd
    cap = prim.cap_mim(block.cell, 31.6, 31.6, (left + 1.0, -33.6), bar_side="top")
    if route:
        # vdd reaches the bottom plate by running its spine into it.
        block.spine_extra["vdd"] = [cap.bottom[0][3] - 0.3]
        strap_y = 3.0
        bar = cap.top[0]
        rect(block.cell, "met4", 20.0 - 0.3, bar[1], 20.0 + 0.3, strap_y + 0.2)
        via3(block.cell, 20.0, strap_y)
        block.spine_extra["vi"] = [strap_y]

    # spines, ports run to the top edge
    top = 32.4
    positions = {"senp": 2.4, "vcm": 5.5, "vbn": 6.5, "vss": 7.5, "vdd": 8.5, "vcmc": 9.5,
                 "sa": 10.5, "sb": 11.5, "senn": 14.0, "x": 17.0, "vi": 20.0, "si": 22.0,
                 "pd": 24.0, "nx": 30.5, "y": 36.0}
    for net, x in positions.items():
        block.spine(net, x, top if net in CM_PORTS else None)
    block.finish()
    return block


# biquad

# Channel tracks between the two rows of gm cells, bottom to top. A lower cell's riser
# shares its x with the upper cell's riser of the same port, so every lower-row net must
# sit below the upper-row net it lines up with (inp below n1p, n1p below outp, and so on).
# Empty slots (None) keep the node 1 pair away from its neighbours and from each other.
TRACKS = ["vbn", "vbcn", "inp", "inn", "vcmc1", None, None, "n1p", None, None, "n1n",
          None, None, "vcmc2", "outp", None, "outn", "vcm", "vbcp", "vbp"]
TOP_PORTS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vbcn", "vbcp", "vbp", "vdd", "vss"]
TRACK_Y = 69.5
TRACK_PITCH = 0.8
GM_X = 82.0
GM_PITCH = 70.0
LOWER_Y = 68.0
UPPER_Y = snap(TRACK_Y + len(TRACKS) * TRACK_PITCH + 0.5)
CM_Y = 36.1
CAP_Y = UPPER_Y + 1.5
# The supplies run on met4 over the channel, vss at its bottom and vdd at its top.
BUSES = {"vss": (TRACK_Y - 0.5, TRACK_Y + 3.1), "vdd": (UPPER_Y - 4.5, UPPER_Y - 0.9)}
# name, column, mirrored below the channel, port map
GM_INSTANCES = [
    ("XGFB", 0, False, {"inp": "outp", "inn": "outn", "outp": "n1n", "outn": "n1p", "vcmc": "vcmc1"}),
    ("XGINT", 1, False, {"inp": "n1p", "inn": "n1n", "outp": "outp", "outn": "outn", "vcmc": "vcmc2"}),
    ("XGDAMP", 0, True, {"inp": "n1p", "inn": "n1n", "outp": "n1n", "outn": "n1p", "vcmc": "vcmc1"}),
    ("XGIN", 1, True, {"inp": "inp", "inn": "inn", "outp": "n1p", "outn": "n1n", "vcmc": "vcmc1"}),
]
# name, x, mirrored in x, port map
CM_INSTANCES = [("XCM2", 57.0, True, {"senp": "outp", "senn": "outn", "vcmc": "vcmc2"}),
                ("XCM1", 222.0, False, {"senp": "n1p", "senn": "n1n", "vcmc": "vcmc1"})]
# name, top plate net, centre x of the capm; the sides are the schematic's
CAPS = [("XC2P", "outp", 20.42), ("XC2N", "outn", 60.42), ("XC1P", "n1p", 225.2), ("XC1N", "n1n", 239.2)]
SCHEMATIC = HERE.parent / "circuits/biquad.spice"


def mim_sides(path=SCHEMATIC):
    """Side of each square node MIM, read from the biquad's schematic, so that the two agree."""
    sides = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            values = dict(field.split("=") for field in fields[4:])
            if values["W"] != values["L"]:
                raise ValueError(f"{fields[0]} in {path} is not square")
            sides[fields[0]] = float(values["W"])
    missing = [name for name, _, _ in CAPS if name not in sides]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return sides


def track_y(net):
    return TRACK_Y + TRACKS.index(net) * TRACK_PITCH


def place(top, cell, origin, mirror_x=False, mirror_y=False):
    """Place cell and return the map from its coordinates to the top cell."""
    top.add(gdstk.Reference(cell, origin, rotation=math.pi if mirror_x else 0,
                            x_reflection=mirror_x != mirror_y))
    return lambda x, y: (origin[0] + (-x if mirror_x else x), origin[1] + (-y if mirror_y else y))


def build(route=True):
    gm = gm_cell(route)
    cm = cm_amp(route)
    top = gdstk.Cell("biquad")
    drops = []

    for name, column, lower, nets in GM_INSTANCES:
        origin = (GM_X + column * GM_PITCH, LOWER_Y if lower else UPPER_Y)
        to_top = place(top, gm.cell, origin, mirror_y=lower)
        for port in GM_PORTS:
            for spine_x in gm.spines[port]:
                x, y = to_top(spine_x, gm.ports[port])
                drops.append((nets.get(port, port), snap(x), snap(y)))

    for name, x, mirrored, nets in CM_INSTANCES:
        to_top = place(top, cm.cell, (x, CM_Y), mirror_x=mirrored)
        for port in CM_PORTS:
            for spine_x in cm.spines[port]:
                x_top, y_top = to_top(spine_x, cm.ports[port])
                drops.append((nets.get(port, port), snap(x_top), snap(y_top)))

    # node capacitors above the channel, both plates reached from below
    sides = mim_sides()
    for name, net, centre in CAPS:
        side = sides[name]
        x = snap(centre - side / 2)
        cap = prim.cap_mim(top, side, side, (x, CAP_Y))
        riser_y = snap(CAP_Y - 1.7)
        plate = cap.top[0]
        middle = snap(x + side / 2)
        tab = cap.bottom[0]
        if route:
            rect(top, "met4", middle - 0.5, riser_y - 0.2, middle + 0.5, plate[1] + 0.5)
            via3(top, middle, riser_y)
            drops.append((net, middle, riser_y))
            drops.append(("vss", snap(tab[0] + 0.3), tab[1]))

    if route:
        risers = []
        for net, x, y in drops:
            if net in BUSES:
                low, high = BUSES[net]
                if y < low:
                    span = (y, high - 0.2)
                else:
                    span = (low + 0.2, y)
                rect(top, "met3", x - SPINE_WIDTH / 2, span[0], x + SPINE_WIDTH / 2, span[1])
                for cut in prim.cut_positions(low + 0.3, high - 0.3, 0.2, 0.25):
                    rect(top, "via3", x - 0.1, cut, x + 0.1, cut + 0.2)
                risers.append((net, x, *span))
                continue
            target = track_y(net)
            low, high = sorted((y, target))
            rect(top, "met3", x - SPINE_WIDTH / 2, low - 0.2, x + SPINE_WIDTH / 2, high + 0.2)
            via2(top, x, target)
            risers.append((net, x, low - 0.2, high + 0.2))
        collisions = []
        for index, (net, x, low, high) in enumerate(risers):
            for other, u, u_low, u_high in risers[index + 1:]:
                if net != other and abs(x - u) < SPINE_WIDTH + 0.3 and low < u_high + 0.3 and u_low < high + 0.3:
                    collisions.append(f"{net}/{other} at x {x:.2f}/{u:.2f}")
        if collisions:
            raise ValueError("risers collide: " + ", ".join(collisions))

        # Port tracks and buses run out to the block's left edge, where the pins are.
        edge = min(x for _, x, _ in drops)
        for net in filter(None, TRACKS):
            xs = [x for name, x, _ in drops if name == net]
            if net in TOP_PORTS:
                xs.append(edge)
            y = track_y(net)
            box = rect(top, "met2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
            if net in TOP_PORTS:
                prim.label(top, "met2", net, (box[0], box[1], box[0] + 1.0, box[3]))
        for net, (low, high) in BUSES.items():
            xs = [x for name, x, _ in drops if name == net] + [edge]
            box = rect(top, "met4", min(xs) - 0.3, low, max(xs) + 0.3, high)
            prim.label(top, "met4", net, (box[0], box[1], box[0] + 2.0, box[3]))
    return top, gm, cm


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(HERE.parent / "build/gds/biquad.gds"))
    parser.add_argument("--place-only", action="store_true")
    args = parser.parse_args()
    top, gm, cm = build(not args.place_only)
    library = gdstk.Library("nowlip", unit=1e-6, precision=1e-9)
    library.add(top, gm.cell, cm.cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
