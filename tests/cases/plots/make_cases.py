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
REGISTER_NS = score.LATENCY_EDGES * score.PERIOD_NS + 0.2   # CODE changes 0.2 ns after its edge
HOLD_NS = score.PERIOD_NS - 0.1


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


def code_waves(edges_ns, codes, before):
    """Times (ns) and code of CODE as the channel registers it, one row pair a run of equal codes."""
    times, values = [0.0], [before]
    start = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            times += [edges_ns[start] + REGISTER_NS, edges_ns[index - 1] + REGISTER_NS + HOLD_NS]
            values += [codes[start], codes[start]]
            start = index
    return np.array(times), np.array(values)


def channel_columns(times_ns, codes, extra=None):
    codes = np.asarray(codes)
    columns = {"time": times_ns * 1e-9}
    for level in range(score.LEVELS):
        columns[f"t{level}"] = np.where(codes > level, VDDD, 0.0)
    for bit in range(4):
        columns[f"code{bit}"] = np.where((codes >> bit) & 1, VDDD, 0.0)
    columns.update(extra or {"valid": np.full(len(codes), VDDD)})
    return columns


# RUNS

def record():
    folder = SPEC / "record" / "tt"
    run_files(folder, "record")
    edges, _, ideal = score.read_samples("record")
    codes = np.clip(ideal - (np.arange(len(ideal)) % 5 == 0), 0, 15)
    times, values = code_waves(edges, codes, 8)
    write_columns(folder / "channel.dat", channel_columns(times, values))


def ramp():
    edges, differential, _ = score.read_samples("ramp")
    shifts = {1: np.zeros(15), 2: np.array([4, -3, 0, 6, -2, 0, 0, 3, -5, 0, 2, 0, -4, 1, 0]) * 1e-3}
    for sample, shift in shifts.items():
        folder = SPEC / "ramp" / f"tt_sample_{sample}"
        run_files(folder, "ramp")
        thresholds = (np.arange(1, 16) - 8) * LSB + shift
        codes = np.sum(differential[:, None] >= thresholds[None, :], axis=1)
        times, values = code_waves(edges, codes, 8)
        write_columns(folder / "channel.dat", channel_columns(times, values))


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
    (folder / "run.log").write_text(f"model at tt, sample 1\nsndr_db = {sndr:.2f}\nsfdr_db = {sfdr:.2f}\n")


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
    code_times, code_values = code_waves(edges, codes, 0)
    valid_rise = release + 126
    times = np.unique(np.concatenate([code_times, np.arange(0, stop + 0.01, 2.5), [valid_rise, valid_rise + 0.1]]))
    current = np.searchsorted(code_times, times, side="right") - 1
    codes_at = code_values[current]
    after = np.maximum(times - release, 0)
    common = 1.2 + np.where(times < release, 0.15, 0.15 * np.exp(-after / 15))
    extra = {
        "valid": np.where(times > valid_rise, VDDD, 0.0),
        "bufp": common + 0.01,
        "bufn": common - 0.01,
        "ref0": np.full(len(times), 1.2),
    }
    write_columns(folder / "channel.dat", channel_columns(times, codes_at, extra))


def main():
    if SPEC.parent.exists():
        shutil.rmtree(SPEC.parent)
    for case in (record, ramp, model, offset, wake):
        case()
    print(f"wrote {SPEC.parent}")


if __name__ == "__main__":
    main()
