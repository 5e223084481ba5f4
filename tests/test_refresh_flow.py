# ---------------------------------------------------------------------------
# test_refresh_flow.py  tests of the control top flow's report parsing
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))

import refresh_flow  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def text(name, folder="refresh_flow"):
    return (CASES / folder / name).read_text()


# ---------------------------------------------------------------- power
def test_power_known_answer():
    assert refresh_flow.parse_power(text("power.log")) == pytest.approx(2.776271e-06)


@pytest.mark.parametrize("name", ["power_garbled.log", "power_twice.log", "power_sum.log"])
def test_bad_power_report_fails(name):
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_power(text(name))


def test_missing_power_report_fails():
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_power("")
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.read(CASES / "refresh_flow" / "absent.log")


def test_annotation_known_answer():
    assert refresh_flow.parse_annotation(text("power.log")) == 2468


@pytest.mark.parametrize("name", ["power_unannotated.log", "power_partial.log"])
def test_vcd_that_leaves_pins_fails(name):
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_annotation(text(name))


# ---------------------------------------------------------------- window
def test_window_known_answer():
    window = refresh_flow.parse_window(text("window.log"))
    assert window["window_start_ns"] == 16140.0
    assert window["window_end_ns"] == 48140.0
    assert window["wakes"] == 2


@pytest.mark.parametrize("name", ["window_no_write.log", "window_one_interval.log",
                                  "window_part_cycle.log", "window_missing.log"])
def test_bad_window_fails(name):
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_window(text(name))


# ---------------------------------------------------------------- slack and routing
def test_slack_known_answer():
    assert refresh_flow.parse_slack(text("sta_fast.log", "trim_flow")) == (17.9134, 0.1342)


@pytest.mark.parametrize("slacks", [(17.9134, 0.1342), (0.1342, 17.9134)])
def test_worst_in_both_orders(slacks):
    assert refresh_flow.worst(*slacks) == 0.1342


@pytest.mark.parametrize("name", ["sta_unconstrained.log", "sta_garbled.log", "sta_twice.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_slack(text(name, "trim_flow"))


def test_routed_violations_known_answer_and_missing_count():
    report = text("route_drc.rpt", "trim_flow")
    assert refresh_flow.parse_violations(text("route.json", "trim_flow"), report) == 2
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_violations(text("route_no_count.json", "trim_flow"), report)


# ---------------------------------------------------------------- standby include
def test_include_round_trip():
    text = refresh_flow.format_include(24.327, 800)
    assert refresh_flow.parse_include(text) == (pytest.approx(24.327), pytest.approx(1.95))


@pytest.mark.parametrize("text", ["* empty\n", ".param ctrl_standby_uw = 20\n",
                                  ".param ctrl_standby_uw = ab\n.param ctrl_library_v = 1.95\n",
                                  ".param ctrl_standby_uw = -3\n.param ctrl_library_v = 1.95\n"])
def test_include_garbled(text):
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.parse_include(text)


def test_include_stale_either_way():
    refresh_flow.check_include(24.33, 24.0)
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.check_include(30.0, 24.0)
    with pytest.raises(refresh_flow.FlowError):
        refresh_flow.check_include(24.0, 30.0)


def test_committed_include_is_the_flow_figure_format():
    power, volts = refresh_flow.parse_include(refresh_flow.STANDBY_INCLUDE.read_text())
    assert power > 0 and volts == pytest.approx(refresh_flow.POWER_VOLTS)
