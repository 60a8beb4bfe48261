import sys
from pathlib import Path

import pytest

from hulrc import logic

CASES = Path(__file__).parent / "cases"
REPORT_KEYS = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"]


def test_counts_from_the_bench_log():
    text = (CASES / "dsm_tb.log").read_text()
    assert logic.read_counts(text, ["codes", "checks", "failures"]) == {
        "codes": 256, "checks": 4167450, "failures": 7}


def test_counts_missing_twice_or_not_whole_raise():
    with pytest.raises(ValueError):
        logic.read_counts("checks = 12\n", ["checks", "failures"])
    with pytest.raises(ValueError):
        logic.read_counts("failures = 0\nfailures = 3\n", ["failures"])
    with pytest.raises(ValueError):
        logic.read_counts("failures = 0.5\n", ["failures"])
    with pytest.raises(ValueError):
        logic.read_counts("failures = -1\n", ["failures"])
    with pytest.raises(ValueError):
        logic.read_counts("", ["failures"])


def test_slacks_from_the_timing_log():
    slacks = logic.read_slacks((CASES / "flow_timing.log").read_text())
    assert slacks == {("setup", "slow"): 18.0929, ("hold", "slow"): 0.3230,
                      ("setup", "fast"): 19.2510, ("hold", "fast"): 0.1047}
    assert logic.worst(slacks) == (("hold", "fast"), 0.1047)


def test_worst_slack_in_either_order():
    setup_worse = {("setup", "slow"): -0.2, ("hold", "slow"): 0.1, ("setup", "fast"): 0.3, ("hold", "fast"): 0.4}
    hold_worse = {("setup", "slow"): 0.4, ("hold", "slow"): 0.3, ("setup", "fast"): 0.1, ("hold", "fast"): -0.2}
    assert logic.worst(setup_worse) == (("setup", "slow"), -0.2)
    assert logic.worst(hold_worse) == (("hold", "fast"), -0.2)
    assert logic.worst(dict(reversed(list(setup_worse.items())))) == (("setup", "slow"), -0.2)
    with pytest.raises(ValueError):
        logic.worst({})


def test_slacks_garbled_missing_or_twice_raise():
    with pytest.raises(ValueError):
        logic.read_slacks((CASES / "flow_timing_garbled.log").read_text())
    text = (CASES / "flow_timing.log").read_text()
    with pytest.raises(ValueError):
        logic.read_slacks(text.replace("slack_ns hold fast 0.1047\n", ""))
    with pytest.raises(ValueError):
        logic.read_slacks(text + "slack_ns hold fast 0.2\n")
    with pytest.raises(ValueError):
        logic.read_slacks(text.replace("0.1047", "nan"))
    with pytest.raises(ValueError):
        logic.read_slacks("")


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert logic.route_violations(CASES / "flow_route.json") == 5


def test_route_violations_missing_key_or_file_raise(tmp_path):
    partial = tmp_path / "route.json"
    partial.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(ValueError):
        logic.route_violations(partial)
    with pytest.raises(OSError):
        logic.route_violations(tmp_path / "absent.json")


def test_report_metrics():
    values = logic.read_metrics(CASES / "flow_report.json", REPORT_KEYS)
    assert values == {REPORT_KEYS[0]: 134, REPORT_KEYS[1]: 2003.1}


def test_report_garbled_or_not_a_number_raise():
    with pytest.raises(ValueError):
        logic.read_metrics(CASES / "flow_report_garbled.json", REPORT_KEYS)
    with pytest.raises(ValueError):
        logic.read_metrics(CASES / "flow_report.json", ["finish__design__io"])
    with pytest.raises(ValueError):
        logic.read_metrics(CASES / "flow_report.json", ["finish__timing__fmax"])


def test_run_fails_on_a_failed_or_missing_tool(tmp_path):
    output = logic.run([sys.executable, "-c", "print('codes = 1')"], tmp_path / "ok.log")
    assert output.strip() == "codes = 1"
    with pytest.raises(logic.ToolError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "failed.log")
    with pytest.raises(logic.ToolError):
        logic.run(["nokit-simulator"], tmp_path / "missing.log")
