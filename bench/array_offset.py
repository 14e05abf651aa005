#!/usr/bin/env python3
"""Averaged offset, gain and output level of the preamplifier array from its DC sweep."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from score import ScoreError, read_waves

LEVELS = range(-7, 8)
ALL_LEVELS = range(-10, 11)


def level_name(level):
    return "0" if level == 0 else (f"p{level}" if level > 0 else f"m{-level}")


def crossing(sweep, output):
    """Input at the one rising zero crossing of a level's output, and the slope there."""
    sweep, output = np.asarray(sweep), np.asarray(output)
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    falling = np.flatnonzero((output[:-1] >= 0) & (output[1:] < 0))
    if len(rising) != 1 or len(falling) != 0:
        raise ScoreError(f"{len(rising)} rising and {len(falling)} falling crossings, expected one rising")
    index = rising[0]
    slope = (output[index + 1] - output[index]) / (sweep[index + 1] - sweep[index])
    return float(sweep[index] - output[index] / slope), float(slope)


def sweep_of(waves):
    sweep = waves.get("v-sweep", waves.get("diff"))
    if sweep is None:
        raise ScoreError("the sweep variable is missing")
    return sweep


def level_column(waves, kind, level):
    name = f"{kind}_{level_name(level)}"
    if name not in waves:
        raise ScoreError(f"level {level} has no {kind} in the sweep")
    return waves[name]


def level_offsets(waves):
    """Offset of each main level against its own ladder threshold, and the gain at its crossing."""
    sweep = sweep_of(waves)
    offsets, gains = [], []
    for level in LEVELS:
        cross, slope = crossing(sweep, level_column(waves, "out", level))
        threshold = float(np.interp(cross, sweep, level_column(waves, "threshold", level)))
        offsets.append(cross - threshold)
        gains.append(slope)
    return np.array(offsets), np.array(gains)


def output_levels(waves):
    """Output common mode of each main level at its own crossing, the level the latch sees."""
    sweep = sweep_of(waves)
    levels = []
    for level in LEVELS:
        cross, _ = crossing(sweep, level_column(waves, "out", level))
        levels.append(float(np.interp(cross, sweep, level_column(waves, "cm", level))))
    return np.array(levels)


def tail_margin(tails):
    """Least drain voltage of any tail over the sweep, less the tails' saturation voltage."""
    if "tail_vdsat_v" not in tails:
        raise ScoreError("the tails' saturation voltage is missing")
    lowest = []
    for level in ALL_LEVELS:
        for side in ("a", "b"):
            name = f"tail{side}_{level_name(level)}"
            if name not in tails:
                raise ScoreError(f"tail {name} is missing from the sweep")
            lowest.append(np.min(tails[name]))
    vdsat = float(np.median(tails["tail_vdsat_v"]))
    if not 0 < vdsat < 1:
        raise ScoreError(f"a saturation voltage of {vdsat} V is not a device's")
    return float(min(lowest) - vdsat)


# OUTPUT CAPACITANCE
def net_capacitance(text):
    """Total capacitance on every net of an extracted netlist, in farads, by upper-case net name."""
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    totals = {}
    found = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ScoreError(f"unparsed capacitor line {line.strip()!r}")
        value = words[3].lower()
        try:
            farads = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
        except ValueError as error:
            raise ScoreError(f"capacitor {words[0]} has a garbled value {words[3]}") from error
        found += 1
        for net in words[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + farads
    if not found:
        raise ScoreError("the netlist holds no capacitors, so it is not an extraction")
    return totals


def output_imbalance(totals):
    """OUTP less OUTN capacitance of every level, in farads."""
    imbalance = {}
    for level in ALL_LEVELS:
        name = level_name(level).upper()
        plus, minus = totals.get(f"OP_{name}"), totals.get(f"ON_{name}")
        if plus is None or minus is None:
            raise ScoreError(f"level {level} has no output capacitance in the netlist")
        imbalance[level] = plus - minus
    return imbalance


def print_capacitance(path):
    path = Path(path)
    if not path.is_file():
        raise ScoreError(f"the netlist {path} is missing")
    imbalance = output_imbalance(net_capacitance(path.read_text()))
    for level, value in imbalance.items():
        print(f"level {level:+d}: OUTP - OUTN {value * 1e15:+.3f} fF")
    worst = max(imbalance, key=lambda level: abs(imbalance[level]))
    print(f"imbalance_ff = {abs(imbalance[worst]) * 1e15:.4f}")
    print(f"imbalance_level = {worst}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default=None, help="sweep file (default: $SIGNOFF_DIR/offset.dat)")
    parser.add_argument("--levels", action="store_true", help="print each level's offset")
    parser.add_argument("--capacitance", nargs="?", const="", default=None, metavar="NETLIST",
                        help="print OUTP - OUTN capacitance a level from an extracted netlist "
                             "(default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()
    if arguments.capacitance is not None:
        try:
            print_capacitance(arguments.capacitance or os.environ.get("SIGNOFF_NETLIST", ""))
        except ScoreError as error:
            print(f"array_offset failed: {error}", file=sys.stderr)
            return 1
        return 0
    path = arguments.sweep or Path(os.environ.get("SIGNOFF_DIR", ".")) / "offset.dat"
    try:
        waves = read_waves(path)
        offsets, gains = level_offsets(waves)
        common = output_levels(waves)
        margin = tail_margin(read_waves(Path(path).with_name("tails.dat")))
    except ScoreError as error:
        print(f"array_offset failed: {error}", file=sys.stderr)
        return 1
    if arguments.levels:
        for level, offset, gain, cm in zip(LEVELS, offsets, gains, common):
            print(f"level {level:+d}: offset {offset * 1e3:+.2f} mV, gain {gain:.3f}, output level {cm:.3f} V")
    print(f"offset_rms_mv = {np.sqrt(np.mean(offsets ** 2)) * 1e3:.4f}")
    print(f"offset_mean_mv = {np.mean(offsets) * 1e3:.4f}")
    print(f"gain = {np.min(gains):.4f}")
    print(f"gain_mean = {np.mean(gains):.4f}")
    print(f"output_level_min_v = {np.min(common):.4f}")
    print(f"output_level_max_v = {np.max(common):.4f}")
    print(f"tail_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
