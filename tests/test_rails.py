import numpy as np
import pytest

import array_offset
import rails
from score import ScoreError

SWEEP = np.linspace(-0.42, 0.42, 106)


def sweep(tails_ua, gain=2.0, weak_level=None, weak_gain=None):
    """Main level outputs crossing at their thresholds, and a fixed tail current a level."""
    waves = {"v-sweep": SWEEP}
    for level in array_offset.LEVELS:
        name = array_offset.level_name(level)
        slope = weak_gain if level == weak_level else gain
        waves[f"threshold_{name}"] = np.full_like(SWEEP, level * 0.05)
        waves[f"out_{name}"] = 0.3 * np.tanh(slope * (SWEEP - level * 0.05) / 0.3)
    for level, current in zip(array_offset.ALL_LEVELS, tails_ua):
        waves[f"tail_{array_offset.level_name(level)}"] = np.full_like(SWEEP, current * 1e-6)
    return waves


def test_ratio_is_least_over_largest():
    currents = np.full(21, 80.0)
    currents[20] = 60.0
    ratio, lowest, highest = rails.tail_ratio(sweep(currents))
    assert ratio == pytest.approx(0.75, abs=1e-6)
    assert lowest == pytest.approx(60e-6)
    assert highest == pytest.approx(80e-6)


def test_ratio_does_not_depend_on_where_the_low_tail_is():
    for low, high in ((0, 20), (20, 0)):
        currents = np.full(21, 80.0)
        currents[low] = 40.0
        currents[high] = 100.0
        assert rails.tail_ratio(sweep(currents))[0] == pytest.approx(0.4, abs=1e-6)


def test_tail_current_is_read_at_the_crossing():
    waves = sweep(np.full(21, 80.0))
    waves["tail_p3"] = (80.0 + 100.0 * SWEEP) * 1e-6
    ratio, lowest, highest = rails.tail_ratio(waves)
    assert lowest == pytest.approx((80.0 - 100.0 * 0.35) * 1e-6, rel=1e-3)
    assert highest == pytest.approx((80.0 + 100.0 * 0.35) * 1e-6, rel=1e-3)


def test_reversed_or_missing_tail_fails():
    currents = np.full(21, 80.0)
    currents[5] = -80.0
    with pytest.raises(ScoreError):
        rails.tail_ratio(sweep(currents))
    waves = sweep(np.full(21, 80.0))
    del waves["tail_m10"]
    with pytest.raises(ScoreError):
        rails.tail_ratio(waves)


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def test_least_gain_and_ratio_are_printed(tmp_path, capsys, monkeypatch):
    currents = np.full(21, 80.0)
    currents[10] = 76.0
    path = tmp_path / "rails.dat"
    write_columns(path, sweep(currents, weak_level=-4, weak_gain=1.0))
    monkeypatch.setattr("sys.argv", ["rails", "--sweep", str(path)])
    assert rails.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_min"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["tail_ratio"]) == pytest.approx(0.95, abs=1e-4)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["rails", "--sweep", str(tmp_path / "rails.dat")])
    assert rails.main() == 1
    path = tmp_path / "rails.dat"
    path.write_text(" v-sweep out_0\n -0.1 -0.2\n 0 nan?\n")
    monkeypatch.setattr("sys.argv", ["rails", "--sweep", str(path)])
    assert rails.main() == 1


def test_simulation_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ScoreError):
        rails.simulate(tmp_path)


def test_composed_deck_takes_the_header_and_roots_its_includes(tmp_path):
    deck = rails.compose("/run/header.spice", "/run/cells.spice", tmp_path).read_text().splitlines()
    assert deck[1] == '.include "/run/header.spice"'
    assert not any(line.lower().startswith((".lib", ".param")) for line in deck)
    includes = [line for line in deck if line.startswith(".include")]
    assert all('"/' in line for line in includes)
    assert any(line.endswith('build/layout/penflash_array_rails.spice"') for line in includes)
