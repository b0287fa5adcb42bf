import re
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
    power = flow.parse_power(read("power_normal.rpt"))
    assert power["total_mw"] == pytest.approx(6.644118)
    assert power["leakage_mw"] == pytest.approx(0.1503269)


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


def test_cells_by_threshold():
    figures = flow.parse_timing(read("timing_route.rpt"))
    assert figures["cells"] == 8971
    assert figures["cells_slvt"] == 8971
    text = read("timing_normal.rpt").replace("cells SL 10512", "cells SL 6000\ncells L 4000\ncells R 512")
    figures = flow.parse_timing(text)
    assert (figures["cells_slvt"], figures["cells_lvt"], figures["cells_rvt"]) == (6000, 4000, 512)


def test_threshold_counts_that_miss_cells_fail():
    text = read("timing_normal.rpt").replace("cells SL 10512", "cells SL 10000")
    with pytest.raises(flow.FlowError, match="threshold"):
        flow.parse_timing(text)


def test_missing_threshold_section_fails():
    text = read("timing_normal.rpt").replace("section threshold\ncells SL 10512\n", "")
    with pytest.raises(flow.FlowError, match="section threshold is missing"):
        flow.parse_timing(text)


def test_unknown_threshold_fails():
    text = read("timing_normal.rpt").replace("cells SL 10512", "cells XL 10512")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_timing(text)


def test_power_from_a_vcd_gives_its_annotation():
    text = read("power_vcd.rpt")
    assert flow.parse_power(text)["total_mw"] == pytest.approx(2.268193)
    assert flow.parse_annotation(text) == (833, 30652)


def test_vcd_that_annotated_nothing_fails():
    text = read("power_vcd.rpt").replace("Annotated 833", "Annotated 0").replace("vcd           833", "vcd 0")
    with pytest.raises(flow.FlowError, match="annotated no pin"):
        flow.parse_annotation(text)


def test_missing_annotation_fails():
    text = read("power_vcd.rpt").replace("section annotation\n", "")
    with pytest.raises(flow.FlowError, match="section annotation is missing"):
        flow.parse_annotation(text)
    text = read("power_vcd.rpt").replace("vcd           833\n", "")
    with pytest.raises(flow.FlowError, match="no single count"):
        flow.parse_annotation(text)


def test_annotation_counts_that_disagree_fail():
    text = read("power_vcd.rpt").replace("vcd           833", "vcd           832")
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.parse_annotation(text)


def window_output(failed=0, window_line=True):
    lines = ["VCD info: dumpfile locked.vcd opened for output."]
    if window_line:
        lines.append("window power_locked_tt_n12: 7134.000 to 11134.000 ns")
    lines += [f"case power_locked_tt_n12: 13 checks, {failed} failed", "cases = 1", "checks = 13",
              f"failures = {failed}"]
    return "\n".join(lines) + "\n"


def test_power_window_length():
    assert flow.parse_window(window_output(), "locked") == pytest.approx(4000.0)


def test_power_window_with_failed_checks_fails():
    with pytest.raises(flow.FlowError, match="failed checks"):
        flow.parse_window(window_output(failed=1), "locked")


def test_power_window_without_its_line_fails():
    with pytest.raises(flow.FlowError, match="window line"):
        flow.parse_window(window_output(window_line=False), "locked")
    with pytest.raises(flow.FlowError, match="no line for cases"):
        flow.parse_window(window_output(), "cold")


def test_registers_of_the_netlist():
    registers = flow.netlist_registers(read("netlist_registers.v"))
    assert registers == {"filter.integral[0]$_SDFFE_PN0P_": "Q", "filter.integral[2]$_DFFE_PN1N_": "QN",
                         "filter.sign$_DFF_N_": "Q", "sequencer.state[7]$_DFF_P_": "Q"}
    assert flow.register_signal("filter.integral[2]$_DFFE_PN1N_") == (["filter", "integral"], 2)
    assert flow.register_signal("filter.sign$_DFF_N_") == (["filter", "sign"], None)
    assert flow.register_signal("_123_") is None
    assert flow.registers_by_module({**registers, "locked$_DFF_P_": "Q"}) == {"filter": 3, "sequencer": 1, "top": 1}


def changes_by_pin(text):
    """Value changes of each variable of a one-bit VCD, as (time, level) lists by name."""
    names = dict(re.findall(r"^\$var wire 1 (\S+) (\S+) \$end$", text, re.M))
    changes = {name: [] for name in names.values()}
    now = None
    for line in text.split("$enddefinitions $end")[1].split():
        if line.startswith("#"):
            now = int(line[1:])
        else:
            changes[names[line[1:]]].append((now, line[0]))
    return changes


def test_bench_vcd_in_netlist_names():
    registers = flow.netlist_registers(read("netlist_registers.v"))
    text, found, missing = flow.netlist_vcd(read("bench_dump.vcd"), registers)
    assert found == 3
    assert missing == ["sequencer.state[7]$_DFF_P_"]
    changes = changes_by_pin(text)
    assert changes["ref_clk"] == [(0, "0"), (2000, "1"), (4000, "0"), (6000, "1")]
    assert changes["p[1]"] == [(0, "0")]
    assert changes["p[2]"] == [(0, "0"), (2000, "1")]
    assert changes["filter.integral[0]$_SDFFE_PN0P_/Q"] == [(0, "1")]
    assert changes["filter.integral[2]$_DFFE_PN1N_/QN"] == [(0, "0"), (4000, "1")]
    assert changes["filter.sign$_DFF_N_/Q"] == [(0, "1"), (4000, "0")]
    assert "clamp" not in text
    assert text.rstrip().endswith("#6000\n1!\n#8000")


def test_vcd_without_the_logic_fails():
    text = read("bench_dump.vcd").replace("module dut", "module other")
    with pytest.raises(flow.FlowError, match="no variable"):
        flow.netlist_vcd(text, {})


def test_garbled_vcd_fails():
    text = read("bench_dump.vcd").replace("#5000", "#5000\n?!")
    with pytest.raises(flow.FlowError, match="unreadable value change"):
        flow.netlist_vcd(text, {})


class FakeFlow:
    """The flow's steps, with the slack after the tree given and every call recorded."""

    def __init__(self, monkeypatch, cts_slack, routed=None):
        self.targets = []
        self.cts_slack = cts_slack
        monkeypatch.setattr(flow, "simulate_windows", lambda folder: ({}, {"cold": 6800.0, "locked": 4000.0}))
        monkeypatch.setattr(flow, "make", lambda cores, target=None: self.targets.append(target))
        monkeypatch.setattr(flow, "environment_of", lambda results: {})
        monkeypatch.setattr(flow, "stage_timing", self.timing)
        monkeypatch.setattr(flow, "measure_routed", routed or (lambda environment, dumps: {"setup_slack_ns": 0.15}))

    def timing(self, stage, environment):
        assert stage == "cts"
        text = read("timing_normal.rpt").replace("70.42 (MET)", f"{self.cts_slack * 1000:.2f} "
                                                 f"({'MET' if self.cts_slack >= 0 else 'VIOLATED'})")
        return flow.parse_timing(text)


def test_negative_slack_after_the_tree_stops_the_flow(monkeypatch):
    fake = FakeFlow(monkeypatch, -0.25)
    stage, figures, _ = flow.run(2)
    assert stage == "cts"
    assert fake.targets == ["cts"]
    assert figures["setup_slack_ns"] == pytest.approx(-0.25)


def test_positive_slack_after_the_tree_goes_on_to_routing(monkeypatch):
    fake = FakeFlow(monkeypatch, 0.1)
    stage, figures, _ = flow.run(2)
    assert stage == "route"
    assert fake.targets == ["cts", None]
    assert figures["cts_setup_slack_ns"] == pytest.approx(0.1)


def test_stop_at_the_tree_prints_the_slack_and_the_stage(monkeypatch, capsys, tmp_path):
    FakeFlow(monkeypatch, -0.5308)
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    assert flow.main_with(["--cores", "2"]) == 0
    output = capsys.readouterr().out
    assert "setup_slack_ns = -0.5308" in output
    assert "setup slack from stage cts" in output
    assert "hold_slack_ns" not in output and "violations" not in output


def test_missing_report_section_fails_the_bench(monkeypatch, capsys, tmp_path):
    def routed(environment, dumps):
        return flow.parse_timing(read("timing_normal.rpt").replace("section threshold\n", ""))

    FakeFlow(monkeypatch, 0.1, routed)
    monkeypatch.setattr(flow, "WORK", tmp_path / "flow")
    assert flow.main_with(["--cores", "2"]) == 1
    captured = capsys.readouterr()
    assert "section threshold is missing" in captured.err
    assert " = " not in captured.out
