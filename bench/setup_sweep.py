#!/usr/bin/env python3
"""Sweep how late before the strobing edge the held sample may change, with the 64-sample record still right."""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import score
import stimulus

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "setup"
UPDATES_PS = (3500, 3000, 2500, 2000, 1500, 1000, 750, 500)
CORNERS = {"ss_cold": 1.71, "ff_hot": 1.89}


def write_deck(update_ps):
    differential, cm_seed, release_ns = stimulus.records()["record"]
    stimulus.write(f"record_{update_ps}ps", differential, cm_seed, release_ns, BUILD, update_ps / 1000)
    text = (ROOT / "bench" / "setup.sp").read_text()
    marker = "* The record, with its update time, comes from the configuration's include.\n"
    if marker not in text:
        raise SystemExit("bench/setup.sp has lost its stimulus marker")
    deck = text.replace(marker, marker + f".include build/setup/record_{update_ps}ps.inc\n")
    (BUILD / f"setup_{update_ps}.sp").write_text(deck)


def run(corner, update_ps):
    out = BUILD / f"run_{corner}_{update_ps}"
    command = ["signoff", "sim", "bench/setup.toml", "setup", "--corner", corner, "--samples", "0",
               "-D", f"update={update_ps}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"run_{corner}_{update_ps}.log").write_text(result.stdout + result.stderr)
    return result.returncode == 0


def outcome(corner, update_ps):
    """Errors and bubbles of one run, or None where it failed or left no readable record."""
    os.environ["SIGNOFF_VDDD"] = str(CORNERS[corner])
    try:
        figures = score.score("record", BUILD / f"run_{corner}_{update_ps}" / "spec" / "setup" / corner / "channel.dat")
    except score.ScoreError:
        return None
    return figures["errors"], figures["bubbles"]


def latest_update(results, corner):
    """Shortest update time before the edge at which this corner and every longer time ran clean."""
    clean = None
    for update_ps in sorted({update for name, update, _ in results if name == corner}, reverse=True):
        figures = next(figures for name, update, figures in results if name == corner and update == update_ps)
        if figures != (0, 0):
            break
        clean = update_ps
    return clean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="signoff runs at a time, one core each")
    parser.add_argument("--updates", type=int, nargs="+", default=list(UPDATES_PS),
                        help="update times before the edge (ps)")
    arguments = parser.parse_args()
    updates = sorted(arguments.updates, reverse=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    for update_ps in updates:
        write_deck(update_ps)
    jobs = [(corner, update_ps) for update_ps in updates for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        finished = list(pool.map(lambda job: run(*job), jobs))
    results = [(corner, update_ps, outcome(corner, update_ps) if ran else None)
               for (corner, update_ps), ran in zip(jobs, finished)]

    lines = ["| Update before the edge (ps) | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for update_ps in updates:
        cells = []
        for corner in CORNERS:
            figures = next(result for name, update, result in results if name == corner and update == update_ps)
            cells.append("run failed" if figures is None else f"{figures[0]} errors, {figures[1]} bubbles")
        lines.append(f"| {update_ps} | " + " | ".join(cells) + " |")
    for corner in CORNERS:
        clean = latest_update(results, corner)
        lines.append("")
        lines.append(f"{corner}: clean down to {clean} ps before the edge" if clean else f"{corner}: no clean run")
    table = "\n".join(lines) + "\n"
    (BUILD / "results.md").write_text(table)
    print(table)
    return 0 if all(latest_update(results, corner) for corner in CORNERS) else 1


if __name__ == "__main__":
    sys.exit(main())
