import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def row_cells(text, name):
    for line in text.splitlines():
        if f"(`{name}`)" in line:
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name}")


def test_corner_values_land_in_their_columns():
    cells = row_cells(results_table.table(CASES / "values.csv"), "offset_sigma")
    assert cells[1:7] == ["at most 10", "mV", "4.2", "3.9", "4.6", "extracted array"]


def test_seed_spread_is_low_to_high_in_both_orders():
    cells = row_cells(results_table.table(CASES / "values.csv"), "dnl")
    assert cells[3] == "0.12 to 0.31"
    assert cells[4] == "0.15 to 0.44"
    assert cells[5] == ""


def test_row_without_corner_goes_under_tt_and_large_values_are_whole():
    cells = row_cells(results_table.table(CASES / "values.csv"), "array_area")
    assert cells[3] == "10258"


def test_unmeasured_row_is_printed_as_not_run():
    cells = row_cells(results_table.table(CASES / "values.csv"), "sndr")
    assert cells[3] == "not run"


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text((CASES / "values.csv").read_text().replace("4.2,mV", "four,mV"))
    with pytest.raises(ValueError):
        results_table.table(garbled)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results_table.py"), str(tmp_path / "none.csv")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
