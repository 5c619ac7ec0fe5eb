# ---------------------------------------------------------------------------
# test_flow.py  tests of the flow's slack and violation figures
# ---------------------------------------------------------------------------

import json

import pytest

# support puts the project root on the path, so it comes first
import support  # noqa: F401

from beryl import InputError, flow


def test_slacks_of_a_report():
    found = flow.slacks("Group Slack\nclk 2.5\nsetup_slack_ns = 21.4442\nhold_slack_ns = -0.1078\n")
    assert found == {"setup_slack_ns": 21.4442, "hold_slack_ns": -0.1078}


def test_missing_hold_fails():
    with pytest.raises(InputError, match="hold_slack_ns"):
        flow.slacks("setup_slack_ns = 21.4\n")


def test_slack_printed_twice_fails():
    with pytest.raises(InputError, match="twice"):
        flow.slacks("setup_slack_ns = 1.0\nhold_slack_ns = 0.1\nsetup_slack_ns = 2.0\n")


def test_violations_of_the_router(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 30,
                                "detailedroute__route__drc_errors": 3}))
    assert flow.violations(path) == 3


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:0": 30}',
                                  '{"detailedroute__route__drc_errors": "none"}', "{garbled"])
def test_missing_or_garbled_count_fails(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(InputError):
        flow.violations(path)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        flow.violations(tmp_path / "none.json")
