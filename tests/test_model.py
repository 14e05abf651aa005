import csv
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import penflash_model as model  # noqa: E402

LSB = model.INPUT_LSB_V
COUNT = model.FIGURE_COUNT
CYCLES = model.FIGURE_CYCLES
FULL_SCALE = model.FULL_SCALE_AMPLITUDE_V
LEVEL_ZERO = 8      # index of level 0 in the 17 levels


def ideal_data():
    levels = [float(level * LSB) for level in model.LEVELS]
    return {
        "corner": "tt", "seed": 1,
        "levels": {"thresholds_v": list(levels), "dc_crossings_v": list(levels), "gains": [4.4] * 17,
                   "search_low_v": [value - 3e-4 for value in levels],
                   "search_high_v": [value + 3e-4 for value in levels], "source": "simulation"},
        "settling": {"residue": 0.0, "slope_per_s": 0.0, "source": "simulation"},
        "jitter": {"rms_s": 0.0, "source": "estimate"},
        "noise": {"output_v": 0.0, "source": "estimate"},
    }


def channel_data():
    data = ideal_data()
    rng = np.random.default_rng(1)
    crossings = model.LEVELS * LSB + rng.normal(0, 2.5e-3, 17)
    data["levels"]["dc_crossings_v"] = list(crossings)
    data["levels"]["thresholds_v"] = list(crossings + rng.normal(-1.5e-3, 1e-3, 17))
    data["levels"]["gains"] = list(4.4 + rng.normal(0, 0.1, 17))
    data["settling"] = {"residue": 0.003, "slope_per_s": 5e6, "source": "simulation"}
    data["jitter"]["rms_s"] = 1e-12
    data["noise"]["output_v"] = 1.8e-3
    return data


def parameters(data=None):
    return model.parse(ideal_data() if data is None else data)


def write_json(path, data):
    path.write_text(json.dumps(data))
    return path


def sine_fit_sndr(values, phases):
    """SNDR from a direct sine fit at known phases, independent of the FFT scoring."""
    in_phase = 2 * np.mean(values * np.sin(phases))
    quadrature = 2 * np.mean(values * np.cos(phases))
    signal = (in_phase ** 2 + quadrature ** 2) / 2
    return 10 * np.log10(signal / (np.var(values) - signal))


def ideal_codes(inputs):
    return np.clip(np.floor(np.asarray(inputs) / LSB) + 8, 0, 15)


# IDEAL QUANTIZER

def test_ideal_channel_gives_the_ideal_codes():
    inputs = model.coherent_sine(COUNT, CYCLES, FULL_SCALE)
    assert np.array_equal(model.quantize(inputs, parameters()), ideal_codes(inputs))


@pytest.mark.parametrize("amplitude", [FULL_SCALE, model.FIGURE_AMPLITUDE * FULL_SCALE])
def test_ideal_sndr_matches_a_fine_sine_fit(amplitude):
    # A 4-bit staircase has no uniform error at full scale, so the known answer is 25.59 dB and not 6.02 N + 1.76 = 25.84 dB.
    phases = 2 * np.pi * (np.arange(1 << 18) + 0.5) / (1 << 18) + model.FIGURE_PHASE
    expected = sine_fit_sndr(ideal_codes(amplitude * np.sin(phases)) - 7.5, phases)
    inputs = model.coherent_sine(COUNT, CYCLES, amplitude)
    sndr, _ = model.score_codes(model.quantize(inputs, parameters()), CYCLES)
    assert sndr == pytest.approx(expected, abs=0.02)
    if amplitude == FULL_SCALE:
        assert sndr == pytest.approx(25.59, abs=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: the exact 4-bit staircase gives 25.59 dB, 0.01 dB below the "
                   "6.02 N + 1.76 dB band of 25.8 +/- 0.2 dB")
def test_ideal_sndr_within_the_textbook_band():
    inputs = model.coherent_sine(COUNT, CYCLES, FULL_SCALE)
    sndr, _ = model.score_codes(model.quantize(inputs, parameters()), CYCLES)
    assert sndr == pytest.approx(25.8, abs=0.2)


def test_fft_scoring_matches_a_sine_fit_of_the_same_codes():
    codes = model.quantize(model.figure_record(), parameters(channel_data()))
    phases = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + model.FIGURE_PHASE
    sndr, _ = model.score_codes(codes, CYCLES)
    assert sndr == pytest.approx(sine_fit_sndr(model.codes_to_volts(codes), phases), abs=1e-6)


def test_codes_map_to_the_input_full_scale():
    assert model.codes_to_volts([0, 8, 15]) == pytest.approx([-0.1875, 0.0125, 0.1875])


# ENCODER

def word(*ones):
    bits = np.zeros(17, dtype=bool)
    bits[list(ones)] = True
    return bits


def thermometer(ones):
    return word(*range(ones))


@pytest.mark.parametrize("ones", range(18))
def test_thermometer_codes_follow_the_definition(ones):
    bits = thermometer(ones)[None, :]
    assert model.encode(bits)[0] == min(max(ones - 1, 0), 15)
    assert model.overrange(bits)[0] == (ones in (0, 17))


# Bit 0 is level -8 (tm8), bits 1 .. 15 are t0 .. t14 and bit 16 is level +8 (tp8).
@pytest.mark.parametrize("bits, code, ovr", [
    (word(0, 1, 3, 4), 4, False),               # one flip inside the run, filled
    (word(0, 1, 2, 3, 4, 8), 4, False),         # one flip above the run, dropped
    (word(1, 2, 3, 4), 4, False),               # bit 0 cleared under a run, filled
    (word(1), 0, False),                        # bit 0 cleared under bit 1 alone: in range, code 0
    (word(*range(15), 16), 15, False),          # lone +8 over a run of 15, dropped
    (word(0, 1, 2, 3, 4, 7, 8), 6, False),      # two flips above the run stay, 2 LSB high
    (word(0, 1, 4), 1, False),                  # two flips inside the run spread it, 3 LSB low
    (word(*range(16)), 15, False),
    (word(*range(17)), 15, True),
    (word(), 0, True),
    (word(16), 0, True),                        # +8 alone is dropped, and the word lies below -8
    (word(0, 15, 16), 1, True),                 # +7 and +8 flipped over code 0: a 1 LSB error and a false OVR, not code 15
])
def test_flipped_words_follow_the_definition(bits, code, ovr):
    assert model.encode(bits[None, :])[0] == code
    assert model.overrange(bits[None, :])[0] == ovr


@pytest.mark.parametrize("ones", range(18))
def test_one_flip_moves_the_code_by_one_at_most(ones):
    true = min(max(ones - 1, 0), 15)
    for flipped in range(17):
        bits = thermometer(ones)
        bits[flipped] = ~bits[flipped]
        assert abs(model.encode(bits[None, :])[0] - true) <= 1


def test_encoder_takes_17_bits_only():
    with pytest.raises(model.ModelError):
        model.encode(np.zeros((1, 15), bool))


def test_ramp_transitions_lie_at_the_thresholds():
    fitted = parameters(channel_data())
    fitted.noise_output_v = 0.0
    fitted.jitter_rms_s = 0.0
    fitted.residue = 0.0
    ramp = np.linspace(-0.22, 0.22, 44001)
    words = model.decisions(ramp, fitted)
    codes = model.encode(words)
    assert np.all(np.diff(codes) >= 0)
    steps = ramp[np.flatnonzero(np.diff(codes)) + 1]
    assert steps == pytest.approx(fitted.thresholds_v[model.MAIN], abs=1.1e-5)
    ovr = model.overrange(words)
    assert ramp[np.flatnonzero(np.diff(ovr))[0] + 1] == pytest.approx(fitted.thresholds_v[0], abs=1.1e-5)
    assert ramp[np.flatnonzero(np.diff(ovr))[1] + 1] == pytest.approx(fitted.thresholds_v[16], abs=1.1e-5)


def test_overrange_at_full_scale():
    fitted = parameters()
    words = model.decisions([-0.2001, -0.1999, 0.1999, 0.2001], fitted, previous=0.0)
    assert list(model.overrange(words)) == [True, False, False, True]
    assert list(model.encode(words)) == [0, 0, 15, 15]


# DECISIONS AND APERTURE

@pytest.mark.parametrize("timing, expected", [(1e-10, 0.0982), (-1e-10, 0.0978), (0.0, 0.098)])
def test_aperture_equation(timing, expected):
    # x_k - (r - s dt) (x_k - x_k-1) with r = 0.01 and s = 1e7 /s, so a late strobe sees less residue
    assert model.aperture(0.1, -0.1, 0.01, 1e7, timing) == pytest.approx(expected, abs=1e-12)


def test_decisions_are_deterministic_and_match_quantize_without_noise():
    data = channel_data()
    noisy = parameters(data)
    data["noise"]["output_v"] = 0.0
    data["jitter"]["rms_s"] = 0.0
    quiet = parameters(data)
    record = model.figure_record()[:512]
    assert np.array_equal(model.decisions(record, noisy), model.decisions(record, noisy))
    assert np.array_equal(model.decisions(record, noisy), model.decisions(record, quiet))
    assert np.array_equal(model.encode(model.decisions(record, quiet)), model.quantize(record, quiet))
    assert model.decisions(record, noisy).shape == (512, 17)


def residue_codes(residue):
    data = ideal_data()
    data["settling"]["residue"] = residue
    # level 0 fires once x_k - r (x_k - x_k-1) > 0, so after -0.1 V with r = 0.1 the crossing lies at 0.01 / 0.9 V
    crossing = 0.01 / 0.9
    record = [-0.1, crossing - 5e-4, 0.1, -0.1, crossing + 5e-4, 0.1]
    codes = model.quantize(record, parameters(data))
    return codes[1], codes[4]


def test_residue_of_the_previous_sample_moves_the_threshold():
    assert residue_codes(0.1) == (7, 8)


@pytest.mark.parametrize("residue", [0.2, 0.05, -0.1, 0.0])
def test_residue_check_sees_a_wrong_residue(residue):
    assert residue_codes(residue) != (7, 8)


def test_the_sample_before_the_record_is_the_last_unless_given():
    data = ideal_data()
    data["settling"]["residue"] = 0.1
    fitted = parameters(data)
    # 0.012 after a held 0.1 V strobes at 0.0208 V; after -0.1 V at 0.0008 V; both above level 0
    assert model.decisions([0.012, 0.1], fitted)[0, LEVEL_ZERO]
    assert model.decisions([0.012, -0.1], fitted)[0, LEVEL_ZERO]
    assert not model.decisions([0.005, -0.1], fitted)[0, LEVEL_ZERO]
    assert model.decisions([0.005, -0.1], fitted, previous=0.1)[0, LEVEL_ZERO]


def fired_fraction(data, input_v, samples=20000):
    fitted = parameters(data)
    words = model.noisy_decisions(np.full(samples, input_v), fitted)
    return np.mean(words[:, LEVEL_ZERO])


def test_noise_fires_a_level_one_sigma_away_at_its_probability():
    # 8.8 mV rms at the output over a gain of 4.4 is 2 mV at the input
    data = ideal_data()
    data["noise"]["output_v"] = 8.8e-3
    assert fired_fraction(data, 2e-3) == pytest.approx(norm.cdf(1), abs=0.011)


@pytest.mark.parametrize("output_v, gain", [(17.6e-3, 4.4), (4.4e-3, 4.4), (8.8e-3, 8.8), (8.8e-3, 2.2)])
def test_noise_check_sees_a_factor_of_two(output_v, gain):
    data = ideal_data()
    data["noise"]["output_v"] = output_v
    data["levels"]["gains"][LEVEL_ZERO] = gain
    assert abs(fired_fraction(data, 2e-3) - norm.cdf(1)) > 0.05


def jitter_fraction(jitter_s, slope_per_s, pairs=20000):
    data = ideal_data()
    data["jitter"]["rms_s"] = jitter_s
    data["settling"]["slope_per_s"] = slope_per_s
    fitted = parameters(data)
    record = np.tile([-0.1, 1e-3], pairs)
    return np.mean(model.noisy_decisions(record, fitted)[1::2, LEVEL_ZERO])


def test_jitter_spreads_the_strobed_input_by_the_slope():
    # sigma = s sigma_t (x_k - x_k-1) = 1e9 /s x 9.9 ps x 0.101 V = 1 mV, and the input lies 1 mV above level 0
    assert jitter_fraction(9.9e-12, 1e9) == pytest.approx(norm.cdf(1), abs=0.011)


@pytest.mark.parametrize("jitter_s, slope_per_s", [(19.8e-12, 1e9), (4.95e-12, 1e9), (9.9e-12, 2e9)])
def test_jitter_check_sees_a_factor_of_two(jitter_s, slope_per_s):
    assert abs(jitter_fraction(jitter_s, slope_per_s) - norm.cdf(1)) > 0.05


def test_noise_is_seeded():
    data = channel_data()
    data["noise"]["output_v"] = 20e-3
    fitted = parameters(data)
    first = model.quantize(model.figure_record(), fitted)
    assert np.array_equal(first, model.quantize(model.figure_record(), fitted))
    assert not np.array_equal(first, model.quantize(model.figure_record(), fitted, seed=2))


@pytest.mark.parametrize("record", [[], [[0.1, 0.2]], [0.0, float("nan")]])
def test_a_bad_record_fails(record):
    with pytest.raises(model.ModelError):
        model.decisions(record, parameters())


# LINEARITY

def moved_data(index, shift_lsb):
    data = ideal_data()
    data["levels"]["thresholds_v"][index] += shift_lsb * LSB
    return data


def test_half_lsb_threshold_gives_its_dnl():
    result = model.linearity(parameters(moved_data(LEVEL_ZERO, 0.5)))
    expected_dnl = np.zeros(14)
    expected_dnl[6], expected_dnl[7] = 0.5, -0.5
    expected_inl = np.zeros(15)
    expected_inl[7] = 0.5
    assert result.dnl == pytest.approx(expected_dnl, abs=1e-9)
    assert result.inl == pytest.approx(expected_inl, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_linearity_picks_the_worst_in_either_order(first, second):
    data = moved_data(4, first)
    data["levels"]["thresholds_v"][11] += second * LSB
    result = model.linearity(parameters(data))
    assert result.dnl_peak == pytest.approx(0.6)
    assert result.inl_peak == pytest.approx(0.6)


def test_the_overrange_levels_leave_the_linearity_alone():
    data = moved_data(0, 0.4)
    data["levels"]["thresholds_v"][16] -= 0.4 * LSB
    assert model.linearity(parameters(data)).inl_peak == pytest.approx(0.0, abs=1e-12)


def sndr_loss_error(data):
    full_scale = model.coherent_sine(COUNT, CYCLES, FULL_SCALE)
    power = model.power_spectrum(model.codes_to_volts(model.quantize(full_scale, parameters())))
    signal, noise = power[CYCLES], power[1:].sum() - power[CYCLES]
    # a threshold moved by d makes the code one LSB low over a band of width d, raising the squared error by 2 LSB u at distance u, so the added power is p(t) LSB d^2 with the sine density p(0) = 1 / (pi A)
    added = LSB * (0.5 * LSB) ** 2 / (np.pi * FULL_SCALE)
    expected = 10 * np.log10(signal / (noise + added))
    sndr, _ = model.score_codes(model.quantize(full_scale, parameters(data)), CYCLES)
    return abs(sndr - expected)


def test_half_lsb_threshold_costs_its_added_error_power():
    assert sndr_loss_error(moved_data(LEVEL_ZERO, 0.5)) < 0.05


@pytest.mark.parametrize("shift_lsb", [0.75, 0.25, 0.0])
def test_sndr_loss_check_sees_a_wrong_shift(shift_lsb):
    assert sndr_loss_error(moved_data(LEVEL_ZERO, shift_lsb)) > 0.05


# SPECTRUM

def two_tones(spurs, offset_v=0.0):
    k = np.arange(COUNT)
    values = 0.19 * np.sin(2 * np.pi * CYCLES * k / COUNT) + offset_v
    for spur_bin, level_db in spurs:
        values += 0.19 * 10 ** (level_db / 20) * np.sin(2 * np.pi * spur_bin * k / COUNT + 1.0)
    return values


def test_planted_spur_sets_sfdr_and_sndr():
    sndr, sfdr = model.sndr_sfdr(two_tones([(1234, -40)]), CYCLES)
    assert sfdr == pytest.approx(40, abs=1e-6)
    assert sndr == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("spurs", [[(1234, -40), (2345, -50)], [(1234, -50), (2345, -40)]])
def test_sfdr_takes_the_largest_spur_in_either_order(spurs):
    sndr, sfdr = model.sndr_sfdr(two_tones(spurs), CYCLES)
    assert sfdr == pytest.approx(40, abs=1e-6)
    assert sndr == pytest.approx(-10 * np.log10(1e-4 + 1e-5), abs=1e-6)


def test_dc_is_not_counted():
    _, sfdr = model.sndr_sfdr(two_tones([(1234, -40)], offset_v=0.05), CYCLES)
    assert sfdr == pytest.approx(40, abs=1e-6)


def test_nyquist_spur_holds_its_full_power():
    values = two_tones([]) + 1.9e-3 * np.cos(np.pi * np.arange(COUNT))
    _, sfdr = model.sndr_sfdr(values, CYCLES)
    assert sfdr == pytest.approx(10 * np.log10(0.19 ** 2 / 2 / 1.9e-3 ** 2), abs=1e-6)


@pytest.mark.parametrize("cycles", [0, COUNT // 2, 12.5])
def test_a_signal_bin_outside_the_spectrum_fails(cycles):
    with pytest.raises(model.ModelError):
        model.sndr_sfdr(two_tones([(1234, -40)]), cycles)


# NOISE INTEGRAL

def test_noise_rms_of_a_flat_density():
    frequencies = np.linspace(0, 1e9, 51)
    assert model.noise_rms(frequencies, np.full(51, 20e-9)) == pytest.approx(20e-9 * np.sqrt(1e9), rel=1e-12)
    assert model.noise_rms(frequencies, np.full(51, 40e-9)) == pytest.approx(40e-9 * np.sqrt(1e9), rel=1e-12)


def test_noise_rms_integrates_power_not_density():
    frequencies = np.linspace(0, 1e9, 11)
    density = np.sqrt(1e-24 * frequencies)
    assert model.noise_rms(frequencies, density) == pytest.approx(np.sqrt(1e-24 * 1e18 / 2), rel=1e-12)


@pytest.mark.parametrize("frequencies, density", [
    ([0, 2e8, 1e8, 3e8], [1e-8] * 4),
    ([0, 1e8, 1e8, 3e8], [1e-8] * 4),
    ([0, 1e8, 2e8, 3e8], [1e-8, -1e-9, 1e-8, 1e-8]),
    ([0, 1e8, 2e8], [1e-8] * 4),
    ([0, 1e8, 2e8, 3e8], [1e-8, float("nan"), 1e-8, 1e-8]),
])
def test_noise_rms_rejects_a_bad_density(frequencies, density):
    with pytest.raises(model.ModelError):
        model.noise_rms(frequencies, density)


# PARAMETER FILES

def test_parameter_file_round_trips(tmp_path):
    fitted = model.load(write_json(tmp_path / "channel.json", channel_data()))
    assert fitted.thresholds_v == pytest.approx(channel_data()["levels"]["thresholds_v"])
    assert fitted.sources == {"levels": "simulation", "settling": "simulation", "jitter": "estimate",
                              "noise": "estimate"}
    assert fitted.noise_sigma_v == pytest.approx(1.8e-3 / np.array(channel_data()["levels"]["gains"]))


def remove(data, section, key=None):
    if key is None:
        del data[section]
    else:
        del data[section][key]


@pytest.mark.parametrize("change", [
    lambda data: remove(data, "noise"),
    lambda data: remove(data, "jitter"),
    lambda data: remove(data, "seed"),
    lambda data: remove(data, "levels", "gains"),
    lambda data: remove(data, "levels", "dc_crossings_v"),
    lambda data: remove(data, "settling", "slope_per_s"),
    lambda data: remove(data, "settling", "source"),
    lambda data: data["levels"]["thresholds_v"].pop(),
    lambda data: data["levels"]["dc_crossings_v"].append(0.3),
    lambda data: data["levels"]["thresholds_v"].__setitem__(4, float("nan")),
    lambda data: data["levels"]["search_low_v"].__setitem__(4, float("inf")),
    lambda data: data["levels"]["gains"].__setitem__(2, "4.4"),
    lambda data: data["levels"]["gains"].__setitem__(2, 0.0),
    lambda data: data["levels"]["thresholds_v"].__setitem__(9, -0.1),
    lambda data: data["levels"]["search_high_v"].__setitem__(3, -0.2),
    lambda data: data["levels"].__setitem__("thresholds_v", {"value": 0.0}),
    lambda data: data["noise"].__setitem__("output_v", True),
    lambda data: data["noise"].__setitem__("output_v", -1e-3),
    lambda data: data["noise"].__setitem__("source", "simulation"),
    lambda data: data["jitter"].__setitem__("source", "simulation"),
    lambda data: data["jitter"].__setitem__("rms_s", -1e-12),
    lambda data: data["levels"].__setitem__("source", "guess"),
    lambda data: data["settling"].__setitem__("residue", 1.0),
    lambda data: data.__setitem__("seed", "1"),
    lambda data: data.__setitem__("corner", ""),
    lambda data: data["levels"].__setitem__("offsets_v", [0.0] * 17),
    lambda data: data.__setitem__("buffer", {}),
])
def test_a_bad_parameter_fails(tmp_path, change):
    data = ideal_data()
    change(data)
    with pytest.raises(model.ModelError):
        model.load(write_json(tmp_path / "bad.json", data))
    with pytest.raises(model.ModelError):
        model.parse(data)


@pytest.mark.parametrize("text", ['{"corner": "tt", "seed": 1,', "corner = tt\n", "", "[1, 2, 3]"])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


# COMMAND LINE

def figure_lines(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_command_prints_the_figures_and_the_estimates(tmp_path, capsys):
    path = write_json(tmp_path / "channel.json", channel_data())
    spectrum = tmp_path / "spectrum.csv"
    assert model.main([str(path), "--spectrum", str(spectrum)]) == 0
    output = capsys.readouterr().out
    sndr, sfdr, _ = model.figures(model.load(path))
    assert set(figure_lines(output)) == {"sndr_db", "sfdr_db"}
    assert float(figure_lines(output)["sndr_db"]) == pytest.approx(sndr, abs=1e-3)
    assert float(figure_lines(output)["sfdr_db"]) == pytest.approx(sfdr, abs=1e-3)
    assert "noise (estimate)" in output
    assert "jitter (estimate)" in output
    assert "levels (simulation)" in output
    assert "x_k - (r - s dt) (x_k - x_k-1)" in output

    with open(spectrum) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["bin", "frequency_fs", "power_dbfs"]
    assert len(rows) == COUNT // 2 + 2
    signal = rows[CYCLES + 1]
    assert float(signal[1]) == pytest.approx(CYCLES / COUNT)
    assert float(signal[2]) == pytest.approx(20 * np.log10(0.95), abs=0.1)


def write_record(path, inputs):
    with open(path, "w", newline="") as handle:
        handle.write("# sample table\n")
        writer = csv.writer(handle)
        writer.writerow(["index", "edge_ns", "differential_v", "common_mode_v", "ideal_code"])
        for index, value in enumerate(inputs):
            writer.writerow([index, 20 + 5 * index, f"{value:.6f}", "1.15", int(ideal_codes(value))])
    return path


def test_command_scores_a_record_and_finds_its_cycles(tmp_path, capsys):
    inputs = model.coherent_sine(128, 29, 0.19)
    record = write_record(tmp_path / "record.csv", inputs)
    path = write_json(tmp_path / "channel.json", channel_data())
    assert model.main([str(path), "--record", str(record)]) == 0
    output = capsys.readouterr().out
    codes = model.quantize(np.round(inputs, 6), model.load(path))
    expected, _ = model.score_codes(codes, 29)
    assert "128 samples, 29 cycles" in output
    assert float(figure_lines(output)["sndr_db"]) == pytest.approx(expected, abs=1e-3)
    assert "sfdr_db" not in figure_lines(output)


def test_command_reads_the_agreement_record(tmp_path, capsys):
    path = write_json(tmp_path / "ideal.json", ideal_data())
    assert model.main([str(path), "--record", str(ROOT / "bench" / "stimuli" / "agreement.csv")]) == 0
    assert "128 samples, 61 cycles" in capsys.readouterr().out


def test_command_fails_on_a_record_that_is_not_a_sine(tmp_path):
    inputs = np.random.default_rng(3).uniform(-0.2, 0.2, 128)
    record = write_record(tmp_path / "noise.csv", inputs)
    path = write_json(tmp_path / "ideal.json", ideal_data())
    assert model.main([str(path), "--record", str(record)]) == 1
    assert model.main([str(path), "--record", str(record), "--cycles", "13"]) == 0


def test_command_fails_on_a_garbled_record(tmp_path):
    record = tmp_path / "garbled.csv"
    record.write_text("index,edge_ns,differential_v\n0,20,0.1\n1,25,x\n2,30,0.2\n3,35,0.0\n")
    path = write_json(tmp_path / "ideal.json", ideal_data())
    assert model.main([str(path), "--record", str(record)]) == 1
    assert model.main([str(path), "--record", str(tmp_path / "absent.csv")]) == 1


def test_command_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    assert model.main([str(tmp_path / "absent.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("not json")
    assert model.main([str(garbled)]) == 1
