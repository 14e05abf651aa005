#!/usr/bin/env python3
"""Run the logic's RTL on a channel transient's latch outputs, after the transient.

Nothing in the channel reads CODE, OVR or VALID, so the logic need not run inside ngspice: each
input's crossings of half the logic supply, interpolated between the transient's own time points,
are replayed in Icarus in time order, and the RTL's CODE, OVR and VALID come back as waveforms on
the record's time grid (0 V or the logic supply, NaN while unknown). Inside ngspice the bridges to the
logic cut a time step at every crossing and doubled the channel's time points.
"""
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "rtl" / "penflash_logic_replay.vvp"
INPUTS = ["tm8"] + [f"t{level}" for level in range(15)] + ["tp8", "clki", "pd"]
OUTPUTS = ["code0", "code1", "code2", "code3", "ovr", "valid"]


class ReplayError(Exception):
    pass


def crossings(time, values, threshold):
    """Times at which values cross threshold, linearly interpolated, and the level after each."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(values, dtype=float) > threshold
    changes = np.nonzero(high[1:] != high[:-1])[0]
    events = []
    for index in changes:
        before, after = values[index], values[index + 1]
        fraction = (threshold - before) / (after - before)
        events.append((time[index] + fraction * (time[index + 1] - time[index]), int(high[index + 1])))
    return bool(high[0]), events


def input_events(waves, threshold):
    """Every input's starting level at time 0, then all crossings in time order (ns)."""
    if "time" not in waves:
        raise ReplayError("the logic inputs have no time axis")
    time_ns = np.asarray(waves["time"]) * 1e9
    if np.any(np.diff(time_ns) < 0):
        raise ReplayError("the logic inputs' time axis goes backwards")
    start, events = [], []
    for pin, name in enumerate(INPUTS):
        if name not in waves:
            raise ReplayError(f"logic input {name} is missing")
        values = np.asarray(waves[name], dtype=float)
        if np.isnan(values).any():
            raise ReplayError(f"logic input {name} holds NaN")
        level, found = crossings(time_ns, values, threshold)
        start.append((0.0, pin, int(level)))
        events.extend((at, pin, value) for at, value in found)
    events.sort(key=lambda event: event[0])
    return start + events


def write_events(events, path):
    with open(path, "w") as handle:
        for at, pin, value in events:
            handle.write(f"{at:.3f} {pin} {value}\n")


def read_changes(path, events):
    """(time_ns, bits) of each logged change; bits are code0..code3, ovr and valid, NaN where unknown."""
    if not Path(path).exists():
        raise ReplayError(f"{path} is missing: the replay wrote nothing")
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[-1].startswith("end "):
        raise ReplayError(f"{path} has no end line: the replay stopped early")
    fields = lines[-1].split()
    if len(fields) != 3 or not fields[2].isdigit() or int(fields[2]) != events:
        raise ReplayError(f"{path}: the replay applied {fields[2:]} events, not {events}")
    changes = []
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 4 or len(fields[1]) != 4 or len(fields[2]) != 1 or len(fields[3]) != 1:
            raise ReplayError(f"{path}: unparsed line {line!r}")
        bits = [fields[1][3 - bit] for bit in range(4)] + [fields[2], fields[3]]
        if any(bit not in "01xz" for bit in bits):
            raise ReplayError(f"{path}: unparsed line {line!r}")
        changes.append((float(fields[0]), [float(bit) if bit in "01" else np.nan for bit in bits]))
    return changes


def outputs_on(time_s, changes, supply):
    """CODE, OVR and VALID as waveforms on a time grid: each holds its last logged value, NaN before any."""
    time_ns = np.asarray(time_s) * 1e9
    at = np.array([change[0] for change in changes])
    bits = np.array([change[1] for change in changes]).reshape(-1, len(OUTPUTS))
    index = np.searchsorted(at, time_ns, side="right") - 1
    waves = {}
    for column, name in enumerate(OUTPUTS):
        trace = np.full(time_ns.shape, np.nan)
        known = index >= 0
        trace[known] = bits[index[known], column] * supply
        waves[name] = trace
    return waves


def replay(inputs, grid_s, supply, image=IMAGE):
    """CODE, OVR and VALID on grid_s from the logic's input waveforms; the event files live in a scratch folder."""
    image = Path(image)
    if not image.exists():
        raise ReplayError(f"{image} is missing; run make rtl")
    events = input_events(inputs, supply / 2)
    with tempfile.TemporaryDirectory(prefix="penflash_replay_") as scratch:
        events_path, out_path = Path(scratch) / "events.txt", Path(scratch) / "outputs.txt"
        write_events(events, events_path)
        run = subprocess.run(["vvp", "-n", str(image), f"+events={events_path}", f"+out={out_path}"],
                             capture_output=True, text=True)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise ReplayError(f"the logic replay failed (exit {run.returncode}): "
                              f"{(run.stdout + run.stderr).strip()[-300:]}")
        changes = read_changes(out_path, len(events))
    return outputs_on(grid_s, changes, supply)
