import importlib.util
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
FIGURES = ("failures", "error_one_flip_lsb", "error_two_flip_near_lsb", "error_two_flip_lsb", "reset_unknowns")

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "bench" / "logic" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def log(name):
    return (CASES / name).read_text()


def printed(text):
    """Figures of the bench's standard output, each name once."""
    found = re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)
    names = [name for name, _ in found]
    assert len(names) == len(set(names))
    return {name: int(value) for name, value in found}


def tools():
    for tool in ("iverilog", "vvp", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


# READING THE LOG

def test_counts_are_read():
    assert run_logic.figure(log("passing.log"), "failures") == 0
    assert run_logic.figure(log("failing.log"), "failures") == 858
    assert run_logic.figure(log("reset.log"), "reset_unknowns") == 4


def test_error_figures_are_read_apart():
    text = log("figures.log")
    assert run_logic.figure(text, "failures") == 1
    assert run_logic.figure(text, "error_one_flip_lsb") == 1
    assert run_logic.figure(text, "error_two_flip_near_lsb") == 2
    assert run_logic.figure(text, "error_two_flip_lsb") == 3


def test_one_figure_is_not_taken_for_another():
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(log("reset.log"), "failures")


@pytest.mark.parametrize("name, figure", [
    ("unfinished.log", "reset_unknowns"),
    ("twice.log", "failures"),
    ("garbled.log", "failures"),
    ("negative.log", "failures"),
    ("unjudged.log", "error_one_flip_lsb"),
    ("error_fraction.log", "error_one_flip_lsb"),
])
def test_a_missing_or_garbled_count_fails(name, figure):
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(log(name), figure)


@pytest.mark.parametrize("name", ["unjudged.log", "error_fraction.log"])
def test_a_missing_figure_stops_every_figure(tmp_path, monkeypatch, capsys, name):
    logs = {"penflash_logic_tb": log(name), "penflash_logic_reset_tb": log("reset.log")}
    monkeypatch.setattr(run_logic, "simulate", lambda top, folder: logs[top])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main() != 0
    assert " = " not in capsys.readouterr().out


def test_a_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    tools()
    monkeypatch.setattr(run_logic, "RTL", tmp_path / "missing.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert run_logic.main() != 0


# THE BENCH ON THE RTL

def encoded(word):
    """CODE and OVR of a 17-bit word by the encoder's written rule: majority, then the ones count of levels -7 to +7."""
    padded = [1] + [(word >> level) & 1 for level in range(17)] + [0]
    voted = [int(sum(padded[level:level + 3]) >= 2) for level in range(17)]
    return sum(voted[1:16]), voted[16] | (1 - voted[0])


def flag_excused(ones, flips):
    """Whether the bench lets a flipped word's OVR differ from the ideal flag."""
    near = [flip for flip in flips if ones - 2 <= flip <= ones + 1]
    return set(flips) in ({0, 1}, {15, 16}) or any(flip in (0, 1, 15, 16) for flip in near)


def worst_errors():
    """Worst |code - ideal| over one flip, two flips within two levels of the step, and two flips."""
    worst = [0, 0, 0]
    for ones in range(18):
        true = (1 << ones) - 1
        ideal = min(max(ones - 1, 0), 15)
        near = {ones - 2, ones - 1, ones, ones + 1}
        for first in range(17):
            worst[0] = max(worst[0], abs(encoded(true ^ 1 << first)[0] - ideal))
        for first, second in itertools.combinations(range(17), 2):
            error = abs(encoded(true ^ 1 << first ^ 1 << second)[0] - ideal)
            if {first, second} <= near:
                worst[1] = max(worst[1], error)
            worst[2] = max(worst[2], error)
    return worst


def test_the_rule_gives_the_ideal_answer_on_true_words():
    for ones in range(18):
        assert encoded((1 << ones) - 1) == (min(max(ones - 1, 0), 15), int(ones in (0, 17)))


def test_the_rule_gives_the_ideal_flag_wherever_the_bench_demands_it():
    wrong = 0
    for ones in range(18):
        true = (1 << ones) - 1
        for count in (1, 2):
            for flips in itertools.combinations(range(17), count):
                word = true
                for flip in flips:
                    word ^= 1 << flip
                if encoded(word)[1] != int(ones in (0, 17)):
                    wrong += 1
                    assert flag_excused(ones, flips), (ones, flips)
    assert wrong > 0


@pytest.mark.parametrize("ones, flips, excused", [
    (8, (6, 9), False),      # near the step, far from both ends
    (8, (0,), False),        # an outer level, far from the step
    (8, (0, 1), True),
    (8, (15, 16), True),
    (8, (1, 15), False),
    (1, (0,), True),
    (16, (16,), True),
    (0, (2,), False),
])
def test_the_flag_is_excused_only_at_the_ends(ones, flips, excused):
    assert flag_excused(ones, flips) == excused


def test_the_bench_measures_the_worst_errors(tmp_path, monkeypatch, capsys):
    tools()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_logic.main() == 0
    figures = printed(capsys.readouterr().out)
    assert sorted(figures) == sorted(FIGURES)
    assert figures["failures"] == 0 and figures["reset_unknowns"] == 0
    one, near, two = worst_errors()
    assert (one, near, two) == (1, 2, 3)
    assert figures["error_one_flip_lsb"] == one
    assert figures["error_two_flip_near_lsb"] == near
    assert figures["error_two_flip_lsb"] == two


def bench_copy(tmp_path, patch_path):
    """Run the logic bench on a copy of the RTL and benches, with a planted patch applied."""
    copy = tmp_path / "project"
    (copy / "bench").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "bench" / "logic", copy / "bench" / "logic")
    if patch_path is not None:
        assert patch_path.read_text().startswith("Deliberate test bug")
        applied = subprocess.run(["git", "apply", str(patch_path)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stderr
    run = subprocess.run([sys.executable, str(copy / "bench" / "logic" / "run_logic.py")], capture_output=True,
                         text=True, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path / "out")})
    assert run.returncode == 0, run.stderr
    return printed(run.stdout)


@pytest.mark.parametrize("patch", ["majority_wrong_pair.patch", "ovr_from_level7.patch"])
def test_planted_faults_are_caught(tmp_path, patch):
    tools()
    assert bench_copy(tmp_path, ROOT / "signoff" / "faults" / patch)["failures"] > 0


def test_a_flag_wrong_only_near_the_step_is_caught(tmp_path):
    tools()
    figures = bench_copy(tmp_path, CASES / "ovr_on_bubble.patch")
    assert figures["failures"] == 3
    assert (figures["error_one_flip_lsb"], figures["error_two_flip_near_lsb"], figures["error_two_flip_lsb"]) == (1, 2, 3)


def test_the_unpatched_copy_passes(tmp_path):
    tools()
    assert bench_copy(tmp_path, None)["failures"] == 0
