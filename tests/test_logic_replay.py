import numpy as np
import pytest

import logic_replay

SUPPLY = 1.8
PERIOD = 5.0          # ns
STEP = 0.01           # ns, time points of the synthetic waveforms


def clock(time_ns, start=0.0):
    """High for the first half of each period from start, low before start."""
    phase = np.mod(time_ns - start, PERIOD)
    return np.where((time_ns >= start) & (phase < PERIOD / 2), SUPPLY, 0.0)


def inputs(words, word_times, pd_release=1.0, stop=60.0):
    """Logic inputs: thermometer words applied at word_times (ns), PD high until pd_release."""
    time_ns = np.arange(0.0, stop, STEP)
    waves = {"time": time_ns * 1e-9, "clki": clock(time_ns, start=5.0),
             "pd": np.where(time_ns < pd_release, SUPPLY, 0.0)}
    for level in range(15):
        trace = np.zeros_like(time_ns)
        for word, at in zip(words, word_times):
            trace[time_ns >= at] = SUPPLY * (level < word)
        waves[f"t{level}"] = trace
    return waves


def code_at(outputs, grid_ns, at_ns):
    index = int(np.searchsorted(grid_ns, at_ns))
    return sum(int(outputs[f"code{bit}"][index] > SUPPLY / 2) << bit for bit in range(4))


# CROSSINGS

def test_crossing_time_is_interpolated():
    start, events = logic_replay.crossings([0.0, 1.0, 2.0, 3.0], np.array([0.0, 0.0, 1.8, 1.8]), 0.9)
    assert start is False
    assert events == [(1.5, 1)]


def test_falling_crossing_and_starting_level():
    start, events = logic_replay.crossings([0.0, 1.0, 2.0], np.array([1.8, 1.8, 0.0]), 0.9)
    assert start is True
    assert events[0][0] == pytest.approx(1.5)
    assert events[0][1] == 0


def test_events_are_time_ordered_over_pins():
    waves = inputs([3], [0.3])
    events = logic_replay.input_events(waves, SUPPLY / 2)
    assert len(events) >= 17
    assert [pin for _, pin, _ in events[:17]] == list(range(17))
    times = [at for at, _, _ in events[17:]]
    assert times == sorted(times)


def test_missing_input_fails():
    waves = inputs([3], [0.0])
    del waves["t7"]
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.input_events(waves, SUPPLY / 2)


def test_nan_input_fails():
    waves = inputs([3], [0.0])
    waves["clki"][40] = np.nan
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.input_events(waves, SUPPLY / 2)


# REPLAY IN THE RTL

def test_code_is_the_count_two_rising_edges_after_capture(tmp_path):
    # word 9 from the start; the first falling edge after release is at 7.5 ns, so CODE is 9 from the
    # rising edge at 15 ns and unknown or clear before the one at 10 ns
    waves = inputs([9], [0.0])
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, 14.9) != 9
    assert code_at(out, grid, 15.1) == 9


@pytest.mark.parametrize("change, shows", [(26.0, 35.0), (27.6, 40.0)])
def test_word_is_captured_on_the_falling_edge(tmp_path, change, shows):
    # 4 ones, then 12 ones. A change at 26.0 ns is captured at the falling edge of 27.5 ns and shows
    # from the rising edge at 35 ns; one at 27.6 ns waits for the falling edge at 32.5 ns and shows
    # from 40 ns. A capture on the rising edge would show both from 40 ns.
    waves = inputs([4, 12], [0.0, change])
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, shows - 0.1) == 4
    assert code_at(out, grid, shows + 0.1) == 12


def test_power_down_clears_code(tmp_path):
    waves = inputs([15], [0.0])
    waves["pd"] = np.where(waves["time"] * 1e9 > 30.2, SUPPLY, 0.0)
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, 29.0) == 15
    assert code_at(out, grid, 31.0) == 0
    assert out["valid"][int(np.searchsorted(grid, 31.0))] == 0.0


def test_missing_image_fails(tmp_path):
    waves = inputs([3], [0.0])
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.replay(waves, waves["time"], SUPPLY, image=tmp_path / "none.vvp")


def test_garbled_events_file_fails_in_the_rtl(tmp_path):
    events = tmp_path / "events.txt"
    events.write_text("0.000 0 1\n0.000 1 x\n")
    out = tmp_path / "out.txt"
    import subprocess
    run = subprocess.run(["vvp", "-n", str(logic_replay.IMAGE), f"+events={events}", f"+out={out}"],
                         capture_output=True, text=True)
    assert "FATAL" in run.stdout + run.stderr
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(out, 2)


# OUTPUT FILE

def test_outputs_hold_last_value_and_are_unknown_before_any(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("10.0000 0101 0\n20.0000 1x00 1\nend 30.0000 17\n")
    changes = logic_replay.read_changes(path, 17)
    out = logic_replay.outputs_on(np.array([5.0, 15.0, 25.0]) * 1e-9, changes, SUPPLY)
    assert np.isnan(out["code0"][0])
    assert out["code0"][1] == SUPPLY and out["code1"][1] == 0.0 and out["code2"][1] == SUPPLY
    assert np.isnan(out["code2"][2]) and out["code3"][2] == SUPPLY and out["valid"][2] == SUPPLY


@pytest.mark.parametrize("text", [
    "10.0000 0101 0\n",                          # no end line: the replay stopped early
    "10.0000 0101 0\nend 30.0000 16\n",          # not every event applied
    "10.0000 01a1 0\nend 30.0000 17\n",          # garbled bits
    "10.0000 0101\nend 30.0000 17\n",            # missing field
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(path, 17)


def test_missing_output_fails(tmp_path):
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(tmp_path / "none.txt", 17)
