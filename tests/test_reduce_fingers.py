import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import reduce_fingers  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "reduce_fingers.py"
NFET = "sky130_fd_pr__nfet_01v8"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X") and NFET in line}


def values(fields):
    return {field.split("=")[0]: float(field.split("=")[1]) for field in fields[6:]}


def netlist(*body):
    return [".subckt cell A B G VSS", *body, ".ends cell"]


def test_fingers_merge_with_areas_on_their_own_side():
    # two fingers share the drain A; the second is written source first, so its ad belongs to the source
    lines, fingers, count, dropped = reduce_fingers.reduce_lines(netlist(
        f"X1 A G B VSS {NFET} ad=0.5 pd=2 as=0.3 ps=1.5 w=2 l=0.5",
        f"X2 B G A VSS {NFET} ad=0.7 pd=3 as=0.1 ps=1 w=2 l=0.5",
        "C1 A B 1f"))
    assert (fingers, count, dropped) == (2, 1, 0)
    merged = devices(lines)["X1"]
    assert merged[1:5] == ["A", "G", "B", "VSS"]
    got = values(merged)
    assert got["w"] == 4 and got["nf"] == 2 and got["l"] == 0.5
    assert got["ad"] == pytest.approx(0.6) and got["pd"] == pytest.approx(3.0)
    assert got["as"] == pytest.approx(1.0) and got["ps"] == pytest.approx(4.5)
    assert "C1 A B 1f" in lines


@pytest.mark.parametrize("other", [
    f"X2 A G2 B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.5",      # another gate
    f"X2 A G C VSS {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.5",       # another diffusion net
    f"X2 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=1 l=0.5",       # another finger width
    f"X2 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.6",       # another length
    "X2 A G B VSS sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.5",  # another model
])
def test_unlike_fingers_stay_apart(other):
    lines, fingers, count, _ = reduce_fingers.reduce_lines(netlist(
        f"X1 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.5", other))
    assert (fingers, count) == (2, 2)


def test_shorted_dummy_is_left_out_but_a_tied_off_one_stays():
    lines, fingers, count, dropped = reduce_fingers.reduce_lines(netlist(
        f"X1 VSS VSS VSS VSS {NFET} ad=1 pd=4 as=166 ps=829 w=2 l=0.5",
        f"X2 A VSS VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"))
    assert (fingers, count, dropped) == (2, 1, 1)
    assert "X2" in devices(lines)


@pytest.mark.parametrize("line", [
    f"X1 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=two l=0.5",
    f"X1 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 l=0.5",
    f"X1 A G B VSS {NFET} ad=0 pd=0 0.3 w=2 l=0.5",
    f"X1 A G B VSS {NFET} ad=0 pd=0 as=0 ps=0 w=2 l=0.5 m=2",     # a multiplier the merge would drop
])
def test_garbled_transistor_fails(line):
    with pytest.raises(reduce_fingers.ReduceError):
        reduce_fingers.reduce_lines(netlist(line))


def test_continuation_and_open_subcircuit_fail():
    with pytest.raises(reduce_fingers.ReduceError):
        reduce_fingers.reduce_lines(netlist(f"X1 A G B VSS {NFET} w=2", "+ l=0.5"))
    with pytest.raises(reduce_fingers.ReduceError):
        reduce_fingers.reduce_lines(netlist(f"X1 A G B VSS {NFET} w=2 l=0.5")[:-1])


def test_only_magic_extraction_is_read(tmp_path):
    source, target = tmp_path / "cell.spice", tmp_path / "out.spice"
    source.write_text("* cell, extracted by the project\n" + "\n".join(netlist(f"X1 A G B VSS {NFET} w=2 l=0.5")))
    run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert run.returncode == 1 and not target.exists()
    source.write_text("* cell, extracted by Magic\n" + "\n".join(netlist(f"X1 A G B VSS {NFET} w=2 l=0.5")))
    run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert run.returncode == 0 and "1 fingers, 1 devices" in target.read_text()


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode == 1
