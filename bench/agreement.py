#!/usr/bin/env python3
"""SNDR of the 128-sample sine on the transistor channel against the model fitted to the same netlist and seed."""
import json
import os
import sys
from pathlib import Path

import numpy as np

import model_fit
import score
from model_fit import BenchError, model
from score import ScoreError, read_waves

RECORD = "agreement"
CHANNEL_DECK = model_fit.ROOT / "bench" / "agreement.sp"


def record_cycles(differential):
    """Signal bin of a coherent record, from its own spectrum."""
    spectrum = np.abs(np.fft.rfft(differential - np.mean(differential)))
    return int(np.argmax(spectrum[1:]) + 1)


def transistor_codes(waves, edges, supply):
    """Codes of the latch words, corrected and encoded as the logic does."""
    words = score.thermometers_of(waves, edges, supply / 2)
    return model.encode(np.asarray(words, dtype=bool))


def gap(sndr_transistor, sndr_model):
    return abs(sndr_model - sndr_transistor)


def main():
    try:
        folder = Path(model_fit.setting("SIGNOFF_DIR"))
        header, netlist = model_fit.setting("SIGNOFF_HEADER"), model_fit.setting("SIGNOFF_NETLIST")
        supply = float(model_fit.setting("SIGNOFF_VDDD"))
        seed = os.environ.get("SIGNOFF_SEED") or None

        # TRANSISTOR RECORD AND ITS CROSSINGS
        model_fit.simulate(model_fit.compose(CHANNEL_DECK, header, netlist, folder), folder)
        edges, differential, _ = score.read_samples(RECORD)
        cycles = record_cycles(differential)
        measured = transistor_codes(read_waves(folder / "channel.dat"), edges, supply)

        # BLOCK RUNS FOR THE REST OF THE MODEL
        for deck in ("latches.sp", "noise.sp", "step.sp"):
            model_fit.simulate(model_fit.compose(model_fit.DECKS / deck, header, netlist, folder), folder)
        parameters = model_fit.fitted_parameters(folder, "crossings.dat", supply,
                                                 os.environ.get("SIGNOFF_CORNER", ""), seed)
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        fitted = model.parse(parameters)
        predicted = model.quantize(differential, fitted)
        sndr_transistor, _ = model.score_codes(measured, cycles)
        sndr_model, _ = model.score_codes(predicted, cycles)
    except (BenchError, ScoreError, model.ModelError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        return 1

    print(f"sndr_transistor_db = {sndr_transistor:.3f}")
    print(f"sndr_model_db = {sndr_model:.3f}")
    print(f"gap_db = {gap(sndr_transistor, sndr_model):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
