#!/usr/bin/env python3
"""SNDR of the 128-sample sine on the transistor channel against the model fitted to the same netlist and seed,
and the latch decisions of probe samples placed either side of each fitted threshold."""
import argparse
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

import model_fit
import score
import stimulus
from model_fit import BenchError, model
from score import ScoreError, read_waves

RECORD = "agreement"
CHANNEL_DECK = model_fit.ROOT / "bench" / "agreement.sp"
RUN_STIMULUS = "agreement_held.inc"
WAVES = "agreement.dat"

LSB_V = stimulus.INPUT_LSB_V
LEVELS = np.arange(-8, 9)
LATCHES = ("tm8",) + tuple(f"t{index}" for index in range(15)) + ("tp8",)

# PROBE SPACING AND LIMIT
# A probe pair sits 0.04 LSB (1 mV) either side of each fitted threshold, and the model may get at most one
# of the 34 decisions wrong. The search leaves each threshold within half its last bracket (0.0125 LSB) of
# the channel's, and the sample held before a probe moves the channel's threshold by up to about 0.01 LSB
# more than the residue term gives (probes 0.00625 LSB from the fit after a sample 1 LSB below, against a
# scan in steps of 0.003 LSB, both seeds at tt). An ideal quantizer misses a level whenever the averaged
# offset, the latch's share and the kickback shift move its threshold by more than 0.04 LSB, as they do at
# most of the 17 levels.
PROBE_SPACING_LSB = 0.04
PROBE_MISS_LIMIT = 1

# Monte Carlo of the row, in LSB: a level's strobed threshold is the level plus the averaged array offset,
# the latch's share and the kickback shift (a mean and a slope along the levels)
ARRAY_SIGMA_LSB = 0.09
LATCH_SIGMA_LSB = 0.04
KICKBACK_MEAN_LSB = (-0.14, -0.02)      # uniform
KICKBACK_END_LSB = 0.11                 # slope, reached at levels -8 and +8
SEARCH_BRACKET_LSB = 2 * model_fit.BRACKET_LSB / 2 ** model_fit.PASSES
REPEAT_SIGMA_LSB = 0.01                 # threshold seen by the probes less the one the search saw
MONTE_CARLO_DRAWS = 100000
MONTE_CARLO_SEED = 41


# RECORD
def record_cycles(differential):
    """Signal bin of a coherent record, from its own spectrum."""
    spectrum = np.abs(np.fft.rfft(differential - np.mean(differential)))
    return int(np.argmax(spectrum[1:]) + 1)


def latch_words(waves, edges_ns, supply):
    """The 17 latch decisions of each sample, bit 0 = level -8."""
    return score.bits_at(waves, LATCHES, np.asarray(edges_ns) + score.THERMOMETER_READ_NS, supply / 2)


def transistor_codes(waves, edges, supply):
    """Codes of the latch words, corrected and encoded as the logic does."""
    return model.encode(np.asarray(latch_words(waves, edges, supply), dtype=bool))


def gap(sndr_transistor, sndr_model):
    return abs(sndr_model - sndr_transistor)


# PROBES
def as_written(values):
    """Values as the PWL sources hold them (microvolts), so that the model is given what the channel sees."""
    return np.array([float(f"{value:.6f}") for value in values])


def probe_inputs(thresholds_v, spacing_v):
    """Probe samples and their levels: for each level from -8 up, its threshold less the spacing, then plus it."""
    thresholds = np.asarray(thresholds_v, dtype=float)
    if thresholds.shape != (len(LEVELS),) or not np.all(np.isfinite(thresholds)):
        raise ScoreError(f"the fit gave {thresholds.size} thresholds, expected {len(LEVELS)} finite values")
    if not spacing_v > 0:
        raise ScoreError(f"a probe spacing of {spacing_v} V is not positive")
    if np.any(np.diff(thresholds) <= 2 * spacing_v):
        raise ScoreError("the fitted thresholds do not rise by more than two probe spacings from level to level")
    inputs = np.column_stack([thresholds - spacing_v, thresholds + spacing_v]).ravel()
    return as_written(inputs), np.repeat(LEVELS, 2)


def held_sequence(record, cm_seed, probes):
    """Held inputs and common-mode steps: lead-in and record as the committed stimulus, one sample at the
    first probe's input, then the probes."""
    values, common = stimulus.held_levels(record, cm_seed)
    # The search holds level -8's probe for a sample before strobing it, and so do the probes, since the
    # sample before a probe moves its decision by more than the residue term gives.
    after = np.concatenate([[probes[0]], probes]) if len(probes) else np.array([])
    # The probes hold the nominal common mode, as the search does, so that a common-mode step
    # cannot move a decision that the model has no term for.
    steps = np.concatenate([common - stimulus.CM_NOMINAL_V, np.zeros(len(after))])
    return np.concatenate([values, after]), steps


def stimulus_text(values, steps):
    """PWL sources of a held sequence, its first stimulus.LEAD_SAMPLES values being the lead-in."""
    times, level_diff, level_step = [0.0], [values[0]], [steps[0]]
    for index in range(1, len(values)):
        update = stimulus.edge_time(index - stimulus.LEAD_SAMPLES) - stimulus.UPDATE_BEFORE_EDGE_NS
        times += [update, update + stimulus.EDGE_NS]
        level_diff += [values[index - 1], values[index]]
        level_step += [steps[index - 1], steps[index]]
    stop = stimulus.edge_time(len(values) - stimulus.LEAD_SAMPLES - 1) + stimulus.PERIOD_NS
    lines = ["* generated by bench/agreement.py for this run, do not edit",
             f".csparam t_stop={stop * 1e-9:.6e}"]
    lines += stimulus.pwl("vdiff_wave", "diff_wave", times, level_diff)
    lines += stimulus.pwl("vcm_wave", "cm_wave", times, level_step)
    lines.append("bsample_p sample_p 0 v = {cm_in} + {cm_steps} * v(cm_wave) + v(diff_wave) / 2")
    lines.append("bsample_n sample_n 0 v = {cm_in} + {cm_steps} * v(cm_wave) - v(diff_wave) / 2")
    return "\n".join(lines) + "\n"


def probe_decisions(waves, edges_ns, levels, supply):
    """Each probe's decision, read from its own level's latch after its strobing edge."""
    levels = np.asarray(levels)
    edges_ns = np.asarray(edges_ns, dtype=float)
    if len(edges_ns) != len(levels) or len(levels) == 0:
        raise ScoreError(f"{len(edges_ns)} probe edges for {len(levels)} probe levels")
    if "time" not in waves:
        raise ScoreError("the probe run wrote no time column")
    time_ns = waves["time"] * 1e9
    decisions = []
    for number, (edge, level) in enumerate(zip(edges_ns, levels)):
        if level not in LEVELS:
            raise ScoreError(f"probe {number} names level {level}, which has no latch")
        name = LATCHES[int(level) + 8]
        if name not in waves:
            raise ScoreError(f"waveform {name} is missing, so probe {number} was not read")
        read = edge + score.THERMOMETER_READ_NS
        if not time_ns[0] <= read <= time_ns[-1]:
            raise ScoreError(f"probe {number} is read at {read:.2f} ns, outside the simulated window")
        value = float(np.interp(read, time_ns, waves[name]))
        low, high = model_fit.DECIDED
        if not (value < low * supply or value > high * supply):
            raise ScoreError(f"probe {number} (level {level:+d}) reads {value:.3f} V on {name}, no decision")
        decisions.append(value > supply / 2)
    return np.array(decisions, dtype=bool)


def ideal_decisions(inputs):
    """Latch decisions of an ideal quantizer, thresholds at exactly j x 1 LSB and no residue."""
    return np.asarray(inputs, dtype=float)[:, None] > LEVELS[None, :] * LSB_V


def probe_misses(levels, measured, predicted):
    """Probe decisions that a prediction (one row of 17 levels a probe) gets wrong at the probed level."""
    levels = np.asarray(levels)
    measured = np.asarray(measured)
    predicted = np.asarray(predicted)
    if measured.shape != levels.shape or measured.dtype != bool:
        raise ScoreError(f"{measured.size} measured decisions for {levels.size} probes")
    if predicted.shape != (len(levels), len(LEVELS)) or predicted.dtype != bool:
        raise ScoreError(f"predicted decisions of shape {predicted.shape}, expected ({len(levels)}, {len(LEVELS)})")
    if not np.all(np.isin(levels, LEVELS)):
        raise ScoreError("a probe names a level that has no latch")
    return int(np.sum(predicted[np.arange(len(levels)), levels + 8] != measured))


def write_probe_table(path, inputs, levels, measured, fitted, ideal):
    rows = np.arange(len(levels))
    with open(path, "w", newline="") as handle:
        handle.write("# generated by bench/agreement.py, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["probe", "level", "input_mv", "transistor", "model", "ideal"])
        for probe, level, value, decision, by_model, by_ideal in zip(
                rows, levels, inputs, measured, fitted[rows, levels + 8], ideal[rows, levels + 8]):
            writer.writerow([probe, level, f"{value * 1e3:.3f}", int(decision), int(by_model), int(by_ideal)])


# MONTE CARLO OF THE SPACING AND LIMIT
def misses_of(positions, latch, predicted):
    """Misses in each draw, probe positions [draws, levels, 2] against latch and predicted thresholds."""
    return np.sum((positions > latch[..., None]) != (positions > predicted[..., None]), axis=(1, 2))


def probe_monte_carlo(spacing_lsb, limit, draws=MONTE_CARLO_DRAWS, seed=MONTE_CARLO_SEED, levels=LEVELS,
                      array_sigma=ARRAY_SIGMA_LSB, latch_sigma=LATCH_SIGMA_LSB, kickback_mean=KICKBACK_MEAN_LSB,
                      kickback_end=KICKBACK_END_LSB, bracket=SEARCH_BRACKET_LSB, repeat_sigma=REPEAT_SIGMA_LSB):
    """Fractions of draws in which a correct model exceeds the limit and in which each wrong prediction meets it.

    Thresholds are in LSB. The channel's strobed threshold is the level plus the averaged array offset, the
    latch's share and the kickback shift (a mean and a slope along the levels). The fit finds it to within
    half the last bracket, and the probe run sees it moved by the repeatability. A model places the probes
    about its own thresholds, and the ideal quantizer is judged on the correct model's probes.
    """
    rng = np.random.default_rng(seed)
    levels = np.asarray(levels, dtype=float)
    shape = (draws, len(levels))
    array = rng.normal(0.0, array_sigma, shape)
    latch = rng.normal(0.0, latch_sigma, shape)
    other_latch = rng.normal(0.0, latch_sigma, shape)
    end = max(np.abs(levels).max(), 1.0)
    kickback = rng.uniform(*kickback_mean, (draws, 1)) + kickback_end * levels / end
    strobed = levels + array + latch + kickback
    found = rng.uniform(-bracket / 2, bracket / 2, shape)
    seen = strobed + rng.normal(0.0, repeat_sigma, shape)

    def misses(placed, predicted):
        positions = np.stack([placed - spacing_lsb, placed + spacing_lsb], axis=-1)
        return misses_of(positions, seen, predicted)

    fitted = strobed + found
    correct = misses(fitted, fitted)
    ideal = misses(fitted, np.broadcast_to(levels, shape))
    wrong = {"no_latch": fitted - latch, "other_latch": fitted - latch + other_latch,
             "no_kickback": fitted - kickback, "dc": levels + array + found}
    figures = {
        "model_over": float(np.mean(correct > limit)),
        "model_mean": float(np.mean(correct)),
        "ideal_within": float(np.mean(ideal <= limit)),
        "ideal_mean": float(np.mean(ideal)),
    }
    for name, thresholds in wrong.items():
        figures[f"{name}_within"] = float(np.mean(misses(thresholds, thresholds) <= limit))
    return figures


def print_monte_carlo(spacings, limits):
    print("spacing_lsb  limit  model_over  ideal_within  ideal_within_no_kickback  no_latch_within  "
          "other_latch_within  no_kickback_within  dc_within")
    for spacing in spacings:
        for limit in limits:
            result = probe_monte_carlo(spacing, limit)
            quiet = probe_monte_carlo(spacing, limit, kickback_mean=(0.0, 0.0), kickback_end=0.0)
            print(f"{spacing:11.4f}  {limit:5d}  {result['model_over']:10.5f}  {result['ideal_within']:12.5f}  "
                  f"{quiet['ideal_within']:24.5f}  {result['no_latch_within']:15.5f}  "
                  f"{result['other_latch_within']:18.5f}  {result['no_kickback_within']:18.5f}  "
                  f"{result['dc_within']:9.5f}")


# BENCH
def run(folder, header, netlist, supply, corner, seed):
    # FIT ON THE CHANNEL
    parameters = model_fit.channel_fit(folder, header, netlist, supply, corner, seed)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    fitted = model.parse(parameters)
    probes, levels = probe_inputs(fitted.thresholds_v, PROBE_SPACING_LSB * LSB_V)

    # RECORD AND PROBES ON TRANSISTORS
    record, cm_seed, _ = stimulus.records()[RECORD]
    values, steps = held_sequence(record, cm_seed, probes)
    record = as_written(record)
    stimulus_path = folder / RUN_STIMULUS
    stimulus_path.write_text(stimulus_text(values, steps))
    model_fit.simulate(model_fit.compose(CHANNEL_DECK, header, netlist, folder, held=stimulus_path), folder)
    waves = read_waves(folder / WAVES)
    record_edges = stimulus.edge_time(np.arange(len(record)))
    probe_edges = stimulus.edge_time(len(record) + 1 + np.arange(len(probes)))
    measured_codes = transistor_codes(waves, record_edges, supply)
    measured = probe_decisions(waves, probe_edges, levels, supply)

    # MODEL AND IDEAL ON THE SAME SEQUENCE
    cycles = record_cycles(record)
    sndr_transistor, _ = model.score_codes(measured_codes, cycles)
    sndr_model, _ = model.score_codes(model.quantize(record, fitted), cycles)
    by_model = np.asarray(model.decisions(probes, fitted, previous=probes[0]), dtype=bool)
    by_ideal = ideal_decisions(probes)
    write_probe_table(folder / "probes.csv", probes, levels, measured, by_model, by_ideal)
    return {
        "sndr_transistor_db": round(sndr_transistor, 3),
        "sndr_model_db": round(sndr_model, 3),
        "gap_db": round(gap(sndr_transistor, sndr_model), 3),
        "probe_count": len(probes),
        "probe_misses_model": probe_misses(levels, measured, by_model),
        "probe_misses_ideal": probe_misses(levels, measured, by_ideal),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--monte-carlo", action="store_true",
                        help="print the Monte Carlo of the probe spacing and limit instead of running the bench")
    arguments = parser.parse_args(argv)
    if arguments.monte_carlo:
        print_monte_carlo((0.02, 0.03, PROBE_SPACING_LSB, 0.05, 0.08), (0, PROBE_MISS_LIMIT, 2, 3))
        return 0

    try:
        folder = Path(model_fit.setting("SIGNOFF_DIR"))
        header, netlist = model_fit.setting("SIGNOFF_HEADER"), model_fit.setting("SIGNOFF_NETLIST")
        supply = float(model_fit.setting("SIGNOFF_VDDD"))
        corner = model_fit.setting("SIGNOFF_CORNER")
        seed = os.environ.get("SIGNOFF_SEED") or None
        figures = run(folder, header, netlist, supply, corner, seed)
    except (BenchError, ScoreError, model.ModelError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
