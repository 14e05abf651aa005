#!/usr/bin/env python3
"""Draw the README's plots from channel runs left by signoff sim."""
import argparse
import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import score  # noqa: E402


def codes_from(run_folder, record, vddd):
    edges, differential, ideal = score.read_samples(record)
    waves = score.read_waves(Path(run_folder) / "channel.dat")
    return differential, ideal, score.codes_of(waves, edges, vddd / 2)


def save(figure, axis, xlabel, title, legend_place, output):
    axis.set_xlabel(xlabel)
    axis.set_ylabel("code")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc=legend_place)
    figure.tight_layout()
    figure.savefig(output)


def record_plot(run_folder, output, vddd, label):
    _, ideal, codes = codes_from(run_folder, "record", vddd)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    samples = np.arange(len(codes))
    axis.plot(samples, ideal, "s", markersize=6, markerfacecolor="none", color="0.5", label="ideal")
    axis.plot(samples, codes, "o", markersize=3, color="tab:blue", label="CODE")
    save(figure, axis, "sample", f"64-sample record, 31/64 fs sine ({label})", "lower right", output)


def ramp_plot(run_folder, output, vddd, label):
    differential, ideal, codes = codes_from(run_folder, "ramp", vddd)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(differential * 1e3, ideal, where="post", color="0.6", label="ideal")
    axis.step(differential * 1e3, codes, where="post", color="tab:blue", label="CODE")
    save(figure, axis, "VINP - VINN (mV)", f"256-sample ramp ({label})", "upper left", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record-run", required=True, help="run folder of the record bench")
    parser.add_argument("--ramp-run", required=True, help="run folder of the ramp bench")
    parser.add_argument("--label", default="schematic, tt")
    parser.add_argument("--vddd", type=float, default=1.8)
    arguments = parser.parse_args()
    record_plot(arguments.record_run, ROOT / "doc" / "record_tt.png", arguments.vddd, arguments.label)
    ramp_plot(arguments.ramp_run, ROOT / "doc" / "ramp_tt.png", arguments.vddd, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
