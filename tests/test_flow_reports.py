import fnmatch
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import run_flow

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slacks(name):
    return run_flow.corner_slacks((CASES / name).read_text())


def test_slacks_are_read_at_each_corner():
    found = slacks("slack.log")
    assert found[("setup", "slow")] == pytest.approx(1.2)
    assert found[("hold", "fast")] == pytest.approx(0.09)
    assert len(found) == 4


@pytest.mark.parametrize("name", ["slack.log", "slack_reversed.log"])
def test_the_worst_corner_is_taken_in_either_order(name):
    found = slacks(name)
    assert run_flow.worst_slack(found, "setup") == pytest.approx(1.2)
    assert run_flow.worst_slack(found, "hold") == pytest.approx(0.09)


def test_a_negative_slack_keeps_its_sign():
    found = slacks("slack_negative.log")
    assert run_flow.worst_slack(found, "setup") == pytest.approx(-0.15)
    assert run_flow.worst_slack(found, "hold") == pytest.approx(-0.02)


@pytest.mark.parametrize("name", [
    "slack_missing.log", "slack_garbled.log", "slack_untimed.log", "slack_twice.log", "slack_empty.log",
])
def test_a_missing_or_garbled_slack_fails(name):
    with pytest.raises(run_flow.FlowError):
        slacks(name)


def test_violations_are_counted():
    assert run_flow.route_violations(CASES / "route.json") == 3
    assert run_flow.route_violations(CASES / "route_clean.json") == 0


@pytest.mark.parametrize("name", [
    "route_missing.json", "route_garbled.json", "route_text.json", "route_fraction.json", "absent.json",
])
def test_a_missing_or_garbled_violation_count_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(CASES / name)


def test_core_area_is_read():
    assert run_flow.core_area(CASES / "report.json") == pytest.approx(4410.3)


@pytest.mark.parametrize("name", ["report_zero_area.json", "route.json", "route_garbled.json", "absent.json"])
def test_a_missing_or_garbled_area_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.core_area(CASES / name)


def test_flow_variables_are_split_into_files():
    text = (CASES / "variables.log").read_text()
    assert run_flow.flow_variable(text, "SLOW_LIB_FILES") == ["/kit/lib/slow_a.lib", "/kit/lib/slow_macro.lib"]
    assert run_flow.flow_variable(text, "FAST_LIB_FILES") == ["/kit/lib/fast_a.lib"]


@pytest.mark.parametrize("name", ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"])
def test_an_empty_repeated_or_missing_variable_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.flow_variable((CASES / "variables_empty.log").read_text(), name)


# LATCH LIMITS AND THE SDC

@pytest.mark.parametrize("name, delay_ns", [("latch_rows.toml", 1.0), ("latch_rows_slow_larger.toml", 0.85)])
def test_the_larger_latch_limit_times_the_thermometer(name, delay_ns):
    assert run_flow.latch_delay(CASES / name) == pytest.approx(delay_ns)


@pytest.mark.parametrize("name", [
    "latch_rows_missing.toml", "latch_rows_no_max.toml", "latch_rows_unit.toml", "latch_rows_twice.toml",
    "latch_rows_text.toml", "latch_rows_garbled.toml", "absent.toml",
])
def test_a_missing_or_garbled_latch_limit_fails(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.latch_delay(CASES / name)


def test_the_project_latch_limits_are_read():
    assert 0 < run_flow.latch_delay() <= 2.5


def read_sdc(tmp_path, delay):
    """The SDC as OpenSTA writes it back after reading it on the logic's ports."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA is not installed")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\nread_verilog {CASES / 'ports.v'}\nlink_design penflash_logic\n"
                      f"read_sdc {ROOT / 'flow' / 'penflash_logic.sdc'}\nwrite_sdc {tmp_path / 'out.sdc'}\n")
    env = {key: value for key, value in os.environ.items() if key != "PENFLASH_LATCH_DELAY_NS"}
    if delay is not None:
        env["PENFLASH_LATCH_DELAY_NS"] = delay
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         env=env)
    return run, (tmp_path / "out.sdc").read_text() if run.returncode == 0 else ""


def delays(sdc, port, kind):
    pattern = rf"^set_(?:input|output)_delay (\S+) -clock \[get_clocks {{clk}}\] {kind}\s*-add_delay \[get_ports {{{re.escape(port)}}}\]"
    return [float(value) for value in re.findall(pattern, sdc, re.MULTILINE)]


def test_the_sdc_takes_the_latch_limit(tmp_path):
    run, sdc = read_sdc(tmp_path, "0.8500")
    assert run.returncode == 0, run.stdout + run.stderr
    for bit in (0, 8, 16):
        assert delays(sdc, f"thermometer[{bit}]", "-max") == [pytest.approx(0.85)]
        assert delays(sdc, f"thermometer[{bit}]", "-min") == [pytest.approx(0.0)]
    for port in ("code[0]", "code[3]", "ovr", "valid"):
        assert delays(sdc, port, "") == [pytest.approx(2.5)]
    assert re.search(r"^set_load -pin_load 0\.0100 \[get_ports {ovr}\]", sdc, re.MULTILINE)


def test_the_sdc_fails_without_the_latch_limit(tmp_path):
    run, _ = read_sdc(tmp_path, None)
    assert run.returncode != 0
    assert "PENFLASH_LATCH_DELAY_NS" in run.stdout + run.stderr


# CELL CHOICE

def config_value(name):
    """The words of one export in flow/config.mk, continuation lines joined."""
    text = (ROOT / "flow" / "config.mk").read_text().replace("\\\n", " ")
    values = re.findall(rf"^export {name}\s*=(.*)$", text, re.MULTILINE)
    assert len(values) == 1, f"config.mk sets {name} {len(values)} times"
    return values[0].split()


def kit_cells():
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" \
        / "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    cells = re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', liberty.read_text(), re.MULTILINE)
    assert len(cells) > 300
    return cells


def unmatched(patterns, cells):
    return [pattern for pattern in patterns if not fnmatch.filter(cells, pattern)]


def test_every_kept_out_cell_is_in_the_kit():
    cells = kit_cells()
    patterns = config_value("DONT_USE_CELLS")
    assert len(patterns) > 40
    assert unmatched(patterns, cells) == []
    assert unmatched(["sky130_fd_sc_hd__orr3_*", "sky130_fd_sc_hd__or3_*"], cells) == ["sky130_fd_sc_hd__orr3_*"]


def test_the_port_buffer_is_a_kit_cell_that_is_not_kept_out():
    cells = kit_cells()
    words = config_value("BUFFER_PORTS_ARGS")
    assert words[0] == "-buffer_cell" and len(words) == 2
    assert words[1] in cells
    assert not any(fnmatch.fnmatch(words[1], pattern) for pattern in config_value("DONT_USE_CELLS"))
