#!/usr/bin/env python3
"""Preamplifier array of PENFLASH on the core's column grid, written to build/layout/penflash_array.gds."""
from pathlib import Path

import gdstk

from drawing import (
    CLEARANCE, CROSSING_WIDTH, DIFF, EDGE, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, ORDER, OUT_OFFSET,
    PITCH, POLY, PSDM, REF_OFFSET, TAP, VIA1, VIA2, VIA3, WIDTH, Canvas, column_left, contacts,
    draw_resistor, gate_contact, level_name, snap, via_stack, write)

GDS = Path("build/layout/penflash_array.gds")
RAILS = Path("build/layout/penflash_array_rails.spice")

# DEVICE SIZES
# Widths are totals per device. The finger orders below split them.
PAIR = {"w": 4.4, "l": 0.25}      # each input device
TAIL = {"w": 8.0, "l": 0.5}       # each tail
LOAD = {"w": 1.0, "l": 25.0}      # res_high_po
AVERAGE = {"w": 1.0, "l": 10.0}   # res_high_po

# FILL BLOCKING
# The kit's waffle-drop layers keep chip fill off the pairs, the resistors and their wires. They are
# written to an overlay cell of the same outline and kept out of the array's own GDS, because Magic
# reads them as obstructions. In the array they cut the extracted output capacitance from 15 fF to
# 4 fF, and the diffusion and poly ones stopped the devices being extracted at all.
FILL_BLOCK = [(22, 24), (33, 24), (62, 24), (105, 52), (107, 24), (112, 4), (117, 4)]
FILL_GDS = Path("build/layout/penflash_array_fill_block.gds")

# FLOOR PLAN
STRIP = 0.5              # source and drain width between gates
POLY_TO_DIFF = 0.075     # field poly to diffusion
TAP_HALF = 0.17
TRACK_PITCH = 0.9
CENTRE = PITCH / 2
OUT_X = {side: CENTRE + OUT_OFFSET[side] for side in "PN"}
RESISTOR_X = {"LOADP": 1.75, "AVERAGEP": 4.25, "AVERAGEN": 7.75, "LOADN": 10.25}
DUMMY_RESISTOR_X = [1.75, 4.25]   # in an end column, continuing the 2.5 and 3.5 um spacing

# The far end of level j's averaging resistor sits beside the output column of its own side,
# offset towards level j + 1, so that the P and N links of a level are equal translated copies.
FAR_SHIFT = 0.7

# RAILS
VSSA_M1 = (0.5, 2.5)
VSSA_M4 = (0.5, 4.5)
RAIL_WIDTH_M1_VDDA = 3.0
RAIL_WIDTH_M4_VDDA = 4.0
STACK_X = {"VSSA": [0.0, 2.5, 9.5], "VDDA": [0.0, 2.5, 6.0, 9.5]}

# Kit sheet and contact resistances (ohm/sq, ohm a cut)
SHEET = {M1: 0.125, M4: 0.047}
CUT = {MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41}

# FINGER ORDERS
# Pair A and pair B are each ABBA on its own diffusion, and the row is its own mirror image with
# P and N exchanged. Any junction that OUTN carries alone turns the latch kickback into an offset
# (0.64 LSB from dummies on OUTN, 0.17 LSB from one extra end strip).
PAIR_GATES = ["dummy", "INP", "REFP", "REFP", "INP", "dummy", "INN", "REFN", "REFN", "INN", "dummy"]
PAIR_STRIPS = [None, "OUTN", "TAILA", "OUTP", "TAILA", "OUTN", "OUTP", "TAILB", "OUTN", "TAILB", "OUTP", None]
PAIR_PADS = {"INP": 1, "REFP": 2, "REFN": 8, "INN": 9}   # finger that takes each gate's contact
TAIL_GATES = ["dummy"] + ["NBIAS"] * 8 + ["dummy"]
TAIL_STRIPS = ["VSSA", "VSSA", "TAILA", "VSSA", "TAILB", "VSSA", "TAILB", "VSSA", "TAILA", "VSSA", "VSSA"]
TAIL_PAD = 4
PAIR_FINGER = PAIR["w"] / PAIR_GATES.count("INP")
TAIL_FINGER = TAIL["w"] / (TAIL_GATES.count("NBIAS") // 2)

# Output lines above the pairs. OUTP runs low on the left half and high on the right, OUTN the
# other way round, so both see the same neighbours. They cross at the centre, where OUTN steps
# down on met1 and OUTP passes over it on met2.
OUTPUT_LANDING = {1: "UPPER", 3: "LOWER", 5: "UPPER", 6: "UPPER", 8: "LOWER", 10: "UPPER"}
CROSSING = {"lower_end": 4.75, "step": (5.2, 5.5), "over": 6.7}


# STACK
def stack():
    """Heights of the rails, transistor rows, lines, resistors and tracks, from the device sizes."""
    y = {}
    y["ring_bottom"] = VSSA_M1[1] - 0.4
    y["tail_bar"] = y["ring_bottom"] + 0.875
    y["tail_bottom"] = y["tail_bar"] + 0.425
    y["tail_top"] = y["tail_bottom"] + TAIL_FINGER
    y["TAILB"] = y["tail_top"] + 0.45
    y["TAILA"] = y["TAILB"] + 0.6
    y["pair_bar_bottom"] = y["TAILA"] + 0.475
    y["pair_bottom"] = y["pair_bar_bottom"] + 0.525
    y["pair_top"] = y["pair_bottom"] + PAIR_FINGER
    y["pair_bar_top"] = y["pair_top"] + 0.525
    y["LOWER"] = y["pair_bar_top"] + 0.475
    y["UPPER"] = y["LOWER"] + 0.6
    y["ring_top"] = y["UPPER"] + 0.67
    y["resistor"] = y["ring_top"] + 0.93
    y["strap"] = y["resistor"] + 1.0
    y["far"] = y["resistor"] + AVERAGE["l"] + 4.16 - 1.0
    y["load_top"] = y["resistor"] + LOAD["l"] + 4.16
    y["vdda_m1"] = y["load_top"] - 2.1
    y["top"] = y["vdda_m1"] + RAIL_WIDTH_M1_VDDA + CLEARANCE
    return {key: snap(value) for key, value in y.items()}


Y = stack()
LOW_TRACKS = ["NBIAS", "ref_a", "ref_b", "INP", "INN"]
# The rise links sit on the outer tracks and the fall links on the inner ones, with a VDDA shield
# outside each, so that the P and N links of a level have alike neighbours.
LINK_TRACKS = ["shield_low", "rise_p", "fall_p", "fall_n", "rise_n", "shield_high"]
TRACK_Y = {name: snap(Y["tail_bar"] + 0.45 + k * TRACK_PITCH) for k, name in enumerate(LOW_TRACKS)}
TRACK_Y.update({name: snap(Y["far"] + 1.0 + k * TRACK_PITCH) for k, name in enumerate(LINK_TRACKS)})
VDDA_M1 = (Y["vdda_m1"], Y["vdda_m1"] + RAIL_WIDTH_M1_VDDA)
VDDA_M4 = (VDDA_M1[1] - RAIL_WIDTH_M4_VDDA, VDDA_M1[1])


# DEVICE ROWS
def draw_row(canvas, gates, strips, width, length, bottom, top_bar, bottom_bar, landing, pads,
             field_dummies=False, down=None):
    """One diffusion row with vertical fingers, its gate bars and straps; strap k rises to landing[k]."""
    pitch = length + STRIP
    row_length = len(gates) * pitch + STRIP
    left = (canvas.width - row_length) / 2
    top = bottom + width
    if field_dummies:
        dummies = [k for k, net in enumerate(gates) if net == "dummy"]
        for first, last in zip(dummies, dummies[1:]):
            start = left + STRIP + first * pitch + length + POLY_TO_DIFF
            stop = left + STRIP + last * pitch - POLY_TO_DIFF
            canvas.rect(DIFF, start, bottom, stop, top)
    else:
        canvas.rect(DIFF, left, bottom, left + row_length, top)
    canvas.rect(NSDM, left - 0.125, bottom - 0.125, left + row_length + 0.125, top + 0.125)

    # straps
    cuts = contacts(bottom, top)
    landings = []
    for k, net in enumerate(strips):
        if net is None:
            continue
        middle = left + k * pitch + STRIP / 2
        for y in cuts:
            canvas.square(LICON, middle, y, 0.17)
        if k in landing:
            height = landing[k]
            canvas.rect(LI, middle - 0.085, bottom, middle + 0.085, height + 0.15)
        elif net == "VSSA":
            canvas.rect(LI, middle - 0.085, down, middle + 0.085, top)
            continue
        else:
            height = down[net]
            canvas.rect(LI, middle - 0.085, height - 0.15, middle + 0.085, top)
        landings.append((net, middle, height))

    # gates and bars
    centres = [left + STRIP + k * pitch + length / 2 for k in range(len(gates))]
    bars = {}
    for k, net in enumerate(gates):
        bars.setdefault(net, []).append(k)
    for k, net in enumerate(gates):
        x = centres[k]
        low = bottom_bar.get(net, bottom - 0.13)
        high = top_bar.get(net, top + 0.13)
        canvas.rect(POLY, x - length / 2, low, x + length / 2, high)
    for net, ends in list(top_bar.items()) + list(bottom_bar.items()):
        if net == "dummy" or len(bars[net]) < 2:
            continue
        first, last = bars[net][0], bars[net][-1]
        canvas.rect(POLY, centres[first] - length / 2 - 0.08, ends - 0.175, centres[last] + length / 2 + 0.08, ends + 0.175)

    # gate pads
    for net, index in pads.items():
        x = centres[index]
        y = top_bar.get(net, bottom_bar.get(net))
        gate_contact(canvas, x, y)
        canvas.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        via_stack(canvas, x, y)
    return left, centres, landings


def tie_dummy(canvas, x, y, length, to_x):
    """A dummy gate's contact, tied on li to the strap at to_x."""
    gate_contact(canvas, x, y)
    canvas.rect(POLY, x - max(length / 2, 0.175), y - 0.175, x + max(length / 2, 0.175), y + 0.175)
    canvas.rect(LI, min(x, to_x) - 0.085, y - 0.085, max(x, to_x) + 0.085, y + 0.085)
    canvas.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcons_on_line(canvas, landings, net, y):
    """Contacts where straps land on a line, sharing one where two straps are closer than a pitch."""
    xs = sorted(x for name, x, height in landings if name == net and height == y)
    kept = []
    for x in xs:
        if kept and x - kept[-1] < 0.36:
            canvas.rect(LI, kept[-1] - 0.085, y - 0.15, x + 0.085, y + 0.15)
            continue
        kept.append(x)
        canvas.square(MCON, x, y, 0.17)


def draw_transistors(canvas):
    """Tail row, input pair row, the tail lines between them and the output lines above."""
    tail_lines = {"TAILA": Y["TAILA"], "TAILB": Y["TAILB"]}
    pitch_tail = TAIL["l"] + STRIP
    pitch_pair = PAIR["l"] + STRIP

    # tails
    tail_landing = {k: tail_lines[net] for k, net in enumerate(TAIL_STRIPS) if net in tail_lines}
    tail_left, tail_centres, tail_landings = draw_row(
        canvas, TAIL_GATES, TAIL_STRIPS, TAIL_FINGER, TAIL["l"], Y["tail_bottom"],
        top_bar={}, bottom_bar={"NBIAS": Y["tail_bar"], "dummy": Y["tail_bar"]},
        landing=tail_landing, pads={"NBIAS": TAIL_PAD}, down=Y["ring_bottom"])
    for k in (0, len(TAIL_GATES) - 1):
        x = tail_centres[k]
        outer = x - pitch_tail / 2 if k == 0 else x + pitch_tail / 2
        tie_dummy(canvas, x, Y["tail_bar"], TAIL["l"], outer)

    # input pairs
    pair_landing = {k: Y[row] for k, row in OUTPUT_LANDING.items()}
    pair_left, pair_centres, pair_landings = draw_row(
        canvas, PAIR_GATES, PAIR_STRIPS, PAIR_FINGER, PAIR["l"], Y["pair_bottom"],
        top_bar={"INP": Y["pair_bar_top"], "INN": Y["pair_bar_top"], "dummy": Y["pair_bar_top"]},
        bottom_bar={"REFP": Y["pair_bar_bottom"], "REFN": Y["pair_bar_bottom"]},
        landing=pair_landing, pads={net: PAIR_PADS[net] for net in PAIR_PADS}, field_dummies=True,
        down=tail_lines)

    # The outer field dummies are tied to the output strap beside them, and the middle one, on the
    # mirror axis, to the top tap on li, so that neither output carries a dummy alone.
    y = Y["pair_bar_top"]
    dummies = [k for k, net in enumerate(PAIR_GATES) if net == "dummy"]
    tie_dummy(canvas, pair_centres[dummies[0]], y, PAIR["l"], pair_centres[dummies[0]] + pitch_pair / 2)
    tie_dummy(canvas, pair_centres[dummies[-1]], y, PAIR["l"], pair_centres[dummies[-1]] - pitch_pair / 2)
    middle = pair_centres[dummies[1]]
    tie_dummy(canvas, middle, y, PAIR["l"], middle)
    canvas.rect(LI, middle - 0.085, y, middle + 0.085, Y["ring_top"])

    # tail lines
    for net, line in tail_lines.items():
        xs = [x for name, x, _ in tail_landings + pair_landings if name == net]
        canvas.rect(M1, min(xs) - 0.16, line - 0.15, max(xs) + 0.16, line + 0.15)
        mcons_on_line(canvas, tail_landings + pair_landings, net, line)

    # output lines with their crossing
    strap_x = {k: pair_left + k * pitch_pair + STRIP / 2 for k in OUTPUT_LANDING}
    upper_n = (strap_x[1] - 0.16, strap_x[5] + 0.16)
    lower_p = (strap_x[3] - 1.66, CROSSING["lower_end"])
    pieces = {
        "OUTN": [(Y["UPPER"], *upper_n), (Y["LOWER"], CROSSING["step"][0], PITCH - lower_p[0])],
        "OUTP": [(Y["LOWER"], *lower_p), (Y["UPPER"], PITCH - upper_n[1], PITCH - upper_n[0])],
    }
    for net, lines in pieces.items():
        for line, start, stop in lines:
            canvas.rect(M1, start, line - 0.15, stop, line + 0.15)
        mcons_on_line(canvas, pair_landings, net, Y["UPPER"])
        mcons_on_line(canvas, pair_landings, net, Y["LOWER"])
    step = CROSSING["step"]
    canvas.rect(M1, step[0], Y["LOWER"] - 0.15, step[1], Y["UPPER"] + 0.15)
    over = CROSSING["over"]
    canvas.rect(M2, OUT_X["P"] - 0.15, Y["LOWER"] - 0.15, over + 0.15, Y["LOWER"] + 0.15)
    canvas.rect(M2, over - 0.15, Y["LOWER"] - 0.15, over + 0.15, Y["UPPER"] + 0.16)
    canvas.square(VIA1, over, Y["UPPER"], 0.15)
    for side in "PN":
        canvas.square(VIA1, OUT_X[side], Y["LOWER"], 0.15)

    columns = {net: pair_centres[k] for net, k in PAIR_PADS.items()}
    columns["NBIAS"] = tail_centres[TAIL_PAD]
    pads = {"INP": Y["pair_bar_top"], "INN": Y["pair_bar_top"], "REFP": Y["pair_bar_bottom"],
            "REFN": Y["pair_bar_bottom"], "NBIAS": Y["tail_bar"]}
    return columns, pads


# RESISTORS
def draw_resistors(canvas, far_shift):
    bottom = Y["resistor"]
    for name, x in RESISTOR_X.items():
        size = LOAD if name.startswith("LOAD") else AVERAGE
        draw_resistor(canvas, x, bottom, size["w"], size["l"])

    # output straps at the lower ends
    for side in "PN":
        xs = [RESISTOR_X["LOAD" + side], RESISTOR_X["AVERAGE" + side], OUT_X[side]]
        canvas.rect(M1, min(xs) - 0.45, Y["strap"] - 0.4, max(xs) + 0.45, Y["strap"] + 0.4)
        canvas.square(VIA1, OUT_X[side], Y["strap"], 0.15)

    # far ends of the averaging resistors
    far = {}
    for side in "PN":
        x, far[side] = RESISTOR_X["AVERAGE" + side], OUT_X[side] + far_shift
        reach = FAR_SHIFT + abs(OUT_X[side] - x) + 0.3
        canvas.rect(M1, x - reach, Y["far"] - 0.3, x + reach, Y["far"] + 0.3)
        canvas.square(VIA1, far[side], Y["far"], 0.15)
    return far


# END COLUMNS
def draw_end_column(canvas):
    """Dummy resistors and transistors, every terminal on a supply."""
    bottom = Y["resistor"]
    for x in DUMMY_RESISTOR_X:
        draw_resistor(canvas, x, bottom, LOAD["w"], LOAD["l"])
    low, high = DUMMY_RESISTOR_X
    canvas.rect(M1, low - 0.45, Y["strap"] - 0.4, high + 0.45, Y["strap"] + 0.4)
    middle = (low + high) / 2
    canvas.rect(M1, middle - 0.2, Y["strap"], middle + 0.2, VDDA_M1[0] + 0.5)

    # tail and pair dummies
    for gates, length, finger, bottom, bar, down in (
            (3, TAIL["l"], TAIL_FINGER, Y["tail_bottom"], Y["tail_bar"], Y["ring_bottom"]),
            (4, PAIR["l"], PAIR_FINGER, Y["pair_bottom"], Y["pair_bar_top"], Y["ring_top"])):
        pitch = length + STRIP
        row_length = gates * pitch + STRIP
        left = (canvas.width - row_length) / 2
        top = bottom + finger
        canvas.rect(DIFF, left, bottom, left + row_length, top)
        canvas.rect(NSDM, left - 0.125, bottom - 0.125, left + row_length + 0.125, top + 0.125)
        for k in range(gates + 1):
            x = left + k * pitch + STRIP / 2
            for y in contacts(bottom, top):
                canvas.square(LICON, x, y, 0.17)
            canvas.rect(LI, x - 0.085, min(down, bottom), x + 0.085, max(down, top))
        centres = [left + STRIP + k * pitch + length / 2 for k in range(gates)]
        for x in centres:
            canvas.rect(POLY, x - length / 2, min(bar, bottom - 0.13), x + length / 2, max(bar, top + 0.13))
        canvas.rect(POLY, centres[0] - length / 2, bar - 0.175, centres[-1] + length / 2, bar + 0.175)
        tie_dummy(canvas, centres[0], bar, length, left + STRIP / 2)


# GUARD RING
def draw_ring(cell_canvas):
    """Substrate ring around every column, strapped with mcon to met1 along every bar."""
    left, right = 0.6, WIDTH - 0.6
    bottom, top = Y["ring_bottom"], Y["ring_top"]
    taps = 0
    for y in (bottom, top):
        cell_canvas.rect(TAP, left - TAP_HALF, y - TAP_HALF, right + TAP_HALF, y + TAP_HALF, local=False)
        cell_canvas.rect(PSDM, left - 0.295, y - 0.295, right + 0.295, y + 0.295, local=False)
        cell_canvas.rect(LI, left - TAP_HALF, y - TAP_HALF, right + TAP_HALF, y + TAP_HALF, local=False)
        cell_canvas.rect(M1, left - TAP_HALF, y - 0.15, right + TAP_HALF, y + 0.15, local=False)
        for x in [left + k * 0.5 for k in range(1, int((right - left) / 0.5))]:
            cell_canvas.square(LICON, x, y, 0.17, local=False)
            cell_canvas.square(MCON, x, y, 0.17, local=False)
            taps += y == bottom
    for x in [left, right] + [EDGE + k * PITCH for k in range(len(ORDER) + 1)]:
        cell_canvas.rect(TAP, x - TAP_HALF, bottom, x + TAP_HALF, top, local=False)
        cell_canvas.rect(PSDM, x - 0.295, bottom, x + 0.295, top, local=False)
        cell_canvas.rect(LI, x - TAP_HALF, bottom, x + TAP_HALF, top, local=False)
        cell_canvas.rect(M1, x - 0.15, bottom, x + 0.15, top, local=False)
        for y in contacts(bottom + TAP_HALF, top - TAP_HALF, pitch=0.5, margin=0.2):
            cell_canvas.square(LICON, x, y, 0.17, local=False)
            cell_canvas.square(MCON, x, y, 0.17, local=False)
    return taps


# RAILS
def via_array(canvas, layer, x, y, size, pitch):
    for dx in (-pitch / 2, pitch / 2):
        for dy in (-pitch / 2, pitch / 2):
            canvas.square(layer, x + dx, y + dy, size, local=False)


def rail_stack(canvas, x, y):
    """met1 to met4 at one point, four cuts a level."""
    via_array(canvas, VIA1, x, y, 0.15, 0.32)
    canvas.square(M2, x, y, 0.8, local=False)
    via_array(canvas, VIA2, x, y, 0.2, 0.4)
    canvas.square(M3, x, y, 0.9, local=False)
    via_array(canvas, VIA3, x, y, 0.2, 0.4)


def draw_rails(canvas):
    """VSSA and VDDA on met1 and met4 across the whole width, pinned at both side edges."""
    bands = {"VSSA": {M1: VSSA_M1, M4: VSSA_M4}, "VDDA": {M1: VDDA_M1, M4: VDDA_M4}}
    stacks = {}
    for net, metals in bands.items():
        for layer, (low, high) in metals.items():
            canvas.rect(layer, 0.0, low, WIDTH, high, local=False)
            canvas.pin(layer, net, 0.0, low, 0.5, high)
            canvas.pin(layer, net, WIDTH - 0.5, low, WIDTH, high)
        y = (metals[M1][0] + metals[M1][1]) / 2
        for k in range(len(ORDER)):
            for x in STACK_X[net]:
                rail_stack(canvas, EDGE + k * PITCH + x, y)
        stacks[net] = len(STACK_X[net])
    return bands, stacks


def write_rails(bands, stacks, taps_a_column):
    """Rail resistance a column, as a subcircuit for bench/rails.sp."""
    stack = sum(CUT[layer] / 4 for layer in (VIA1, VIA2, VIA3))
    names = [level_name(level) for level in ORDER]
    ports = " ".join(f"{net}_{level_name(level)}" for net in ("VDDA", "VSSA") for level in range(-10, 11))
    lines = [
        "* Written by layout/penflash_array.py from the drawn rails: met1 and met4 a column, joined by via stacks",
        f".subckt penflash_array_rails VDDA VSSA {ports}",
    ]
    for net, metals in bands.items():
        low = net.lower()
        for layer, (bottom, top) in metals.items():
            metal = "m1" if layer == M1 else "m4"
            segment = SHEET[layer] * PITCH / (top - bottom)
            nodes = [net] + [f"{low}_{metal}_column{k}" for k in range(len(ORDER))] + [net]
            for k, (a, b) in enumerate(zip(nodes, nodes[1:])):
                lines.append(f"r{low}_{metal}_{k} {a} {b} {segment:.5g}")
        for k, name in enumerate(names):
            lines.append(f"r{low}_stack_{k} {low}_m1_column{k} {low}_m4_column{k} {stack / stacks[net]:.5g}")
            tap = CUT[MCON] / taps_a_column if net == "VSSA" else 1e-3   # VDDA lands on the load heads
            lines.append(f"r{low}_tap_{k} {low}_m1_column{k} {net}_{name} {tap:.5g}")
    lines.append(".ends penflash_array_rails")
    RAILS.parent.mkdir(parents=True, exist_ok=True)
    RAILS.write_text("\n".join(lines) + "\n")


# ARRAY
def build():
    top = gdstk.Cell("penflash_array")
    canvas = Canvas(top)
    verticals_of = {}
    hooks = {}

    for level in ORDER:
        canvas.place(column_left(level), False)
        columns, pads = draw_transistors(canvas)
        far = draw_resistors(canvas, FAR_SHIFT if level < 0 else -FAR_SHIFT)
        name, mate = level_name(level), level_name(-level)
        verticals = {key: (canvas.x(x), pads[key], pads[key]) for key, x in columns.items()}
        verticals["REF"] = (canvas.x(CENTRE + REF_OFFSET), 0.0, 0.0)
        for side in "PN":
            verticals["OUT" + side] = (canvas.x(OUT_X[side]), Y["LOWER"], Y["top"])
            verticals["FAR" + side] = (canvas.x(far[side]), Y["far"], TRACK_Y["rise_n"])
        verticals_of[level] = verticals
        for key in ("INP", "INN", "NBIAS"):
            hooks.setdefault(key, []).append(verticals[key][0])
        for key, net in (("REFP", f"REF_{name}"), ("REFN", f"REF_{mate}"), ("REF", f"REF_{name}")):
            hooks.setdefault(net, []).append(verticals[key][0])

    extra = {}

    def track(name, low, high, at):
        y = TRACK_Y[name]
        canvas.rect(M3, low - 0.2, y - 0.2, high + 0.2, y + 0.2, local=False)
        for x in at:
            canvas.square(VIA2, x, y, 0.2, local=False)
            extra.setdefault(x, []).append(y)

    # averaging links
    # The fold joins +10 to -10 crossed, and its shorter link gets a stub on its open side.
    occupied = {}
    for level in range(-10, 11):
        spans = {}
        for side in "PN":
            far = verticals_of[level]["FAR" + side][0]
            if level < 10:
                target = verticals_of[level + 1]["OUT" + side][0]
            else:
                target = verticals_of[-10]["OUT" + ("N" if side == "P" else "P")][0]
            spans[side] = (far, target)
        longest = max(abs(b - a) for a, b in spans.values())
        for side, (far, target) in spans.items():
            name = ("rise_" if target > far else "fall_") + side.lower()
            low, high = sorted((far, target))
            stub = longest - (high - low)
            if stub > 0.01:
                low -= stub
            for other in occupied.get(name, []):
                assert high + 0.65 < other[0] or low > other[1] + 0.65, f"track {name} overlaps at level {level}"
            occupied.setdefault(name, []).append((low, high))
            track(name, low, high, (far, target))

    # references, a pair of levels a track
    for net, xs in hooks.items():
        if net.startswith("REF_"):
            track("ref_b" if net[4] == "P" else "ref_a", min(xs), max(xs), xs)

    # inputs and bias from the left edge
    for net in ("INP", "INN", "NBIAS"):
        y = TRACK_Y[net]
        track(net, 0.2, WIDTH - 1.0, hooks[net])
        canvas.pin(M3, net, 0.0, y - 0.2, 0.4, y + 0.2)

    # vertical met2 wires
    half = CROSSING_WIDTH / 2
    for level, verticals in verticals_of.items():
        name = level_name(level)
        for key, (x, low, high) in verticals.items():
            ys = [low, high] + extra.get(x, [])
            start = 0.0 if key == "REF" else min(ys) - 0.2
            stop = Y["top"] if key.startswith("OUT") else max(ys) + 0.2
            canvas.rect(M2, x - half, start, x + half, stop, local=False)
        for side in "PN":
            x = verticals[f"OUT{side}"][0]
            canvas.pin(M2, f"O{side}_{name}", x - half, Y["top"] - CROSSING_WIDTH, x + half, Y["top"])
        x = verticals["REF"][0]
        canvas.pin(M2, f"REF_{name}", x - half, 0.0, x + half, CROSSING_WIDTH)

    # shields, tied to VDDA in the end columns
    for x in (EDGE / 2, WIDTH - EDGE / 2):
        track("shield_low", 1.2, WIDTH - 1.2, [x])
        track("shield_high", 1.2, WIDTH - 1.2, [x])
        canvas.rect(M2, x - 0.15, TRACK_Y["shield_low"] - 0.2, x + 0.15, VDDA_M1[0] + 0.4, local=False)
        canvas.square(VIA1, x, VDDA_M1[0] + 0.2, 0.15, local=False)

    # end columns, supplies, ring, fill blocking
    ends = Canvas(top, width=EDGE)
    for x0, mirror in ((0.0, False), (WIDTH - EDGE, True)):
        ends.place(x0, mirror)
        draw_end_column(ends)
    bands, stacks = draw_rails(canvas)
    taps = draw_ring(canvas)
    write_rails(bands, stacks, taps / (len(ORDER) + 1))
    return top


def fill_block():
    cell = gdstk.Cell("penflash_array_fill_block")
    for layer in FILL_BLOCK:
        cell.add(gdstk.rectangle((0.0, CLEARANCE), (WIDTH, Y["top"] - CLEARANCE), layer=layer[0], datatype=layer[1]))
    return cell


def main():
    width, height = write(build(), GDS)
    write(fill_block(), FILL_GDS)
    print(f"{GDS}: {width:.2f} x {height:.2f} um, fill blocking in {FILL_GDS}, rails in {RAILS}")


if __name__ == "__main__":
    main()
