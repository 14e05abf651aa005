"""Layers, the core's column grid and drawing helpers shared by the PENFLASH layout scripts."""
import gdstk

# LAYERS
DIFF, TAP, NWELL, NSDM, PSDM = (65, 20), (65, 44), (64, 20), (93, 44), (94, 20)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
POLYRES, RPM = (66, 13), (86, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20))
CAPM = (89, 44)
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}
TEXT = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# CORE GRID
# Ladder, array and latch row share one column a level, in this order, so that consecutive
# levels and the two ends are at most two columns apart. Every block puts column k at
# x = EDGE + k * PITCH in its own coordinates, with an end column of width EDGE at each side.
ORDER = [level for k in range(10, 0, -1) for level in (-k, k)] + [0]
PITCH = 12.0
EDGE = 6.0
WIDTH = 2 * EDGE + PITCH * len(ORDER)

# Nets that cross a block boundary do so on met2, at these offsets from their column's centre.
# Every other shape stays CLEARANCE inside the block's top and bottom edges.
OUT_OFFSET = {"P": -1.5, "N": 1.5}   # array top edge to latch row bottom edge
REF_OFFSET = 0.0                     # ladder top edge to array bottom edge
CROSSING_WIDTH = 0.3
CLEARANCE = 0.5


def column_left(level):
    return EDGE + PITCH * ORDER.index(level)


def column_centre(level):
    return column_left(level) + PITCH / 2


def level_name(level):
    return "0" if level == 0 else (f"P{level}" if level > 0 else f"M{-level}")


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Rectangles in one cell, placed through a local origin and an optional mirror about a width."""

    def __init__(self, cell, width=PITCH):
        self.cell = cell
        self.width = width
        self.x0 = 0.0
        self.mirror = False

    def place(self, x0, mirror):
        self.x0, self.mirror = x0, mirror

    def x(self, local):
        return self.x0 + (self.width - local if self.mirror else local)

    def rect(self, layer, x1, y1, x2, y2, local=True):
        if local:
            x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size, local=True):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, local)

    def label(self, layer, text, x, y, size=0.14):
        """A port label with a pin shape of the given size, in absolute coordinates."""
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.square(PIN[layer], x, y, size, local=False)

    def pin(self, layer, text, x1, y1, x2, y2):
        """A port on a whole rectangle, as a block edge pin wants."""
        self.rect(PIN[layer], x1, y1, x2, y2, local=False)
        self.cell.add(gdstk.Label(text, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def contacts(start, stop, size=0.17, pitch=0.34, margin=0.12):
    """Centres of a row of cuts between start and stop."""
    count = max(1, int((stop - start - 2 * margin - size) // pitch) + 1)
    span = (count - 1) * pitch
    middle = (start + stop) / 2
    return [middle - span / 2 + k * pitch for k in range(count)]


def gate_contact(canvas, x, y):
    canvas.square(LICON, x, y, 0.17)
    canvas.square(NPC, x, y, 0.37)


def via_stack(canvas, x, y):
    """li to met2 at one point."""
    canvas.square(MCON, x, y, 0.17)
    canvas.square(M1, x, y, 0.32)
    canvas.square(VIA1, x, y, 0.15)


def draw_resistor(canvas, x, bottom, width, length):
    """A vertical res_high_po with its poly marker, implants and 2 um end contacts; returns its top."""
    top = bottom + length + 4.16
    half = width / 2
    canvas.rect(POLY, x - half, bottom, x + half, top)
    canvas.rect(POLYRES, x - half, bottom + 2.08, x + half, top - 2.08)
    canvas.rect(RPM, x - half - 0.2, bottom - 0.2, x + half + 0.2, top + 0.2)
    canvas.rect(PSDM, x - half - 0.11, bottom - 0.11, x + half + 0.11, top + 0.11)
    canvas.rect(NPC, x - half - 0.095, bottom - 0.095, x + half + 0.095, top + 0.095)
    columns = max(1, int((width - 0.2 + 0.19) // 0.36))
    xs = [x + (k - (columns - 1) / 2) * 0.36 for k in range(columns)]
    # One slot a contact column, as many as the kit's model counts for this width.
    for end, sign in ((bottom, 1), (top, -1)):
        for cx in xs:
            canvas.rect(LICON, cx - 0.095, end + sign * 0.08, cx + 0.095, end + sign * 2.08)
        canvas.rect(LI, x - half, end, x + half, end + sign * 2.16)
        canvas.rect(M1, x - half + 0.05, end + sign * 0.03, x + half - 0.05, end + sign * 2.135)
        for row in range(6):
            for cx in xs:
                canvas.square(MCON, cx, end + sign * (0.18 + 0.36 * row), 0.17)
    return top


def write(cell, path):
    """One-cell library in um, written to path; returns the cell's width and height."""
    from pathlib import Path

    library = gdstk.Library("penflash", unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    output = Path(path)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x1, y1), (x2, y2) = cell.bounding_box()
    return x2 - x1, y2 - y1
