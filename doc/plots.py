#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of a signoff run of signoff/penflash.toml."""
import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import array_offset  # noqa: E402
import score  # noqa: E402
import stimulus  # noqa: E402

EXTRACTED_MARK = "extracted by"   # written by signoff after a cell's name in a run's cells.spice
DRAWN = (("penflash_ladder", "ladder"), ("penflash_array", "array"), ("penflash_latch_row", "latch row"))
SPECTRUM_HEADER = ["bin", "frequency_fs", "power_dbfs"]
CODE_BITS = [f"code{bit}" for bit in range(4)]

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7.5, "savefig.dpi": 100})


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(build, bench, name):
    folder = Path(build) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing")
    return folder


def sample_folders(build, bench, corner):
    """Mismatch sample runs of a bench at a corner, which must be numbered from 1 without a gap."""
    parent = Path(build) / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    numbers = []
    if parent.is_dir():
        numbers = sorted(int(match[1]) for path in parent.iterdir() if (match := pattern.fullmatch(path.name)))
    if not numbers:
        raise PlotError(f"run folder {parent / f'{corner}_sample_1'} is missing")
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{parent} holds samples {numbers} of {corner}, not 1 to {len(numbers)} without a gap")
    return [parent / f"{corner}_sample_{number}" for number in numbers]


def needed(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def shown(path):
    path = Path(os.path.abspath(path))
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def describe(folders):
    """Bench, corner and mismatch samples of the runs behind a plot."""
    names = [re.fullmatch(r"(.+?)(?:_sample_(\d+))?", folder.name) for folder in folders]
    text = f"{folders[0].parent.name} bench at {names[0][1]}"
    samples = [int(name[2]) for name in names if name[2]]
    if not samples:
        return f"{text}, no mismatch"
    if len(samples) == 1:
        return f"{text}, mismatch sample {samples[0]}"
    if len(samples) == 2:
        return f"{text}, mismatch samples {samples[0]} and {samples[1]}"
    return f"{text}, mismatch samples {samples[0]} to {samples[-1]}"


def netlist(folders):
    """Which drawn blocks the runs simulated from their extraction, from the headers signoff writes into cells.spice."""
    kinds = set()
    for folder in folders:
        cells = needed(folder, "cells.spice").read_text()
        drawn = [name for cell, name in DRAWN if f"* {cell}, {EXTRACTED_MARK}" in cells]
        if not drawn:
            kinds.add("schematic")
        else:
            names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
            kinds.add(f"extracted {names}, other blocks schematic")
    if len(kinds) != 1:
        raise PlotError(f"the runs in {folders[0].parent} mix extracted and schematic blocks")
    return kinds.pop()


def logic_threshold(folder):
    """Half of VDDD as the run's deck sets it."""
    path = needed(folder, "run.sp")
    values = set()
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"\bvddd\s*=\s*(\S+)", line, flags=re.IGNORECASE))
    if not values:
        raise PlotError(f"{path} sets no vddd")
    if len(values) > 1:
        raise PlotError(f"{path} sets vddd to {', '.join(sorted(values))}")
    try:
        return float(values.pop()) / 2
    except ValueError as error:
        raise PlotError(f"{path}: vddd is not a number") from error


def log_figures(path, names):
    """Figures printed as 'name = value' in a run log. A figure may be absent but never garbled or repeated."""
    found = {}
    for line in needed(path.parent, path.name).read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise PlotError(f"{path}: unparsed line {line!r}")
        if match[1] in found:
            raise PlotError(f"{path} prints {match[1]} twice")
        found[match[1]] = value
    return found


# MEASUREMENTS

def code_linearity(edges):
    """DNL of codes 1 to 14 and endpoint INL at transitions 1 to 15, in LSB, from score.transitions."""
    edges = np.asarray(edges, dtype=float)
    peak_dnl, peak_inl = score.linearity(edges)
    lsb = (edges[-1] - edges[0]) / (score.LEVELS - 1)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(score.LEVELS)
    # Both definitions must give the same peaks, or the plot would disagree with the dnl and inl rows.
    if not (np.isclose(np.max(np.abs(dnl)), peak_dnl) and np.isclose(np.max(np.abs(inl)), peak_inl)):
        raise PlotError("per-code DNL and INL disagree with the peaks of score.linearity")
    return dnl, inl


def level_rms(offsets):
    """Rms of each level's offset over the seeds, with one row a seed and one column a level."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != len(array_offset.LEVELS) or len(offsets) == 0:
        raise PlotError(f"offsets of shape {offsets.shape}, expected one row of {len(array_offset.LEVELS)} levels a seed")
    return np.sqrt(np.mean(offsets ** 2, axis=0))


def read_spectrum(path):
    """Frequency (fraction of fs) and power (dBFS) of each bin of the model's spectrum."""
    path = needed(path.parent, path.name)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or [field.strip() for field in lines[0].split(",")] != SPECTRUM_HEADER:
        raise PlotError(f"{path} does not begin with the header {','.join(SPECTRUM_HEADER)}")
    rows = []
    for line in lines[1:]:
        try:
            values = [float(field) for field in line.split(",")]
        except ValueError:
            values = []
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: unparsed line {line!r}")
        rows.append(values)
    if len(rows) < 8:
        raise PlotError(f"{path} holds {len(rows)} bins")
    bins, frequency, power = np.array(rows).T
    if np.any(bins != np.round(bins)) or np.any(np.diff(bins) <= 0):
        raise PlotError(f"{path}: the bins are not rising integers")
    if frequency[0] < 0 or frequency[-1] > 0.5 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies are not rising fractions of fs up to 0.5")
    return frequency, power


# DATA

def record_data(build):
    folder = run_folder(build, "record", "tt")
    edges, _, ideal = score.read_samples("record")
    waves = score.channel_waves(folder / "channel.dat", logic_threshold(folder))
    codes = score.codes_of(waves, edges, logic_threshold(folder))
    return {"folders": [folder], "netlist": netlist([folder]), "ideal": ideal, "codes": codes}


def ramp_data(build):
    folders = sample_folders(build, "ramp", "tt")
    edges, differential, ideal = score.read_samples("ramp")
    runs = []
    for folder in folders:
        waves = score.channel_waves(folder / "channel.dat", logic_threshold(folder))
        codes = score.codes_of(waves, edges, logic_threshold(folder))
        transitions = score.transitions(codes, differential)
        runs.append((codes, code_linearity(transitions), score.linearity(transitions)))
    return {"folders": folders, "netlist": netlist(folders), "differential": differential, "ideal": ideal, "runs": runs}


def model_data(build):
    folder = run_folder(build, "model", "tt_sample_1")
    frequency, power = read_spectrum(folder / "spectrum.csv")
    figures = log_figures(folder / "command.log", ("sndr_db", "sfdr_db"))
    return {"folders": [folder], "frequency": frequency, "power": power, "figures": figures}


def offset_data(build):
    folders = sample_folders(build, "offset", "tt")
    offsets = [array_offset.level_offsets(score.read_waves(folder / "offset.dat"))[0] for folder in folders]
    offsets = np.array(offsets) * 1e3
    return {"folders": folders, "netlist": netlist(folders), "offsets": offsets, "rms": level_rms(offsets)}


def wake_data(build):
    folder = run_folder(build, "wake", "tt")
    threshold = logic_threshold(folder)
    waves = score.channel_waves(folder / "channel.dat", threshold)
    for name in CODE_BITS + ["valid", "bufp", "bufn", "ref0"]:
        if name not in waves:
            raise PlotError(f"{folder / 'channel.dat'} has no {name}")
    edges, _, ideal = score.read_samples("wake")
    release = stimulus.records()["wake"][2]
    time_ns = waves["time"] * 1e9
    sampled = score.codes_of(waves, edges, threshold)
    return {
        "folders": [folder],
        "netlist": netlist([folder]),
        "time": time_ns - release,
        "codes": score.bits_at(waves, CODE_BITS, time_ns, threshold) @ (1 << np.arange(4)),
        "valid": waves["valid"],
        "cm_error": ((waves["bufp"] + waves["bufn"]) / 2 - waves["ref0"]) * 1e3,
        "out_times": edges + score.LATENCY_EDGES * score.PERIOD_NS + score.CODE_READ_NS - release,
        "strobes": edges - release,
        "ideal": ideal,
        "wake": score.wake_time(sampled, ideal, edges, release),
        "valid_rise": score.valid_time(waves, release, threshold),
    }


# DRAWING

def save(figure, output, folders):
    figure.tight_layout()
    note = "Generated by doc/plots.py from " + ", ".join(shown(folder) for folder in folders)
    figure.savefig(output, metadata={"Description": note})
    plt.close(figure)


def title(what, data, source=None):
    return f"{what}\n{describe(data['folders'])}, {source or data['netlist']}"


def draw_record(data, out):
    figure, axis = plt.subplots(figsize=(6, 3))
    samples = np.arange(len(data["codes"]))
    axis.plot(samples, data["ideal"], "s", markersize=6, markerfacecolor="none", color="0.5", label="ideal")
    axis.plot(samples, data["codes"], "o", markersize=3, color="tab:blue", label="CODE")
    axis.set_xlabel("sample")
    axis.set_ylabel("code")
    axis.set_title(title(f"{len(samples)}-sample record, 31/64 fs sine", data))
    axis.legend(loc="lower right")
    save(figure, out / "record_tt.png", data["folders"])


def draw_ramp(data, out):
    millivolts = data["differential"] * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.step(millivolts, data["ideal"], where="mid", color="0.6", linewidth=2.5, label="ideal")
    for folder, (codes, _, _) in zip(data["folders"], data["runs"]):
        axis.step(millivolts, codes, where="mid", linewidth=1, label=f"CODE, {folder.name}")
    axis.set_xlabel("VINP - VINN (mV)")
    axis.set_ylabel("code")
    axis.set_yticks(range(0, 16, 3))
    axis.set_title(title(f"Transfer from the {len(millivolts)}-sample ramp", data))
    axis.legend(loc="upper left")
    save(figure, out / "ramp_tt.png", data["folders"])


def draw_linearity(data, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for folder, (_, (dnl, inl), (peak_dnl, peak_inl)) in zip(data["folders"], data["runs"]):
        upper.plot(range(1, score.LEVELS), dnl, "o-", markersize=3, label=f"{folder.name}, peak {peak_dnl:.2f} LSB")
        lower.plot(range(1, score.LEVELS + 1), inl, "o-", markersize=3, label=f"{folder.name}, peak {peak_inl:.2f} LSB")
    for axis, name in ((upper, "DNL (LSB)"), (lower, "INL (LSB)")):
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_ylabel(name)
        axis.margins(y=0.3)
        axis.legend(loc="best", ncol=2)
        axis.grid(alpha=0.3)
    lower.set_xlabel("code (INL at the transition into the code)")
    lower.set_xticks(range(0, 16))
    upper.set_title(title("DNL and endpoint INL from the ramp", data))
    save(figure, out / "linearity_tt.png", data["folders"])


def draw_spectrum(data, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(data["frequency"], data["power"], linewidth=0.8, color="tab:blue")
    axis.set_xlim(0, 0.5)
    # A bin far under the floor (DC once the mean is taken out) would squash the plot, so the axis stops 40 dB under the median bin.
    floor = max(np.min(data["power"]), np.median(data["power"]) - 40)
    axis.set_ylim(10 * np.floor(floor / 10), max(np.max(data["power"]), 0) + 5)
    axis.set_xlabel("frequency (fraction of fs)")
    axis.set_ylabel("power (dBFS)")
    axis.grid(alpha=0.3)
    names = {"sndr_db": "SNDR", "sfdr_db": "SFDR"}
    figures = [f"{label} {data['figures'][name]:.1f} dB" for name, label in names.items() if name in data["figures"]]
    axis.set_title(title(", ".join(["Output spectrum"] + figures), data, "from the model"))
    save(figure, out / "spectrum_tt.png", data["folders"])


def draw_offset(data, out):
    levels = np.array(array_offset.LEVELS)
    offsets = data["offsets"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    spread = np.linspace(-0.2, 0.2, len(offsets)) if len(offsets) > 1 else [0.0]
    for shift, seed in zip(spread, offsets):
        axis.plot(levels + shift, seed, ".", markersize=4, color="tab:blue")
    axis.plot([], [], ".", color="tab:blue", label="one seed")
    axis.plot(np.concatenate([levels, levels]), np.concatenate([data["rms"], -data["rms"]]), "_",
              color="tab:red", markersize=14, markeredgewidth=1.5, label="plus and minus the rms over seeds")
    axis.axhline(0, color="0.6", linewidth=0.8)
    reach = 1.4 * max(np.max(np.abs(offsets)), np.max(data["rms"]))
    axis.set_ylim(-reach, reach)
    axis.set_xticks(levels)
    axis.set_xlabel("level")
    axis.set_ylabel("offset at the array input (mV)")
    axis.legend(loc="upper center", ncol=2)
    axis.grid(alpha=0.3)
    axis.set_title(title("Averaged offset of each level", data))
    save(figure, out / "offset_tt.png", data["folders"])


def draw_wake(data, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(data["time"], data["codes"], color="tab:blue", linewidth=1, label="CODE")
    upper.plot(data["out_times"], data["ideal"], "s", markersize=3, markerfacecolor="none", color="0.5", label="ideal")
    upper.axvline(data["wake"], color="tab:green", linestyle="--", linewidth=1,
                  label=f"codes within 1 LSB, {data['wake']:.0f} ns")
    upper.set_ylabel("code")
    upper.set_yticks(range(0, 16, 5))
    valid = upper.twinx()
    valid.plot(data["time"], data["valid"], color="tab:orange", linewidth=1, label=f"VALID, rises at {data['valid_rise']:.0f} ns")
    valid.set_ylabel("VALID (V)", color="tab:orange")
    handles = upper.get_legend_handles_labels()[0] + valid.get_legend_handles_labels()[0]
    valid.legend(handles=handles, loc="lower left", bbox_to_anchor=(0, 1), ncol=4, frameon=False, borderaxespad=0.2)

    band = score.CM_BAND_V * 1e3
    lower.axhspan(-band, band, color="0.9", label=f"\u00b1{band:.0f} mV band")
    lower.plot(data["time"], data["cm_error"], color="tab:blue", linewidth=0.6, alpha=0.6, label="(BUFP + BUFN)/2 - R(0)")
    lower.plot(data["strobes"], np.interp(data["strobes"], data["time"], data["cm_error"]), ".", color="tab:blue",
               markersize=3, label="at the strobes")

    # The error starts near a volt while the bias is collapsed, so the axis is clipped to keep the band readable.
    reach = 5 * band
    lower.set_ylim(-reach, reach)
    peak = data["cm_error"][np.argmax(np.abs(data["cm_error"]))]
    if abs(peak) > reach:
        lower.text(0.01, 0.95 if peak > 0 else 0.05, f"off scale, {peak:.0f} mV at most", transform=lower.transAxes,
                   va="top" if peak > 0 else "bottom", fontsize=7.5)
    lower.set_ylabel("CM error (mV)")
    lower.set_xlabel("time after PD release (ns)")
    lower.legend(loc="upper right", ncol=2, framealpha=1)
    for axis in (upper, lower):
        axis.axvline(0, color="0.4", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
    lower.set_xlim(data["time"][0], data["time"][-1])
    figure.suptitle(title("Wake-up after PD release", data), fontsize=9)
    save(figure, out / "wake_tt.png", data["folders"])


PLOTS = {
    "record": (record_data, [draw_record]),
    "ramp": (ramp_data, [draw_ramp, draw_linearity]),
    "model": (model_data, [draw_spectrum]),
    "offset": (offset_data, [draw_offset]),
    "wake": (wake_data, [draw_wake]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=ROOT / "build" / "signoff" / "penflash",
                        help="build folder of the signoff run (default: build/signoff/penflash)")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNG files (default: doc)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args(argv)
    build, out = Path(arguments.build), Path(arguments.out)

    # Every plot's data is read before the first PNG is written, so a failed run leaves no mixed set.
    try:
        if not (build / "spec").is_dir():
            raise PlotError(f"{build} holds no spec folder of a signoff run")
        loaded = {name: PLOTS[name][0](build) for name in arguments.only}
    except (PlotError, score.ScoreError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, data in loaded.items():
        for draw in PLOTS[name][1]:
            draw(data, out)
    print(f"wrote {sum(len(PLOTS[name][1]) for name in loaded)} PNG files into {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
