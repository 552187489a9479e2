# Flow report readers

import json
import shutil
from pathlib import Path

import pytest

from flow.reports import FlowError, layout_violations, parse_slack, router_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing.log").read_text()


def swap_corners(text):
    return text.replace("slack slow", "slack other").replace("slack fast", "slack slow").replace(
        "slack other", "slack fast")


# Read slack by corner
def test_known_slack():
    slacks = parse_slack(TIMING)
    assert slacks == {("slow", "setup"): 2.345, ("slow", "hold"): 0.412,
                      ("fast", "setup"): 6.12, ("fast", "hold"): 0.087}
    assert worst_slack(slacks, "setup") == 2.345
    assert worst_slack(slacks, "hold") == 0.087


def test_worst_slack_with_corners_swapped():
    slacks = parse_slack(swap_corners(TIMING))
    assert slacks[("fast", "setup")] == 2.345
    assert worst_slack(slacks, "setup") == 2.345
    assert worst_slack(slacks, "hold") == 0.087


def test_negative_slack_keeps_its_sign():
    slacks = parse_slack(TIMING.replace("slack fast hold 0.0870", "slack fast hold -0.0870"))
    assert worst_slack(slacks, "hold") == -0.087


# Refuse what could not be read
def test_missing_corner_fails():
    text = TIMING.replace("slack fast setup 6.1200\n", "")
    with pytest.raises(FlowError, match="no slack for fast setup"):
        parse_slack(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        parse_slack(TIMING.replace("slack slow hold 0.4120", "slack slow hold 0.41x"))
    with pytest.raises(FlowError, match="unreadable"):
        parse_slack(TIMING.replace("slack slow hold 0.4120", "slack slow"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        parse_slack(TIMING.replace("slack slow setup 2.3450", "slack slow setup 1e+30"))


def test_empty_timing_log_fails():
    with pytest.raises(FlowError, match="no slack"):
        parse_slack("")


# Count routing and layout violations
def test_router_violations():
    assert router_violations(CASES / "flow_route.json") == 5


def test_router_violations_missing_or_garbled(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        router_violations(tmp_path / "absent.json")
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        metrics = json.loads((CASES / "flow_route.json").read_text())
        del metrics[key]
        (tmp_path / "no_count.json").write_text(json.dumps(metrics))
        with pytest.raises(FlowError, match=f"no {key}"):
            router_violations(tmp_path / "no_count.json")
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = "0"
    (tmp_path / "text_count.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="bad count"):
        router_violations(tmp_path / "text_count.json")
    (tmp_path / "cut.json").write_text((CASES / "flow_route.json").read_text()[:60])
    with pytest.raises(FlowError, match="do not parse"):
        router_violations(tmp_path / "cut.json")


def test_layout_violations():
    assert layout_violations(CASES / "flow_drc.lyrdb") == 4
    assert layout_violations(CASES / "flow_drc_clean.lyrdb") == 0


def test_layout_violations_missing_or_garbled(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        layout_violations(tmp_path / "absent.lyrdb")
    (tmp_path / "cut.lyrdb").write_text((CASES / "flow_drc.lyrdb").read_text()[:700])
    with pytest.raises(FlowError, match="does not parse"):
        layout_violations(tmp_path / "cut.lyrdb")
    text = (CASES / "flow_drc_clean.lyrdb").read_text()
    (tmp_path / "no_items.lyrdb").write_text(text.replace(" <items>\n </items>\n", ""))
    with pytest.raises(FlowError, match="no item list"):
        layout_violations(tmp_path / "no_items.lyrdb")
    shutil.copy(CASES / "flow_drc.lyrdb", tmp_path / "bad.lyrdb")
    text = (tmp_path / "bad.lyrdb").read_text().replace("<multiplicity>2<", "<multiplicity>two<")
    (tmp_path / "bad.lyrdb").write_text(text)
    with pytest.raises(FlowError, match="bad multiplicity"):
        layout_violations(tmp_path / "bad.lyrdb")
