#!/usr/bin/env python3
import gdstk

from drawing import (
    CAPM, CROSSING_WIDTH, DIFF, EDGE, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, ORDER, PITCH,
    POLY, POLYRES, PSDM, REF_OFFSET, RPM, TAP, VIA1, VIA2, VIA3, WIDTH, Canvas, column_centre,
    contacts, gate_contact, level_name, write)

# DEVICE SIZES
SEGMENT = {"w": 5.2, "l": 6.84}   # res_high_po, drawn across the band
BALANCE = {"w": 4.0, "l": 0.72}   # res_high_po, two in parallel
SWITCH = {"finger": 10.0, "l": 0.15, "nf": 6}
HEAD = 2.08                       # poly beyond the marker at each end
STRIP = 0.5                       # switch source and drain strips
MIM_DECOUPLE = 193.8              # across the ends, capm length at full height
MIM_END = 27.7                    # each end to VSSA

# FLOOR PLAN
HEIGHT = 10.5
LEFT = -30.8                      # the switch, balance and one end capacitor lie left of the grid
BAND = (4.5, 4.5 + SEGMENT["w"])
TRACK = {0: (4.75, 5.95), 1: (8.25, 9.45)}   # met1 straps, even and odd string columns
VSSA_RAIL = (0.5, 1.7)
VDDA_RAIL = (2.0, 2.9)
REF0_LINE = (3.2, 3.5)
VREFN_LINE = (3.8, 4.1)
MIM = (0.64, HEIGHT - 0.64)
SWITCH_X = (LEFT + 2.5, LEFT + 2.5 + SWITCH["finger"])
BALANCE_X = (-10.4, -5.4)         # left edges of the two balance resistors
VREFN_PAD = 7.95                  # top of the VREFN pads, under the odd track


def middle(span):
    return (span[0] + span[1]) / 2


def via1(canvas, x, y):
    canvas.square(VIA1, x, y, 0.15, local=False)
    canvas.square(M1, x, y, 0.32, local=False)
    canvas.square(M2, x, y, 0.32, local=False)


def via2(canvas, x, y):
    canvas.square(VIA2, x, y, 0.2, local=False)
    canvas.square(M2, x, y, 0.4, local=False)
    canvas.square(M3, x, y, 0.4, local=False)


def mcon_grid(canvas, x1, y1, x2, y2):
    for x in contacts(x1, x2, pitch=0.36, margin=0.07):
        for y in contacts(y1, y2, pitch=0.36, margin=0.07):
            canvas.square(MCON, x, y, 0.17, local=False)


# RESISTORS
def resistor(canvas, x1, x2, y1, y2, vertical=False):
    """A res_high_po from (x1, y1) to (x2, y2), current along y if vertical; returns its two heads."""
    along = (y1, y2) if vertical else (x1, x2)
    across = (x1, x2) if vertical else (y1, y2)
    width = across[1] - across[0]

    def box(layer, a1, a2, c1, c2):
        if vertical:
            canvas.rect(layer, c1, a1, c2, a2, local=False)
        else:
            canvas.rect(layer, a1, c1, a2, c2, local=False)

    box(POLY, along[0], along[1], across[0], across[1])
    box(POLYRES, along[0] + HEAD, along[1] - HEAD, across[0], across[1])
    box(PSDM, along[0] - 0.11, along[1] + 0.11, across[0] - 0.11, across[1] + 0.11)
    box(NPC, along[0] - 0.095, along[1] + 0.095, across[0] - 0.095, across[1] + 0.095)

    # Slots at the kit's pitch, as many as its model counts for this width.
    slots = max(1, int(0.5 + (width - 0.33) / 0.36))
    centre = middle(across)
    heads = []
    for end, sign in ((along[0], 1), (along[1], -1)):
        start, stop = sorted((end + sign * 0.08, end + sign * 2.08))
        for k in range(slots):
            c = centre + (k - (slots - 1) / 2) * 0.36
            box(LICON, start, stop, c - 0.095, c + 0.095)
        start, stop = sorted((end, end + sign * 2.16))
        box(LI, start, stop, across[0], across[1])
        heads.append((start, stop))
    return heads


def head_pad(canvas, head, span):
    """met1 on one half of a head, over its own mcon grid."""
    canvas.rect(M1, head[0] + 0.05, span[0], head[1] - 0.05, span[1], local=False)
    mcon_grid(canvas, head[0] + 0.05, span[0], head[1] - 0.05, span[1])


def tie_down(canvas, head):
    """li from a dummy head to the substrate strip."""
    x = middle(head)
    canvas.rect(LI, x - 0.2, middle(VSSA_RAIL) - 0.17, x + 0.2, BAND[0] + 0.5, local=False)


def draw_string(canvas):
    """21 positions a column, the segment between columns k-1 and k+1 in column k, dummies at both ends."""
    centres = [EDGE + PITCH * k for k in range(len(ORDER) + 1)]
    length = SEGMENT["l"] + 2 * HEAD
    heads = {}
    for k, x in enumerate(centres):
        heads[k] = resistor(canvas, x - length / 2, x + length / 2, *BAND)
    canvas.rect(RPM, centres[0] - length / 2 - 0.2, BAND[0] - 0.2, centres[-1] + length / 2 + 0.2, BAND[1] + 0.2,
                local=False)
    for k in (0, len(centres) - 1):
        for head in heads[k]:
            tie_down(canvas, head)

    # Each column's tap joins the heads of the segments on either side of it.
    joins = {column: [] for column in range(len(ORDER))}
    for k in range(1, len(ORDER) - 1):
        joins[k - 1].append(heads[k][0])
        joins[k + 1].append(heads[k][1])
    fold = len(ORDER) - 1
    joins[fold - 1].append(heads[fold][0])
    joins[fold].append(heads[fold][1])
    return joins


def draw_straps(canvas, joins):
    straps = {}
    for column, ends in joins.items():
        span = TRACK[column % 2]
        for head in ends:
            head_pad(canvas, head, span)
        x = column_centre(ORDER[column])
        xs = [value for head in ends for value in head] + [x - 0.3, x + 0.3]
        straps[column] = [min(xs) + 0.05, max(xs) - 0.05]
    # The two end taps run on to the balance resistors and the switch.
    straps[0][0] = BALANCE_X[0] + 0.05
    straps[1][0] = SWITCH_X[1] + 0.4
    for column, (x1, x2) in straps.items():
        span = TRACK[column % 2]
        canvas.rect(M1, x1, span[0], x2, span[1], local=False)


def draw_taps(canvas):
    for column, level in enumerate(ORDER):
        x = column_centre(level) + REF_OFFSET
        y = middle(TRACK[column % 2])
        via1(canvas, x, y)
        half = CROSSING_WIDTH / 2
        bottom = REF0_LINE[0] if level == 0 else y - 0.16
        canvas.rect(M2, x - half, bottom, x + half, HEIGHT, local=False)
        canvas.pin(M2, f"REF_{level_name(level)}", x - half, HEIGHT - 0.5, x + half, HEIGHT)


# SWITCH AND BALANCE
def draw_balance(canvas):
    bottom, top = BAND[0], BAND[0] + BALANCE["l"] + 2 * HEAD
    right = BALANCE_X[1] + BALANCE["w"]
    for x1 in BALANCE_X:
        low, high = resistor(canvas, x1, x1 + BALANCE["w"], bottom, top, vertical=True)
        mcon_grid(canvas, x1 + 0.05, TRACK[0][0], x1 + BALANCE["w"] - 0.05, TRACK[0][1])
        mcon_grid(canvas, x1 + 0.05, high[0] + 0.08, x1 + BALANCE["w"] - 0.05, VREFN_PAD)
    canvas.rect(RPM, BALANCE_X[0] - 0.2, bottom - 0.2, right + 0.2, top + 0.2, local=False)
    canvas.rect(M1, BALANCE_X[0] + 0.05, high[0] + 0.08, right - 0.05, VREFN_PAD, local=False)

    # VREFN drops to its own line under the switch.
    x = BALANCE_X[1] - 0.5
    via1(canvas, x, VREFN_PAD - 0.35)
    canvas.rect(M2, x - 0.15, VREFN_LINE[0], x + 0.15, VREFN_PAD - 0.19, local=False)
    canvas.rect(M2, LEFT, VREFN_LINE[0], x + 0.15, VREFN_LINE[1], local=False)
    canvas.pin(M2, "VREFN", LEFT, VREFN_LINE[0], LEFT + 0.5, VREFN_LINE[1])


def draw_switch(canvas):
    """PMOS with horizontal fingers: strips S, D, S, ... from the bottom; gate bar at the left."""
    left, right = SWITCH_X
    bottom = 4.6
    pitch = STRIP + SWITCH["l"]
    top = bottom + SWITCH["nf"] * pitch + STRIP
    canvas.rect(DIFF, left, bottom, right, top, local=False)
    canvas.rect(PSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125, local=False)

    # strips
    for k in range(SWITCH["nf"] + 1):
        y = bottom + k * pitch + STRIP / 2
        for x in contacts(left, right):
            canvas.square(LICON, x, y, 0.17, local=False)
        for x in contacts(left, right, pitch=0.38):
            canvas.square(MCON, x, y, 0.17, local=False)
        canvas.rect(LI, left + 0.04, y - 0.085, right - 0.04, y + 0.085, local=False)
        canvas.rect(M1, left, y - 0.17, right, y + 0.17, local=False)
        bar = left + 0.35 if k % 2 == 0 else right - 0.35
        canvas.square(VIA1, bar, y, 0.15, local=False)
    canvas.rect(M2, left + 0.18, bottom, left + 0.52, top, local=False)
    canvas.rect(M2, right - 0.52, bottom + pitch, right - 0.18, top, local=False)

    # gates and bar
    bar = (left - 0.6, left - 0.2)
    for k in range(SWITCH["nf"]):
        y = bottom + STRIP + k * pitch
        canvas.rect(POLY, bar[0], y, right + 0.13, y + SWITCH["l"], local=False)
    canvas.rect(POLY, bar[0], bottom + STRIP, bar[1], top - STRIP, local=False)
    x, y = middle(bar), 6.8
    gate_contact(canvas, x, y)
    canvas.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165, local=False)
    canvas.square(MCON, x, y, 0.17, local=False)
    via1(canvas, x, y)
    canvas.rect(M2, LEFT, y - 0.15, x + 0.16, y + 0.15, local=False)
    canvas.pin(M2, "PD", LEFT, y - 0.15, LEFT + 0.5, y + 0.15)

    # VREFP out to the edge, the drain into the REF_P10 strap
    y = 7.7
    canvas.rect(M2, LEFT, y - 0.15, left + 0.5, y + 0.15, local=False)
    canvas.pin(M2, "VREFP", LEFT, y - 0.15, LEFT + 0.5, y + 0.15)
    y = middle(TRACK[1])
    canvas.rect(M2, right - 0.5, y - 0.15, right + 0.75, y + 0.15, local=False)
    via1(canvas, right + 0.6, y)

    # well and its tap
    tap = (LEFT + 0.9, LEFT + 1.24)
    canvas.rect(NWELL, tap[0] - 0.18, bottom - 0.18, right + 0.18, top + 0.18, local=False)
    canvas.rect(TAP, tap[0], bottom, tap[1], top, local=False)
    canvas.rect(NSDM, tap[0] - 0.125, bottom - 0.125, tap[1] + 0.125, top + 0.125, local=False)
    canvas.rect(LI, tap[0], bottom, tap[1], top, local=False)
    for y in contacts(bottom, top, pitch=0.5, margin=0.2):
        canvas.square(LICON, middle(tap), y, 0.17, local=False)
        canvas.square(MCON, middle(tap), y, 0.17, local=False)
    canvas.rect(M1, tap[0], VDDA_RAIL[0] + 0.1, tap[1], top, local=False)


# RAILS
def draw_rails(canvas):
    for name, span in (("VSSA", VSSA_RAIL), ("VDDA", VDDA_RAIL)):
        for layer in (M1, M2):
            canvas.rect(layer, LEFT, span[0], WIDTH, span[1], local=False)
            canvas.pin(layer, name, LEFT, span[0], LEFT + 1.0, span[1])
            canvas.pin(layer, name, WIDTH - 1.0, span[0], WIDTH, span[1])
        for x in contacts(LEFT, WIDTH, size=0.15, pitch=2.0, margin=0.4):
            for y in contacts(*span, size=0.15, pitch=0.4, margin=0.1):
                canvas.square(VIA1, x, y, 0.15, local=False)

    # substrate strip
    y = middle(VSSA_RAIL)
    canvas.rect(TAP, LEFT + 0.3, y - 0.17, WIDTH - 0.3, y + 0.17, local=False)
    canvas.rect(PSDM, LEFT + 0.175, y - 0.295, WIDTH - 0.175, y + 0.295, local=False)
    canvas.rect(LI, LEFT + 0.3, y - 0.17, WIDTH - 0.3, y + 0.17, local=False)
    for x in contacts(LEFT + 0.3, WIDTH - 0.3, pitch=0.5, margin=0.2):
        canvas.square(LICON, x, y, 0.17, local=False)
        canvas.square(MCON, x, y, 0.17, local=False)

    # REF_0 runs back to the left edge for the buffer's common-mode loop.
    canvas.rect(M2, LEFT, REF0_LINE[0], column_centre(0) + 0.15, REF0_LINE[1], local=False)
    canvas.pin(M2, "REF_0", LEFT, REF0_LINE[0], LEFT + 0.5, REF0_LINE[1])


# END DECOUPLING
def capacitor(canvas, x1, x2):
    """capm with its via3 grid and met4 top plate."""
    canvas.rect(CAPM, x1, MIM[0], x2, MIM[1], local=False)
    canvas.rect(M4, x1, MIM[0], x2, MIM[1], local=False)
    for x in contacts(x1, x2, size=0.2, pitch=1.0, margin=0.24):
        for y in contacts(*MIM, size=0.2, pitch=1.0, margin=0.24):
            canvas.square(VIA3, x, y, 0.2, local=False)


def pick_up(canvas, x):
    """VSSA from the rail to a bottom plate, outside its capm."""
    for y in contacts(*VSSA_RAIL, size=0.2, pitch=0.4, margin=0.1):
        via2(canvas, x, y)


def draw_decoupling(canvas):
    plate = (MIM[0] - 0.14, MIM[1] + 0.14)

    # REF_P10 to VSSA, over the left region
    right = -2.4
    left = right - MIM_END
    capacitor(canvas, left, right)
    canvas.rect(M3, left - 0.55, plate[0], right + 0.14, plate[1], local=False)
    pick_up(canvas, left - 0.35)

    # REF_P10 reaches met4 through an island between the plates.
    y = middle(TRACK[1])
    via1(canvas, -0.5, y)
    via2(canvas, -0.5, y)
    canvas.rect(M3, -0.9, y - 0.45, -0.1, y + 0.45, local=False)
    canvas.square(VIA3, -0.5, y, 0.2, local=False)

    # across the ends, on the REF_M10 plate
    start = 1.8
    stop = start + MIM_DECOUPLE
    capacitor(canvas, start, stop)
    canvas.rect(M4, left, MIM[0], stop, MIM[1], local=False)
    canvas.rect(M3, 0.7, plate[0], stop + 0.95, plate[1], local=False)
    y = middle(TRACK[0])
    via1(canvas, 1.2, y)
    via2(canvas, 1.2, y)

    # REF_M10 to VSSA, its top plate back onto the REF_M10 plate
    first = stop + 2.45
    last = first + MIM_END
    capacitor(canvas, first, last)
    canvas.rect(M4, stop + 0.45, MIM[0], last, MIM[1], local=False)
    for y in contacts(*MIM, size=0.2, pitch=1.0, margin=0.24):
        canvas.square(VIA3, stop + 0.65, y, 0.2, local=False)
    canvas.rect(M3, stop + 1.6, plate[0], last + 0.6, plate[1], local=False)
    pick_up(canvas, last + 0.35)


def build():
    cell = gdstk.Cell("penflash_ladder")
    canvas = Canvas(cell)
    draw_straps(canvas, draw_string(canvas))
    draw_taps(canvas)
    draw_balance(canvas)
    draw_switch(canvas)
    draw_rails(canvas)
    draw_decoupling(canvas)
    cell.add(gdstk.rectangle((LEFT, 0), (WIDTH, HEIGHT), layer=235, datatype=4))
    return cell


def main():
    width, height = write(build(), "build/layout/penflash_ladder.gds")
    print(f"build/layout/penflash_ladder.gds: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
