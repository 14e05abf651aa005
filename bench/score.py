#!/usr/bin/env python3
"""Score a channel run: codes against the ideal, bubbles, linearity and wake-up."""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

import logic_replay
import stimulus

HERE = Path(__file__).resolve().parent
PERIOD_NS = stimulus.PERIOD_NS
LATENCY_EDGES = 2
CODE_READ_NS = 2.5          # after the rising edge that registers CODE
THERMOMETER_READ_NS = 2.4   # after the strobing edge, before the falling edge
LEVELS = 15
CM_BAND_V = 0.020           # buffer output common mode about R(0) that counts as settled


class ScoreError(Exception):
    pass


# INPUTS

def read_samples(name):
    path = HERE / "stimuli" / f"{name}.csv"
    if not path.exists():
        raise ScoreError(f"{path} is missing; run bench/stimulus.py")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ScoreError(f"{path} holds no samples")
    edges = np.array([float(row["edge_ns"]) for row in rows])
    differential = np.array([float(row["differential_v"]) for row in rows])
    ideal = np.array([int(row["ideal_code"]) for row in rows])
    return edges, differential, ideal


def read_waves(path):
    path = Path(path)
    if not path.exists():
        raise ScoreError(f"{path} is missing: the simulation wrote no waveforms")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ScoreError(f"{path} is garbled: {error}") from error
    if len(names) != data.shape[1] or data.shape[0] < 2:
        raise ScoreError(f"{path} has {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, column] for column, name in enumerate(names)}


def logic_threshold():
    value = os.environ.get("SIGNOFF_VDDD")
    if value is None:
        raise ScoreError("SIGNOFF_VDDD is not set, so the logic threshold is unknown")
    return float(value) / 2


def read_supplies(path):
    """Average current and voltage of each supply source, as the deck wrote them."""
    path = Path(path)
    if not path.exists():
        raise ScoreError(f"{path} is missing: the supply averages were not measured")
    supplies = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise ScoreError(f"{path}: unparsed line {line!r}")
        try:
            supplies[fields[0]] = (float(fields[1]), float(fields[2]))
        except ValueError as error:
            raise ScoreError(f"{path}: unparsed line {line!r}") from error
    missing = {"vdda", "vddd", "vrefp", "vrefn"} - set(supplies)
    if missing:
        raise ScoreError(f"{path} lacks {', '.join(sorted(missing))}")
    return supplies


# SAMPLING

def bits_at(waves, names, times_ns, threshold):
    time_ns = waves["time"] * 1e9
    if times_ns.min() < time_ns[0] or times_ns.max() > time_ns[-1]:
        raise ScoreError("a read time lies outside the simulated window")
    columns = []
    for name in names:
        if name not in waves:
            raise ScoreError(f"waveform {name} is missing")
        values = np.interp(times_ns, time_ns, waves[name])
        if np.isnan(values).any():
            raise ScoreError(f"{name} is unknown at a read time")
        columns.append(values > threshold)
    return np.array(columns, dtype=int).T


def codes_of(waves, edges_ns, threshold):
    times = edges_ns + LATENCY_EDGES * PERIOD_NS + CODE_READ_NS
    bits = bits_at(waves, [f"code{bit}" for bit in range(4)], times, threshold)
    return bits @ (1 << np.arange(4))


def flags_of(waves, edges_ns, threshold):
    """OVR of each sample, read with its CODE."""
    times = edges_ns + LATENCY_EDGES * PERIOD_NS + CODE_READ_NS
    return bits_at(waves, ["ovr"], times, threshold)[:, 0]


def thermometers_of(waves, edges_ns, threshold):
    times = edges_ns + THERMOMETER_READ_NS
    return bits_at(waves, [f"t{level}" for level in range(LEVELS)], times, threshold)


# FIGURES

def is_bubble(word):
    """A word that is not a run of ones from bit 0 followed by zeros."""
    word = np.asarray(word)
    ones = int(word.sum())
    return bool(np.any(word[:ones] == 0))


def count_bubbles(words):
    return sum(is_bubble(word) for word in words)


def count_errors(codes, ideal, tolerance=1):
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape:
        raise ScoreError("codes and ideal codes differ in length")
    return int(np.sum(np.abs(codes - ideal) > tolerance))


def staircase_step(inputs):
    """The step of a rising staircase of equal steps."""
    steps = np.diff(inputs)
    if len(inputs) < 2 or np.any(steps <= 0) or not np.allclose(steps, steps[0], rtol=1e-3):
        raise ScoreError("the ramp is not a rising staircase of equal steps")
    return steps[0]


def transitions(codes, inputs):
    """Input at each code boundary 1..15 of a rising staircase, from the code histogram."""
    codes, inputs = np.asarray(codes), np.asarray(inputs)
    step = staircase_step(inputs)
    edges = []
    for boundary in range(1, 16):
        below = int(np.sum(codes < boundary))
        if below == 0 or below == len(codes):
            raise ScoreError(f"code boundary {boundary} was never crossed")
        edges.append(inputs[0] + (below - 0.5) * step)
    return np.array(edges)


def overrange_transitions(flags, inputs):
    """Inputs at which OVR clears below full scale and sets above it, on a rising staircase."""
    flags, inputs = np.asarray(flags, dtype=bool), np.asarray(inputs, dtype=float)
    step = staircase_step(inputs)
    lower, upper = inputs < 0, inputs > 0
    below = int(np.sum(flags & lower))
    above = int(np.sum(flags & upper))
    if below == 0 or below == np.sum(lower):
        raise ScoreError("OVR does not clear once below full scale inside the ramp")
    if above == 0 or above == np.sum(upper):
        raise ScoreError("OVR does not set once above full scale inside the ramp")
    return inputs[0] + (below - 0.5) * step, inputs[-1] - (above - 0.5) * step


def overrange_errors(low_v, high_v):
    """Each OVR transition less its ideal input, -200 mV and +200 mV, in LSB."""
    edge = stimulus.FULL_SCALE_V / 2
    return (low_v + edge) / stimulus.INPUT_LSB_V, (high_v - edge) / stimulus.INPUT_LSB_V


def linearity(edges):
    """Peak DNL and endpoint INL, in LSB, from the 15 transitions."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != LEVELS:
        raise ScoreError(f"{len(edges)} transitions, expected {LEVELS}")
    lsb = (edges[-1] - edges[0]) / (LEVELS - 1)
    if lsb <= 0:
        raise ScoreError("the transitions do not rise")
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(LEVELS)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def offset_and_gain(edges):
    """Mean shift of the 15 transitions from j x 1 LSB (in LSB), and the endpoint gain error (in %)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != LEVELS:
        raise ScoreError(f"{len(edges)} transitions, expected {LEVELS}")
    ideal = (np.arange(1, LEVELS + 1) - 8) * stimulus.INPUT_LSB_V
    offset = np.mean(edges - ideal) / stimulus.INPUT_LSB_V
    gain = (edges[-1] - edges[0]) / (ideal[-1] - ideal[0]) - 1
    return float(offset), float(gain * 100)


def rising_crossing(swept, output, name):
    """Input at which output crosses zero once on a rising curve, by a cubic through the four nearest
    sweep points, and the output's slope there. A sweep of 25 mV steps then gives the crossing
    within a few microvolts of a 4 mV sweep, at a sixth of the points."""
    swept, output = np.asarray(swept, dtype=float), np.asarray(output, dtype=float)
    if not np.all(np.isfinite(output)):
        raise ScoreError(f"DC output {name} holds a value that is not finite")
    rising = np.flatnonzero((output[:-1] < 0) & (output[1:] >= 0))
    falling = np.flatnonzero((output[:-1] >= 0) & (output[1:] < 0))
    if len(rising) != 1 or len(falling) != 0:
        raise ScoreError(f"{name} does not cross zero once on a rising curve inside the sweep")
    k = rising[0]
    window = slice(max(k - 1, 0), min(k + 3, len(swept)))
    centre = swept[k]
    curve = np.polynomial.Polynomial.fit(swept[window] - centre, output[window], len(swept[window]) - 1).convert()

    # The curve passes through both points beside the crossing, so halving keeps the sign change.
    # Polynomial roots would not do, since a nearly straight curve has a vanishing cubic term.
    low, high = 0.0, swept[k + 1] - centre
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < 0:
            low = middle
        else:
            high = middle
    root = (low + high) / 2
    return float(root + centre), float(curve.deriv()(root))


def swept_input(waves):
    """The swept input of a DC sweep, which must rise over at least four points."""
    if "swept" not in waves:
        raise ScoreError("the DC sweep has no swept input")
    swept = np.asarray(waves["swept"], dtype=float)
    if len(swept) < 4 or np.any(np.diff(swept) <= 0):
        raise ScoreError("the DC sweep does not rise over at least four points")
    return swept


def dc_crossings(waves):
    """Input at which each main level's output difference crosses zero, from the DC sweep."""
    swept = swept_input(waves)
    crossings = []
    for level in range(LEVELS):
        name = f"level{level}"
        if name not in waves:
            raise ScoreError(f"DC output {name} is missing")
        crossings.append(rising_crossing(swept, waves[name], name)[0])
    return np.array(crossings)


def strobe_shift(edges, crossings):
    """Each strobed transition less its DC crossing, in input LSB."""
    edges, crossings = np.asarray(edges, dtype=float), np.asarray(crossings, dtype=float)
    if len(edges) != LEVELS or len(crossings) != LEVELS:
        raise ScoreError(f"{len(edges)} transitions and {len(crossings)} crossings, expected {LEVELS}")
    return (edges - crossings) / stimulus.INPUT_LSB_V


def level_label(index):
    level = index - LEVELS // 2
    return "0" if level == 0 else (f"p{level}" if level > 0 else f"m{-level}")


def power_mw(supplies):
    """Power delivered by the supply and reference sources (a source's branch current is negative when it delivers)."""
    return float(sum(-current * voltage for current, voltage in supplies.values()) * 1e3)


def supply_current_ua(supplies):
    """Current drawn from the supply and reference pins together, each pin counted by magnitude."""
    return float(sum(abs(current) for current, _ in supplies.values()) * 1e6)


def wake_time(codes, ideal, edges_ns, release_ns, tolerance=1, settled=10):
    """Strobe time, after release, of the first sample from which every code is right."""
    wrong = np.abs(np.asarray(codes) - np.asarray(ideal)) > tolerance
    later_wrong = np.flatnonzero(wrong)
    first = 0 if len(later_wrong) == 0 else later_wrong[-1] + 1
    if len(codes) - first < settled:
        raise ScoreError("the codes did not stay right for the last samples of the record")
    return float(edges_ns[first] - release_ns)


def valid_time(waves, release_ns, threshold):
    time_ns = waves["time"] * 1e9
    high = (waves["valid"] > threshold) & (time_ns > release_ns)
    if not np.any(high):
        raise ScoreError("VALID never rose after release")
    return float(time_ns[np.argmax(high)] - release_ns)


def settle_time(waves, release_ns, edges_ns, band=CM_BAND_V):
    """Time after release from which the buffer output common mode lies within band of R(0) at every strobe."""
    for name in ("bufp", "bufn", "ref0"):
        if name not in waves:
            raise ScoreError(f"waveform {name} is missing")
    time_ns = waves["time"] * 1e9
    error = np.abs((waves["bufp"] + waves["bufn"]) / 2 - waves["ref0"])
    strobes = np.asarray(edges_ns, dtype=float)
    strobes = strobes[(strobes >= release_ns) & (strobes <= time_ns[-1])]
    if len(strobes) == 0:
        raise ScoreError("no strobe after release")
    at_strobes = np.interp(strobes, time_ns, error)
    if at_strobes[-1] >= band:
        raise ScoreError("the buffer output common mode never settled after release")
    outside = np.flatnonzero(at_strobes >= band)
    if len(outside) == 0:
        return float(strobes[0] - release_ns)
    last = outside[-1]
    # the band is crossed between the last strobe outside it and the next one
    entry = np.interp(band, [at_strobes[last + 1], at_strobes[last]], [strobes[last + 1], strobes[last]])
    return float(entry - release_ns)


def early_codes(codes, ideal, edges_ns, valid_rise_ns, tolerance=1):
    """Wrong codes that leave the channel while VALID is asserted."""
    out_times = np.asarray(edges_ns) + LATENCY_EDGES * PERIOD_NS + CODE_READ_NS
    shown = out_times > valid_rise_ns
    wrong = np.abs(np.asarray(codes) - np.asarray(ideal)) > tolerance
    return int(np.sum(shown & wrong))


# BENCHES

def logic_outputs(folder, grid_s, threshold):
    """CODE and VALID of the logic's RTL, replayed on the latch outputs that the deck wrote to logic.dat."""
    try:
        return logic_replay.replay(read_waves(Path(folder) / "logic.dat"), grid_s, 2 * threshold)
    except logic_replay.ReplayError as error:
        raise ScoreError(str(error)) from error


def channel_waves(waves_path, threshold):
    """A channel run's waveforms with the logic's CODE and VALID replayed beside them."""
    waves = read_waves(waves_path)
    waves.update(logic_outputs(Path(waves_path).parent, waves["time"], threshold))
    return waves


def score(name, waves_path, table=False):
    folder = Path(waves_path).parent
    if name == "pd":
        return {"ipd_ua": round(supply_current_ua(read_supplies(folder / "supplies.txt")), 4)}
    edges, differential, ideal = read_samples(name)
    threshold = logic_threshold()
    waves = channel_waves(waves_path, threshold)
    codes = codes_of(waves, edges, threshold)
    flags = flags_of(waves, edges, threshold) if table or name in ("record", "ramp") else None
    figures = {}
    if table:
        print("sample  differential_mV  ideal  code  ovr")
        for index, (value, expected, code, flag) in enumerate(zip(differential, ideal, codes, flags)):
            mark = "" if abs(code - expected) <= 1 else "  error"
            print(f"{index:6d}  {value * 1e3:15.2f}  {expected:5d}  {code:4d}  {flag:3d}{mark}")
    if name == "record":
        words = thermometers_of(waves, edges, threshold)
        figures["errors"] = count_errors(codes, ideal)
        figures["bubbles"] = count_bubbles(words)
        figures["ovr_count"] = int(np.sum(flags))
        figures["power_mw"] = round(power_mw(read_supplies(folder / "supplies.txt")), 3)
    elif name == "ramp":
        edges_v = transitions(codes, differential)
        dnl, inl = linearity(edges_v)
        offset, gain = offset_and_gain(edges_v)
        figures["dnl_lsb"] = round(dnl, 4)
        figures["inl_lsb"] = round(inl, 4)
        figures["offset_lsb"] = round(offset, 4)
        figures["gain_error_pct"] = round(gain, 3)
        crossings = dc_crossings(read_waves(folder / "dc.dat"))
        shifts = strobe_shift(edges_v, crossings)
        for index, shift in enumerate(shifts):
            figures[f"shift_{level_label(index)}_lsb"] = round(float(shift), 4)
        figures["kickback_lsb"] = round(float(np.max(np.abs(shifts))), 4)
        low, high = overrange_errors(*overrange_transitions(flags, differential))
        figures["ovr_low_lsb"] = round(float(low), 4)
        figures["ovr_high_lsb"] = round(float(high), 4)
        figures["ovr_error_lsb"] = round(float(max(abs(low), abs(high))), 4)
    elif name == "wake":
        release = stimulus.records()["wake"][2]
        rise = valid_time(waves, release, threshold)
        figures["wake_ns"] = round(wake_time(codes, ideal, edges, release), 2)
        figures["valid_ns"] = round(rise, 2)
        figures["early_codes"] = early_codes(codes, ideal, edges, release + rise)
    elif name == "settle":
        release = stimulus.records()["settle"][2]
        figures["cm_settle_ns"] = round(settle_time(waves, release, edges), 2)
    else:
        raise ScoreError(f"no score for a record named {name}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="bench: record, ramp, wake, settle or pd")
    parser.add_argument("--waves", default=None, help="waveform file (default: $SIGNOFF_DIR/channel.dat)")
    parser.add_argument("--table", action="store_true", help="print every code against the ideal")
    arguments = parser.parse_args()
    waves = arguments.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "channel.dat"
    try:
        figures = score(arguments.record, waves, arguments.table)
    except ScoreError as error:
        print(f"score failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
