import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("run_logic", ROOT / "bench" / "logic" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def log(name):
    return (CASES / name).read_text()


def test_counts_are_read():
    assert run_logic.figure(log("passing.log"), "failures") == 0
    assert run_logic.figure(log("failing.log"), "failures") == 858
    assert run_logic.figure(log("reset.log"), "reset_unknowns") == 4


def test_one_figure_is_not_taken_for_another():
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(log("reset.log"), "failures")


@pytest.mark.parametrize("name, figure", [
    ("unfinished.log", "reset_unknowns"),
    ("twice.log", "failures"),
    ("garbled.log", "failures"),
    ("negative.log", "failures"),
])
def test_a_missing_or_garbled_count_fails(name, figure):
    with pytest.raises(run_logic.BenchError):
        run_logic.figure(log(name), figure)


def test_a_bench_that_does_not_compile_fails(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    monkeypatch.setattr(run_logic, "RTL", tmp_path / "missing.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert run_logic.main() != 0
