#!/usr/bin/env python3
"""Averaged offset of the preamplifier array from its DC sweep."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

import score

LEVELS = range(-7, 8)


OffsetError = score.ScoreError


def level_name(level):
    return "0" if level == 0 else (f"p{level}" if level > 0 else f"m{-level}")


def read_sweep(path):
    return score.read_waves(path)


def crossing(sweep, output):
    """Input at the one rising zero crossing of a level's output, and the slope there."""
    sweep, output = np.asarray(sweep), np.asarray(output)
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    falling = np.flatnonzero((output[:-1] >= 0) & (output[1:] < 0))
    if len(rising) != 1 or len(falling) != 0:
        raise OffsetError(f"{len(rising)} rising and {len(falling)} falling crossings, expected one rising")
    index = rising[0]
    slope = (output[index + 1] - output[index]) / (sweep[index + 1] - sweep[index])
    return float(sweep[index] - output[index] / slope), float(slope)


def level_offsets(waves):
    """Offset of each main level against its own ladder threshold, and the gain at its crossing."""
    sweep = waves.get("v-sweep", waves.get("diff"))
    if sweep is None:
        raise OffsetError("the sweep variable is missing")
    offsets, gains = [], []
    for level in LEVELS:
        name = level_name(level)
        if f"out_{name}" not in waves or f"threshold_{name}" not in waves:
            raise OffsetError(f"level {level} is missing from the sweep")
        cross, slope = crossing(sweep, waves[f"out_{name}"])
        threshold = float(np.interp(cross, sweep, waves[f"threshold_{name}"]))
        offsets.append(cross - threshold)
        gains.append(slope)
    return np.array(offsets), np.array(gains)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default=None, help="sweep file (default: $SIGNOFF_DIR/offset.dat)")
    parser.add_argument("--levels", action="store_true", help="print each level's offset")
    arguments = parser.parse_args()
    path = arguments.sweep or Path(os.environ.get("SIGNOFF_DIR", ".")) / "offset.dat"
    try:
        offsets, gains = level_offsets(read_sweep(path))
    except OffsetError as error:
        print(f"array_offset failed: {error}", file=sys.stderr)
        return 1
    if arguments.levels:
        for level, offset, gain in zip(LEVELS, offsets, gains):
            print(f"level {level:+d}: offset {offset * 1e3:+.2f} mV, gain {gain:.3f}")
    print(f"offset_rms_mv = {np.sqrt(np.mean(offsets ** 2)) * 1e3:.4f}")
    print(f"offset_mean_mv = {np.mean(offsets) * 1e3:.4f}")
    print(f"gain = {np.mean(gains):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
