#!/usr/bin/env python3
"""Fit the behavioural model to block runs at the corner and seed that signoff sets, then score it."""
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import array_offset  # noqa: E402
import penflash_model as model  # noqa: E402
from score import ScoreError, read_waves  # noqa: E402

DECKS = ROOT / "bench" / "model"
CELLS = ("penflash_buffer", "penflash_ladder", "penflash_array", "penflash_preamp", "penflash_latch_row", "penflash_bias")
STEP_AT_S = 10e-9
EDGE_S = 100e-12
UPDATE_BEFORE_STROBE_S = 3.5e-9
SAMPLE_AFTER_STROBE_S = 2.0e-9


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


# DECKS
def compose(deck, header, netlist, folder):
    """The deck with signoff's header and netlist in place of its own models and cells."""
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            target = words[1].strip('"')
            if any(cell in target for cell in CELLS):
                continue
            if not target.startswith("/"):
                line = f'.include "{ROOT / target}"'
        out.append(line.replace("$ROOT", str(ROOT)))
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{Path(deck).name} failed ({first}); see {log}")
    return text


# PARAMETERS
def transfer_parameters(waves):
    """Buffer transfer, and each main level's threshold and gain at the array input."""
    sweep = array_offset.sweep_of(waves)
    if "out" not in waves:
        raise ScoreError("the buffer output is missing from the sweep")
    output = waves["out"]
    buffer = model.fit_buffer(sweep, output)
    slope = np.gradient(output, sweep)
    thresholds, gains = [], []
    for level in array_offset.LEVELS:
        crossing, level_slope = array_offset.crossing(sweep, array_offset.level_column(waves, "out", level))
        thresholds.append(float(np.interp(crossing, sweep, output)))
        gains.append(float(level_slope / np.interp(crossing, sweep, slope)))
    return buffer, thresholds, gains


def latch_thresholds(waves, supply, count=15):
    """Input at which each latch turns from low to high decisions over a rising ramp of strobes."""
    time, clock, ramp = waves["time"], waves["clki"], waves["ramp"]
    high = clock > supply / 2
    edges = time[1:][high[1:] & ~high[:-1]]
    if len(edges) < 4:
        raise ScoreError(f"{len(edges)} clock edges in the threshold search")
    inputs = np.interp(edges, time, ramp)
    if np.any(np.diff(inputs) <= 0):
        raise ScoreError("the search ramp does not rise from strobe to strobe")
    thresholds = []
    for index in range(count):
        name = f"q{index}"
        if name not in waves:
            raise ScoreError(f"latch {index} has no decisions in the search")
        decisions = np.interp(edges + SAMPLE_AFTER_STROBE_S, time, waves[name]) > supply / 2
        turns = np.flatnonzero(decisions[1:] != decisions[:-1])
        if len(turns) != 1 or decisions[0] or not decisions[-1]:
            raise ScoreError(f"latch {index} does not turn once from low to high inside the search")
        turn = turns[0]
        thresholds.append(float((inputs[turn] + inputs[turn + 1]) / 2))
    return thresholds


def noise_parameter(folder, gain):
    waves = read_waves(Path(folder) / "noise.dat")
    frequency = waves.get("frequency")
    if frequency is None:
        raise ScoreError("the noise run wrote no frequency column")
    return model.noise_sigma(frequency, waves["onoise_spectrum"], gain)


def settling_parameter(folder):
    waves = read_waves(Path(folder) / "step.dat")
    step = STEP_AT_S + EDGE_S / 2
    return model.settling_residue(waves["time"], waves["out"], step, step + UPDATE_BEFORE_STROBE_S)


def parameters_of(corner, seed, buffer, thresholds, gains, latches, noise, residue):
    return {
        "corner": corner,
        "seed": int(seed) if seed else 0,
        "buffer": {**buffer, "source": "simulation"},
        "array": {"thresholds_v": list(thresholds), "gains": list(gains), "source": "simulation"},
        "latch": {"offsets_v": list(latches), "source": "simulation"},
        "noise": {"sigma_v": noise, "source": "estimate"},
        "settling": {"residue": residue, "source": "simulation"},
    }


def fitted_parameters(folder, transfer, supply, corner, seed):
    """Every model parameter from the block runs in folder, with the buffer and levels from transfer."""
    buffer, thresholds, gains = transfer_parameters(read_waves(Path(folder) / transfer))
    latches = latch_thresholds(read_waves(Path(folder) / "latches.dat"), supply)
    middle = list(array_offset.LEVELS).index(0)
    noise = noise_parameter(folder, gains[middle])
    residue = settling_parameter(folder)
    return parameters_of(corner, seed, buffer, thresholds, gains, latches, noise, residue)


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
        corner = setting("SIGNOFF_CORNER")
        supply = float(setting("SIGNOFF_VDDD"))
        seed = os.environ.get("SIGNOFF_SEED") or None

        # BLOCK RUNS
        for deck in ("buffer.sp", "latches.sp", "noise.sp", "step.sp"):
            simulate(compose(DECKS / deck, header, netlist, folder), folder)

        parameters = fitted_parameters(folder, "buffer.dat", supply, corner, seed)
    except (BenchError, ScoreError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    path = folder / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "penflash_model.py"), str(path),
                             "--spectrum", str(folder / "spectrum.csv")])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
