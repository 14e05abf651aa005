#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist for simulation.

Magic writes every finger of a drawn transistor as its own device, so the extracted array has 392
transistors where its schematic has 126, and each costs an evaluation at every iteration of every
channel bench. Fingers of one model, length and finger width whose gate, bulk and pair of
diffusion nets agree are one device with nf fingers: its width is their sum, and its drain and
source areas and perimeters are the sums of each finger's on that side, so every junction keeps
its area. A transistor whose four terminals share one net carries no current and no charge, and is
left out. Capacitors, resistors and every other line pass through unchanged.

    python3 layout/reduce_fingers.py EXTRACTED.spice REDUCED.spice
"""
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class ReduceError(Exception):
    pass


def parameters(fields, line):
    values = {}
    for field in fields:
        if "=" not in field:
            raise ReduceError(f"unparsed parameter {field!r} in {line!r}")
        key, value = field.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise ReduceError(f"unparsed value {field!r} in {line!r}") from error
    for key in ("w", "l"):
        if key not in values:
            raise ReduceError(f"transistor without {key}: {line!r}")
    unread = set(values) - {"w", "l", "nf", "ad", "as", "pd", "ps"}
    if unread:
        raise ReduceError(f"parameter {', '.join(sorted(unread))} is not merged: {line!r}")
    return values


def number(value):
    return f"{value:.6g}"


def reduce_lines(lines):
    """Reduced netlist lines, and the counts of fingers read, devices written and dummies left out."""
    if any(line.startswith("+") for line in lines):
        raise ReduceError("continuation lines are not read; the extraction writes one device a line")
    out, groups, order = [], {}, []
    fingers = dropped = 0
    body = False
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            body = True
        elif line.lower().startswith(".ends"):
            for key in order:
                out.append(merged(key, groups[key]))
            groups, order, body = {}, [], False
        if not (body and fields and fields[0][0] in "Xx" and len(fields) >= 6 and TRANSISTOR.match(fields[5])):
            out.append(line)
            continue
        fingers += 1
        drain, gate, source, bulk, model = fields[1:6]
        values = parameters(fields[6:], line)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, values["l"], values["w"] / values.get("nf", 1), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((fields[0], drain, source, values))
    if body:
        raise ReduceError("the netlist ends inside a subcircuit")
    devices = sum(1 for line in out if line.split() and line.split()[0][0] in "Xx"
                  and len(line.split()) >= 6 and TRANSISTOR.match(line.split()[5]))
    return out, fingers, devices, dropped


def merged(key, members):
    model, length, _, gate, bulk, _ = key
    name, drain, source, _ = members[0]
    totals = {"w": 0.0, "nf": 0.0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    for _, finger_drain, _, values in members:
        totals["w"] += values["w"]
        totals["nf"] += values.get("nf", 1)
        # a finger written the other way round brings its source side to the drain
        sides = ("ad", "pd", "as", "ps") if finger_drain == drain else ("as", "ps", "ad", "pd")
        for target, side in zip(("ad", "pd", "as", "ps"), sides):
            totals[target] += values.get(side, 0.0)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={number(totals['w'])} l={number(length)}"
            f" nf={int(round(totals['nf']))} ad={number(totals['ad'])} as={number(totals['as'])}"
            f" pd={number(totals['pd'])} ps={number(totals['ps'])}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.exists():
        print(f"reduce_fingers: {source} is missing; run signoff extract first", file=sys.stderr)
        return 1
    text = source.read_text()
    if "extracted by Magic" not in text.split("\n", 1)[0]:
        print(f"reduce_fingers: {source} does not open as Magic's extraction; run signoff extract layout/extract.toml",
              file=sys.stderr)
        return 1
    try:
        lines, fingers, devices, dropped = reduce_lines(text.splitlines())
    except ReduceError as error:
        print(f"reduce_fingers: {source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"reduce_fingers: {source} holds no transistor", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by layout/reduce_fingers.py from {source.name}: {fingers} fingers, " \
             f"{devices} devices, {dropped} shorted dummies left out\n"
    target.write_text(header + "\n".join(lines) + "\n")
    print(header[2:].strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
