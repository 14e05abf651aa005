import numpy as np
import pytest

import array_offset
from score import ScoreError, read_waves

SWEEP = np.linspace(-0.42, 0.42, 211)


def sweep_with_offsets(offsets_v, gain=2.0, threshold_error_v=0.0):
    waves = {"v-sweep": SWEEP}
    for level, offset in zip(array_offset.LEVELS, offsets_v):
        name = array_offset.level_name(level)
        threshold = level * 0.05 + threshold_error_v
        waves[f"threshold_{name}"] = np.full_like(SWEEP, threshold)
        waves[f"out_{name}"] = 0.3 * np.tanh(gain * (SWEEP - threshold - offset) / 0.3)
        waves[f"cm_{name}"] = 1.40 + 0.02 * level + 0.1 * SWEEP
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
    with pytest.raises(ScoreError):
        array_offset.level_offsets(waves)


def test_a_level_that_never_crosses_fails():
    waves = sweep_with_offsets(np.zeros(15))
    waves["out_m7"] = np.full_like(SWEEP, 0.1)
    with pytest.raises(ScoreError):
        array_offset.level_offsets(waves)


def test_a_missing_level_fails():
    waves = sweep_with_offsets(np.zeros(15))
    del waves["threshold_0"]
    with pytest.raises(ScoreError):
        array_offset.level_offsets(waves)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ScoreError):
        read_waves(tmp_path / "offset.dat")
    path = tmp_path / "offset.dat"
    path.write_text(" v-sweep out_0\n -0.1 -0.2\n 0 nan?\n 0.1 0.2\n")
    with pytest.raises(ScoreError):
        read_waves(path)


def test_output_level_is_read_at_each_crossing():
    offsets = np.zeros(15)
    offsets[0] = 20e-3
    levels = array_offset.output_levels(sweep_with_offsets(offsets))
    expected = 1.40 + 0.02 * np.arange(-7, 8) + 0.1 * (np.arange(-7, 8) * 0.05 + offsets)
    assert np.allclose(levels, expected, atol=1e-5)
    assert levels[0] < levels[-1]


def test_missing_output_level_fails():
    waves = sweep_with_offsets(np.zeros(15))
    del waves["cm_p7"]
    with pytest.raises(ScoreError):
        array_offset.output_levels(waves)


def tails(lowest=0.30, vdsat=0.12, low_tail="tailb_p7"):
    columns = {"v-sweep": SWEEP, "tail_vdsat_v": np.full_like(SWEEP, vdsat)}
    for level in array_offset.ALL_LEVELS:
        for side in "ab":
            columns[f"tail{side}_{array_offset.level_name(level)}"] = 0.45 + 0.1 * SWEEP
    columns[low_tail] = lowest + 0.2 * (SWEEP - SWEEP[0])
    return columns


def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def test_tail_margin_is_the_least_tail_less_vdsat():
    assert array_offset.tail_margin(tails(0.30, 0.12)) == pytest.approx(0.18, abs=1e-9)
    assert array_offset.tail_margin(tails(0.10, 0.12, "taila_m10")) == pytest.approx(-0.02, abs=1e-9)


def test_tail_margin_needs_every_tail_and_a_real_vdsat():
    columns = tails()
    del columns["taila_0"]
    with pytest.raises(ScoreError):
        array_offset.tail_margin(columns)
    with pytest.raises(ScoreError):
        array_offset.tail_margin(tails(vdsat=0.0))


def test_least_gain_is_reported(tmp_path, capsys, monkeypatch):
    waves = sweep_with_offsets(np.zeros(15))
    weak = sweep_with_offsets(np.zeros(15), gain=1.5)
    waves["out_p3"] = weak["out_p3"]
    path = tmp_path / "offset.dat"
    write_columns(path, waves)
    write_columns(tmp_path / "tails.dat", tails(0.25, 0.10))
    monkeypatch.setattr("sys.argv", ["array_offset", "--sweep", str(path)])
    assert array_offset.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain"]) == pytest.approx(1.5, abs=0.02)
    assert float(printed["gain_mean"]) == pytest.approx(2.0 - 0.5 / 15, abs=0.02)
    assert float(printed["tail_margin_mv"]) == pytest.approx(150.0, abs=0.1)


def test_missing_tail_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "offset.dat"
    write_columns(path, sweep_with_offsets(np.zeros(15)))
    monkeypatch.setattr("sys.argv", ["array_offset", "--sweep", str(path)])
    assert array_offset.main() == 1


def extracted(imbalance_ff=None, drop=None, value_format="{:.6e}"):
    """A netlist in Magic's form with 10 fF on every output and the given OUTP excess a level."""
    lines = ["* penflash_array, extracted by Magic", ".subckt penflash_array INP INN"]
    count = 0
    for level in array_offset.ALL_LEVELS:
        name = array_offset.level_name(level).upper()
        excess = (imbalance_ff or {}).get(level, 0.0)
        for net, farads in ((f"OP_{name}", 10e-15 + excess * 1e-15), (f"ON_{name}", 10e-15)):
            if net == drop:
                continue
            lines.append(f"Cw{count} {net} VSSA " + value_format.format(farads))
            count += 1
        if drop not in (f"OP_{name}", f"ON_{name}"):
            lines.append(f"Cw{count} OP_{name} ON_{name} 2e-15")
            count += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_output_imbalance_has_the_sign_of_outp_less_outn():
    imbalance = array_offset.output_imbalance(array_offset.net_capacitance(extracted({3: 0.4, -2: -0.7})))
    assert imbalance[3] == pytest.approx(0.4e-15, abs=1e-19)
    assert imbalance[-2] == pytest.approx(-0.7e-15, abs=1e-19)
    assert imbalance[0] == pytest.approx(0.0, abs=1e-19)


def test_capacitance_units_are_read():
    text = extracted().replace("1.000000e-14", "10f").replace("2e-15", "2000a")
    totals = array_offset.net_capacitance(text)
    assert totals["OP_0"] == pytest.approx(12e-15, rel=1e-9)


def test_worst_imbalance_is_printed_whichever_sign_is_larger(tmp_path, capsys, monkeypatch):
    for larger, smaller in ((0.5, -0.2), (-0.5, 0.2)):
        path = tmp_path / "array.spice"
        path.write_text(extracted({-7: larger, 7: smaller}))
        monkeypatch.setattr("sys.argv", ["array_offset", "--capacitance", str(path)])
        assert array_offset.main() == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["imbalance_ff"]) == pytest.approx(0.5, abs=1e-3)
        assert int(printed["imbalance_level"]) == -7


def test_missing_output_or_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(ScoreError):
        array_offset.output_imbalance(array_offset.net_capacitance(extracted(drop="ON_P4")))
    with pytest.raises(ScoreError):
        array_offset.net_capacitance(".subckt penflash_array INP\nX1 a b c d nfet\n.ends\n")
    with pytest.raises(ScoreError):
        array_offset.net_capacitance("Cw0 OP_0 VSSA 1.2e-1x5\n")
    monkeypatch.setattr("sys.argv", ["array_offset", "--capacitance", str(tmp_path / "none.spice")])
    assert array_offset.main() == 1


@pytest.mark.parametrize("line", ["C1 OP_0 VSSA", "C2 OP_0 VSSA tenf"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ScoreError):
        array_offset.net_capacitance("Cw0 OP_0 VSSA 1f\n" + line + "\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(ScoreError):
        array_offset.net_capacitance(".subckt penflash_core A B\nR1 A B 1k\n.ends\n")
