#!/usr/bin/env python3
"""Behavioural model of the PENFLASH channel: SNDR and SFDR of a coherent sine from simulated block parameters."""
import argparse
import csv
import json
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEVELS = 15
LEVEL_INDICES = np.arange(-7, 8)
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
    "buffer": ("coefficients", "offset_v", "source"),
    "array": ("thresholds_v", "gains", "source"),
    "latch": ("offsets_v", "source"),
    "noise": ("sigma_v", "source"),
    "settling": ("residue", "source"),
}


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    corner: str
    seed: int
    buffer_offset_v: float
    coefficients: np.ndarray    # c1, c3, c5
    thresholds_v: np.ndarray    # at the array input, level -7 .. +7
    gains: np.ndarray
    latch_offsets_v: np.ndarray
    noise_sigma_v: float        # at the array input
    residue: float
    sources: dict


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
    return section


def parse(data):
    """Parameters from the decoded JSON object, with every key and value checked."""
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

    buffer = _section(data, "buffer")
    array = _section(data, "array")
    latch = _section(data, "latch")
    noise = _section(data, "noise")
    settling = _section(data, "settling")

    coefficients = _numbers(buffer["coefficients"], 3, "buffer.coefficients")
    if coefficients[0] <= 0:
        raise ModelError(f"buffer gain c1 is {coefficients[0]}, it must be positive")
    gains = _numbers(array["gains"], LEVELS, "array.gains")
    if np.any(gains <= 0):
        raise ModelError("array.gains holds a value that is not positive")
    sigma = _number(noise["sigma_v"], "noise.sigma_v")
    if sigma < 0:
        raise ModelError(f"noise.sigma_v is {sigma}, it must not be negative")
    # The comparator noise comes from a .noise run and is never a simulation of the decisions.
    if noise["source"] != "estimate":
        raise ModelError(f"noise.source is {noise['source']!r}, the comparator noise is an estimate")
    residue = _number(settling["residue"], "settling.residue")
    if not -1 < residue < 1:
        raise ModelError(f"settling.residue is {residue}, outside -1 to 1")

    return Parameters(
        corner=data["corner"],
        seed=data["seed"],
        buffer_offset_v=_number(buffer["offset_v"], "buffer.offset_v"),
        coefficients=coefficients,
        thresholds_v=_numbers(array["thresholds_v"], LEVELS, "array.thresholds_v"),
        gains=gains,
        latch_offsets_v=_numbers(latch["offsets_v"], LEVELS, "latch.offsets_v"),
        noise_sigma_v=sigma,
        residue=residue,
        sources={name: data[name]["source"] for name in SECTIONS},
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

def buffer_output(inputs, parameters):
    """y = o + c1 x + c3 x^3 + c5 x^5."""
    x = np.asarray(inputs, dtype=float)
    c1, c3, c5 = parameters.coefficients
    return parameters.buffer_offset_v + c1 * x + c3 * x ** 3 + c5 * x ** 5


def level_thresholds(parameters):
    """Threshold of each level at the array input, T_j + L_j / A_j."""
    return parameters.thresholds_v + parameters.latch_offsets_v / parameters.gains


def strobed_input(array_inputs, residue):
    """Array input at the strobe, y_k + r (y_k-1 - y_k)."""
    # The record is one period of a coherent input, so the sample before the first is the last.
    previous = np.roll(array_inputs, 1)
    return array_inputs + residue * (previous - array_inputs)


def bubble_correct(words):
    """Three-input majority over each bit and its neighbours, padded with 1 below and 0 above."""
    words = np.asarray(words, dtype=bool)
    count = len(words)
    padded = np.hstack([np.ones((count, 1), bool), words, np.zeros((count, 1), bool)])
    below, middle, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    return (below & middle) | (middle & above) | (below & above)


def encode(words):
    """Codes from latch words (bit i set when level i - 7 fired), as the logic encodes them."""
    corrected = bubble_correct(words)
    count = len(corrected)
    one_hot = np.zeros((count, LEVELS + 1), bool)
    one_hot[:, 0] = ~corrected[:, 0]
    one_hot[:, 1:LEVELS] = corrected[:, :-1] & ~corrected[:, 1:]
    one_hot[:, LEVELS] = corrected[:, -1]

    # Every set one-hot bit is ORed into the code, as in the logic, so a word left with two edges gives their OR.
    codes = np.zeros(count, dtype=int)
    for index in range(LEVELS + 1):
        codes |= np.where(one_hot[:, index], index, 0)
    return codes


def quantize(inputs, parameters, seed=NOISE_SEED):
    """Codes for a record of held differential inputs."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0:
        raise ModelError("the input record must be a non-empty list of samples")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("the input record holds a value that is not finite")

    array_inputs = buffer_output(inputs, parameters)
    at_strobe = strobed_input(array_inputs, parameters.residue)

    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, parameters.noise_sigma_v, size=(len(inputs), LEVELS))
    words = at_strobe[:, None] - level_thresholds(parameters)[None, :] + noise > 0
    return encode(words)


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


def figures(parameters, seed=NOISE_SEED):
    """SNDR and SFDR of the 8192-point sine at 4093/8192 fs, and its codes."""
    codes = quantize(figure_record(), parameters, seed)
    sndr, sfdr = score_codes(codes, FIGURE_CYCLES)
    return sndr, sfdr, codes


# LINEARITY

@dataclass
class Linearity:
    thresholds_v: np.ndarray    # input-referred transitions to codes 1 .. 15
    dnl: np.ndarray             # codes 1 .. 14, LSB
    inl: np.ndarray             # transitions 1 .. 15, endpoint, LSB
    dnl_peak: float
    inl_peak: float


def input_thresholds(parameters):
    """Differential input at which each level fires, the buffer inverted at every level threshold."""
    offset = parameters.buffer_offset_v
    c1, c3, c5 = parameters.coefficients
    found = []
    for target in level_thresholds(parameters):
        roots = np.roots([c5, 0.0, c3, 0.0, c1, offset - target])
        real = roots[np.abs(roots.imag) <= 1e-9 * max(1.0, np.abs(roots).max())].real
        # The linear estimate picks the branch when the polynomial folds back outside the input range.
        linear = (target - offset) / c1
        found.append(real[np.argmin(np.abs(real - linear))])
    return np.array(found)


def linearity(parameters):
    edges = input_thresholds(parameters)
    lsb = (edges[-1] - edges[0]) / (LEVELS - 1)
    if lsb <= 0:
        raise ModelError("the end thresholds do not rise, so no endpoint LSB exists")
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(LEVELS)
    return Linearity(edges, dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))))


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


def fit_buffer(inputs, outputs):
    """Least-squares offset and odd polynomial to fifth order of a buffer transfer, as the buffer section of the parameters."""
    x = _vector(inputs, "buffer input", minimum=4)
    y = _vector(outputs, "buffer output", minimum=4)
    if len(x) != len(y):
        raise ModelError(f"{len(x)} buffer inputs for {len(y)} outputs")
    basis = np.column_stack([np.ones_like(x), x, x ** 3, x ** 5])
    solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < 4:
        raise ModelError("the buffer sweep has too few distinct inputs for a fifth-order fit")
    offset, c1, c3, c5 = solution
    return {"coefficients": [float(c1), float(c3), float(c5)], "offset_v": float(offset)}


def settling_residue(times, values, step_time, strobe_time):
    """Fraction of a step still unsettled at the strobe, against the value at the end of the record."""
    times = _vector(times, "step response times")
    values = _vector(values, "step response values")
    if len(times) != len(values):
        raise ModelError(f"{len(times)} times for {len(values)} values")
    if np.any(np.diff(times) <= 0):
        raise ModelError("the step response times do not increase")
    if not strobe_time > step_time:
        raise ModelError(f"the strobe at {strobe_time} does not follow the step at {step_time}")
    if step_time < times[0] or strobe_time >= times[-1]:
        raise ModelError(f"the record from {times[0]} to {times[-1]} does not span the step at {step_time} "
                         f"and the strobe at {strobe_time}")

    initial = np.interp(step_time, times, values)
    at_strobe = np.interp(strobe_time, times, values)
    final = values[-1]
    if final == initial:
        raise ModelError("the record holds no step")
    return float((final - at_strobe) / (final - initial))


def noise_sigma(frequencies, density, gain):
    """Input-referred RMS noise from an output noise density in V/sqrt(Hz), trapezoid rule over the band given."""
    frequencies = _vector(frequencies, "noise frequencies")
    density = _vector(density, "noise density")
    if len(frequencies) != len(density):
        raise ModelError(f"{len(frequencies)} frequencies for {len(density)} densities")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the noise frequencies do not increase")
    if np.any(density < 0):
        raise ModelError("the noise density holds a negative value")
    gain = _number(gain, "noise gain")
    if gain <= 0:
        raise ModelError(f"the noise gain is {gain}, it must be positive")

    spectral = density ** 2
    output_power = np.sum(np.diff(frequencies) * (spectral[1:] + spectral[:-1]) / 2)
    return float(np.sqrt(output_power) / gain)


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

def print_parameters(parameters):
    sources = parameters.sources
    c1, c3, c5 = parameters.coefficients
    print(f"corner {parameters.corner}, seed {parameters.seed}")
    print(f"buffer ({sources['buffer']}): offset {parameters.buffer_offset_v * 1e3:+.3f} mV, "
          f"c1 {c1:.4f}, c3 {c3:+.4f} V/V^3, c5 {c5:+.4f} V/V^5")
    print(f"array ({sources['array']}), latch ({sources['latch']}):")
    print("  level  threshold_mV  gain   latch_mV  level_mV  input_mV")
    inputs = input_thresholds(parameters)
    for level, threshold, gain, latch, effective, at_input in zip(
            LEVEL_INDICES, parameters.thresholds_v, parameters.gains,
            parameters.latch_offsets_v, level_thresholds(parameters), inputs):
        print(f"  {level:+5d}  {threshold * 1e3:12.3f}  {gain:5.3f}  {latch * 1e3:8.3f}  "
              f"{effective * 1e3:8.3f}  {at_input * 1e3:8.3f}")
    print(f"noise ({sources['noise']}): sigma {parameters.noise_sigma_v * 1e3:.4f} mV at the array input")
    print(f"settling ({sources['settling']}): residue {parameters.residue:.5f}")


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
        parameters = load(arguments.parameters)
        print_parameters(parameters)
        if arguments.record:
            inputs = read_record(arguments.record)
            cycles = arguments.cycles if arguments.cycles is not None else record_cycles(inputs)
            _check_cycles(len(inputs), cycles)
            codes = quantize(inputs, parameters, arguments.noise_seed)
            sndr, _ = score_codes(codes, cycles)
            print(f"record {arguments.record}: {len(inputs)} samples, {cycles} cycles")
            print(f"sndr_db = {sndr:.3f}")
        else:
            sndr, sfdr, codes = figures(parameters, arguments.noise_seed)
            print(f"sndr_db = {sndr:.3f}")
            print(f"sfdr_db = {sfdr:.3f}")
        if arguments.spectrum:
            write_spectrum(arguments.spectrum, codes_to_volts(codes))
    except ModelError as error:
        print(f"penflash_model failed: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"penflash_model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
