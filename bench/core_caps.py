#!/usr/bin/env python3
"""OUTP less OUTN wire capacitance of every level, read from the extracted core."""
import os
import re
import sys
from pathlib import Path

LEVELS = range(-10, 11)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpna]?)f?$", re.IGNORECASE)


class CapacitanceError(Exception):
    pass


def level_name(level):
    return "0" if level == 0 else (f"p{level}" if level > 0 else f"m{-level}")


def farads(text):
    match = VALUE.match(text)
    if match is None:
        raise CapacitanceError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_totals(lines):
    """Sum of every capacitor on each net, in farads, with net names in lower case."""
    totals = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Cc" or fields[0].startswith("*"):
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"unparsed capacitor line {line.strip()!r}")
        value = farads(fields[3])
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise CapacitanceError("the netlist holds no capacitor")
    return totals


def imbalances(totals):
    """OUTP less OUTN capacitance of each level, in fF."""
    figures = {}
    for level in LEVELS:
        nets = [f"op_{level_name(level)}", f"on_{level_name(level)}"]
        missing = [net for net in nets if net not in totals]
        if missing:
            raise CapacitanceError(f"net {', '.join(missing)} has no capacitance in the extracted netlist")
        figures[level] = (totals[nets[0]] - totals[nets[1]]) * 1e15
    return figures


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).exists():
        print(f"core_caps: extracted netlist {path!r} is missing", file=sys.stderr)
        return 1
    try:
        figures = imbalances(net_totals(Path(path).read_text().splitlines()))
    except CapacitanceError as error:
        print(f"core_caps: {error}", file=sys.stderr)
        return 1
    for level, value in figures.items():
        print(f"imbalance_{level_name(level)}_ff = {value:.4f}")
    print(f"imbalance_ff = {max(abs(value) for value in figures.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
