#!/usr/bin/env python3
"""Preamplifier array of PENFLASH as one row of 21 levels, written to build/layout/penflash_array.gds."""
from pathlib import Path

import gdstk

# DEVICE SIZES
# Widths are totals per device. The finger orders below split them.
PAIR = {"w": 4.4, "l": 0.25}      # each input device
TAIL = {"w": 8.0, "l": 0.5}       # each tail
LOAD = {"w": 1.0, "l": 25.0}      # res_high_po
AVERAGE = {"w": 1.0, "l": 10.0}   # res_high_po

# LAYERS
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
POLYRES, RPM = (66, 13), (86, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16)}
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# FLOOR PLAN
ORDER = [level for k in range(10, 0, -1) for level in (-k, k)] + [0]
CELL_WIDTH = 12.0
STRIP = 0.5              # source and drain width between gates
POLY_TO_DIFF = 0.075     # field poly to diffusion
TAP_HALF = 0.17
TRACK_PITCH = 0.9
TRACKS = ["rise_p", "rise_n", "fall_p", "fall_n", "ref_a", "ref_b", "INP", "INN", "NBIAS"]

# Column of each vertical met2 wire in an unmirrored level.
COLUMN = {"OUTP": 2.5, "FARP": 4.81, "OUTN": 8.0, "FARN": 9.5}
RESISTOR_X = {"LOADP": 1.75, "AVERAGEP": 4.25, "AVERAGEN": 7.75, "LOADN": 10.25}

# FINGER ORDERS
# Pair A and pair B are each ABBA on its own diffusion, mirrored so that OUTP and OUTN each get
# one shared strip and two end strips. The pair dummies stand on field oxide between and beside
# them. Any junction that OUTN carries alone turns the latch kickback into an offset (0.64 LSB
# from dummies on OUTN, 0.17 LSB from one extra end strip).
PAIR_GATES = ["dummy", "INP", "REFP", "REFP", "INP", "dummy", "INN", "REFN", "REFN", "INN", "dummy"]
PAIR_STRIPS = [None, "OUTN", "TAILA", "OUTP", "TAILA", "OUTN", "OUTP", "TAILB", "OUTN", "TAILB", "OUTP", None]
PAIR_PADS = {"INP": 1, "REFP": 2, "INN": 6, "REFN": 7}   # finger that takes each gate's contact
TAIL_GATES = ["dummy"] + ["NBIAS"] * 8 + ["dummy"]
TAIL_STRIPS = ["VSSA", "VSSA", "TAILA", "VSSA", "TAILB", "VSSA", "TAILB", "VSSA", "TAILA", "VSSA", "VSSA"]
PAIR_FINGER = PAIR["w"] / PAIR_GATES.count("INP")
TAIL_FINGER = TAIL["w"] / (TAIL_GATES.count("NBIAS") // 2)


def level_name(level):
    return "0" if level == 0 else (f"P{level}" if level > 0 else f"M{-level}")


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Rectangles in one cell, placed through a level's offset and mirror."""

    def __init__(self, cell):
        self.cell = cell
        self.x0 = 0.0
        self.mirror = False

    def place(self, x0, mirror):
        self.x0, self.mirror = x0, mirror

    def x(self, local):
        return self.x0 + (CELL_WIDTH - local if self.mirror else local)

    def rect(self, layer, x1, y1, x2, y2, local=True):
        if local:
            x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, local=True):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, local)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.square(PIN[layer], x, y, 0.14, local=False)


def contacts(start, stop, size=0.17, pitch=0.34, margin=0.12):
    """Centres of a row of cuts between start and stop."""
    count = max(1, int((stop - start - 2 * margin - size) // pitch) + 1)
    span = (count - 1) * pitch
    middle = (start + stop) / 2
    return [middle - span / 2 + k * pitch for k in range(count)]


# STACK
def stack():
    """Heights of the transistor rows, lines and resistors, from the device sizes."""
    y = {}
    y["tail_bar"] = 0.875
    y["tail_bottom"] = y["tail_bar"] + 0.425
    y["tail_top"] = y["tail_bottom"] + TAIL_FINGER
    y["TAILB"] = y["tail_top"] + 0.45
    y["TAILA"] = y["TAILB"] + 0.6
    y["pair_bar_bottom"] = y["TAILA"] + 0.475
    y["pair_bottom"] = y["pair_bar_bottom"] + 0.525
    y["pair_top"] = y["pair_bottom"] + PAIR_FINGER
    y["pair_bar_top"] = y["pair_top"] + 0.525
    y["OUTP"] = y["pair_bar_top"] + 0.475
    y["OUTN"] = y["OUTP"] + 0.6
    y["ring_top"] = y["OUTN"] + 0.67
    y["resistor"] = y["ring_top"] + 0.93
    return {key: snap(value) for key, value in y.items()}


Y = stack()
TRACK_Y = {name: 0.8 + k * TRACK_PITCH for k, name in enumerate(TRACKS)}


# DEVICE ROWS
def gate_contact(canvas, x, y):
    canvas.square(LICON, x, y, 0.17)
    canvas.square(NPC, x, y, 0.37)


def via_stack(canvas, x, y):
    canvas.square(MCON, x, y, 0.17)
    canvas.square(M1, x, y, 0.32)
    canvas.square(VIA1, x, y, 0.15)


def draw_row(canvas, gates, strips, width, length, bottom, top_bar, bottom_bar, up, lines, pads, field_dummies=False):
    """One diffusion row with vertical fingers, its gate bars and straps."""
    pitch = length + STRIP
    row_length = len(gates) * pitch + STRIP
    left = (CELL_WIDTH - row_length) / 2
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
        if net in up:
            end = lines[net]
            canvas.rect(LI, middle - 0.085, bottom, middle + 0.085, end + 0.15)
            landings.append((net, middle))
        else:
            end = lines.get(net, 0.0)
            canvas.rect(LI, middle - 0.085, end - 0.15 if net in lines else 0.0, middle + 0.085, top)
            if net in lines:
                landings.append((net, middle))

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


def draw_transistors(canvas):
    """Tail row, input pair row and the TAILA and TAILB lines between them."""
    lines = {"TAILA": Y["TAILA"], "TAILB": Y["TAILB"], "OUTP": Y["OUTP"], "OUTN": Y["OUTN"]}
    pitch_tail = TAIL["l"] + STRIP
    pitch_pair = PAIR["l"] + STRIP

    # tails
    tail_left, tail_centres, tail_landings = draw_row(
        canvas, TAIL_GATES, TAIL_STRIPS, TAIL_FINGER, TAIL["l"], Y["tail_bottom"],
        top_bar={}, bottom_bar={"NBIAS": Y["tail_bar"], "dummy": Y["tail_bar"]},
        up={"TAILA", "TAILB"}, lines=lines, pads={"NBIAS": 4})
    for k in (0, len(TAIL_GATES) - 1):
        x = tail_centres[k]
        outer = x - pitch_tail / 2 if k == 0 else x + pitch_tail / 2
        gate_contact(canvas, x, Y["tail_bar"])
        canvas.rect(POLY, x - TAIL["l"] / 2, Y["tail_bar"] - 0.175, x + TAIL["l"] / 2, Y["tail_bar"] + 0.175)
        canvas.rect(LI, min(x, outer) - 0.085, Y["tail_bar"] - 0.085, max(x, outer) + 0.085, Y["tail_bar"] + 0.085)
        canvas.rect(LI, x - 0.085, Y["tail_bar"] - 0.165, x + 0.085, Y["tail_bar"] + 0.165)

    # input pairs
    pair_left, pair_centres, pair_landings = draw_row(
        canvas, PAIR_GATES, PAIR_STRIPS, PAIR_FINGER, PAIR["l"], Y["pair_bottom"],
        top_bar={"INP": Y["pair_bar_top"], "INN": Y["pair_bar_top"], "dummy": Y["pair_bar_top"]},
        bottom_bar={"REFP": Y["pair_bar_bottom"], "REFN": Y["pair_bar_bottom"]},
        up={"OUTP", "OUTN"}, lines=lines, pads=PAIR_PADS, field_dummies=True)
    # Each field dummy is tied to the output strip beside it, so no poly floats. Field poly adds
    # about a tenth of a femtofarad, so OUTN may hold two of the three.
    y = Y["pair_bar_top"]
    for k in (k for k, net in enumerate(PAIR_GATES) if net == "dummy"):
        x = pair_centres[k]
        inner = x + pitch_pair / 2 if k == 0 else x - pitch_pair / 2
        gate_contact(canvas, x, y)
        canvas.rect(POLY, x - 0.175, y - 0.175, x + 0.175, y + 0.175)
        canvas.rect(LI, min(x, inner) - 0.085, y - 0.085, max(x, inner) + 0.085, y + 0.085)
        canvas.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # lines between the rows and above the pairs
    spans = {net: [] for net in lines}
    for left, pitch, strips in ((tail_left, pitch_tail, TAIL_STRIPS), (pair_left, pitch_pair, PAIR_STRIPS)):
        for k, net in enumerate(strips):
            if net in spans:
                spans[net].append(left + k * pitch + STRIP / 2)
    # Both output lines run the full row, so OUTP and OUTN carry the same wire load.
    spans["OUTP"] += spans["OUTN"] + [COLUMN["OUTP"]]
    spans["OUTN"] += [COLUMN["OUTN"]]
    for net, xs in spans.items():
        canvas.rect(M1, min(xs) - 0.16, lines[net] - 0.15, max(xs) + 0.16, lines[net] + 0.15)
    for net in ("OUTP", "OUTN"):
        canvas.square(VIA1, COLUMN[net], lines[net], 0.15)

    # Straps of both rows that land on one line closer than a contact pitch are joined on li and share a contact.
    for net, y in lines.items():
        xs = sorted(x for name, x in tail_landings + pair_landings if name == net)
        kept = []
        for x in xs:
            if kept and x - kept[-1] < 0.36:
                canvas.rect(LI, kept[-1] - 0.085, y - 0.15, x + 0.085, y + 0.15)
                continue
            kept.append(x)
            canvas.square(MCON, x, y, 0.17)

    columns = {net: pair_centres[k] for net, k in PAIR_PADS.items()}
    columns["NBIAS"] = tail_centres[4]
    pads = {"INP": Y["pair_bar_top"], "INN": Y["pair_bar_top"], "REFP": Y["pair_bar_bottom"],
            "REFN": Y["pair_bar_bottom"], "NBIAS": Y["tail_bar"]}
    return columns, pads


# RESISTORS
def draw_resistor(canvas, x, bottom, width, length):
    """A res_high_po with its poly marker, implants and 2 um end contacts."""
    top = bottom + length + 4.16
    half = width / 2
    canvas.rect(POLY, x - half, bottom, x + half, top)
    canvas.rect(POLYRES, x - half, bottom + 2.08, x + half, top - 2.08)
    canvas.rect(RPM, x - half - 0.2, bottom - 0.2, x + half + 0.2, top + 0.2)
    canvas.rect(PSDM, x - half - 0.11, bottom - 0.11, x + half + 0.11, top + 0.11)
    canvas.rect(NPC, x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    columns = max(1, int((width - 0.2 + 0.19) // 0.36))
    xs = [x + (k - (columns - 1) / 2) * 0.36 for k in range(columns)]
    for end, sign in ((bottom, 1), (top, -1)):
        canvas.rect(LICON, x - 0.095, end + sign * 0.08, x + 0.095, end + sign * 2.08)
        canvas.rect(LI, x - half, end, x + half, end + sign * 2.16)
        canvas.rect(M1, x - half + 0.05, end + sign * 0.03, x + half - 0.05, end + sign * 2.135)
        for row in range(6):
            for cx in xs:
                canvas.square(MCON, cx, end + sign * (0.18 + 0.36 * row), 0.17)
    return top


def draw_resistors(canvas):
    bottom = Y["resistor"]
    tops = {}
    for name, x in RESISTOR_X.items():
        size = LOAD if name.startswith("LOAD") else AVERAGE
        tops[name] = draw_resistor(canvas, x, bottom, size["w"], size["l"])

    # output straps at the lower ends
    strap = bottom + 1.0
    for side in "PN":
        xs = [RESISTOR_X["LOAD" + side], RESISTOR_X["AVERAGE" + side], COLUMN["OUT" + side]]
        canvas.rect(M1, min(xs) - 0.45, strap - 0.4, max(xs) + 0.45, strap + 0.4)
        canvas.square(VIA1, COLUMN["OUT" + side], strap, 0.15)

    # far ends of the averaging resistors
    for side in "PN":
        x, far = RESISTOR_X["AVERAGE" + side], COLUMN["FAR" + side]
        y = tops["AVERAGE" + side] - 1.0
        canvas.rect(M1, min(x, far) - 0.45, y - 0.3, max(x, far) + 0.45, y + 0.3)
        canvas.square(VIA1, far, y, 0.15)
    return strap, {side: tops["AVERAGE" + side] - 1.0 for side in "PN"}, tops["LOADP"]


# GUARD RING
def draw_ring(canvas, right):
    """Substrate ring around every level's transistors, with VSSA on met1 along the bottom."""
    top = Y["ring_top"]
    for y in (0.0, top):
        canvas.rect(TAP, -TAP_HALF, y - TAP_HALF, right + TAP_HALF, y + TAP_HALF, local=False)
        canvas.rect(PSDM, -0.295, y - 0.295, right + 0.295, y + 0.295, local=False)
        canvas.rect(LI, -TAP_HALF, y - TAP_HALF, right + TAP_HALF, y + TAP_HALF, local=False)
        for x in [k * 0.5 for k in range(1, int(right / 0.5))]:
            canvas.square(LICON, x, y, 0.17, local=False)
            if y == 0.0:
                canvas.square(MCON, x, y, 0.17, local=False)
    for k in range(int(round(right / CELL_WIDTH)) + 1):
        x = k * CELL_WIDTH
        canvas.rect(TAP, x - TAP_HALF, 0.0, x + TAP_HALF, top, local=False)
        canvas.rect(PSDM, x - 0.295, 0.0, x + 0.295, top, local=False)
        canvas.rect(LI, x - TAP_HALF, 0.0, x + TAP_HALF, top, local=False)
        for y in contacts(TAP_HALF, top - TAP_HALF, pitch=0.5, margin=0.2):
            canvas.square(LICON, x, y, 0.17, local=False)
    canvas.rect(M1, -TAP_HALF, -0.5, right + TAP_HALF, 0.4, local=False)


# ARRAY
def build():
    top = gdstk.Cell("penflash_array")
    canvas = Canvas(top)
    right = CELL_WIDTH * len(ORDER)
    columns_x = {}
    hooks = {}

    for k, level in enumerate(ORDER):
        canvas.place(k * CELL_WIDTH, level > 0)
        columns, pads = draw_transistors(canvas)
        strap, far_y, load_top = draw_resistors(canvas)
        name = level_name(level)
        mate = level_name(-level)
        references = {"REFP": f"REF_{name}", "REFN": f"REF_{mate}"}
        verticals = {}
        for key, x in columns.items():
            verticals[key] = (canvas.x(x), [pads[key]])
        for side in "PN":
            verticals["OUT" + side] = (canvas.x(COLUMN["OUT" + side]), [Y["OUT" + side], strap])
            verticals["FAR" + side] = (canvas.x(COLUMN["FAR" + side]), [far_y[side]])
        columns_x[level] = verticals
        xs = sorted(x for x, _ in verticals.values())
        assert all(b - a >= 0.46 for a, b in zip(xs, xs[1:])), f"met2 columns collide in level {level}"
        for key in ("INP", "INN", "NBIAS"):
            hooks.setdefault(key, []).append(verticals[key][0])
        for key, net in references.items():
            hooks.setdefault(net, []).append(verticals[key][0])

    # averaging links
    links = []
    for level in range(-10, 11):
        after = level + 1 if level < 10 else None
        for side in "PN":
            far = columns_x[level]["FAR" + side][0]
            if after is None:
                target = columns_x[-10]["OUT" + ("N" if side == "P" else "P")][0]
            else:
                target = columns_x[after]["OUT" + side][0]
            track = ("rise_" if target > far else "fall_") + side.lower()
            links.append((track, far, target, level, side))
    occupied = {}
    extra = {}
    for track, far, target, level, side in links:
        low, high = sorted((far, target))
        for other in occupied.get(track, []):
            assert high + 0.9 < other[0] or low > other[1] + 0.9, f"track {track} overlaps at level {level}"
        occupied.setdefault(track, []).append((low, high))
        y = TRACK_Y[track]
        canvas.rect(M3, low - 0.2, y - 0.2, high + 0.2, y + 0.2, local=False)
        for x in (far, target):
            canvas.square(VIA2, x, y, 0.2, local=False)
            extra.setdefault(x, []).append(y)

    # reference tracks, a pair of levels each
    for net, xs in hooks.items():
        if not net.startswith("REF_"):
            continue
        level = 0 if net == "REF_0" else (int(net[5:]) if net[4] == "P" else -int(net[5:]))
        track = "ref_a" if level <= 0 else "ref_b"
        y = TRACK_Y[track]
        canvas.rect(M3, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2, local=False)
        for x in xs:
            canvas.square(VIA2, x, y, 0.2, local=False)
            extra.setdefault(x, []).append(y)
        canvas.label(M3, net, min(xs), y)

    # global tracks
    for net in ("INP", "INN", "NBIAS"):
        y = TRACK_Y[net]
        canvas.rect(M3, -TAP_HALF, y - 0.2, right + TAP_HALF, y + 0.2, local=False)
        for x in hooks[net]:
            canvas.square(VIA2, x, y, 0.2, local=False)
            extra.setdefault(x, []).append(y)
        canvas.label(M3, net, 0.0, y)

    # vertical met2 wires
    for level, verticals in columns_x.items():
        for key, (x, ys) in verticals.items():
            ys = ys + extra.get(x, [])
            canvas.rect(M2, x - 0.16, min(ys) - 0.2, x + 0.16, max(ys) + 0.2, local=False)
            if key.startswith("OUT") and abs(level) <= 7:
                net = ("OP_" if key == "OUTP" else "ON_") + level_name(level)
                canvas.label(M2, net, x, ys[0])

    # supplies
    canvas.rect(M1, -TAP_HALF, load_top - 2.0, right + TAP_HALF, load_top - 0.1, local=False)
    canvas.label(M1, "VDDA", 0.5, load_top - 1.0)
    draw_ring(canvas, right)
    canvas.label(M1, "VSSA", 0.5, -0.05)
    return top


def main():
    library = gdstk.Library("penflash", unit=1e-6, precision=5e-9)
    library.add(build())
    output = Path("build/layout/penflash_array.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    width, height = (b - a for a, b in zip(*library.top_level()[0].bounding_box()))
    print(f"{output}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
