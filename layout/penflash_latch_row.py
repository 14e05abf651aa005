#!/usr/bin/env python3
"""Latch row of PENFLASH above the preamplifier array, written to build/layout/penflash_latch_row.gds."""
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import (CAPM, CLEARANCE, CROSSING_WIDTH, DIFF, EDGE, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM,  # noqa: E402
                     NWELL, ORDER, OUT_OFFSET, PITCH, POLY, PSDM, TAP, VIA1, VIA2, VIA3, WIDTH, Canvas,
                     column_centre, column_left, gate_contact, level_name, snap, write)

HVTP, LVTN = (78, 44), (125, 44)
HEIGHT = 30.0
STRIP = 0.45        # source and drain strip between gates
CROSS_L = 0.18      # cross-coupled nfets
CENTRE = PITCH / 2
FULL = range(-8, 9)

# ROW HEIGHTS
Y = {
    "vssa": 0.82,            # substrate tap and its met1
    "tail_bar": 1.45,
    "tail": 1.825,           # tail diffusion bottom, 2 um fingers
    "vssd_low": 2.2,
    "tail_line": 4.2,
    "pair": 4.8,             # pair diffusion bottom, 3.25 um fingers
    "pair_bar": 8.425,
    "drain_line": 9.1,
    "cross": 9.8,            # cross-coupled nfets, 1.5 um fingers
    "cross_bar": 11.7,
    "out_line": {"P": 12.3, "N": 12.9},
    "vssd_shield": 11.7,     # VSSD under the outn line, as vssd_high is over the outp line
    "vssd_high": 13.45,
    "logic_n": 13.75,        # output stage nfets
    "pad_low": 15.15,
    "pad_high": 15.75,
    "nwell": 15.1,
    "logic_p": 16.15,        # output stage pfets
    "q_line": {"P": 16.85, "N": 17.35},
    "set_line": {"P": 17.85, "N": 18.35},
    "vddd_low": 19.05,
    "load_pad": 19.55,
    "load": 19.95,           # regeneration and precharge pfets, 1 um fingers
    "load_line": 20.45,
    "vddd_high": 21.25,
    "clock_bar": 21.75,
    "nwell_top": 21.75,
    "gate_line": {"P": 22.25, "N": 22.75},
}
TREE_BASE = 23.25
TREE_PITCH = 0.45
DRIVER_TOP = 29.2        # the kit cells are flipped, so VGND is their top rail
CAP = {"bottom": 3.6, "top": 26.75, "margin": 0.7}
RAIL = {"VSSA": (0.6, 1.55), "VSSD": (2.0, 3.1), "VDDD": (28.4, 29.5)}
SHEET = (2.0, 27.2)
SUBSTRATE_FEEDS = (114.0, 138.0)   # column edges where VSSA rises to the driver's substrate taps

# Columns of the vertical met2 wires of the P half; the N half mirrors them.
X = {"inp": CENTRE + OUT_OFFSET["P"], "out": 1.05, "drain": 1.925, "q": 2.7, "vddd": 0.6, "gate_drop": 4.375}
LOGIC = [1.05, 2.4, 3.75, 5.1]   # output stage gate columns
WIDTH_N = [0.42, 0.84, 0.42, 1.0]
WIDTH_P = [2.5, 0.84, 0.42, 2.0]


def mirror_side(side):
    return "N" if side == "P" else "P"


# PRIMITIVES
def mos(c, left, bottom, width, length, count, kind):
    """A diffusion row of count vertical gates with contacted strips; returns strip and gate centres."""
    pitch = length + STRIP
    span = count * pitch + STRIP
    top = bottom + width
    c.rect(DIFF, left, bottom, left + span, top)
    strips = [left + STRIP / 2 + k * pitch for k in range(count + 1)]
    gates = [left + STRIP + k * pitch + length / 2 for k in range(count)]
    cuts = cut_centres(bottom, top)
    for x in strips:
        for y in cuts:
            c.square(LICON, x, y, 0.17)
    return strips, gates, (bottom, top), cuts


def cut_centres(bottom, top):
    count = max(1, int((top - bottom - 0.12 - 0.17) // 0.34) + 1)
    middle = (bottom + top) / 2
    return [middle + (k - (count - 1) / 2) * 0.34 for k in range(count)]


def strip_li(c, x, cuts, low=None, high=None):
    """li over a strip's contacts, stretched down to low and up to high."""
    y1 = min(cuts) - 0.165 if low is None else min(low - 0.085, min(cuts) - 0.165)
    y2 = max(cuts) + 0.165 if high is None else max(high + 0.085, max(cuts) + 0.165)
    c.rect(LI, x - 0.085, y1, x + 0.085, y2)


def fingers(c, gates, length, low, high):
    for x in gates:
        c.rect(POLY, x - length / 2, low, x + length / 2, high)


def bar(c, x1, x2, y):
    c.rect(POLY, x1, y - 0.175, x2, y + 0.175)


def pad(c, x, y, metal=1):
    """Poly contact with its li, and up to met1 or met2."""
    gate_contact(c, x, y)
    c.rect(POLY, x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    c.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal >= 1:
        mcon(c, x, y)
    if metal >= 2:
        via(c, x, y)


def mcon(c, x, y):
    c.square(MCON, x, y, 0.17)
    c.square(M1, x, y, 0.32)


def via(c, x, y, local=True):
    c.square(M1, x, y, 0.32, local)
    c.square(VIA1, x, y, 0.15, local)
    c.square(M2, x, y, 0.32, local)


def hline(c, layer, x1, x2, y, width=0.32, local=True):
    x1, x2 = sorted((x1, x2))
    c.rect(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2, local)


def span(c, layer, x1, x2, y, width=0.3, local=True):
    """A horizontal wire that ends exactly at x1 and x2."""
    c.rect(layer, x1, y - width / 2, x2, y + width / 2, local)


def vline(c, layer, x, y1, y2, width=0.3, local=True):
    y1, y2 = sorted((y1, y2))
    c.rect(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2, local)


# LATCH HALF
def draw_half(c, side, full):
    """One half of a latch, P unmirrored and N mirrored; shapes on the centre line are drawn by both."""
    other = mirror_side(side)

    # tail: VSSD tail VSSD tail VSSD about the centre
    strips, gates, (bottom, top), cuts = mos(c, CENTRE - 1.425, Y["tail"], 2.0, 0.15, 4, "n")
    fingers(c, gates, 0.15, Y["tail_bar"], top + 0.13)
    bar(c, gates[0] - 0.075, gates[-1] + 0.075, Y["tail_bar"])
    for k, x in enumerate(strips):
        if k % 2 == 0:
            strip_li(c, x, cuts, low=Y["vssd_low"])
            mcon(c, x, Y["vssd_low"])
        else:
            strip_li(c, x, cuts, high=Y["tail_line"])
            mcon(c, x, Y["tail_line"])
    pad(c, CENTRE, Y["tail_bar"], metal=2)

    # input pair: tail A drain A tail A drain A, then the centre tail and the mirror
    strips, gates, (bottom, top), cuts = mos(c, CENTRE - 4.425, Y["pair"], 3.25, 0.6, 8, "n")
    fingers(c, gates[:4], 0.6, bottom - 0.13, Y["pair_bar"])
    bar(c, gates[0] - 0.3, gates[3] + 0.3, Y["pair_bar"])
    for k, x in enumerate(strips[:5]):
        if k % 2 == 0:
            strip_li(c, x, cuts, low=Y["tail_line"])
            mcon(c, x, Y["tail_line"])
        else:
            strip_li(c, x, cuts, high=Y["drain_line"])
            mcon(c, x, Y["drain_line"])
    hline(c, M1, strips[0], CENTRE, Y["tail_line"])
    pad(c, X["inp"], Y["pair_bar"], metal=2)
    c.rect(M2, X["inp"] - CROSSING_WIDTH / 2, 0.0, X["inp"] + CROSSING_WIDTH / 2, Y["pair_bar"] + 0.16)

    # drain line, up to the precharge pfet on met2
    hline(c, M1, X["drain"], 5.325 if full else strips[3], Y["drain_line"])
    via(c, X["drain"], Y["drain_line"])
    vline(c, M2, X["drain"], Y["drain_line"], Y["load_pad"])

    # clock spine on the centre line
    vline(c, M2, CENTRE, Y["tail_bar"], TREE_BASE)

    if full:
        draw_regeneration(c, side, other)

    # precharge pfets: drain, CLK, VDD (and CLK, out in a full latch)
    count = 2 if full else 1
    s, g, (b, t), cu = mos(c, 1.7, Y["load"], 1.0, 0.15, count, "p")
    fingers(c, g, 0.15, b - 0.13, Y["clock_bar"])
    bar(c, g[0] - 0.075, CENTRE, Y["clock_bar"])
    strip_li(c, s[0], cu, low=Y["load_pad"])
    c.rect(LI, s[0] - 0.085, Y["load_pad"] - 0.165, s[0] + 0.085, Y["load_pad"] + 0.165)
    mcon(c, s[0], Y["load_pad"])
    via(c, X["drain"], Y["load_pad"])
    strip_li(c, s[1], cu, high=Y["vddd_high"])
    mcon(c, s[1], Y["vddd_high"])
    vdd_end = s[1]
    if full:
        strip_li(c, s[2], cu, low=Y["load_line"], high=Y["load_line"])
        mcon(c, s[2], Y["load_line"])
        vdd_end = 5.575
    span(c, M1, 0.0, vdd_end + 0.15, Y["vddd_high"])
    pad(c, CENTRE, Y["clock_bar"], metal=2)


def draw_regeneration(c, side, other):
    """Cross-coupled nfets and pfets, the output stage and the crossings of a full latch."""
    # cross-coupled nfets: drain out drain out drain, gates from the other side's output
    # The row starts at 2.205 so that its last drain contact lands on the pair's drain contact at 4.95.
    gate_x = 5.4
    strips, gates, (bottom, top), cuts = mos(c, 2.205, Y["cross"], 1.5, CROSS_L, 4, "n")
    fingers(c, gates, CROSS_L, bottom - 0.13, Y["cross_bar"])
    bar(c, gates[0] - CROSS_L / 2, gate_x, Y["cross_bar"])
    for k, x in enumerate(strips):
        if k % 2 == 0:
            strip_li(c, x, cuts, low=Y["drain_line"])
            mcon(c, x, Y["drain_line"])
        else:
            strip_li(c, x, cuts, high=Y["out_line"][side])
            mcon(c, x, Y["out_line"][side])
    pad(c, gate_x, Y["cross_bar"], metal=0)
    # Both outputs cross the centre on li risers to the other side's gate pad, each on its own met1 line.
    mate = PITCH - gate_x
    c.rect(LI, mate - 0.085, Y["cross_bar"], mate + 0.085, Y["out_line"][side] + 0.165)
    mcon(c, mate, Y["out_line"][side])
    hline(c, M1, X["out"], mate, Y["out_line"][side])
    via(c, X["out"], Y["out_line"][side])
    vline(c, M2, X["out"], Y["out_line"][side], Y["gate_line"][side])

    # output stage: one nfet and one pfet a gate column, VSS or VDD on the left, output on the right
    for k, x in enumerate(LOGIC):
        s, g, (b, t), cn = mos(c, x - 0.525, Y["logic_n"], WIDTH_N[k], 0.15, 1, "n")
        strip_li(c, s[0], cn, low=Y["vssd_high"])
        mcon(c, s[0], Y["vssd_high"])
        s, g, (b, t), cp = mos(c, x - 0.525, Y["logic_p"], WIDTH_P[k], 0.15, 1, "p")
        strip_li(c, s[0], cp, high=Y["vddd_low"])
        mcon(c, s[0], Y["vddd_low"])
        c.rect(LI, x + 0.215, min(cn) - 0.165, x + 0.385, max(cp) + 0.165)
        if k != 1:
            c.rect(HVTP, x - 0.3, Y["logic_p"] - 0.2, x + 0.3, Y["logic_p"] + WIDTH_P[k] + 0.2)
        top = Y["logic_p"] + WIDTH_P[k] + 0.13
        if k < 3:
            c.rect(POLY, x - 0.075, Y["logic_n"] - 0.13, x + 0.075, top)
        else:
            c.rect(POLY, x - 0.075, Y["logic_n"] - 0.13, x + 0.075, Y["pad_low"] + 0.175)
            c.rect(POLY, x - 0.075, Y["pad_high"] - 0.175, x + 0.075, top)
    c.rect(HVTP, LOGIC[2] - 0.3, Y["logic_p"] - 0.2, LOGIC[3] + 0.3, Y["logic_p"] + 2.2)

    # gate contacts between the rows, beside their columns, away from the output strips
    def logic_pad(k, y, metal):
        x = LOGIC[k] - 0.3
        c.rect(POLY, x - 0.175, y - 0.175, LOGIC[k] + 0.075, y + 0.175)
        pad(c, x, y, metal)
        return x

    x = logic_pad(0, Y["pad_low"], 1)                           # outn
    hline(c, M1, x, X["out"], Y["pad_low"])
    via(c, X["out"], Y["pad_low"])
    x = logic_pad(1, Y["pad_low"], 0)                           # set, on li from its strip
    c.rect(LI, LOGIC[0] + 0.215, Y["pad_low"] - 0.085, x + 0.085, Y["pad_low"] + 0.085)
    logic_pad(2, Y["pad_low"], 2)                               # QB, from the other side
    logic_pad(3, Y["pad_low"], 2)                               # reset, from the other side
    x = logic_pad(3, Y["pad_high"], 1)                          # set_bar
    c.rect(NPC, x - 0.185, Y["pad_low"] - 0.185, x + 0.185, Y["pad_high"] + 0.185)
    hline(c, M1, LOGIC[1] + 0.3, x, Y["pad_high"])
    mcon(c, LOGIC[1] + 0.3, Y["pad_high"])

    # Q joins its two strips and crosses to the other side's keeper gate
    q_y = Y["q_line"][side]
    for x in (LOGIC[2] + 0.3, LOGIC[3] + 0.3):
        mcon(c, x, q_y)
    c.rect(LI, LOGIC[2] + 0.215, Y["logic_p"], LOGIC[2] + 0.385, q_y + 0.165)
    keeper = PITCH - (LOGIC[2] - 0.3)
    hline(c, M1, X["q"] if side == "P" else LOGIC[2] + 0.3, keeper, q_y)
    via(c, keeper, q_y)
    vline(c, M2, keeper, Y["pad_low"], q_y)
    if side == "P":
        via(c, X["q"], q_y)
        c.rect(M2, X["q"] - 0.15, q_y - 0.16, X["q"] + 0.15, HEIGHT)

    # set crosses to the other side's Q pull-down
    set_y = Y["set_line"][side]
    pull_down = PITCH - (LOGIC[3] - 0.3)
    mcon(c, LOGIC[0] + 0.3, set_y)
    hline(c, M1, LOGIC[0] + 0.3, pull_down, set_y)
    via(c, pull_down, set_y)
    vline(c, M2, pull_down, Y["pad_low"], set_y)

    # regeneration pfet, two fingers beside the centre: VDD, out, VDD
    s, g, (b, t), cu = mos(c, 3.75, Y["load"], 1.0, 0.35, 2, "p")
    fingers(c, g, 0.35, Y["load_pad"], t + 0.13)
    bar(c, g[0] - 0.175, g[1] + 0.175, Y["load_pad"])
    c.rect(LVTN, g[0] - 0.355, b - 0.18, g[1] + 0.355, t + 0.18)
    for x in (s[0], s[2]):
        strip_li(c, x, cu, high=Y["vddd_high"])
        mcon(c, x, Y["vddd_high"])
    strip_li(c, s[1], cu)
    mcon(c, s[1], Y["load_line"])
    pad(c, X["gate_drop"], Y["load_pad"], metal=2)
    vline(c, M2, X["gate_drop"], Y["load_pad"], Y["gate_line"][other])
    hline(c, M1, X["out"], s[1], Y["load_line"])
    via(c, X["out"], Y["load_line"])
    # this side's output crosses above the row to the other side's regeneration gate
    hline(c, M1, X["out"], PITCH - X["gate_drop"], Y["gate_line"][side])
    via(c, X["out"], Y["gate_line"][side])
    via(c, PITCH - X["gate_drop"], Y["gate_line"][side])


def draw_column(cell, level):
    c = Canvas(cell)
    # One implant a region, so that the devices' own implants leave no narrow gaps.
    left = column_left(level)
    c.rect(NSDM, left + 0.295, Y["vssa"] + 0.295, left + PITCH - 0.295, Y["logic_n"] + 1.125, local=False)
    c.rect(PSDM, left + 0.295, Y["logic_p"] - 0.125, left + PITCH - 0.295, Y["load"] + 1.125, local=False)
    for side, mirrored in (("P", False), ("N", True)):
        c.place(column_left(level), mirrored)
        draw_half(c, side, level in FULL)


# SUPPLIES AND TAPS
EDGES = [EDGE + PITCH * k for k in range(len(ORDER) + 1)]


def vddd_columns():
    return [x for e in EDGES for x in (e - X["vddd"], e + X["vddd"]) if 0.3 <= x <= WIDTH - 0.3]


def draw_supplies(cell):
    c = Canvas(cell, width=WIDTH)
    right = WIDTH

    # substrate tap along the bottom and up every column edge
    c.rect(TAP, 0.3, Y["vssa"] - 0.17, right - 0.3, Y["vssa"] + 0.17, local=False)
    c.rect(PSDM, 0.175, Y["vssa"] - 0.295, right - 0.175, Y["vssa"] + 0.295, local=False)
    c.rect(LI, 0.3, Y["vssa"] - 0.17, right - 0.3, Y["vssa"] + 0.17, local=False)
    span(c, M1, 0.0, right, Y["vssa"], width=0.44, local=False)
    for x in [0.6 + 0.5 * k for k in range(int((right - 1.2) / 0.5) + 1)]:
        c.square(LICON, x, Y["vssa"], 0.17, local=False)
        c.square(MCON, x, Y["vssa"], 0.17, local=False)
    tap_top = Y["vssd_high"] + 0.6
    for x in EDGES:
        c.rect(TAP, x - 0.17, Y["vssa"], x + 0.17, tap_top, local=False)
        c.rect(PSDM, x - 0.295, Y["vssa"], x + 0.295, tap_top + 0.125, local=False)
        c.rect(LI, x - 0.17, Y["vssa"], x + 0.17, tap_top, local=False)
        for y in [1.4 + 0.5 * k for k in range(int((tap_top - 1.6) / 0.5) + 1)]:
            c.square(LICON, x, y, 0.17, local=False)

    # well and its taps up every column edge
    c.rect(NWELL, 0.5, Y["nwell"], right - 0.5, Y["nwell_top"], local=False)
    tap_bottom, tap_top = Y["logic_p"], Y["vddd_high"] + 0.17
    for x in EDGES:
        c.rect(TAP, x - 0.17, tap_bottom, x + 0.17, tap_top, local=False)
        c.rect(NSDM, x - 0.295, tap_bottom - 0.125, x + 0.295, tap_top + 0.125, local=False)
        c.rect(LI, x - 0.17, tap_bottom, x + 0.17, tap_top, local=False)
        for y in [tap_bottom + 0.25 + 0.5 * k for k in range(int((tap_top - tap_bottom - 0.5) / 0.5) + 1)]:
            c.square(LICON, x, y, 0.17, local=False)
        for name in ("vddd_low", "vddd_high"):
            c.square(MCON, x, Y[name], 0.17, local=False)

    # met1 lines of the latch supplies along the row
    for name in ("vssd_low", "vssd_shield", "vssd_high", "vddd_low"):
        span(c, M1, 0.0, right, Y[name], local=False)
    for x0 in (0.0, right - EDGE):
        span(c, M1, x0, x0 + EDGE, Y["vddd_high"], local=False)

    # rails on met3 and met4, pinned at both side edges
    for net, (y1, y2) in RAIL.items():
        for layer in (M3, M4):
            c.rect(layer, 0.0, y1, right, y2, local=False)
            c.pin(layer, net, 0.0, y1, 0.3, y2)
            c.pin(layer, net, right - 0.3, y1, right, y2)
        for x in [0.6 + 0.6 * k for k in range(int((right - 1.2) / 0.6) + 1)]:
            c.square(VIA3, x, (y1 + y2) / 2, 0.2, local=False)

    # VSSA from the tap line to its rail, clear of the input wires
    for x in [e + d for e in EDGES[:-1] for d in (2.5, 9.5)] + [EDGE / 2, right - EDGE / 2]:
        c.square(VIA1, x, Y["vssa"], 0.15, local=False)
        c.square(M2, x, Y["vssa"], 0.4, local=False)
        c.square(VIA2, x, Y["vssa"], 0.2, local=False)

    # VSSD from both lines to the bottom plate, in the gaps between top plates
    for x in [e + d for e in EDGES for d in (-0.45, 0.45)]:
        for name in ("vssd_low", "vssd_shield", "vssd_high"):
            c.square(VIA1, x, Y[name], 0.15, local=False)
            c.rect(M2, x - 0.15, Y[name] - 0.2, x + 0.15, Y[name] + 0.2, local=False)
            c.square(VIA2, x, Y[name], 0.2, local=False)

    # VSSA up two column edges to the driver's substrate taps
    for x in SUBSTRATE_FEEDS:
        via(c, x, Y["vssa"], local=False)
        vline(c, M2, x, Y["vssa"], DRIVER_TOP - 0.7, local=False)

    # VDDD from the well lines up to its rail
    rail = (RAIL["VDDD"][0] + RAIL["VDDD"][1]) / 2
    for x in vddd_columns():
        vline(c, M2, x, Y["vddd_low"], rail, local=False)
        for name in ("vddd_low", "vddd_high"):
            via(c, x, Y[name], local=False)
        c.square(VIA2, x, rail, 0.2, local=False)
        c.square(M2, x, rail, 0.4, local=False)

    # decoupling: one bottom plate, a capacitor a column and one in each end column
    c.rect(M3, 0.0, SHEET[0], right, SHEET[1], local=False)
    plates = [(column_left(level) + CAP["margin"], column_left(level) + PITCH - CAP["margin"]) for level in ORDER]
    plates += [(CAP["margin"], EDGE - CAP["margin"]), (right - EDGE + CAP["margin"], right - CAP["margin"])]
    for x1, x2 in plates:
        c.rect(CAPM, x1, CAP["bottom"], x2, CAP["top"], local=False)
        c.rect(M4, x1, CAP["bottom"], x2, RAIL["VDDD"][1], local=False)
        for x in [x1 + 0.4 + 0.6 * k for k in range(int((x2 - x1 - 0.8) / 0.6) + 1)]:
            for y in [CAP["bottom"] + 0.4 + 0.6 * k for k in range(int((CAP["top"] - CAP["bottom"] - 0.8) / 0.6) + 1)]:
                c.square(VIA3, x, y, 0.2, local=False)
    return plates


# END COLUMNS
def draw_ends(cell):
    """Field poly in both end columns at the pitch of the pair and tail fingers."""
    c = Canvas(cell, width=WIDTH)
    for x0 in (0.0, WIDTH - EDGE):
        for k in range(4):
            x = x0 + 1.5 + k * 1.05
            c.rect(POLY, x - 0.3, Y["pair"] - 0.13, x + 0.3, Y["pair"] + 3.38, local=False)
            x = x0 + 2.1 + k * 0.6
            c.rect(POLY, x - 0.075, Y["tail"] - 0.13, x + 0.075, Y["tail"] + 2.13, local=False)


# CLOCK TREE
def build_tree():
    """Zero-skew merges of the 21 column spines, a met1 track a level and met2 risers."""
    leaves = sorted((column_centre(level) for level in ORDER))
    wires = []

    def merge(group):
        if len(group) == 1:
            return group[0], 0, 0.0
        half = (len(group) + 1) // 2
        xa, la, da = merge(group[:half])
        xb, lb, db = merge(group[half:])
        level = max(la, lb) + 1
        y = TREE_BASE + level * TREE_PITCH
        da += (level - la) * TREE_PITCH
        db += (level - lb) * TREE_PITCH
        xm = snap((xa + xb + db - da) / 2)
        assert xa <= xm <= xb, "merge cannot be balanced on its track"
        wires.append(("v", xa, TREE_BASE + la * TREE_PITCH, y))
        wires.append(("v", xb, TREE_BASE + lb * TREE_PITCH, y))
        wires.append(("h", xa, xb, y))
        return xm, level, da + (xm - xa)

    root, depth, _ = merge(leaves)
    return root, depth, wires


def leaf_lengths(root, depth, wires):
    """Wire length from the root to the top of every column's spine, walked over the drawn wires."""
    nodes = {}

    def join(p, q):
        nodes.setdefault(p, set()).add(q)
        nodes.setdefault(q, set()).add(p)

    points = [(root, TREE_BASE + depth * TREE_PITCH)]
    for kind, a, b, y in wires:
        if kind == "v":
            join((a, b), (a, y))
            points += [(a, b), (a, y)]
    for kind, a, b, y in wires:
        if kind == "h":
            on = sorted({p for p in points if p[1] == y and a <= p[0] <= b})
            for p, q in zip(on, on[1:]):
                join(p, q)
    distance = {points[0]: 0.0}
    stack = [points[0]]
    while stack:
        p = stack.pop()
        for q in nodes.get(p, ()):
            if q not in distance:
                distance[q] = distance[p] + abs(p[0] - q[0]) + abs(p[1] - q[1])
                stack.append(q)
    return {level: distance[(column_centre(level), TREE_BASE)] for level in ORDER}


def draw_tree(cell):
    c = Canvas(cell, width=WIDTH)
    root, depth, wires = build_tree()
    for kind, a, b, y in wires:
        if kind == "h":
            hline(c, M1, a, b, y, width=0.3, local=False)
        else:
            riser(c, a, b, y)
    return root, depth, wires


def riser(c, x, y1, y2):
    """A met2 riser of the tree with flat vias at both ends, so that tracks 0.45 apart keep their spacing."""
    c.rect(M2, x - 0.16, min(y1, y2) - 0.13, x + 0.16, max(y1, y2) + 0.13, local=False)
    for y in (y1, y2):
        c.square(VIA1, x, y, 0.15, local=False)
        c.rect(M1, x - 0.17, y - 0.15, x + 0.17, y + 0.15, local=False)


# CLOCK DRIVER
CELLS = {"inv_1": 1.38, "nand2_2": 2.3, "clkinv_2": 1.84, "clkinv_4": 3.22, "clkinv_16": 11.04}
DRIVER_SHIFT = 1.3    # keeps PD, CLK and CLKI clear of the VDDD and Q wires that cross the driver


def draw_driver(cell, root, depth):
    """Kit cells read at build time, flipped and flattened without their labels, between two substrate feeds."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    kit = {c.name: c for c in gdstk.read_gds(str(path)).cells}
    middle = sum(SUBSTRATE_FEEDS) / 2
    x = snap(middle - sum(CELLS.values()) / 2 + DRIVER_SHIFT)
    top = DRIVER_TOP
    origins = {}
    for name, width in CELLS.items():
        source = kit["sky130_fd_sc_hd__" + name]
        shapes = list(source.polygons)
        for wire in source.paths:
            shapes += wire.to_polygons()
        for polygon in shapes:
            if polygon.datatype in (5, 16, 59) or (polygon.layer, polygon.datatype) == (236, 0):
                continue
            copy = polygon.copy()
            copy.mirror((0, 0), (1, 0))
            copy.translate(x, top)
            cell.add(copy)
        origins[name] = x
        x += width
    power = top - 2.72
    c = Canvas(cell, width=WIDTH)

    def at(name, dx, dy):
        return origins[name] + dx, top - dy

    # PD and CLK from the top edge
    pins = {}
    for net, name, dx in (("PD", "inv_1", 0.445), ("CLK", "nand2_2", 1.615)):
        px, py = at(name, dx, 1.19)
        mcon(c, px, py)
        via(c, px, py, local=False)
        c.rect(M2, px - 0.15, py - 0.16, px + 0.15, HEIGHT, local=False)
        c.pin(M2, net, px - 0.15, HEIGHT - 0.3, px + 0.15, HEIGHT)
        pins[net] = px

    # output: down to the feed track of the tree and up to the CLKI pin
    out, py = at("clkinv_16", 5.09, 2.05)
    mcon(c, out, py)
    via(c, out, py, local=False)
    feed = TREE_BASE + (depth + 1) * TREE_PITCH
    c.rect(M2, out - 0.15, feed - 0.16, out + 0.15, HEIGHT, local=False)
    c.pin(M2, "CLKI", out - 0.15, HEIGHT - 0.3, out + 0.15, HEIGHT)
    riser(c, out, feed, feed)
    hline(c, M1, out, root, feed, width=0.3, local=False)
    riser(c, root, TREE_BASE + depth * TREE_PITCH, feed)
    pins["CLKI"] = out

    # rails: VPWR up to VDDD, VGND down to the bottom plate
    left, right = SUBSTRATE_FEEDS[0] - 0.5, SUBSTRATE_FEEDS[1] + 0.5
    span(c, M1, left, right, power, width=0.48, local=False)
    span(c, M1, left, right, top, width=0.48, local=False)
    rail = (RAIL["VDDD"][0] + RAIL["VDDD"][1]) / 2
    busy = [column_left(level) + X["q"] for level in FULL] + vddd_columns() + list(SUBSTRATE_FEEDS) + list(pins.values())
    free = [left + 0.6 + 0.6 * k for k in range(int((right - left - 1.2) / 0.6) + 1)]
    free = [f for f in free if all(abs(f - b) > 0.75 for b in busy)]
    for k, fx in enumerate(free):
        if k % 2 == 0:
            via(c, fx, power, local=False)
            vline(c, M2, fx, power, rail, local=False)
            c.square(M2, fx, rail, 0.4, local=False)
            c.square(VIA2, fx, rail, 0.2, local=False)
        else:
            via(c, fx, top, local=False)
            vline(c, M2, fx, SHEET[1] - 0.2, top, local=False)
            c.square(M2, fx, SHEET[1] - 0.2, 0.4, local=False)
            c.square(VIA2, fx, SHEET[1] - 0.2, 0.2, local=False)

    # well and substrate taps at both feeds, the substrate one on VSSA
    c.rect(NWELL, left - 0.2, top - 2.91, right + 0.2, top - 1.305, local=False)
    for fx in SUBSTRATE_FEEDS:
        c.rect(TAP, fx - 0.3, top - 2.55, fx + 0.3, top - 1.75, local=False)
        c.rect(NSDM, fx - 0.425, top - 2.675, fx + 0.425, top - 1.625, local=False)
        c.rect(LI, fx - 0.3, power - 0.17, fx + 0.3, top - 1.75, local=False)
        c.square(LICON, fx, top - 2.15, 0.17, local=False)
        c.square(MCON, fx, power, 0.17, local=False)
        c.rect(TAP, fx - 0.3, top - 1.0, fx + 0.3, top - 0.4, local=False)
        c.rect(PSDM, fx - 0.425, top - 1.125, fx + 0.425, top - 0.275, local=False)
        c.rect(LI, fx - 0.3, top - 1.0, fx + 0.3, top - 0.4, local=False)
        c.square(LICON, fx, top - 0.7, 0.17, local=False)
        mcon(c, fx, top - 0.7)
        via(c, fx, top - 0.7, local=False)

    # met1 jumpers: inv_1 Y to nand2 B, nand2 Y to clkinv_2 A, and along the chain
    links = [(("inv_1", 0.905, 1.53), ("nand2_2", 0.695, 1.19)), (("nand2_2", 2.075, 1.19), ("clkinv_2", 0.69, 1.19)),
             (("clkinv_2", 1.61, 1.19), ("clkinv_4", 1.15, 1.19)), (("clkinv_4", 2.99, 1.19), ("clkinv_16", 2.07, 1.19))]
    for first, second in links:
        (x1, y1), (x2, y2) = at(*first), at(*second)
        mcon(c, x1, y1)
        mcon(c, x2, y2)
        c.rect(M1, x1 - 0.16, min(y1, y2) - 0.16, x1 + 0.16, max(y1, y2) + 0.16, local=False)
        hline(c, M1, x1, x2, y2, local=False)
    return pins, feed


# ROW
def check_tree(wires, pins):
    """Tree risers and the driver's pins against the other met2 wires that cross the tree and driver."""
    crossing = [column_left(level) + X["q"] for level in FULL] + vddd_columns() + list(SUBSTRATE_FEEDS)
    risers = sorted({a for kind, a, _, _ in wires if kind == "v"} - {column_centre(level) for level in ORDER})
    for x in risers + list(pins.values()):
        near = [b for b in crossing if abs(x - b) < 0.46]
        assert not near, f"met2 at {x:.3f} meets a crossing wire at {near}"


def check_clearance(cell):
    """Every shape but the met2 crossings and top pins stays the contract's clearance inside the edges."""
    for polygon in cell.polygons:
        (_, bottom), (_, top) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) in (M2, (69, 16)):
            continue
        margin = 2 * CLEARANCE if (polygon.layer, polygon.datatype) == NWELL else CLEARANCE
        assert bottom >= margin - 1e-6 and top <= HEIGHT - margin + 1e-6, f"shape on {polygon.layer} at the edge"


def build():
    cell = gdstk.Cell("penflash_latch_row")
    for level in ORDER:
        draw_column(cell, level)
    plates = draw_supplies(cell)
    draw_ends(cell)
    root, depth, wires = draw_tree(cell)
    pins, feed = draw_driver(cell, root, depth)
    check_tree(wires, pins)
    check_clearance(cell)

    c = Canvas(cell, width=WIDTH)
    for level in ORDER:
        name = level_name(level)
        for side in "PN":
            x = column_centre(level) + OUT_OFFSET[side]
            c.pin(M2, f"O{side}_{name}", x - CROSSING_WIDTH / 2, 0.0, x + CROSSING_WIDTH / 2, 0.3)
        if level in FULL:
            x = column_left(level) + X["q"]
            c.pin(M2, f"Q_{name}", x - 0.15, HEIGHT - 0.3, x + 0.15, HEIGHT)
    lengths = leaf_lengths(root, depth, wires)
    shared = abs(pins["CLKI"] - root) + TREE_PITCH
    return cell, plates, lengths, shared


def main():
    cell, plates, lengths, shared = build()
    width, height = write(cell, "build/layout/penflash_latch_row.gds")
    print(f"build/layout/penflash_latch_row.gds: {width:.2f} x {height:.2f} um")
    longest = max(lengths.values())
    print(f"clock spine, {shared:.2f} um from the driver to the root, then to each column:")
    print("  " + ", ".join(f"{level_name(level)} {lengths[level]:.2f}" for level in sorted(lengths)))
    print(f"  spread {100 * (longest - min(lengths.values())) / longest:.2f}% of the longest")
    widths = sorted({round(x2 - x1, 3) for x1, x2 in plates})
    print(f"decoupling: {len(plates)} plates, widths {widths} um, length {CAP['top'] - CAP['bottom']:.2f} um")


if __name__ == "__main__":
    main()
