import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def summary_of(block):
    return CASES / block / "reports" / "ihp-sg13g2" / block / "base" / "6_flow_summary.rpt"


def test_known_figures_of_the_three_blocks(capsys):
    assert flow.main([str(CASES)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = -0.1600", "hold_slack_ns = 0.0500", "violations = 3"]


def test_worst_is_picked_in_both_orders():
    early = {"slow": (0.4, 0.2), "fast": (2.0, 0.03)}
    late = {"slow": (-0.1, 0.5), "fast": (1.0, 0.1)}
    first = {"clockgen": (early, 0, 1), "dac_driver": (late, 2, 0), "output_logic": (early, 0, 0)}
    second = {"clockgen": (late, 0, 1), "dac_driver": (early, 2, 0), "output_logic": (late, 0, 0)}
    assert flow.worst(first) == (-0.1, 0.03, 3)
    assert flow.worst(second) == (-0.1, 0.03, 3)


def test_corners_are_read_apart():
    slacks, unrouted = flow.read_summary(summary_of("clockgen").read_text(), "clockgen")
    assert slacks == {"slow": (0.7, 0.16), "fast": (3.2, 0.07)}
    assert unrouted == 0


def test_unrouted_nets_count_as_violations():
    slacks, unrouted = flow.read_summary(summary_of("output_logic").read_text(), "output_logic")
    assert unrouted == 1


@pytest.mark.parametrize("text", [
    "",
    "block clockgen\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\nunrouted_nets 0\n",
    "block clockgen\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\n"
    "corner fast setup_slack_ns 3.2 hold_slack_ns 0.07\n",
    "block clockgen\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\n"
    "corner fast setup_slack_ns 3.2 hold_slack_ns 1e+30\nunrouted_nets 0\n",
    "block clockgen\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\n"
    "corner fast setup_slack_ns x hold_slack_ns 0.07\nunrouted_nets 0\n",
    "block clockgen\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\n"
    "corner fast setup_slack_ns 3.2 hold_slack_ns 0.07\nunrouted_nets 0\nWarning: stale\n",
    "block dac_driver\ncorner slow setup_slack_ns 0.7 hold_slack_ns 0.16\n"
    "corner fast setup_slack_ns 3.2 hold_slack_ns 0.07\nunrouted_nets 0\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_summary(text, "clockgen")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.read_route_metrics(text)


def test_missing_block_fails(tmp_path, capsys):
    shutil.copytree(CASES, tmp_path / "flow")
    shutil.rmtree(tmp_path / "flow" / "output_logic")
    assert flow.main([str(tmp_path / "flow")]) == 1
    assert capsys.readouterr().out == ""


def test_missing_route_metrics_fail(tmp_path, capsys):
    shutil.copytree(CASES, tmp_path / "flow")
    (tmp_path / "flow" / "dac_driver" / "logs" / "ihp-sg13g2" / "dac_driver" / "base" / "5_2_route.json").unlink()
    assert flow.main([str(tmp_path / "flow")]) == 1
    assert capsys.readouterr().out == ""
