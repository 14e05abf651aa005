import numpy as np
import pytest

import lookup


def test_lookup_returns_a_table_row_at_its_own_gm_id():
    data = lookup.load("nfet_01v8", "tt")
    rows = data[np.isclose(data[:, 0], 0.15)]
    peak = int(np.argmax(rows[:, 4]))
    row = rows[peak + 40]
    point = lookup.at_gm_id("nfet_01v8", "tt", 0.15, row[4])
    assert point["vgs_v"] == pytest.approx(row[1], abs=1e-3)
    assert point["id_per_um_a"] == pytest.approx(row[3], rel=1e-3)


def test_current_density_falls_as_gm_id_rises():
    low = lookup.at_gm_id("nfet_01v8", "tt", 0.15, 8)
    high = lookup.at_gm_id("nfet_01v8", "tt", 0.15, 16)
    assert low["id_per_um_a"] > 2 * high["id_per_um_a"]


def test_slow_cold_needs_more_gate_voltage():
    typical = lookup.at_gm_id("nfet_01v8", "tt", 0.5, 13)
    slow = lookup.at_gm_id("nfet_01v8", "ss_cold", 0.5, 13)
    assert slow["vgs_v"] > typical["vgs_v"]


def test_a_length_not_swept_fails():
    with pytest.raises(ValueError):
        lookup.at_gm_id("nfet_01v8", "tt", 0.2, 13)


def test_gm_id_beyond_the_table_fails():
    with pytest.raises(ValueError):
        lookup.at_gm_id("nfet_01v8", "tt", 0.15, 60)


def test_a_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        lookup.load("nfet_01v8", "nokit")
