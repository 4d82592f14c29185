"""Flow script: reading its figures."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def test_slack_read():
    log = CASES / "flow_slack.log"
    text = log.read_text()
    setup = flow.figure(text, "setup_slack", log)
    hold = flow.figure(text, "hold_slack", log)
    print(f"setup {setup} ns, hold {hold} ns")
    assert (setup, hold) == (19.6244, 0.351)


# An untimed block reports an infinite slack, which must never pass as a figure.
def test_untimed_fails():
    log = CASES / "flow_slack_untimed.log"
    with pytest.raises(flow.FlowError, match="nothing is timed"):
        flow.figure(log.read_text(), "setup_slack", log)


def test_missing_slack_fails():
    log = CASES / "flow_slack_stopped.log"
    with pytest.raises(flow.FlowError, match="no single hold_slack"):
        flow.figure(log.read_text(), "hold_slack", log)


def test_missing_metric_fails():
    path = CASES / "flow_route_no_antenna.json"
    assert flow.metric(path, "detailedroute__route__drc_errors") == 0
    with pytest.raises(flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        flow.metric(path, "detailedroute__antenna__violating__nets")
