#!/usr/bin/env python3
"""Picture of the drawn preamplifier array."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from drawing import ORDER, column_centre, level_name

# LAYER COLOURS
STYLE = [
    ((65, 20), "tab:green", 0.5),
    ((65, 44), "olive", 0.5),
    ((66, 20), "tab:red", 0.6),
    ((66, 13), "darkred", 0.3),
    ((67, 20), "tab:purple", 0.35),
    ((68, 20), "tab:blue", 0.35),
    ((69, 20), "tab:orange", 0.45),
    ((70, 20), "tab:cyan", 0.35),
    ((71, 20), "tab:gray", 0.15),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/penflash_array.gds")
    parser.add_argument("--output", default="doc/array_layout.png")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="draw only this part, in um")
    parser.add_argument("--dpi", type=int, default=110)
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    (x1, y1), (x2, y2) = top.bounding_box()
    if arguments.window:
        x1, y1, x2, y2 = arguments.window

    width = 16 if not arguments.window else 12
    figure, axes = plt.subplots(figsize=(width, width * (y2 - y1) / (x2 - x1) + 0.6))
    for layer, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for level in ORDER:
        x = column_centre(level)
        if x1 <= x <= x2:
            axes.text(x, y2 + 0.5, level_name(level), ha="center", va="bottom", fontsize=8)
    if arguments.window:
        for label in top.labels:
            x, y = label.origin
            if x1 <= x <= x2 and y1 <= y <= y2:
                axes.text(x, y, label.text, fontsize=7)
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=arguments.dpi)


if __name__ == "__main__":
    main()
