#!/usr/bin/env python3
"""Comparator core of PENFLASH: the ladder, the preamplifier array and the latch row abutted in one column order."""
from pathlib import Path

import gdstk

from drawing import snap, write

BUILD = Path("build/layout")
STACK = ["penflash_ladder", "penflash_array", "penflash_latch_row"]   # bottom to top
PORTS = (["VREFP", "VREFN", "PD", "INP", "INN", "NBIAS", "REF_0", "CLK", "CLKI", "VDDA", "VSSA", "VDDD", "VSSD"]
         + ["Q_" + ("0" if level == 0 else (f"P{level}" if level > 0 else f"M{-level}")) for level in range(-8, 9)])


def block(name):
    path = BUILD / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path} is missing: draw the block first")
    library = gdstk.read_gds(path)
    tops = [cell for cell in library.top_level() if cell.name == name]
    if len(tops) != 1:
        raise SystemExit(f"{path} has no single top cell named {name}")
    return tops[0]


def main():
    core = gdstk.Cell("penflash_core")
    cells = {}
    y = 0.0
    for name in STACK:
        cell = block(name)
        (_, bottom), (_, top) = cell.bounding_box()
        # Each block's crossing wires end on its edges, so its bounding box is its outline in y.
        offset = y - bottom
        core.add(gdstk.Reference(cell, (0.0, offset)))

        # The core's ports are labelled again in its top cell, each on a small square of its
        # own metal inside the block's pin.
        for label in cell.labels:
            if label.text not in PORTS:
                continue
            x, label_y = label.origin[0], label.origin[1] + offset
            core.add(gdstk.Label(label.text, (x, label_y), layer=label.layer, texttype=label.texttype))
            metal = (label.layer, 20)
            core.add(gdstk.rectangle((snap(x - 0.07), snap(label_y - 0.07)), (snap(x + 0.07), snap(label_y + 0.07)),
                                     layer=metal[0], datatype=metal[1]))
        for dependency in [cell] + cell.dependencies(True):
            if dependency.name in cells and cells[dependency.name] is not dependency:
                raise SystemExit(f"cell name {dependency.name} is used by two blocks")
            cells[dependency.name] = dependency
        y += top - bottom
    width, height = write(core, BUILD / "penflash_core.gds")
    print(f"{BUILD / 'penflash_core.gds'}: {width:.2f} x {height:.2f} um, {width * height:,.0f} um^2")


if __name__ == "__main__":
    main()
