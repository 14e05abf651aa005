import csv
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import penflash_model as model  # noqa: E402

LSB = model.INPUT_LSB_V
COUNT = model.FIGURE_COUNT
CYCLES = model.FIGURE_CYCLES
FULL_SCALE = model.FULL_SCALE_AMPLITUDE_V
LEVEL_ZERO = 7      # index of level 0 in the level lists


def ideal_data():
    return {
        "corner": "tt", "seed": 1,
        "buffer": {"coefficients": [2.0, 0.0, 0.0], "offset_v": 0.0, "source": "simulation"},
        "array": {"thresholds_v": [level * 0.05 for level in range(-7, 8)], "gains": [2.0] * 15,
                  "source": "simulation"},
        "latch": {"offsets_v": [0.0] * 15, "source": "simulation"},
        "noise": {"sigma_v": 0.0, "source": "estimate"},
        "settling": {"residue": 0.0, "source": "simulation"},
    }


def channel_data():
    data = ideal_data()
    data["buffer"]["coefficients"] = [2.0, -0.3, 0.0]
    data["array"]["thresholds_v"] = list(np.arange(-7, 8) * 0.05 + np.random.default_rng(1).normal(0, 4e-3, 15))
    data["array"]["gains"] = [2.1] * 15
    data["latch"]["offsets_v"] = list(np.random.default_rng(2).normal(0, 3.4e-3, 15))
    data["noise"]["sigma_v"] = 0.5e-3
    data["settling"]["residue"] = 0.002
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


# BUBBLE CORRECTION AND ENCODING

def word(*ones):
    bits = np.zeros(15, dtype=bool)
    bits[list(ones)] = True
    return bits


@pytest.mark.parametrize("bits, code", [
    (word(), 0),
    (word(*range(15)), 15),
    (word(0, 1, 2), 3),
    (word(0, 1, 3), 3),
    (word(0, 1, 2, 5), 3),
    (word(1), 1),
    (word(0, 3, 4), 5),
    (word(0, 3, 4, 5), 7),
    (word(*range(14)), 14),
])
def test_encoding_follows_the_logic(bits, code):
    # word(0, 3, 4, 5) keeps two edges after the majority (one-hot 1 and 6), and the logic ORs them to 7
    assert model.encode(bits[None, :])[0] == code


def test_ramp_transitions_lie_at_the_level_thresholds():
    channel = channel_data()
    channel["noise"]["sigma_v"] = 0.0
    channel["settling"]["residue"] = 0.0
    fitted = parameters(channel)
    ramp = np.linspace(-0.21, 0.21, 42001)
    codes = model.quantize(ramp, fitted)
    assert np.all(np.diff(codes) >= 0)
    steps = ramp[np.flatnonzero(np.diff(codes)) + 1]
    assert steps == pytest.approx(model.input_thresholds(fitted), abs=1.1e-5)


# OFFSETS, GAINS AND LINEARITY

def offset_data(latch_v=0.05, gain=2.0):
    data = ideal_data()
    data["latch"]["offsets_v"][LEVEL_ZERO] = latch_v
    data["array"]["gains"][LEVEL_ZERO] = gain
    return data


def dnl_error(data):
    expected_dnl = np.zeros(14)
    expected_dnl[LEVEL_ZERO - 1], expected_dnl[LEVEL_ZERO] = 0.5, -0.5
    expected_inl = np.zeros(15)
    expected_inl[LEVEL_ZERO] = 0.5
    result = model.linearity(parameters(data))
    return max(np.max(np.abs(result.dnl - expected_dnl)), np.max(np.abs(result.inl - expected_inl)))


def test_half_lsb_latch_offset_gives_its_dnl():
    # 50 mV at the latch over a gain of 2 is 25 mV at the array input, half an LSB
    assert dnl_error(offset_data()) < 1e-9
    result = model.linearity(parameters(offset_data()))
    assert result.dnl_peak == pytest.approx(0.5)
    assert result.inl_peak == pytest.approx(0.5)


@pytest.mark.parametrize("latch_v, gain", [(0.1, 2.0), (-0.05, 2.0), (0.05, 4.0), (0.05, 1.0)])
def test_dnl_check_sees_a_wrong_offset_or_gain(latch_v, gain):
    assert dnl_error(offset_data(latch_v, gain)) > 0.2


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_linearity_picks_the_worst_in_either_order(first, second):
    data = ideal_data()
    data["array"]["thresholds_v"][3] += first * 0.05
    data["array"]["thresholds_v"][10] += second * 0.05
    result = model.linearity(parameters(data))
    assert result.dnl_peak == pytest.approx(0.6)
    assert result.inl_peak == pytest.approx(0.6)


def sndr_loss_error(data):
    full_scale = model.coherent_sine(COUNT, CYCLES, FULL_SCALE)
    power = model.power_spectrum(model.codes_to_volts(model.quantize(full_scale, parameters())))
    signal, noise = power[CYCLES], power[1:].sum() - power[CYCLES]
    # a threshold moved by d makes the code one LSB low over a band of width d, raising the squared error by 2 LSB u at distance u, so the added power is p(t) LSB d^2 with the sine density p(0) = 1 / (pi A)
    added = LSB * (0.5 * LSB) ** 2 / (np.pi * FULL_SCALE)
    expected = 10 * np.log10(signal / (noise + added))
    sndr, _ = model.score_codes(model.quantize(full_scale, parameters(data)), CYCLES)
    return abs(sndr - expected)


def test_half_lsb_offset_costs_its_added_error_power():
    assert sndr_loss_error(offset_data()) < 0.05


@pytest.mark.parametrize("latch_v, gain", [(0.1, 2.0), (0.05, 4.0), (0.05, 1.0)])
def test_sndr_loss_check_sees_a_wrong_offset_or_gain(latch_v, gain):
    assert sndr_loss_error(offset_data(latch_v, gain)) > 0.2


# BUFFER NONLINEARITY

def buffer_data(c3, offset_v=3e-3):
    data = ideal_data()
    data["buffer"]["coefficients"] = [2.0, c3, 0.0]
    data["buffer"]["offset_v"] = offset_v
    return data


def expected_input_thresholds(c3, offset_v=3e-3):
    return np.array([brentq(lambda x: offset_v + 2.0 * x + c3 * x ** 3 - level * 0.05, -0.3, 0.3)
                     for level in range(-7, 8)])


def test_compressive_buffer_moves_the_outer_thresholds_out():
    expected = expected_input_thresholds(-0.3)
    fitted = parameters(buffer_data(-0.3))
    assert model.input_thresholds(fitted) == pytest.approx(expected, abs=1e-9)
    top = expected[-1]
    assert top > 0.175 - 1.5e-3 + 1e-4
    codes = model.quantize([top - 2e-5, top + 2e-5], fitted)
    assert list(codes) == [14, 15]


def test_threshold_check_sees_a_swapped_c3():
    found = model.input_thresholds(parameters(buffer_data(0.3)))
    assert np.max(np.abs(found - expected_input_thresholds(-0.3))) > 1e-3


def test_swapped_c3_changes_the_inl_sign():
    # against the endpoint line a compressive buffer pulls the inner positive levels low, so level +4 has negative INL
    compressive = model.linearity(parameters(buffer_data(-0.3, 0.0))).inl
    expansive = model.linearity(parameters(buffer_data(0.3, 0.0))).inl
    assert compressive[LEVEL_ZERO + 4] < -0.01
    assert expansive[LEVEL_ZERO + 4] > 0.01
    assert compressive[LEVEL_ZERO - 4] == pytest.approx(-compressive[LEVEL_ZERO + 4])


# NOISE

def fired_fraction(sigma_v, model_sigma_v, samples=20000):
    data = ideal_data()
    data["noise"]["sigma_v"] = model_sigma_v
    # the input sits sigma_v above level 0 at the array input, one sigma for a right model
    codes = model.quantize(np.full(samples, sigma_v / 2), parameters(data))
    assert set(np.unique(codes)) <= {7, 8}
    return np.mean(codes == 8)


def test_noise_fires_a_level_one_sigma_away_at_its_probability():
    assert fired_fraction(2e-3, 2e-3) == pytest.approx(norm.cdf(1), abs=0.011)


@pytest.mark.parametrize("model_sigma_v", [4e-3, 1e-3])
def test_noise_check_sees_a_factor_of_two(model_sigma_v):
    assert abs(fired_fraction(2e-3, model_sigma_v) - norm.cdf(1)) > 0.05


def test_noise_is_seeded():
    data = channel_data()
    data["noise"]["sigma_v"] = 5e-3
    fitted = parameters(data)
    first = model.quantize(model.figure_record(), fitted)
    assert np.array_equal(first, model.quantize(model.figure_record(), fitted))
    assert not np.array_equal(first, model.quantize(model.figure_record(), fitted, seed=2))


# SETTLING

def settling_codes(residue):
    data = ideal_data()
    data["settling"]["residue"] = residue
    # level 0 fires once y2 (1 - r) + r y1 > 0, so with y1 = -0.2 V and r = 0.1 the crossing lies at x2 = 0.1 / 9 V
    crossing = 0.1 / 9
    record = [-0.1, crossing - 5e-4, 0.1, -0.1, crossing + 5e-4, 0.1]
    codes = model.quantize(record, parameters(data))
    return codes[1], codes[4]


def test_residue_of_the_previous_sample_moves_the_threshold():
    assert settling_codes(0.1) == (7, 8)


@pytest.mark.parametrize("residue", [0.2, 0.05, -0.1, 0.0])
def test_settling_check_sees_a_wrong_residue(residue):
    assert settling_codes(residue) != (7, 8)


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


# FITTING

def test_fit_buffer_recovers_known_coefficients():
    x = np.linspace(-0.25, 0.25, 101)
    y = 3e-3 + 2.05 * x - 0.31 * x ** 3 + 0.8 * x ** 5
    fitted = model.fit_buffer(x, y)
    assert fitted["offset_v"] == pytest.approx(3e-3, abs=1e-9)
    assert fitted["coefficients"] == pytest.approx([2.05, -0.31, 0.8], abs=1e-7)


@pytest.mark.parametrize("x, y", [(np.linspace(-0.2, 0.2, 11), np.zeros(10)), ([0.0, 0.1, 0.2], [0.0, 0.2, 0.4]),
                                  (np.zeros(20), np.zeros(20)), ([0.0, 0.1, np.nan, 0.2], [0, 0.2, 0.3, 0.4])])
def test_fit_buffer_rejects_a_bad_sweep(x, y):
    with pytest.raises(model.ModelError):
        model.fit_buffer(x, y)


def step_response(tau_ns, end_ns=12.0, falling=False):
    times = np.linspace(0, end_ns, 2401) * 1e-9
    rise = np.where(times > 1e-9, 1 - np.exp(-(times - 1e-9) / (tau_ns * 1e-9)), 0.0)
    return times, 1.1 + (-0.2 if falling else 0.2) * rise


@pytest.mark.parametrize("falling", [False, True])
def test_settling_residue_recovers_an_exponential(falling):
    tau_ns = 3.5 / np.log(100)
    times, values = step_response(tau_ns, falling=falling)
    residue = model.settling_residue(times, values, 1e-9, 4.5e-9)
    assert residue == pytest.approx(0.01, rel=0.03)
    slower = model.settling_residue(*step_response(2 * tau_ns), 1e-9, 4.5e-9)
    assert slower > 5 * residue


@pytest.mark.parametrize("step, strobe", [(1e-9, 12.5e-9), (-1e-9, 4.5e-9), (4.5e-9, 1e-9)])
def test_settling_residue_fails_outside_the_record(step, strobe):
    times, values = step_response(1.0)
    with pytest.raises(model.ModelError):
        model.settling_residue(times, values, step, strobe)


def test_settling_residue_fails_without_a_step():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(model.ModelError):
        model.settling_residue(times, np.full(101, 1.1), 1e-9, 4.5e-9)


def test_noise_sigma_of_a_flat_density():
    frequencies = np.linspace(0, 1e9, 51)
    density = np.full(51, 20e-9)
    assert model.noise_sigma(frequencies, density, 2.0) == pytest.approx(20e-9 * np.sqrt(1e9) / 2, rel=1e-12)
    assert model.noise_sigma(frequencies, density, 1.0) == pytest.approx(20e-9 * np.sqrt(1e9), rel=1e-12)


def test_noise_sigma_integrates_power_not_density():
    frequencies = np.linspace(0, 1e9, 11)
    density = np.sqrt(1e-24 * frequencies)
    assert model.noise_sigma(frequencies, density, 1.0) == pytest.approx(np.sqrt(1e-24 * 1e18 / 2), rel=1e-12)


@pytest.mark.parametrize("frequencies, density, gain", [
    ([0, 2e8, 1e8, 3e8], [1e-8] * 4, 2.0),
    ([0, 1e8, 1e8, 3e8], [1e-8] * 4, 2.0),
    ([0, 1e8, 2e8, 3e8], [1e-8, -1e-9, 1e-8, 1e-8], 2.0),
    ([0, 1e8, 2e8, 3e8], [1e-8] * 4, 0.0),
    ([0, 1e8, 2e8], [1e-8] * 4, 2.0),
])
def test_noise_sigma_rejects_a_bad_density(frequencies, density, gain):
    with pytest.raises(model.ModelError):
        model.noise_sigma(frequencies, density, gain)


# PARAMETER FILES

def test_parameter_file_round_trips(tmp_path):
    fitted = model.load(write_json(tmp_path / "channel.json", channel_data()))
    assert fitted.coefficients == pytest.approx([2.0, -0.3, 0.0])
    assert fitted.sources["noise"] == "estimate"


def remove(data, section, key=None):
    if key is None:
        del data[section]
    else:
        del data[section][key]


@pytest.mark.parametrize("change", [
    lambda data: remove(data, "noise"),
    lambda data: remove(data, "seed"),
    lambda data: remove(data, "array", "gains"),
    lambda data: remove(data, "settling", "source"),
    lambda data: data["array"]["thresholds_v"].pop(),
    lambda data: data["latch"]["offsets_v"].append(0.0),
    lambda data: data["buffer"]["coefficients"].pop(),
    lambda data: data["array"]["thresholds_v"].__setitem__(4, float("nan")),
    lambda data: data["latch"]["offsets_v"].__setitem__(4, float("inf")),
    lambda data: data["array"]["gains"].__setitem__(2, "2.0"),
    lambda data: data["array"]["gains"].__setitem__(2, 0.0),
    lambda data: data["noise"].__setitem__("sigma_v", True),
    lambda data: data["noise"].__setitem__("source", "simulation"),
    lambda data: data["buffer"].__setitem__("source", "guess"),
    lambda data: data["settling"].__setitem__("residue", 1.0),
    lambda data: data.__setitem__("seed", "1"),
    lambda data: data["latch"].__setitem__("offset_mv", [0.0] * 15),
])
def test_a_bad_parameter_fails(tmp_path, change):
    data = ideal_data()
    change(data)
    with pytest.raises(model.ModelError):
        model.load(write_json(tmp_path / "bad.json", data))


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


def test_command_prints_the_figures_and_the_noise_estimate(tmp_path, capsys):
    path = write_json(tmp_path / "channel.json", channel_data())
    spectrum = tmp_path / "spectrum.csv"
    assert model.main([str(path), "--spectrum", str(spectrum)]) == 0
    output = capsys.readouterr().out
    sndr, sfdr, _ = model.figures(model.load(path))
    assert float(figure_lines(output)["sndr_db"]) == pytest.approx(sndr, abs=1e-3)
    assert float(figure_lines(output)["sfdr_db"]) == pytest.approx(sfdr, abs=1e-3)
    assert "noise (estimate)" in output
    assert "buffer (simulation)" in output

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
