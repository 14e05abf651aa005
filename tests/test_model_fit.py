import numpy as np
import pytest

import agreement
import model_fit
from score import ScoreError

PERIOD = 5e-9
FIRST_EDGE = 2e-9
SUPPLY = 1.8


def search_waves(thresholds, strobes=32, low=-16e-3, high=16e-3):
    """Latch search record: clock, rising ramp, and each latch high once the ramp passes its threshold."""
    time = np.arange(0, FIRST_EDGE + (strobes + 1) * PERIOD, 10e-12)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clock = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), SUPPLY, 0.0)
    slope = (high - low) / (strobes * PERIOD)
    ramp = low + slope * (time - FIRST_EDGE)
    waves = {"time": time, "clki": clock, "ramp": ramp}
    edge_of = np.floor((time - FIRST_EDGE) / PERIOD) * PERIOD + FIRST_EDGE
    held = low + slope * (edge_of - FIRST_EDGE)
    for index, threshold in enumerate(thresholds):
        decided = (time - edge_of > 0.5e-9) | (time - edge_of < 0)
        value = np.where(held > threshold, SUPPLY, 0.0)
        waves[f"q{index}"] = np.where(decided & (time >= FIRST_EDGE + 0.5e-9), value, 0.0)
    return waves


def test_latch_thresholds_found_within_a_step():
    thresholds = np.linspace(-6e-3, 9e-3, 15)
    found = model_fit.latch_thresholds(search_waves(thresholds), SUPPLY)
    assert np.allclose(found, thresholds, atol=0.51e-3)


def test_latch_thresholds_keep_order_and_sign():
    thresholds = [4e-3, -4e-3] + [0.0] * 13
    found = model_fit.latch_thresholds(search_waves(thresholds), SUPPLY)
    assert found[0] == pytest.approx(4e-3, abs=0.51e-3)
    assert found[1] == pytest.approx(-4e-3, abs=0.51e-3)


def test_latch_outside_the_search_fails():
    thresholds = [20e-3] + [0.0] * 14
    with pytest.raises(ScoreError):
        model_fit.latch_thresholds(search_waves(thresholds), SUPPLY)


def test_latch_missing_from_the_search_fails():
    waves = search_waves([0.0] * 15)
    del waves["q7"]
    with pytest.raises(ScoreError):
        model_fit.latch_thresholds(waves, SUPPLY)


def test_latch_with_a_falling_ramp_fails():
    waves = search_waves([0.0] * 15)
    waves["ramp"] = -waves["ramp"]
    with pytest.raises(ScoreError):
        model_fit.latch_thresholds(waves, SUPPLY)


def transfer_waves(gain=2.0, level_gain=2.1, shift=3e-3, cubic=-0.3):
    sweep = np.arange(-0.21, 0.2101, 0.01)
    out = gain * sweep + cubic * sweep ** 3
    waves = {"v-sweep": sweep, "out": out}
    for level in range(-7, 8):
        name = "0" if level == 0 else (f"p{level}" if level > 0 else f"m{-level}")
        waves[f"out_{name}"] = level_gain * (out - (level * 0.05 + shift))
    return waves


def test_transfer_gives_thresholds_at_the_array_input():
    buffer, thresholds, gains = model_fit.transfer_parameters(transfer_waves())
    assert buffer["coefficients"][0] == pytest.approx(2.0, rel=1e-3)
    assert buffer["coefficients"][1] == pytest.approx(-0.3, rel=1e-2)
    expected = np.arange(-7, 8) * 0.05 + 3e-3
    assert np.allclose(thresholds, expected, atol=0.3e-3)
    assert np.allclose(gains, 2.1, rtol=0.02)


def test_transfer_sees_a_halved_level_gain_and_a_sign():
    _, thresholds, gains = model_fit.transfer_parameters(transfer_waves(level_gain=1.05, shift=-3e-3))
    assert np.allclose(gains, 1.05, rtol=0.02)
    assert np.allclose(thresholds, np.arange(-7, 8) * 0.05 - 3e-3, atol=0.3e-3)


def test_transfer_without_buffer_output_fails():
    waves = transfer_waves()
    del waves["out"]
    with pytest.raises(ScoreError):
        model_fit.transfer_parameters(waves)


def test_compose_takes_signoff_models_and_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib /kit/models.lib tt\n.include spice/penflash_latch_row.spice\n"
                    ".include spice/penflash_clock.spice\n.include bench/supplies.inc\n"
                    ".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    text = model_fit.compose(deck, "/run/header.spice", "/run/cells.spice", folder).read_text()
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1] == '.include "/run/header.spice"' and lines[2] == '.include "/run/cells.spice"'
    assert not any(line.startswith(".lib") for line in lines)
    assert not any("penflash_latch_row" in line for line in lines)
    assert f'.include "{model_fit.ROOT / "spice/penflash_clock.spice"}"' in lines
    assert f'.include "{model_fit.ROOT / "bench/supplies.inc"}"' in lines
    assert "$ROOT" not in text


def test_settings_outside_signoff_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_fit.BenchError):
        model_fit.setting("SIGNOFF_DIR")


def test_record_cycles_finds_the_signal_bin():
    samples = np.arange(128)
    assert agreement.record_cycles(0.19 * np.sin(2 * np.pi * 61 * samples / 128 + 0.3)) == 61
    assert agreement.record_cycles(0.19 * np.sin(2 * np.pi * 13 * samples / 128)) == 13


def test_gap_is_the_size_of_the_difference():
    assert agreement.gap(24.0, 22.5) == pytest.approx(1.5)
    assert agreement.gap(22.5, 24.0) == pytest.approx(1.5)


def test_transistor_codes_follow_the_logic():
    edges = np.array([10.0, 15.0, 20.0])
    time = np.linspace(0, 30e-9, 301)
    waves = {"time": time}
    # The majority fills the bubble at bit 2 of the last word and drops the lone bit 3, so it reads 3
    words = [[1] * 3 + [0] * 12, [1] * 15, [1, 1, 0, 1] + [0] * 11]
    for level in range(15):
        values = np.zeros_like(time)
        for edge, word in zip(edges, words):
            values[(time * 1e9 >= edge) & (time * 1e9 < edge + 5)] = SUPPLY * word[level]
        waves[f"t{level}"] = values
    assert list(agreement.transistor_codes(waves, edges, SUPPLY)) == [3, 15, 3]
