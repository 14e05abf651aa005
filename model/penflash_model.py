#!/usr/bin/env python3
"""Behavioural model of the PENFLASH channel: SNDR and SFDR of a coherent sine from the channel's strobed thresholds."""
import argparse
import csv
import json
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEVELS = np.arange(-8, 9)       # latches tm8, t0 .. t14, tp8
LEVEL_COUNT = len(LEVELS)
MAIN = slice(1, 16)             # levels -7 .. +7, the code's 15 transitions
FULL_SCALE_V = 0.4              # differential peak to peak at the input
INPUT_LSB_V = FULL_SCALE_V / 16
FULL_SCALE_AMPLITUDE_V = FULL_SCALE_V / 2
MIDSCALE_CODE = 7.5

FIGURE_COUNT = 8192
FIGURE_CYCLES = 4093
FIGURE_AMPLITUDE = 0.95         # fraction of full scale
FIGURE_PHASE = 0.3              # rad
NOISE_SEED = 1

SOURCES = ("simulation", "estimate")
SECTIONS = {
    "levels": ("thresholds_v", "dc_crossings_v", "gains", "search_low_v", "search_high_v", "source"),
    "settling": ("residue", "slope_per_s", "source"),
    "jitter": ("rms_s", "source"),
    "noise": ("output_v", "source"),
}
ESTIMATES = ("jitter", "noise")     # ngspice has no clock jitter and its devices are silent in transient


class ModelError(Exception):
    pass


@dataclass
class Fitted:
    corner: str
    seed: int
    thresholds_v: np.ndarray    # input-referred, strobed, levels -8 .. +8
    dc_crossings_v: np.ndarray
    gains: np.ndarray           # level output over differential input at the DC crossing
    search_low_v: np.ndarray
    search_high_v: np.ndarray
    residue: float              # share of the last held step left at the strobe
    slope_per_s: float          # slope of the normalised held step at the strobe
    jitter_rms_s: float
    noise_output_v: float       # rms noise at a level's output, from level 0
    sources: dict

    @property
    def noise_sigma_v(self):
        """Input-referred comparator noise of each level, sigma_j = v_n / A_j."""
        return self.noise_output_v / self.gains


# PARAMETERS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where} is {value}, not a finite number")
    return float(value)


def _numbers(value, count, where):
    if not isinstance(value, list):
        raise ModelError(f"{where} is not a list")
    if len(value) != count:
        raise ModelError(f"{where} holds {len(value)} values, expected {count}")
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def _section(data, name):
    if name not in data:
        raise ModelError(f"key {name!r} is missing")
    section = data[name]
    if not isinstance(section, dict):
        raise ModelError(f"{name} is not an object")
    expected = SECTIONS[name]
    missing = [key for key in expected if key not in section]
    if missing:
        raise ModelError(f"key {name}.{missing[0]} is missing")
    unknown = sorted(set(section) - set(expected))
    if unknown:
        raise ModelError(f"{name} holds unknown key {unknown[0]!r}")
    if section["source"] not in SOURCES:
        raise ModelError(f"{name}.source is {section['source']!r}, not one of {', '.join(SOURCES)}")
    if name in ESTIMATES and section["source"] != "estimate":
        raise ModelError(f"{name}.source is {section['source']!r}, but the {name} term is an estimate")
    return section


def _rising(values, where):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{where} do not rise from level to level")
    return values


def parse(data):
    """Fitted parameters from the decoded JSON object, with every key and value checked."""
    if not isinstance(data, dict):
        raise ModelError("the parameters are not a JSON object")
    unknown = sorted(set(data) - set(SECTIONS) - {"corner", "seed"})
    if unknown:
        raise ModelError(f"unknown key {unknown[0]!r}")
    for key in ("corner", "seed"):
        if key not in data:
            raise ModelError(f"key {key!r} is missing")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ModelError(f"corner is {data['corner']!r}, not a corner name")
    if isinstance(data["seed"], bool) or not isinstance(data["seed"], int):
        raise ModelError(f"seed is {data['seed']!r}, not an integer")
    sections = {name: _section(data, name) for name in SECTIONS}

    levels = sections["levels"]
    thresholds = _rising(_numbers(levels["thresholds_v"], LEVEL_COUNT, "levels.thresholds_v"),
                         "levels.thresholds_v")
    crossings = _rising(_numbers(levels["dc_crossings_v"], LEVEL_COUNT, "levels.dc_crossings_v"),
                        "levels.dc_crossings_v")
    gains = _numbers(levels["gains"], LEVEL_COUNT, "levels.gains")
    if np.any(gains <= 0):
        raise ModelError("levels.gains holds a value that is not positive")
    low = _numbers(levels["search_low_v"], LEVEL_COUNT, "levels.search_low_v")
    high = _numbers(levels["search_high_v"], LEVEL_COUNT, "levels.search_high_v")
    if np.any(high <= low):
        raise ModelError("levels.search_high_v lies at or below levels.search_low_v")

    residue = _number(sections["settling"]["residue"], "settling.residue")
    if not -1 < residue < 1:
        raise ModelError(f"settling.residue is {residue}, outside -1 to 1")
    slope = _number(sections["settling"]["slope_per_s"], "settling.slope_per_s")
    jitter = _number(sections["jitter"]["rms_s"], "jitter.rms_s")
    if jitter < 0:
        raise ModelError(f"jitter.rms_s is {jitter}, it must not be negative")
    noise = _number(sections["noise"]["output_v"], "noise.output_v")
    if noise < 0:
        raise ModelError(f"noise.output_v is {noise}, it must not be negative")

    return Fitted(
        corner=data["corner"],
        seed=data["seed"],
        thresholds_v=thresholds,
        dc_crossings_v=crossings,
        gains=gains,
        search_low_v=low,
        search_high_v=high,
        residue=residue,
        slope_per_s=slope,
        jitter_rms_s=jitter,
        noise_output_v=noise,
        sources={name: section["source"] for name, section in sections.items()},
    )


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}") from error
    try:
        return parse(data)
    except ModelError as error:
        raise ModelError(f"parameter file {path}: {error}") from error


# CHANNEL

def _record(inputs):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0:
        raise ModelError("the input record must be a non-empty list of samples")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("the input record holds a value that is not finite")
    return inputs


def previous_samples(inputs, previous=None):
    """The held value before each sample. Without a given first, the record is one period of a coherent input."""
    before = np.roll(inputs, 1)
    if previous is not None:
        before[0] = _number(previous, "the sample before the record")
    return before


def aperture(inputs, before, residue, slope_per_s=0.0, timing_s=0.0):
    """Input at the strobe, x_k - (r - s dt) (x_k - x_k-1), for a strobe dt late."""
    return inputs - (residue - slope_per_s * timing_s) * (inputs - before)


def decisions(inputs, fitted, previous=None):
    """Latch decisions [sample, level -8 .. +8]: level j fires at sample k when x_k - r (x_k - x_k-1) > T_j."""
    inputs = _record(inputs)
    strobed = aperture(inputs, previous_samples(inputs, previous), fitted.residue)
    return strobed[:, None] > fitted.thresholds_v[None, :]


def noisy_decisions(inputs, fitted, seed=NOISE_SEED, previous=None):
    """Level j fires when x_k - (r - s dt_k) (x_k - x_k-1) + n_kj > T_j.

    The strobe's timing error dt_k is drawn once a sample, since one clock strobes every latch, and each
    latch draws its own noise n_kj of sigma v_n / A_j.
    """
    inputs = _record(inputs)
    rng = np.random.default_rng(seed)
    timing = rng.normal(0.0, fitted.jitter_rms_s, size=len(inputs))
    noise = rng.normal(0.0, 1.0, size=(len(inputs), LEVEL_COUNT)) * fitted.noise_sigma_v[None, :]
    strobed = aperture(inputs, previous_samples(inputs, previous), fitted.residue, fitted.slope_per_s, timing)
    return strobed[:, None] + noise > fitted.thresholds_v[None, :]


def correct(words):
    """c_i = majority(p_i, p_i+1, p_i+2) over p = {0, w[16:0], 1}, so a 1 lies below bit 0 and a 0 above bit 16."""
    words = np.asarray(words, dtype=bool)
    if words.ndim != 2 or words.shape[1] != LEVEL_COUNT:
        raise ModelError(f"a latch word holds {LEVEL_COUNT} bits")
    count = len(words)
    padded = np.hstack([np.ones((count, 1), bool), words, np.zeros((count, 1), bool)])
    below, middle, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    return (below & middle) | (middle & above) | (below & above)


def encode(words):
    """Codes of 17-bit latch words (bit 0 is level -8): the ones in c[15:1].

    No end override, because a flip at +7 and +8 on a word of code 0 would then read 15.
    """
    return correct(words)[:, MAIN].sum(axis=1).astype(int)


def overrange(words):
    corrected = correct(words)
    return corrected[:, 16] | ~corrected[:, 0]


def quantize(inputs, fitted, seed=NOISE_SEED, previous=None):
    """Codes for a record of held differential inputs."""
    return encode(noisy_decisions(inputs, fitted, seed, previous))


# STIMULUS AND SCORING

def coherent_sine(count, cycles, amplitude_v, phase=FIGURE_PHASE):
    k = np.arange(count)
    return amplitude_v * np.sin(2 * np.pi * cycles * k / count + phase)


def codes_to_volts(codes):
    return (np.asarray(codes, dtype=float) - MIDSCALE_CODE) * INPUT_LSB_V


def power_spectrum(values):
    """One-sided power of each bin 0 .. N/2, in V^2, so a sine of amplitude a gives a^2 / 2 in its bin."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    power = 2 * np.abs(np.fft.rfft(values) / count) ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def _check_cycles(count, cycles):
    if count < 4:
        raise ModelError(f"a record of {count} samples is too short for a spectrum")
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise ModelError(f"{cycles} cycles in {count} samples is not a signal bin")
    return int(cycles)


def sndr_sfdr(values, cycles):
    """SNDR and SFDR in dB of a coherent record whose signal lies in bin cycles."""
    power = power_spectrum(values)
    cycles = _check_cycles(len(values), cycles)
    signal = power[cycles]
    others = np.delete(power, [0, cycles])
    if signal <= 0:
        raise ModelError(f"bin {cycles} holds no signal")
    if others.max() <= 0:
        raise ModelError("the spectrum holds no noise, so SNDR and SFDR are unbounded")
    sndr = 10 * np.log10(signal / others.sum())
    sfdr = 10 * np.log10(signal / others.max())
    return float(sndr), float(sfdr)


def score_codes(codes, cycles):
    return sndr_sfdr(codes_to_volts(codes), cycles)


def figure_record():
    return coherent_sine(FIGURE_COUNT, FIGURE_CYCLES, FIGURE_AMPLITUDE * FULL_SCALE_AMPLITUDE_V)


def figures(fitted, seed=NOISE_SEED):
    """SNDR and SFDR of the 8192-point sine at 4093/8192 fs, and its codes."""
    codes = quantize(figure_record(), fitted, seed)
    sndr, sfdr = score_codes(codes, FIGURE_CYCLES)
    return sndr, sfdr, codes


# LINEARITY

@dataclass
class Linearity:
    dnl: np.ndarray             # codes 1 .. 14, LSB
    inl: np.ndarray             # transitions 1 .. 15, endpoint, LSB
    dnl_peak: float
    inl_peak: float


def linearity(fitted):
    """DNL and endpoint INL of the 15 main thresholds."""
    edges = fitted.thresholds_v[MAIN]
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(len(edges))
    return Linearity(dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))))


# FITTING

def _vector(values, where, minimum=2):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where} holds a value that is not a number") from error
    if values.ndim != 1 or len(values) < minimum:
        raise ModelError(f"{where} must be a list of at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{where} holds a value that is not finite")
    return values


def noise_rms(frequencies, density):
    """RMS of an output noise density in V/sqrt(Hz), trapezoid rule over the band given."""
    frequencies = _vector(frequencies, "noise frequencies")
    density = _vector(density, "noise density")
    if len(frequencies) != len(density):
        raise ModelError(f"{len(frequencies)} frequencies for {len(density)} densities")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the noise frequencies do not increase")
    if np.any(density < 0):
        raise ModelError("the noise density holds a negative value")
    spectral = density ** 2
    return float(np.sqrt(np.sum(np.diff(frequencies) * (spectral[1:] + spectral[:-1]) / 2)))


# RECORDS

def read_record(path):
    """Held differential inputs of a bench record table."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"record {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ModelError(f"record {path} holds no samples")
    if "differential_v" not in rows[0]:
        raise ModelError(f"record {path} has no differential_v column")
    inputs = []
    for number, row in enumerate(rows, start=1):
        try:
            inputs.append(float(row["differential_v"]))
        except (TypeError, ValueError) as error:
            raise ModelError(f"record {path}, sample {number}: unparsed value {row['differential_v']!r}") from error
    return _vector(inputs, f"record {path}", minimum=4)


def record_cycles(inputs):
    """Cycles of a coherent record, the bin that holds most of its power."""
    power = power_spectrum(np.asarray(inputs) - np.mean(inputs))
    cycles = int(np.argmax(power[1:]) + 1)
    if power[cycles] < 0.9 * power.sum():
        raise ModelError("the record is not a coherent sine, so its cycles must be given")
    return _check_cycles(len(inputs), cycles)


# REPORT

def print_parameters(fitted):
    sources = fitted.sources
    lsb = INPUT_LSB_V
    print(f"corner {fitted.corner}, seed {fitted.seed}")
    print(f"levels ({sources['levels']}), strobed on the channel, input-referred:")
    print("  level  threshold_mV  dc_crossing_mV  strobed_less_dc_LSB  gain  search_LSB  noise_uV")
    for level, threshold, crossing, gain, low, high, sigma in zip(
            LEVELS, fitted.thresholds_v, fitted.dc_crossings_v, fitted.gains,
            fitted.search_low_v, fitted.search_high_v, fitted.noise_sigma_v):
        print(f"  {level:+5d}  {threshold * 1e3:12.3f}  {crossing * 1e3:14.3f}  "
              f"{(threshold - crossing) / lsb:+19.4f}  {gain:4.2f}  {(high - low) / lsb:10.4f}  {sigma * 1e6:8.1f}")
    shift = (fitted.thresholds_v - fitted.dc_crossings_v) / lsb
    print(f"strobed less DC: mean {np.mean(shift):+.4f} LSB, worst {shift[np.argmax(np.abs(shift))]:+.4f} LSB")
    print(f"settling ({sources['settling']}): residue r {fitted.residue:.5f}, "
          f"slope s {fitted.slope_per_s * 1e-9:.5f} /ns at the strobe")
    print(f"jitter ({sources['jitter']}): {fitted.jitter_rms_s * 1e12:.2f} ps rms, "
          f"aperture x_k - (r - s dt) (x_k - x_k-1)")
    print(f"noise ({sources['noise']}): {fitted.noise_output_v * 1e3:.4f} mV rms at level 0's output, "
          f"so sigma_j is v_n / A_j at the input")


def write_spectrum(path, values):
    power = power_spectrum(values)
    count = len(values)
    # Empty bins are floored at 1e-30 V^2 so that the table holds no -inf.
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / (FULL_SCALE_AMPLITUDE_V ** 2 / 2))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "frequency_fs", "power_dbfs"])
        for index, level in enumerate(dbfs):
            writer.writerow([index, f"{index / count:.8f}", f"{level:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--spectrum", help="write the spectrum of the scored record to this CSV file")
    parser.add_argument("--record", help="bench record table to quantise instead of the 8192-point sine")
    parser.add_argument("--cycles", type=int, help="signal cycles in the --record table")
    parser.add_argument("--noise-seed", type=int, default=NOISE_SEED, help=f"comparator noise seed (default {NOISE_SEED})")
    arguments = parser.parse_args(argv)
    if arguments.cycles is not None and arguments.record is None:
        parser.error("--cycles applies to a --record table only")

    try:
        fitted = load(arguments.parameters)
        print_parameters(fitted)
        if arguments.record:
            inputs = read_record(arguments.record)
            cycles = arguments.cycles if arguments.cycles is not None else record_cycles(inputs)
            _check_cycles(len(inputs), cycles)
            codes = quantize(inputs, fitted, arguments.noise_seed)
            sndr, _ = score_codes(codes, cycles)
            print(f"record {arguments.record}: {len(inputs)} samples, {cycles} cycles")
            print(f"sndr_db = {sndr:.3f}")
        else:
            sndr, sfdr, codes = figures(fitted, arguments.noise_seed)
            print(f"sndr_db = {sndr:.3f}")
            print(f"sfdr_db = {sfdr:.3f}")
        if arguments.spectrum:
            write_spectrum(arguments.spectrum, codes_to_volts(codes))
    except (ModelError, OSError) as error:
        print(f"penflash_model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
