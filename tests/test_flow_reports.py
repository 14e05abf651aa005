from pathlib import Path

import pytest

import run_flow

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
