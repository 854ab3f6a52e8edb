import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import seq_flow  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_slacks_read():
    assert seq_flow.read_slacks(CASES / "flow_timing.log") == {"setup_slack_ns": 12.5, "hold_slack_ns": 0.25}


def test_worst_corner_either_order():
    slow = {"setup_slack_ns": 3.0, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 7.0, "hold_slack_ns": -0.1}
    expected = {"setup_slack_ns": 3.0, "hold_slack_ns": -0.1}
    assert seq_flow.worst({"slow": slow, "fast": fast}) == expected
    assert seq_flow.worst({"fast": fast, "slow": slow}) == expected


@pytest.mark.parametrize("name", [
    "flow_timing_garbled.log", "flow_timing_unconstrained.log", "flow_timing_unclean.log", "no_such.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(SystemExit):
        seq_flow.read_slacks(CASES / name)


def test_timing_log_without_hold_fails(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text("setup_slack_ns 1.0\n")
    with pytest.raises(SystemExit):
        seq_flow.read_slacks(log)


def test_route_violations_read():
    assert seq_flow.read_route_violations(CASES / "flow_route.json") == 2


@pytest.mark.parametrize("name", ["flow_route_garbled.json", "no_such.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(SystemExit):
        seq_flow.read_route_violations(CASES / name)
