import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "bench" / "flow"))

import flow  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_normal_report_takes_the_worst_endpoint_of_each_corner():
    figures = flow.parse_timing(read("timing_normal.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.07042)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.58342)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.04570)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.01844)
    assert figures["setup_slack_ns"] == pytest.approx(0.07042)
    assert figures["hold_slack_ns"] == pytest.approx(0.01844)
    assert figures["area_um2"] == pytest.approx(1308)
    assert figures["cells"] == 10512


def test_worst_corner_in_the_other_order():
    figures = flow.parse_timing(read("timing_other_order.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.03525)
    assert figures["hold_slack_ns"] == pytest.approx(0.01170)


def test_negative_slack_is_kept():
    figures = flow.parse_timing(read("timing_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.12458)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.58342)


def test_time_unit_scales_the_slack():
    text = read("timing_normal.rpt").replace(" time 1ps", " time 1ns")
    assert flow.parse_timing(text)["setup_slack_ns"] == pytest.approx(70.42)


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.parse_timing(read("timing_missing.rpt"))


def test_garbled_endpoint_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_timing(read("timing_garbled.rpt"))


def test_missing_time_unit_fails():
    text = read("timing_normal.rpt").replace(" time 1ps\n", "")
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.parse_timing(text)


def test_section_without_paths_fails():
    text = read("timing_normal.rpt")
    start = text.index("section hold fast")
    end = text.index("section design")
    text = text[:start] + "section hold fast\nNo paths found.\n\n" + text[end:]
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.parse_timing(text)


def test_verdict_against_sign_fails():
    text = read("timing_normal.rpt").replace("70.42 (MET)", "-70.42 (MET)")
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.parse_timing(text)


def test_route_log_takes_the_last_count():
    assert flow.parse_route_log(read("route_clean.log")) == 0
    assert flow.parse_route_log(read("route_left.log")) == 3


def test_route_log_without_count_fails():
    text = "\n".join(line for line in read("route_clean.log").splitlines() if "Number of violations" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.parse_route_log(text)


def test_unfinished_route_log_fails():
    text = read("route_clean.log").replace("Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="completed"):
        flow.parse_route_log(text)


def test_drc_report_counts_each_violation():
    assert flow.parse_drc_report(read("route_left.rpt")) == 3


def test_power_total_in_milliwatts():
    assert flow.parse_power(read("power_normal.rpt")) == pytest.approx(6.644118)


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_power(read("power_garbled.rpt"))


def test_missing_power_section_fails():
    text = read("power_normal.rpt").replace("section power\n", "")
    with pytest.raises(flow.FlowError, match="section power"):
        flow.parse_power(text)


def test_cell_usage_that_does_not_add_up_fails():
    text = read("timing_normal.rpt").replace("Inverter                                630", "Inverter                                603")
    with pytest.raises(flow.FlowError, match="add up"):
        flow.parse_timing(text)
