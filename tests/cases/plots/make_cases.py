#!/usr/bin/env python3
"""Write the short run folders that tests/test_plots.py draws from."""
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "bench"))
import array_offset  # noqa: E402
import score  # noqa: E402
import stimulus  # noqa: E402

SPEC = HERE / "penflash" / "spec"
VDDD = 1.8
LSB = stimulus.INPUT_LSB_V


# FILES

def run_files(folder, bench):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(
        f"* The cells of bench {bench}\n* penflash_array, extracted by Magic\n"
        ".subckt penflash_array INP INN\n.ends\n")
    (folder / "run.sp").write_text(
        f"* run at tt, 1.8 V, 25 C\n.param vdd=1.8\n.param vddd={VDDD}\n.include cells.spice\n.end\n")
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")


def write_columns(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.7g}" for value in row))
    path.write_text("\n".join(lines) + "\n")


LATCHES = ["tm8"] + [f"t{level}" for level in range(score.LEVELS)] + ["tp8"]
DECIDE_NS = 0.6        # a latch word settles this long after its strobing edge
STEP_NS = 0.01         # rise and fall of every logic input in logic.dat


def word_waves(edges_ns, ones, before):
    """Times (ns) and ones count (0 to 17) of the latch word: each sample's word from its decision to
    the next one's."""
    times, values = [0.0], [before]
    for edge, count in zip(edges_ns, ones):
        times.append(edge + DECIDE_NS)
        values.append(count)
    return np.array(times), np.array(values)


def held(times_ns, change_ns, values):
    """A step function that takes values[i] from change_ns[i] on, sampled at times_ns."""
    return np.asarray(values)[np.searchsorted(change_ns, times_ns, side="right") - 1]


def logic_columns(edges_ns, ones, before, stop_ns, release_ns=None):
    """The latch outputs, the internal clock and PD as the deck writes them for the logic's replay.

    The internal clock runs from the first lead-in edge, low while PD is high; each word settles
    DECIDE_NS after its strobe. Every change is a STEP_NS ramp, so the replay finds it at its middle.
    """
    change, word = word_waves(edges_ns, ones, before)
    rises = stimulus.FIRST_EDGE_NS + score.PERIOD_NS * np.arange(int(stop_ns // score.PERIOD_NS) + 1)
    rises = rises[(rises < stop_ns) & (rises > (release_ns or -1.0))]
    corners = np.concatenate([change, rises, rises + score.PERIOD_NS / 2, [release_ns or 0.0]])
    times = np.unique(np.concatenate([[0.0, stop_ns], corners, corners + STEP_NS]))
    times = times[times <= stop_ns]
    # each step function is evaluated half a step earlier, so a change at t ramps from t to t + STEP_NS
    late = times - STEP_NS / 2
    clock_edges = np.sort(np.concatenate([rises, rises + score.PERIOD_NS / 2]))
    clock_levels = np.tile([VDDD, 0.0], len(rises))
    columns = {"time": times * 1e-9}
    ones_at = held(late, change, word)
    for position, name in enumerate(LATCHES):
        columns[name] = np.where(ones_at > position, VDDD, 0.0)
    columns["clki"] = held(late, np.concatenate([[-1.0], clock_edges]), np.concatenate([[0.0], clock_levels]))
    pd = np.zeros(len(times)) if release_ns is None else np.where(late < release_ns, VDDD, 0.0)
    columns["pd"] = pd
    return columns


def channel_columns(times_ns, change_ns, word, extra=None):
    """The latch outputs of levels -7 to +7 as the deck writes them in channel.dat, on its own time grid."""
    codes = np.clip(held(times_ns, change_ns, word) - 1, 0, 15)
    columns = {"time": times_ns * 1e-9}
    for level in range(score.LEVELS):
        columns[f"t{level}"] = np.where(codes > level, VDDD, 0.0)
    columns.update(extra or {})
    return columns


def write_run(folder, edges, ones, before, release_ns=None, extra_times=None, extra=None):
    stop = edges[-1] + 3 * score.PERIOD_NS
    logic = logic_columns(edges, ones, before, stop, release_ns)
    write_columns(folder / "logic.dat", logic)
    change, word = word_waves(edges, ones, before)
    times = extra_times if extra_times is not None else np.arange(0.0, stop + 0.01, 0.5)
    write_columns(folder / "channel.dat", channel_columns(times, change, word, extra))


# RUNS

def record():
    folder = SPEC / "record" / "tt"
    run_files(folder, "record")
    edges, _, ideal = score.read_samples("record")
    codes = np.clip(ideal - (np.arange(len(ideal)) % 5 == 0), 0, 15)
    write_run(folder, edges, codes + 1, 9)


def ramp():
    edges, differential, _ = score.read_samples("ramp")
    shifts = {1: np.zeros(15), 2: np.array([4, -3, 0, 6, -2, 0, 0, 3, -5, 0, 2, 0, -4, 1, 0]) * 1e-3}
    for sample, shift in shifts.items():
        folder = SPEC / "ramp" / f"tt_sample_{sample}"
        run_files(folder, "ramp")
        thresholds = (np.arange(17) - 8) * LSB + np.concatenate([[0.0], shift, [0.0]])
        ones = np.sum(differential[:, None] >= thresholds[None, :], axis=1)
        write_run(folder, edges, ones, 9, extra_times=np.arange(0.0, edges[-1] + 3 * score.PERIOD_NS + 0.01, 2.5))


def model():
    folder = SPEC / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    count, cycles = 256, 127
    rng = np.random.default_rng(3)
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    levels = 0.95 * 8 * np.sin(phase) + rng.normal(0, 0.3, count)
    codes = np.clip(np.floor(levels) + 8, 0, 15)
    power = 2 * np.abs(np.fft.rfft(codes - 7.5) / count) ** 2
    power[[0, -1]] /= 2
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (8 ** 2 / 2))
    lines = ["bin,frequency_fs,power_dbfs"]
    lines += [f"{index},{index / count:.8f},{value:.3f}" for index, value in enumerate(dbfs)]
    (folder / "spectrum.csv").write_text("\n".join(lines) + "\n")

    others = np.delete(power, [0, cycles])
    sndr = 10 * np.log10(power[cycles] / np.sum(others))
    sfdr = 10 * np.log10(power[cycles] / np.max(others))
    (folder / "command.log").write_text(f"model at tt, sample 1\nsndr_db = {sndr:.2f}\nsfdr_db = {sfdr:.2f}\n")


def offset():
    sweep = np.round(np.arange(-0.42, 0.4201, 0.04), 4)
    rng = np.random.default_rng(5)
    for sample in (1, 2, 3):
        folder = SPEC / "offset" / f"tt_sample_{sample}"
        run_files(folder, "offset")
        offsets = rng.normal(0, 0.003, 15)
        columns = {"v-sweep": sweep}
        names = [array_offset.level_name(level) for level in array_offset.LEVELS]
        thresholds = np.array(array_offset.LEVELS) * 0.05
        for name, threshold, shift in zip(names, thresholds, offsets):
            columns[f"out_{name}"] = 2.2 * (sweep - threshold - shift)
        for name, threshold in zip(names, thresholds):
            columns[f"threshold_{name}"] = np.full(len(sweep), threshold)
        for name in names:
            columns[f"cm_{name}"] = np.full(len(sweep), 1.47)
        write_columns(folder / "offset.dat", columns)


def wake():
    folder = SPEC / "wake" / "tt"
    run_files(folder, "wake")
    edges, _, ideal = score.read_samples("wake")
    release = stimulus.records()["wake"][2]
    stop = edges[-1] + 3 * score.PERIOD_NS
    codes = np.where(edges >= release + 40, ideal, 0)
    times = np.arange(0, stop + 0.01, 0.5)
    after = np.maximum(times - release, 0)
    common = 1.2 + np.where(times < release, 0.15, 0.15 * np.exp(-after / 15))
    extra = {"bufp": common + 0.01, "bufn": common - 0.01, "ref0": np.full(len(times), 1.2)}
    write_run(folder, edges, codes + 1, 1, release_ns=release, extra_times=times, extra=extra)


def main():
    if SPEC.parent.exists():
        shutil.rmtree(SPEC.parent)
    for case in (record, ramp, model, offset, wake):
        case()
    print(f"wrote {SPEC.parent}")


if __name__ == "__main__":
    main()
