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


def record_plot(run_folder, output, vddd, label):
    differential, ideal, codes = codes_from(run_folder, "record", vddd)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    samples = np.arange(len(codes))
    axis.plot(samples, ideal, "s", markersize=6, markerfacecolor="none", color="0.5", label="ideal")
    axis.plot(samples, codes, "o", markersize=3, color="tab:blue", label="CODE")
    axis.set_xlabel("sample")
    axis.set_ylabel("code")
    axis.set_title(f"64-sample record, 31/64 fs sine ({label})", fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(output)


def ramp_plot(run_folder, output, vddd, label):
    differential, ideal, codes = codes_from(run_folder, "ramp", vddd)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(differential * 1e3, ideal, where="post", color="0.6", label="ideal")
    axis.step(differential * 1e3, codes, where="post", color="tab:blue", label="CODE")
    axis.set_xlabel("VINP - VINN (mV)")
    axis.set_ylabel("code")
    axis.set_title(f"256-sample ramp ({label})", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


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
