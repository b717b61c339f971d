"""Layout primitives for the NOWLIP biquad on sky130A, drawn with gdstk."""

import math
from dataclasses import dataclass, field

import gdstk

# GDS layer/datatype pairs, from libs.tech/klayout/tech/sky130A.lyp
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# Rule values in um, named as in the kit's design rules; a few names differ from the
# numbering of KLayout's sky130A_mr.drc (its licon.4 is licon.13 here)
RULES = {
    "grid": 0.005,
    "difftap.1": 0.15,    # diff/tap width
    "difftap.2": 0.42,    # transistor width
    "difftap.3": 0.27,    # diff/tap spacing
    "difftap.8": 0.18,    # nwell enclosure of pdiff
    "difftap.9": 0.34,    # nwell spacing to ndiff
    "difftap.10": 0.18,   # nwell enclosure of ntap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nsd.5a": 0.125,      # nsdm enclosure of diff/tap
    "psd.5a": 0.125,      # psdm enclosure of diff/tap
    "nsdm.2": 0.38,       # implant width, same for psdm.2
    "lvtn.1a": 0.38,
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
    "poly.1a": 0.15,
    "poly.1b": 0.35,      # pfet_01v8_lvt gate length
    "poly.2": 0.21,
    "poly.4": 0.075,      # poly spacing to diff
    "poly.5": 0.055,      # poly spacing to tap
    "poly.7": 0.25,       # diff extension beyond gate
    "poly.8": 0.13,       # gate end cap
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.9": 0.11,      # poly licon spacing to psdm
    "licon.11": 0.055,    # diff licon spacing to gate
    "licon.13": 0.09,     # npc spacing to diff licon
    "licon.14": 0.19,     # poly licon spacing to diff
    "licon.15": 0.10,     # npc enclosure of poly licon
    "npc.1": 0.27,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,         # li enclosure of licon, one direction
    "li.6": 0.0561,       # li area, um2
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "m1.6": 0.083,        # met1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "m3.1": 0.30,
    "m4.1": 0.30,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,       # met3 enclosure of via3
    "m4.3": 0.065,        # met4 enclosure of via3
    "capm.1": 1.0,
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
}

DEVICES = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

R = RULES
GRID = R["grid"]


@dataclass
class Terminals:
    """Rectangles (x0, y0, x1, y1) in um that a router may connect to."""
    gate: list = field(default_factory=list)
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    bulk: list = field(default_factory=list)
    top: list = field(default_factory=list)
    bottom: list = field(default_factory=list)
    bbox: tuple = None
    nwell: tuple = None


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    box = (snap(x0), snap(y0), snap(x1), snap(y1))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer_number, datatype=datatype))
    return box


def grow(box, margin_x, margin_y=None):
    if margin_y is None:
        margin_y = margin_x
    return (box[0] - margin_x, box[1] - margin_y, box[2] + margin_x, box[3] + margin_y)


def label(cell, metal, text, box):
    """Pin shape and text on the metal's pin purpose, plus text on its label purpose."""
    x = snap((box[0] + box[2]) / 2)
    y = snap((box[1] + box[3]) / 2)
    rect(cell, metal + ".pin", *box)
    for purpose in (".pin", ".label"):
        layer_number, datatype = LAYERS[metal + purpose]
        cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=datatype))


def cut_positions(start, stop, size, space):
    """Lower edges of the most cuts of `size` at `space` that fit in [start, stop], centred."""
    count = int(math.floor((stop - start - size) / (size + space) + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    used = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - used) / 2)
    return [first + index * (size + space) for index in range(count)]


# Contact stacks

def licon_li_column(cell, x0, y0, y1):
    """Column of licon cuts with li over them, x0 is the cut column's left edge."""
    size = R["licon.1"]
    rows = cut_positions(y0, y1, size, R["licon.2"])
    for y in rows:
        rect(cell, "licon", x0, y, x0 + size, y + size)
    return rect(cell, "li", x0, rows[0] - R["li.5"], x0 + size, rows[-1] + size + R["li.5"])


def licon_li_row(cell, y0, x0, x1):
    size = R["licon.1"]
    columns = cut_positions(x0, x1, size, R["licon.2"])
    for x in columns:
        rect(cell, "licon", x, y0, x + size, y0 + size)
    return rect(cell, "li", columns[0] - R["li.5"], y0, columns[-1] + size + R["li.5"], y0 + size)


def mcon_met1(cell, li_box, met1_box, vertical):
    """mcon cuts along an li strip, covered by a met1 strip of the given extent."""
    size = R["ct.1"]
    if vertical:
        x = snap_down((li_box[0] + li_box[2] - size) / 2)
        for y in cut_positions(met1_box[1] + R["m1.5"], met1_box[3] - R["m1.5"], size, R["ct.2"]):
            rect(cell, "mcon", x, y, x + size, y + size)
    else:
        y = snap_down((li_box[1] + li_box[3] - size) / 2)
        for x in cut_positions(met1_box[0] + R["m1.5"], met1_box[2] - R["m1.5"], size, R["ct.2"]):
            rect(cell, "mcon", x, y, x + size, y + size)
    return rect(cell, "met1", *met1_box)


def via1_strap(cell, strips, y_center, height=0.26, x_extend=0.03):
    """met2 bar across met1 strips at y_center, one via1 per strip."""
    size = R["via.1a"]
    y0 = snap_down(y_center - size / 2)
    for strip in strips:
        x0 = snap_down((strip[0] + strip[2] - size) / 2)
        rect(cell, "via1", x0, y0, x0 + size, y0 + size)
    half = snap(height / 2)
    left = min(strip[0] for strip in strips) - x_extend
    right = max(strip[2] for strip in strips) + x_extend
    return rect(cell, "met2", left, y0 + size / 2 - half, right, y0 + size / 2 + half)


# MOSFET

PAD_HEIGHT = 0.65   # two mcons at their pitch, with m1.5 at both ends


def pad_span(y_center, li_box):
    """Vertical extent of a met1 pad centred on y_center, kept on the li strip.

    The pad must hold a via1 at y_center with via.5a of met1 above and below it
    and one mcon with m1.5 at its ends.
    """
    low = snap_down(y_center - PAD_HEIGHT / 2)
    low = max(li_box[1], min(low, li_box[3] - PAD_HEIGHT))
    high = min(li_box[3], low + PAD_HEIGHT)
    via_half = R["via.1a"] / 2 + R["via.5a"]
    if y_center - via_half < low - 1e-9 or y_center + via_half > high + 1e-9:
        raise ValueError(f"a pad at y {y_center:.3f} does not fit the strip from {li_box[1]:.3f} to {li_box[3]:.3f}")
    if high - low < R["ct.1"] + 2 * R["m1.5"] - 1e-9:
        raise ValueError(f"a pad at y {y_center:.3f} has no room for an mcon")
    return low, high

def mosfet(cell, device, w, l, nf, origin=(0, 0), gate_ends="top", sd_width=0.28, met1_width=0.26,
           pads=None):
    """Multi-finger MOSFET with diffusion from (x, y) to the right and up.

    Fingers run vertically. Contact columns alternate source and drain starting
    with a source, so an even nf has sources at both ends. gate_ends is "top",
    "bottom" or "both" and sets where the poly gates are joined and contacted.

    Each column's li strip joins all of its contacts. Without pads, met1 covers
    the whole strip. pads = {"source": y, "drain": y} gives each column only a
    met1 pad centred on that y, for the via1 of its net's bar: a full-height met1
    finger beside the next column's adds about 0.13 fF an um of width between
    source and drain (extracted on the biquad's PMOS cascodes), and the li
    strip's own resistance, about 200 ohm a finger of 8 um, is small against
    the device's.
    """
    polarity, lvt = DEVICES[device]
    if w < R["difftap.2"]:
        raise ValueError(f"W={w} is below {R['difftap.2']} um")
    min_l = R["poly.1b"] if device == "pfet_01v8_lvt" else R["poly.1a"]
    if l < min_l:
        raise ValueError(f"L={l} is below {min_l} um for {device}")
    contact = R["licon.1"]
    if sd_width < contact + 2 * R["licon.11"]:
        raise ValueError("source/drain region too narrow for its contact")
    if met1_width < contact + 2 * R["m1.4"] or l + sd_width - met1_width < R["m1.2"]:
        raise ValueError("met1 strip width does not fit the finger pitch")

    x, y = origin
    pitch = l + sd_width
    end = R["licon.5c"]
    sd_gap = (sd_width - contact) / 2
    length = nf * pitch + contact + 2 * end
    diff = rect(cell, "diff", x, y, x + length, y + w)
    terminals = Terminals()

    # source and drain columns
    for index in range(nf + 1):
        column_x = x + end + index * pitch
        li_box = licon_li_column(cell, column_x, y + R["licon.5c"], y + w - R["licon.5c"])
        center = column_x + contact / 2
        role = "source" if index % 2 == 0 else "drain"
        low, high = li_box[1], li_box[3]
        if pads is not None:
            low, high = pad_span(pads[role], li_box)
        met1_box = (center - met1_width / 2, low, center + met1_width / 2, high)
        strip = mcon_met1(cell, li_box, met1_box, vertical=True)
        getattr(terminals, role).append(strip)

    # gates and their contact bars
    gate_x = [x + end + contact + sd_gap + index * pitch for index in range(nf)]
    poly_gap = max(R["licon.14"], R["licon.9"] + R["psd.5a"]) - R["licon.8"]
    bar_height = contact + 2 * R["licon.8"]
    bar_x0 = gate_x[0]
    bar_x1 = gate_x[-1] + l
    min_bar = contact + 2 * R["licon.8a"]
    if bar_x1 - bar_x0 < min_bar:
        middle = (bar_x0 + bar_x1) / 2
        bar_x0, bar_x1 = snap_down(middle - min_bar / 2), snap_down(middle - min_bar / 2) + min_bar
    poly_low = y - R["poly.8"]
    poly_high = y + w + R["poly.8"]
    bars = []
    if gate_ends in ("top", "both"):
        bars.append((y + w + poly_gap, 1))
        poly_high = y + w + poly_gap
    if gate_ends in ("bottom", "both"):
        bars.append((y - poly_gap - bar_height, -1))
        poly_low = y - poly_gap
    if not bars:
        raise ValueError(f"gate_ends must be top, bottom or both, not {gate_ends}")
    for gx in gate_x:
        rect(cell, "poly", gx, poly_low, gx + l, poly_high)

    extent_low, extent_high = y, y + w
    for bar_y, direction in bars:
        rect(cell, "poly", bar_x0, bar_y, bar_x1, bar_y + bar_height)
        licon_y = bar_y + R["licon.8"]
        li_box = licon_li_row(cell, licon_y, bar_x0 + R["licon.8a"], bar_x1 - R["licon.8a"])
        rect(cell, "npc", li_box[0] + R["li.5"] - R["licon.15"], licon_y - R["licon.15"],
             li_box[2] - R["li.5"] + R["licon.15"], licon_y + contact + R["licon.15"])
        # The gate met1 is made taller than the mcon needs, away from the
        # device, so that a via1 fits on it.
        if direction > 0:
            met1_box = (li_box[0], licon_y - 0.05, li_box[2], licon_y + contact + 0.08)
        else:
            met1_box = (li_box[0], licon_y - 0.08, li_box[2], licon_y + contact + 0.05)
        terminals.gate.append(mcon_met1(cell, li_box, met1_box, vertical=False))
        extent_low = min(extent_low, met1_box[1], bar_y)
        extent_high = max(extent_high, met1_box[3], bar_y + bar_height)

    # implant, threshold adjust and well
    implant = rect(cell, "nsdm" if polarity == "n" else "psdm", *grow(diff, R["nsd.5a"]))
    outline = [implant]
    if lvt:
        lvt_box = grow(diff, R["lvtn.4b"])
        poly_bottom = min([poly_low] + [bar_y for bar_y, _ in bars])
        poly_top = max([poly_high] + [bar_y + bar_height for bar_y, _ in bars])
        lvt_box = (lvt_box[0], min(lvt_box[1], poly_bottom), lvt_box[2], max(lvt_box[3], poly_top))
        outline.append(rect(cell, "lvtn", *lvt_box))
    if polarity == "p":
        well = grow(diff, R["difftap.8"])
        if well[3] - well[1] < R["nwell.1"]:
            extra = (R["nwell.1"] - (well[3] - well[1])) / 2
            well = grow(well, 0, snap(extra + GRID))
        terminals.nwell = rect(cell, "nwell", *well)
        outline.append(terminals.nwell)

    all_boxes = outline + terminals.gate + [diff]
    terminals.bbox = (min(b[0] for b in all_boxes), min(min(b[1] for b in all_boxes), extent_low),
                      max(b[2] for b in all_boxes), max(max(b[3] for b in all_boxes), extent_high))
    return terminals


# Taps

def tap_strip(cell, kind, length, origin=(0, 0), height=0.41):
    """Horizontal ptap or ntap strip contacted up to met1; kind is "ptap" or "ntap"."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be ptap or ntap, not {kind}")
    x, y = origin
    contact = R["licon.1"]
    if height < contact + 2 * R["licon.5a"] or length < contact + 2 * R["licon.7"]:
        raise ValueError("tap strip too small for a contact")
    tap = rect(cell, "tap", x, y, x + length, y + height)
    licon_y = snap_down(y + (height - contact) / 2)
    li_box = licon_li_row(cell, licon_y, x + R["licon.7"], x + length - R["licon.7"])
    met1_box = (li_box[0], licon_y - R["m1.4"], li_box[2], licon_y + contact + R["m1.4"])
    met1_box = grow(met1_box, 0, max(0, snap((0.26 - (met1_box[3] - met1_box[1])) / 2)))
    terminals = Terminals()
    terminals.bulk.append(mcon_met1(cell, li_box, met1_box, vertical=False))

    if kind == "ptap":
        implant = rect(cell, "psdm", *grow(tap, R["psd.5a"]))
        boxes = [implant]
    else:
        implant = rect(cell, "nsdm", *grow(tap, R["nsd.5a"]))
        well = grow(tap, R["difftap.10"])
        if well[3] - well[1] < R["nwell.1"]:
            well = grow(well, 0, snap((R["nwell.1"] - (well[3] - well[1])) / 2 + GRID))
        terminals.nwell = rect(cell, "nwell", *well)
        boxes = [implant, terminals.nwell]
    boxes += terminals.bulk
    terminals.bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                      max(b[2] for b in boxes), max(b[3] for b in boxes))
    return terminals


# MIM capacitor

def cap_mim(cell, w, l, origin=(0, 0), tab=1.0, strap=1.2, strap_pitch=10.0, bar_side="bottom"):
    """sky130_fd_pr__cap_mim_m3_1 with capm from (x, y) to (x + w, y + l).

    The met3 bottom plate reaches out by `tab` on the left as its terminal. The
    top plate is reached by met4 straps over via3 columns, one every
    `strap_pitch` or so, joined by a met4 bar just below the capm (or above it,
    with bar_side="top"), which is the top terminal. Magic's extraction counts met4 over the bottom plate as
    capacitance between the plates even where the capm lies between them and
    shields it (108 fF for a full met4 cover of a 35.6 um plate, which the
    kit's area model already holds), so met4 covers the plate only where the
    straps need it.
    """
    if min(w, l) < R["capm.1"]:
        raise ValueError(f"capm below {R['capm.1']} um")
    x, y = origin
    capm = rect(cell, "capm", x, y, x + w, y + l)
    plate = rect(cell, "met3", *grow(capm, R["capm.3"]))
    bottom = rect(cell, "met3", plate[0] - tab, plate[1], plate[0] + R["m3.1"], plate[3])

    size = R["via3.1"]
    margin = R["capm.4"]
    count = max(1, round(w / strap_pitch))
    rows = cut_positions(y + margin, y + l - margin, size, R["via3.2"])
    if bar_side == "bottom":
        bar = rect(cell, "met4", x, snap(plate[1] - 1.1), x + w, snap(plate[1] - 0.3))
    elif bar_side == "top":
        bar = rect(cell, "met4", x, snap(plate[3] + 0.3), x + w, snap(plate[3] + 1.1))
    else:
        raise ValueError(f"bar_side must be bottom or top, not {bar_side}")
    for index in range(count):
        centre = snap(x + w * (index + 0.5) / count)
        left = max(x + margin, centre - strap / 2 + R["m4.3"])
        right = min(x + w - margin, centre + strap / 2 - R["m4.3"])
        columns = cut_positions(left, right, size, R["via3.2"])
        for via_x in columns:
            for via_y in rows:
                rect(cell, "via3", via_x, via_y, via_x + size, via_y + size)
        rect(cell, "met4", columns[0] - R["m4.3"], min(bar[1], rows[0] - R["m4.3"]),
             columns[-1] + size + R["m4.3"], max(bar[3], rows[-1] + size + R["m4.3"]))

    terminals = Terminals()
    terminals.top.append(bar)
    terminals.bottom.append(bottom)
    terminals.bbox = (bottom[0], min(bar[1], plate[1]), plate[2], max(bar[3], plate[3]))
    return terminals
