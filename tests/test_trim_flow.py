# ---------------------------------------------------------------------------
# test_trim_flow.py  tests of the trim controller flow's report parsing
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))

import trim_flow  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "trim_flow"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- slack
def test_slack_known_answer():
    assert trim_flow.parse_slack(text("sta_fast.log")) == (17.9134, 0.1342)


def test_slack_lines_in_either_order_keep_their_sign():
    assert trim_flow.parse_slack(text("sta_hold_first.log")) == (2.5, -0.0512)


@pytest.mark.parametrize("slacks", [(17.9134, 0.1342), (0.1342, 17.9134)])
def test_worst_in_both_orders(slacks):
    assert trim_flow.worst(*slacks) == 0.1342


@pytest.mark.parametrize("slacks", [(2.5, -0.0512), (-0.0512, 2.5)])
def test_negative_slack_is_the_worst(slacks):
    assert trim_flow.worst(*slacks) == -0.0512


def test_worst_of_nothing_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.worst()


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_garbled.log", "sta_twice.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.parse_slack(text(name))


def test_empty_timing_log_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.parse_slack("")


# ---------------------------------------------------------------- routing
def test_violations_known_answer():
    assert trim_flow.parse_violations(text("route.json"), text("route_drc.rpt")) == 2


def test_clean_route():
    assert trim_flow.parse_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.parse_violations(text("route.json"), "")


@pytest.mark.parametrize("metrics", [text("route_no_count.json"), "{", "",
                                     '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_bad_router_metrics_fail(metrics):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.parse_violations(metrics, "")


# ---------------------------------------------------------------- size
def test_size_known_answer():
    assert trim_flow.parse_size(text("final.json")) == (284, 5607.88)


@pytest.mark.parametrize("metrics", ['{"finish__design__core__area": 5607.88}',
                                     '{"finish__design__instance__count__stdcell": 0, '
                                     '"finish__design__core__area": 5607.88}', "[]"])
def test_bad_final_metrics_fail(metrics):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.parse_size(metrics)


# ---------------------------------------------------------------- inputs
def test_missing_report_fails():
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read(CASES / "6_report.json")


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(trim_flow.FlowError):
        trim_flow.environment()
