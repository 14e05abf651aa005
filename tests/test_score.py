import numpy as np
import pytest

import score
import stimulus

LSB = stimulus.INPUT_LSB_V
EDGES = 20.0 + 5.0 * np.arange(8)


def ideal_edges():
    return (np.arange(1, 16) - 8) * LSB


# IDEAL CODE

def test_ideal_code_at_known_inputs():
    assert stimulus.ideal_code(0.001) == 8
    assert stimulus.ideal_code(-0.001) == 7
    assert stimulus.ideal_code(0.026) == 9
    assert stimulus.ideal_code(0.3) == 15
    assert stimulus.ideal_code(-0.3) == 0


# BUBBLES

@pytest.mark.parametrize("word, bubble", [
    ([1, 1, 1, 0, 0], False),
    ([0, 0, 0, 0, 0], False),
    ([1, 1, 1, 1, 1], False),
    ([1, 0, 1, 0, 0], True),
    ([0, 1, 1, 0, 0], True),
    ([1, 1, 0, 0, 1], True),
])
def test_bubble(word, bubble):
    assert score.is_bubble(word) is bubble


def test_count_bubbles():
    words = [[1, 1, 0], [1, 0, 1], [0, 1, 0], [1, 1, 1]]
    assert score.count_bubbles(words) == 2


# ERRORS

def test_errors_count_only_beyond_one_lsb():
    ideal = [3, 3, 3, 3, 3]
    codes = [3, 4, 2, 5, 1]
    assert score.count_errors(codes, ideal) == 2


def test_errors_reject_unequal_lengths():
    with pytest.raises(score.ScoreError):
        score.count_errors([1, 2], [1, 2, 3])


# LINEARITY

def test_linearity_of_ideal_edges_is_zero():
    dnl, inl = score.linearity(ideal_edges())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_linearity_of_one_moved_edge():
    edges = ideal_edges()
    edges[7] += 0.5 * LSB
    dnl, inl = score.linearity(edges)
    assert dnl == pytest.approx(0.5, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=1e-9)


def test_linearity_picks_the_worst_in_either_order():
    edges = ideal_edges()
    edges[3] += 0.2 * LSB
    edges[10] -= 0.4 * LSB
    mirrored = ideal_edges()
    mirrored[3] -= 0.4 * LSB
    mirrored[10] += 0.2 * LSB
    first = score.linearity(edges)
    second = score.linearity(mirrored)
    assert first[1] == pytest.approx(0.4, abs=1e-9)
    assert second[1] == pytest.approx(0.4, abs=1e-9)
    assert first[0] == pytest.approx(0.4, abs=1e-9)
    assert second[0] == pytest.approx(0.4, abs=1e-9)


def test_linearity_is_relative_to_the_endpoints():
    # a gain error alone leaves DNL and INL at zero
    dnl, inl = score.linearity(ideal_edges() * 1.3 + 0.01)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_offset_and_gain_of_ideal_edges_are_zero():
    offset, gain = score.offset_and_gain(ideal_edges())
    assert offset == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.3, -0.6])
def test_offset_keeps_its_sign_and_size(shift):
    offset, gain = score.offset_and_gain(ideal_edges() + shift * LSB)
    assert offset == pytest.approx(shift, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_gain_error_from_the_endpoints():
    offset, gain = score.offset_and_gain(ideal_edges() * 1.04)
    assert gain == pytest.approx(4.0, abs=1e-9)
    assert offset == pytest.approx(0, abs=1e-9)


def test_offset_of_one_moved_edge_is_its_share():
    edges = ideal_edges()
    edges[0] -= 1.5 * LSB
    offset, gain = score.offset_and_gain(edges)
    assert offset == pytest.approx(-0.1, abs=1e-9)
    assert gain == pytest.approx(1.5 / 14 * 100, abs=1e-9)


def test_offset_rejects_a_short_edge_list():
    with pytest.raises(score.ScoreError):
        score.offset_and_gain(ideal_edges()[:14])


def test_transitions_of_an_ideal_quantizer():
    inputs = np.linspace(-0.21, 0.21, 256)
    codes = [stimulus.ideal_code(value) for value in inputs]
    step = inputs[1] - inputs[0]
    assert np.allclose(score.transitions(codes, inputs), ideal_edges(), atol=step)


def test_transitions_see_a_wide_code():
    inputs = np.linspace(-0.21, 0.21, 1024)
    # the boundary of code 8 moved down by half an LSB
    codes = [8 if -0.5 * LSB <= value < 0.0 else stimulus.ideal_code(value) for value in inputs]
    dnl, inl = score.linearity(score.transitions(codes, inputs))
    assert dnl == pytest.approx(0.5, abs=0.05)
    assert inl == pytest.approx(0.5, abs=0.05)


def test_transitions_reject_a_missing_code_boundary():
    inputs = np.linspace(-0.1, 0.1, 64)
    codes = [stimulus.ideal_code(value) for value in inputs]
    with pytest.raises(score.ScoreError):
        score.transitions(codes, inputs)


def test_transitions_reject_a_falling_ramp():
    inputs = np.linspace(0.21, -0.21, 256)
    codes = [stimulus.ideal_code(value) for value in inputs]
    with pytest.raises(score.ScoreError):
        score.transitions(codes, inputs)


# OVERRANGE

def ramp_flags(inputs, low=-0.2, high=0.2):
    inputs = np.asarray(inputs)
    return (inputs < low) | (inputs >= high)


def test_overrange_transitions_of_an_ideal_flag():
    inputs = np.linspace(-0.22, 0.22, 256)
    step = inputs[1] - inputs[0]
    low, high = score.overrange_transitions(ramp_flags(inputs), inputs)
    assert low == pytest.approx(-0.2, abs=step)
    assert high == pytest.approx(0.2, abs=step)


@pytest.mark.parametrize("low_shift, high_shift", [(0.3, -0.1), (-0.1, 0.3)])
def test_overrange_errors_keep_side_sign_and_size(low_shift, high_shift):
    inputs = np.linspace(-0.22, 0.22, 2048)
    flags = ramp_flags(inputs, -0.2 + low_shift * LSB, 0.2 + high_shift * LSB)
    low, high = score.overrange_errors(*score.overrange_transitions(flags, inputs))
    assert low == pytest.approx(low_shift, abs=0.02)
    assert high == pytest.approx(high_shift, abs=0.02)


def test_overrange_that_never_sets_above_fails():
    inputs = np.linspace(-0.22, 0.22, 256)
    with pytest.raises(score.ScoreError):
        score.overrange_transitions(inputs < -0.2, inputs)


def test_overrange_that_never_clears_below_fails():
    inputs = np.linspace(-0.22, 0.22, 256)
    with pytest.raises(score.ScoreError):
        score.overrange_transitions((inputs < 0.05) | (inputs >= 0.2), inputs)


def test_overrange_on_a_falling_ramp_fails():
    inputs = np.linspace(0.22, -0.22, 256)
    with pytest.raises(score.ScoreError):
        score.overrange_transitions(ramp_flags(inputs), inputs)


def test_flags_are_read_with_their_code():
    waves = waves_with_codes([0] * 8)
    flags = [1, 0, 0, 1, 0, 1, 1, 0]
    time_ns = waves["time"] * 1e9
    waves["ovr"] = np.zeros(len(time_ns))
    for index, flag in enumerate(flags):
        start = EDGES[index] + 2 * 5.0
        waves["ovr"][(time_ns >= start) & (time_ns < start + 5.0)] = 1.8 * flag
    assert list(score.flags_of(waves, EDGES, 0.9)) == flags


def test_flags_need_their_waveform():
    with pytest.raises(score.ScoreError):
        score.flags_of(waves_with_codes([0] * 8), EDGES, 0.9)


# CODE ALIGNMENT

def waves_with_codes(codes, latency_edges=2, vddd=1.8):
    time_ns = np.arange(0.0, EDGES[-1] + 20.0, 0.025)
    bits = np.zeros((4, len(time_ns)))
    for index, code in enumerate(codes):
        start = EDGES[index] + latency_edges * 5.0
        inside = (time_ns >= start) & (time_ns < start + 5.0)
        for bit in range(4):
            bits[bit, inside] = vddd * ((code >> bit) & 1)
    waves = {"time": time_ns * 1e-9}
    for bit in range(4):
        waves[f"code{bit}"] = bits[bit]
    return waves


def test_codes_are_read_two_edges_after_their_strobe():
    codes = [0, 15, 3, 12, 5, 10, 7, 8]
    assert list(score.codes_of(waves_with_codes(codes), EDGES, 0.9)) == codes


def test_codes_one_edge_late_are_caught():
    codes = [0, 15, 3, 12, 5, 10, 7, 8]
    read = score.codes_of(waves_with_codes(codes, latency_edges=3), EDGES, 0.9)
    assert score.count_errors(read, codes) > 4


def test_code_bits_are_not_swapped():
    read = score.codes_of(waves_with_codes([1, 2, 4, 8, 0, 0, 0, 0]), EDGES, 0.9)
    assert list(read[:4]) == [1, 2, 4, 8]


def test_read_outside_the_run_fails():
    waves = waves_with_codes([0] * 8)
    with pytest.raises(score.ScoreError):
        score.codes_of(waves, EDGES + 100.0, 0.9)


# WAKE-UP

def test_wake_time_is_the_first_sample_that_stays_right():
    edges = 20.0 + 5.0 * np.arange(30)
    ideal = np.full(30, 8)
    codes = ideal.copy()
    codes[:6] = 0
    codes[9] = 3
    assert score.wake_time(codes, ideal, edges, release_ns=12.0) == pytest.approx(edges[10] - 12.0)


def test_wake_time_needs_a_settled_tail():
    edges = 20.0 + 5.0 * np.arange(12)
    ideal = np.full(12, 8)
    codes = ideal.copy()
    codes[5] = 0
    with pytest.raises(score.ScoreError):
        score.wake_time(codes, ideal, edges, release_ns=0.0)


def test_early_codes_count_only_while_valid():
    edges = 20.0 + 5.0 * np.arange(10)
    ideal = np.full(10, 8)
    codes = ideal.copy()
    codes[1] = 0     # shown at 37.5 ns, before VALID
    codes[6] = 0     # shown at 62.5 ns, after VALID
    assert score.early_codes(codes, ideal, edges, valid_rise_ns=50.0) == 1
    assert score.early_codes(codes, ideal, edges, valid_rise_ns=30.0) == 2


def test_valid_time_from_waveform():
    time_ns = np.arange(0.0, 200.0, 0.025)
    waves = {"time": time_ns * 1e-9, "valid": np.where(time_ns > 150.0, 1.8, 0.0)}
    assert score.valid_time(waves, 20.0, 0.9) == pytest.approx(130.0, abs=0.05)


def test_valid_that_never_rises_fails():
    time_ns = np.arange(0.0, 200.0, 0.025)
    waves = {"time": time_ns * 1e-9, "valid": np.zeros_like(time_ns)}
    with pytest.raises(score.ScoreError):
        score.valid_time(waves, 20.0, 0.9)


# POWER

def test_power_of_known_supplies():
    supplies = {"vdda": (-2e-3, 1.8), "vddd": (-1e-3, 1.8), "vrefp": (-50e-6, 1.45), "vrefn": (50e-6, 0.95)}
    assert score.power_mw(supplies) == pytest.approx(3.6 + 1.8 + 0.0725 - 0.0475, rel=1e-9)


def test_power_sign_follows_the_delivered_current():
    assert score.power_mw({"vdda": (-1e-3, 1.8)}) > 0
    assert score.power_mw({"vdda": (1e-3, 1.8)}) < 0


def test_supply_current_counts_every_pin_by_magnitude():
    supplies = {"vdda": (-0.4e-6, 1.8), "vddd": (-0.5e-6, 1.8), "vrefp": (-0.1e-6, 1.45), "vrefn": (0.1e-6, 0.95)}
    assert score.supply_current_ua(supplies) == pytest.approx(1.1, rel=1e-9)


def test_supplies_file(tmp_path):
    path = tmp_path / "supplies.txt"
    path.write_text("vdda -0.001 1.8\nvddd -0.002 1.8\nvrefp -5e-05 1.45\nvrefn 5e-05 0.95\n")
    supplies = score.read_supplies(path)
    assert supplies["vddd"] == (-0.002, 1.8)


@pytest.mark.parametrize("text", [
    "vdda -0.001 1.8\nvddd -0.002 1.8\nvrefp -5e-05 1.45\n",
    "vdda -0.001 1.8\nvddd oops 1.8\nvrefp -5e-05 1.45\nvrefn 5e-05 0.95\n",
    "vdda -0.001\n",
])
def test_garbled_supplies_fail(tmp_path, text):
    path = tmp_path / "supplies.txt"
    path.write_text(text)
    with pytest.raises(score.ScoreError):
        score.read_supplies(path)


def test_missing_supplies_fail(tmp_path):
    with pytest.raises(score.ScoreError):
        score.read_supplies(tmp_path / "supplies.txt")


# WAVEFORM FILES

def test_waveform_file(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text(" time code0\n 0 0\n 1e-9 1.8\n")
    waves = score.read_waves(path)
    assert waves["code0"][1] == 1.8


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "channel.dat"
    path.write_text(" time code0\n 0 0\n 1e-9 high\n")
    with pytest.raises(score.ScoreError):
        score.read_waves(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(score.ScoreError):
        score.read_waves(tmp_path / "channel.dat")


def test_score_without_logic_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    path = tmp_path / "channel.dat"
    path.write_text(" time code0\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(score.ScoreError):
        score.score("record", path)


# COMMON-MODE SETTLING

def cm_waves(release_ns=20.0, start_error=0.2, tau_ns=15.0, sign=1.0):
    time_ns = np.linspace(0, 200, 2001)
    error = np.where(time_ns < release_ns, start_error,
                     start_error * np.exp(-(time_ns - release_ns) / tau_ns))
    ref0 = np.full_like(time_ns, 1.2)
    return {"time": time_ns * 1e-9, "bufp": ref0 + sign * error + 0.1, "bufn": ref0 + sign * error - 0.1,
            "ref0": ref0}


STROBES = np.arange(20.0, 200.0, 5.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(sign):
    # 200 mV decaying with 15 ns enters a 20 mV band 15 ln 10 = 34.5 ns after release,
    # between the strobes 30 ns and 35 ns after it
    settled = score.settle_time(cm_waves(sign=sign), 20.0, STROBES)
    assert settled == pytest.approx(15.0 * np.log(10), abs=0.3)


def test_settle_time_scales_with_the_time_constant():
    assert score.settle_time(cm_waves(tau_ns=30.0), 20.0, STROBES) == pytest.approx(30.0 * np.log(10), abs=0.3)


def bumped(start_ns, stop_ns, height=0.05):
    waves = cm_waves()
    time_ns = waves["time"] * 1e9
    bump = (time_ns > start_ns) & (time_ns < stop_ns)
    for name in ("bufp", "bufn"):
        waves[name] = np.where(bump, waves[name] + height, waves[name])
    return waves


def test_settle_time_counts_a_late_excursion():
    # 50.7 mV at the strobe 85 ns after release and 0.5 mV at 90 ns put the entry at 88.06 ns
    assert score.settle_time(bumped(100, 110), 20.0, STROBES) == pytest.approx(88.06, abs=0.02)


def test_settle_time_ignores_a_spike_between_strobes():
    assert score.settle_time(bumped(101, 104), 20.0, STROBES) == pytest.approx(15.0 * np.log(10), abs=0.3)


def test_settle_time_fails_when_never_settled():
    with pytest.raises(score.ScoreError):
        score.settle_time(cm_waves(tau_ns=1e6), 20.0, STROBES)


def test_settle_time_fails_with_no_strobe_after_release():
    with pytest.raises(score.ScoreError):
        score.settle_time(cm_waves(), 20.0, np.arange(0.0, 20.0, 5.0))


def test_settle_time_needs_its_waveforms():
    waves = cm_waves()
    del waves["ref0"]
    with pytest.raises(score.ScoreError):
        score.settle_time(waves, 20.0, STROBES)


# DC CROSSINGS AND STROBE SHIFT

def dc_sweep(offsets_v=None, gain=4.0, swept=None):
    swept = np.arange(-0.22, 0.2201, 0.004) if swept is None else swept
    ideal = (np.arange(score.LEVELS) - 7) * stimulus.INPUT_LSB_V
    offsets_v = np.zeros(score.LEVELS) if offsets_v is None else np.asarray(offsets_v)
    waves = {"swept": swept}
    for level in range(score.LEVELS):
        waves[f"level{level}"] = np.tanh(gain * (swept - ideal[level] - offsets_v[level]) / 0.3) * 0.3
    return waves, ideal


def test_dc_crossings_of_known_thresholds():
    offsets = np.linspace(-2e-3, 3e-3, score.LEVELS)
    waves, ideal = dc_sweep(offsets)
    assert np.allclose(score.dc_crossings(waves), ideal + offsets, atol=5e-5)


def test_dc_crossings_on_the_ramp_decks_coarse_grid():
    offsets = np.linspace(3e-3, -4e-3, score.LEVELS)
    waves, ideal = dc_sweep(offsets, gain=4.6, swept=np.arange(-0.2375, 0.2376, 0.025))
    assert np.allclose(score.dc_crossings(waves), ideal + offsets, atol=2e-5)


def test_rising_crossing_gives_the_slope():
    swept = np.arange(-0.0375, 0.0376, 0.025)
    crossing, slope = score.rising_crossing(swept, 4.0 * (swept - 0.003), "line")
    assert crossing == pytest.approx(0.003, abs=1e-9)
    assert slope == pytest.approx(4.0, rel=1e-6)


def test_rising_crossing_rejects_a_value_that_is_not_finite():
    swept = np.arange(-0.0375, 0.0376, 0.025)
    output = swept.copy()
    output[0] = np.nan
    with pytest.raises(score.ScoreError, match="finite"):
        score.rising_crossing(swept, output, "level0")


def test_dc_crossings_need_every_level():
    waves, _ = dc_sweep()
    del waves["level9"]
    with pytest.raises(score.ScoreError, match="level9"):
        score.dc_crossings(waves)


def test_dc_crossings_reject_an_inverted_level():
    waves, _ = dc_sweep()
    waves["level3"] = -waves["level3"]
    with pytest.raises(score.ScoreError, match="level3"):
        score.dc_crossings(waves)


def test_dc_crossings_reject_a_falling_sweep():
    waves, _ = dc_sweep()
    waves = {name: values[::-1] for name, values in waves.items()}
    with pytest.raises(score.ScoreError, match="does not rise"):
        score.dc_crossings(waves)


def test_strobe_shift_keeps_sign_and_size():
    crossings = np.zeros(score.LEVELS)
    edges = np.zeros(score.LEVELS)
    edges[4] = 0.5 * stimulus.INPUT_LSB_V
    edges[11] = -0.25 * stimulus.INPUT_LSB_V
    shifts = score.strobe_shift(edges, crossings)
    assert shifts[4] == pytest.approx(0.5)
    assert shifts[11] == pytest.approx(-0.25)
    assert score.strobe_shift(crossings, edges)[4] == pytest.approx(-0.5)


def test_strobe_shift_rejects_short_lists():
    with pytest.raises(score.ScoreError):
        score.strobe_shift(np.zeros(14), np.zeros(15))


def test_level_labels_run_from_minus_seven():
    assert [score.level_label(k) for k in (0, 7, 14)] == ["m7", "0", "p7"]
