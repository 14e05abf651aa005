import subprocess

import numpy as np
import pytest

import logic_replay

SUPPLY = 1.8
PERIOD = 5.0          # ns
STEP = 0.01           # ns, time points of the synthetic waveforms
LATCHES = ["tm8"] + [f"t{level}" for level in range(15)] + ["tp8"]


def clock(time_ns, start=0.0):
    """High for the first half of each period from start, low before start."""
    phase = np.mod(time_ns - start, PERIOD)
    return np.where((time_ns >= start) & (phase < PERIOD / 2), SUPPLY, 0.0)


def inputs(words, word_times, pd_release=1.0, stop=60.0):
    """Logic inputs: true thermometer words of the given ones counts (0 to 17) applied at word_times
    (ns), PD high until pd_release."""
    time_ns = np.arange(0.0, stop, STEP)
    waves = {"time": time_ns * 1e-9, "clki": clock(time_ns, start=5.0),
             "pd": np.where(time_ns < pd_release, SUPPLY, 0.0)}
    for position, name in enumerate(LATCHES):
        trace = np.zeros_like(time_ns)
        for ones, at in zip(words, word_times):
            trace[time_ns >= at] = SUPPLY * (position < ones)
        waves[name] = trace
    return waves


def at_time(outputs, grid_ns, at_ns, name):
    return outputs[name][int(np.searchsorted(grid_ns, at_ns))]


def code_at(outputs, grid_ns, at_ns):
    return sum(int(at_time(outputs, grid_ns, at_ns, f"code{bit}") > SUPPLY / 2) << bit for bit in range(4))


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
    assert len(events) >= 19
    assert [pin for _, pin, _ in events[:19]] == list(range(19))
    times = [at for at, _, _ in events[19:]]
    assert times == sorted(times)


def test_pins_run_from_level_minus_8_to_plus_8_then_clock_and_pd():
    assert logic_replay.INPUTS[:2] == ["tm8", "t0"]
    assert logic_replay.INPUTS[15:] == ["t14", "tp8", "clki", "pd"]
    # 2 ones set tm8 and t0 only, at 0.3 ns, while PD starts high
    events = logic_replay.input_events(inputs([2], [0.3]), SUPPLY / 2)
    assert sorted(pin for at, pin, value in events[19:] if value == 1 and at < 1.0) == [0, 1]
    assert [value for _, pin, value in events[:19] if pin == 18] == [1]


@pytest.mark.parametrize("name", ["t7", "tm8", "tp8"])
def test_missing_input_fails(name):
    waves = inputs([3], [0.0])
    del waves[name]
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.input_events(waves, SUPPLY / 2)


def test_nan_input_fails():
    waves = inputs([3], [0.0])
    waves["clki"][40] = np.nan
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.input_events(waves, SUPPLY / 2)


# REPLAY IN THE RTL

def test_code_is_the_count_two_rising_edges_after_capture():
    # 10 ones (code 9) from the start; the first falling edge after release is at 7.5 ns, so CODE is 9
    # from the rising edge at 15 ns and unknown or clear before the one at 10 ns
    waves = inputs([10], [0.0])
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, 14.9) != 9
    assert code_at(out, grid, 15.1) == 9
    assert at_time(out, grid, 15.1, "ovr") == 0.0


@pytest.mark.parametrize("change, shows", [(26.0, 35.0), (27.6, 40.0)])
def test_word_is_captured_on_the_falling_edge(change, shows):
    # codes 4, then 12. A change at 26.0 ns is captured at the falling edge of 27.5 ns and shows
    # from the rising edge at 35 ns; one at 27.6 ns waits for the falling edge at 32.5 ns and shows
    # from 40 ns. A capture on the rising edge would show both from 40 ns.
    waves = inputs([5, 13], [0.0, change])
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, shows - 0.1) == 4
    assert code_at(out, grid, shows + 0.1) == 12


@pytest.mark.parametrize("ones, code", [(0, 0), (17, 15)])
def test_overrange_is_registered_with_code(ones, code):
    # 8 ones (code 7) until 26.0 ns, then beyond full scale: captured at 27.5 ns, shown from 35 ns
    waves = inputs([8, ones], [0.0, 26.0])
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, 34.9) == 7 and at_time(out, grid, 34.9, "ovr") == 0.0
    assert code_at(out, grid, 35.1) == code and at_time(out, grid, 35.1, "ovr") == SUPPLY


def test_power_down_clears_code_and_overrange():
    waves = inputs([17], [0.0])
    waves["pd"] = np.where(waves["time"] * 1e9 > 30.2, SUPPLY, 0.0)
    out = logic_replay.replay(waves, waves["time"], SUPPLY)
    grid = waves["time"] * 1e9
    assert code_at(out, grid, 29.0) == 15 and at_time(out, grid, 29.0, "ovr") == SUPPLY
    assert code_at(out, grid, 31.0) == 0 and at_time(out, grid, 31.0, "ovr") == 0.0
    assert at_time(out, grid, 31.0, "valid") == 0.0


def test_missing_image_fails(tmp_path):
    waves = inputs([3], [0.0])
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.replay(waves, waves["time"], SUPPLY, image=tmp_path / "none.vvp")


@pytest.mark.parametrize("text", ["0.000 0 1\n0.000 1 x\n", "0.000 0 1\n0.000 19 1\n"])
def test_garbled_events_file_fails_in_the_rtl(tmp_path, text):
    events = tmp_path / "events.txt"
    events.write_text(text)
    out = tmp_path / "out.txt"
    run = subprocess.run(["vvp", "-n", str(logic_replay.IMAGE), f"+events={events}", f"+out={out}"],
                         capture_output=True, text=True)
    assert "FATAL" in run.stdout + run.stderr
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(out, 2)


def test_fewer_than_every_starting_value_fails_in_the_rtl(tmp_path):
    events = tmp_path / "events.txt"
    events.write_text("".join(f"0.000 {pin} 0\n" for pin in range(18)))
    out = tmp_path / "out.txt"
    run = subprocess.run(["vvp", "-n", str(logic_replay.IMAGE), f"+events={events}", f"+out={out}"],
                         capture_output=True, text=True)
    assert "FATAL" in run.stdout + run.stderr


# OUTPUT FILE

def test_outputs_hold_last_value_and_are_unknown_before_any(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("10.0000 0101 1 0\n20.0000 1x00 0 1\n25.0000 1x00 x 1\nend 30.0000 19\n")
    changes = logic_replay.read_changes(path, 19)
    out = logic_replay.outputs_on(np.array([5.0, 15.0, 22.0, 27.0]) * 1e-9, changes, SUPPLY)
    assert np.isnan(out["code0"][0]) and np.isnan(out["ovr"][0])
    assert out["code0"][1] == SUPPLY and out["code1"][1] == 0.0 and out["code2"][1] == SUPPLY
    assert out["ovr"][1] == SUPPLY and out["valid"][1] == 0.0
    assert np.isnan(out["code2"][2]) and out["code3"][2] == SUPPLY
    assert out["ovr"][2] == 0.0 and out["valid"][2] == SUPPLY
    assert np.isnan(out["ovr"][3]) and out["valid"][3] == SUPPLY


@pytest.mark.parametrize("text", [
    "10.0000 0101 0 0\n",                        # no end line: the replay stopped early
    "10.0000 0101 0 0\nend 30.0000 18\n",        # not every event applied
    "10.0000 0101 0 0\nend 30.0000 many\n",      # garbled event count
    "10.0000 01a1 0 0\nend 30.0000 19\n",        # garbled bits
    "10.0000 0101 2 0\nend 30.0000 19\n",        # garbled overrange bit
    "10.0000 0101 0\nend 30.0000 19\n",          # no overrange field
    "10.0000 0101 0 0 1\nend 30.0000 19\n",      # extra field
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(path, 19)


def test_missing_output_fails(tmp_path):
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.read_changes(tmp_path / "none.txt", 19)
