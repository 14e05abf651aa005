import numpy as np
import pytest

import array_offset

SWEEP = np.linspace(-0.42, 0.42, 211)


def sweep_with_offsets(offsets_v, gain=2.0, threshold_error_v=0.0):
    waves = {"v-sweep": SWEEP}
    for level, offset in zip(array_offset.LEVELS, offsets_v):
        name = array_offset.level_name(level)
        threshold = level * 0.05 + threshold_error_v
        waves[f"threshold_{name}"] = np.full_like(SWEEP, threshold)
        waves[f"out_{name}"] = 0.3 * np.tanh(gain * (SWEEP - threshold - offset) / 0.3)
    return waves


def test_known_offsets_are_found():
    offsets = np.linspace(-6e-3, 8e-3, 15)
    found, gains = array_offset.level_offsets(sweep_with_offsets(offsets))
    assert np.allclose(found, offsets, atol=2e-5)
    assert np.allclose(gains, 2.0, atol=0.02)


def test_offset_sign_follows_the_crossing():
    offsets = np.zeros(15)
    offsets[3] = 5e-3
    found, _ = array_offset.level_offsets(sweep_with_offsets(offsets))
    assert found[3] == pytest.approx(5e-3, abs=2e-5)
    offsets[3] = -5e-3
    found, _ = array_offset.level_offsets(sweep_with_offsets(offsets))
    assert found[3] == pytest.approx(-5e-3, abs=2e-5)


def test_offsets_are_taken_against_the_actual_ladder():
    # a ladder tap that moved carries the crossing with it, so no offset is seen
    found, _ = array_offset.level_offsets(sweep_with_offsets(np.zeros(15), threshold_error_v=3e-3))
    assert np.allclose(found, 0.0, atol=2e-5)


def test_gain_of_half_is_not_taken_for_two():
    _, gains = array_offset.level_offsets(sweep_with_offsets(np.zeros(15), gain=1.0))
    assert np.allclose(gains, 1.0, atol=0.01)


def test_a_falling_output_fails():
    waves = sweep_with_offsets(np.zeros(15))
    waves["out_p2"] = -waves["out_p2"]
    with pytest.raises(array_offset.OffsetError):
        array_offset.level_offsets(waves)


def test_a_level_that_never_crosses_fails():
    waves = sweep_with_offsets(np.zeros(15))
    waves["out_m7"] = np.full_like(SWEEP, 0.1)
    with pytest.raises(array_offset.OffsetError):
        array_offset.level_offsets(waves)


def test_a_missing_level_fails():
    waves = sweep_with_offsets(np.zeros(15))
    del waves["threshold_0"]
    with pytest.raises(array_offset.OffsetError):
        array_offset.level_offsets(waves)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(array_offset.OffsetError):
        array_offset.read_sweep(tmp_path / "offset.dat")
    path = tmp_path / "offset.dat"
    path.write_text(" v-sweep out_0\n -0.1 -0.2\n 0 nan?\n 0.1 0.2\n")
    with pytest.raises(array_offset.OffsetError):
        array_offset.read_sweep(path)
