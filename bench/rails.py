#!/usr/bin/env python3
"""Tail currents and level gains of the preamplifiers on the drawn rail resistance."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from array_offset import ALL_LEVELS, crossing, level_column, level_name, level_offsets, sweep_of
from score import ScoreError, read_waves

LEVELS = range(-7, 8)
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "rails.sp"


def tail_currents(waves, at):
    """Every level's tail current at one input, in amperes."""
    sweep = sweep_of(waves)
    currents = []
    for level in ALL_LEVELS:
        name = f"tail_{level_name(level)}"
        if name not in waves:
            raise ScoreError(f"the tail current of level {level} is missing")
        currents.append(float(np.interp(at, sweep, waves[name])))
    currents = np.array(currents)
    if not np.all(currents > 0):
        raise ScoreError("a tail current is not positive, so the rail sources are reversed or open")
    return currents


def tail_ratio(waves):
    """Least tail current along the row over the largest, the worst over the main thresholds."""
    sweep = sweep_of(waves)
    ratios, lowest, highest = [], [], []
    for level in LEVELS:
        at, _ = crossing(sweep, level_column(waves, "out", level))
        currents = tail_currents(waves, at)
        ratios.append(currents.min() / currents.max())
        lowest.append(currents.min())
        highest.append(currents.max())
    return float(min(ratios)), float(min(lowest)), float(max(highest))


# SIMULATION
# The deck builds its own row from schematic preamplifiers. The extracted array is included beside
# them but never instantiated, since its single VSSA cannot carry a rail a column.
def compose(header, netlist, folder):
    lines = DECK.read_text().splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".lib", ".param"):
            continue
        if keyword == ".include" and not words[1].startswith("/"):
            line = f'.include "{ROOT / words[1]}"'
        out.append(line)
    path = Path(folder) / DECK.name
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ScoreError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set, so the corner is unknown")
    deck = compose(header, netlist, folder)
    log = Path(folder) / "rails.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ScoreError(f"{deck.name} failed ({errors[0] if errors else result.returncode}); see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default=None, help="sweep file (default: $SIGNOFF_DIR/rails.dat)")
    parser.add_argument("--simulate", action="store_true", help="run bench/rails.sp in $SIGNOFF_DIR first")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = arguments.sweep or folder / "rails.dat"
    try:
        if arguments.simulate:
            simulate(folder)
        waves = read_waves(path)
        _, gains = level_offsets(waves)
        ratio, lowest, highest = tail_ratio(waves)
    except ScoreError as error:
        print(f"rails failed: {error}", file=sys.stderr)
        return 1
    print(f"tail_ratio = {ratio:.4f}")
    print(f"tail_min_ua = {lowest * 1e6:.3f}")
    print(f"tail_max_ua = {highest * 1e6:.3f}")
    print(f"gain_min = {np.min(gains):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
