"""Reading the flow's reports."""

import json

import pytest

from clamod import logic_flow
from clamod.logic_flow import FlowError


def test_slack_read_in_either_order():
    assert logic_flow.parse_slack("setup_slack_ns = -0.125\nhold_slack_ns = 0.250\n") == (-0.125, 0.25)
    assert logic_flow.parse_slack("hold_slack_ns = 0.250\nsetup_slack_ns = 1.500\n") == (1.5, 0.25)


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 0.100\n",
    "hold_slack_ns = 0.100\n",
    "setup_slack_ns = INF\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\nhold_slack_ns = 0.1\n",
    "",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        logic_flow.parse_slack(text)


def test_metric_read(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert logic_flow.read_metric(report, "detailedroute__route__drc_errors") == 3


def test_metric_missing_fails(tmp_path):
    report = tmp_path / "5_2_route.json"
    with pytest.raises(FlowError):
        logic_flow.read_metric(report, "detailedroute__route__drc_errors")
    report.write_text(json.dumps({"detailedroute__route__drc_errors": "none"}))
    with pytest.raises(FlowError):
        logic_flow.read_metric(report, "detailedroute__route__drc_errors")
    report.write_text("{ not json")
    with pytest.raises(FlowError):
        logic_flow.read_metric(report, "detailedroute__route__drc_errors")


def test_route_violations_from_the_route_step(tmp_path):
    logs = logic_flow.folders(tmp_path)["logs"]
    logs.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert logic_flow.route_violations(tmp_path) == 0
