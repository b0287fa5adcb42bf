import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import logic  # noqa: E402
import tables  # noqa: E402

CORNER = "tt_0p70v_25c"
MODELS_PASS = "models_tb: 16 passed, 0 failed\n"


def bench_output(failed=None, total=None, skip=None):
    failed = failed or {}
    lines = ["lock cold_start_tt_n8 4.210 us"]
    checks = 0
    for name in logic.EXPECTED_CASES:
        if name == skip:
            continue
        count = failed.get(name, 0)
        lines += [f"FAIL {name}: a check (at 1.0 ns, reference cycle 1)"] * count
        lines.append(f"case {name}: 12 checks, {count} failed")
        checks += 12
    cases = len(logic.EXPECTED_CASES) - (1 if skip else 0)
    lines += [f"cases = {cases}", f"checks = {checks}",
              f"failures = {sum(failed.values()) if total is None else total}"]
    return "\n".join(lines) + "\n"


def test_known_output_sums_the_cases():
    text = bench_output({"drift_up_step40": 2, "cal_window_large": 1})
    failures, cases = logic.parse_bench(text)
    assert failures == 3
    assert cases["drift_up_step40"] == (12, 2)
    assert cases["cal_window_large"] == (12, 1)
    assert len(cases) == len(logic.EXPECTED_CASES)


def test_clean_output_reads_zero():
    assert logic.parse_bench(bench_output())[0] == 0


def test_listed_miss_counts_apart():
    text = bench_output({"drift_steps_ff_n8_6p0": 6, "lost_relock": 1})
    failures, missed = logic.split_misses(logic.parse_bench(text)[1])
    assert failures == 1
    assert missed == {"drift_steps_ff_n8_6p0": (12, 6)}


def test_listed_case_that_holds_is_no_miss():
    failures, missed = logic.split_misses(logic.parse_bench(bench_output())[1])
    assert failures == 0 and missed == {}


def test_only_the_ramp_limit_is_listed():
    assert list(logic.LISTED_MISSES) == ["drift_steps_ff_n8_6p0"]
    assert set(logic.LISTED_MISSES) <= set(logic.EXPECTED_CASES)


def test_listed_miss_without_a_case_line_fails():
    cases = logic.parse_bench(bench_output())[1]
    del cases["drift_steps_ff_n8_6p0"]
    with pytest.raises(logic.BenchError, match="listed misses"):
        logic.split_misses(cases)


def test_missing_case_line_fails():
    with pytest.raises(logic.BenchError, match="lost_relock"):
        logic.parse_bench(bench_output(skip="lost_relock"))


def test_missing_total_fails():
    text = bench_output().replace("failures = 0\n", "")
    with pytest.raises(logic.BenchError, match="failures total"):
        logic.parse_bench(text)


def test_total_that_disagrees_with_the_cases_fails():
    with pytest.raises(logic.BenchError, match="failures total"):
        logic.parse_bench(bench_output({"ratio_refused": 1}, total=0))


@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = none"),
    ("case ratio_refused: 12 checks, 0 failed", "case ratio_refused: 12 checks, O failed"),
    ("case ratio_refused: 12 checks, 0 failed", "case ratio_refused: 0 checks, 0 failed"),
    (f"cases = {len(logic.EXPECTED_CASES)}", f"cases = {len(logic.EXPECTED_CASES) - 1}"),
])
def test_garbled_line_fails(old, new):
    text = bench_output()
    assert old in text
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text.replace(old, new))


def test_repeated_case_fails():
    text = bench_output()
    total = f"cases = {len(logic.EXPECTED_CASES)}"
    text = text.replace(total, f"case ratio_refused: 12 checks, 0 failed\n{total}")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_bench(text)


def test_watchdog_fails():
    text = bench_output() + "FAIL watchdog: the testbench ran past 5 ms of simulated time\n"
    with pytest.raises(logic.BenchError, match="stopped early"):
        logic.parse_bench(text)


def test_reset_test_reading():
    assert logic.parse_reset("reset_tb: 40 checks\nunknown_outputs = 3\n") == 3
    with pytest.raises(logic.BenchError):
        logic.parse_reset("reset_tb: 40 checks\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown_outputs = x\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_crashing_simulation_fails(tmp_path):
    source = tmp_path / "crash_tb.sv"
    source.write_text('module crash_tb; initial begin $display("case x: 1 checks, 0 failed"); '
                      '$fatal(1, "stop"); end endmodule\n')
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.simulate([source], "crash_tb", tmp_path, "crash", 60)


def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate([source], "broken_tb", tmp_path, "broken", 60)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.tool("iverilog")


def write_corner_tables(folder, corner=CORNER, dco_rows=None, tdc_rows=None):
    comment = "# generated by a test\n"
    if dco_rows is None:
        dco_rows = [f"{band},{fine},{1.4e9 + band * 1e8 + fine * 2e6 + (fine == 63) * 1e6:.6e}"
                    for band in range(32) for fine in (0, 16, 32, 48, 63)]
    (folder / f"dco_{corner}.csv").write_text(comment + "band,fine,frequency_hz\n" + "\n".join(dco_rows) + "\n")
    if tdc_rows is None:
        tdc_rows = [f"late,{code},{9.0 + 7.5 * (code - 1):.2f}" for code in range(1, 17)]
        tdc_rows += [f"early,{code},{8.0 + 7.6 * (code - 1):.2f}" for code in range(1, 17)]
    (folder / f"tdc_{corner}.csv").write_text(comment + "side,code,threshold_ps\n" + "\n".join(tdc_rows) + "\n")
    (folder / f"detector_{corner}.csv").write_text(comment + "side,valid_ps\nlate,96.0\nearly,88.0\n")
    (folder / f"div_{corner}.csv").write_text(comment + "ratio,frequency_ghz,ck_to_fb_ps\n8,2,14.0\n12,2,15.0\n"
                                              "8,3,13.0\n12,3,12.0\n")


def test_dco_table_interpolates_between_measured_codes(tmp_path):
    write_corner_tables(tmp_path)
    grid = logic.read_dco(tmp_path / f"dco_{CORNER}.csv")
    assert len(grid) == 32 and all(len(row) == 64 for row in grid)
    assert grid[5][16] == pytest.approx(1.4e9 + 5e8 + 32e6)
    assert grid[5][8] == pytest.approx(1.4e9 + 5e8 + 16e6)
    # the last segment carries the extra 1 MHz at code 63
    assert grid[5][62] == pytest.approx(1.4e9 + 5e8 + 48 * 2e6 + 14 * (30e6 + 1e6) / 15)


@pytest.mark.parametrize("damage", ["missing", "no comment", "header", "word", "band lacks 48", "falling",
                                    "repeated", "short row", "negative"])
def test_bad_dco_table_fails(tmp_path, damage):
    write_corner_tables(tmp_path)
    path = tmp_path / f"dco_{CORNER}.csv"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "no comment":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif damage == "header":
        path.write_text("\n".join([lines[0], "band,fine,frequency"] + lines[2:]) + "\n")
    elif damage == "word":
        path.write_text("\n".join(lines[:10] + ["1,48,fast"] + lines[11:]) + "\n")
    elif damage == "band lacks 48":
        path.write_text("\n".join(line for line in lines if line != next(x for x in lines if x.startswith("7,48,")))
                        + "\n")
    elif damage == "falling":
        path.write_text("\n".join(lines[:2] + ["0,0,1.5e9"] + lines[3:]) + "\n")
    elif damage == "repeated":
        path.write_text("\n".join(lines + [lines[5]]) + "\n")
    elif damage == "short row":
        path.write_text("\n".join(lines + ["3,17"]) + "\n")
    elif damage == "negative":
        path.write_text("\n".join(lines[:2] + ["0,0,-1.4e9"] + lines[3:]) + "\n")
    with pytest.raises(logic.BenchError):
        logic.read_dco(path)


def test_tdc_table_keeps_both_sides(tmp_path):
    write_corner_tables(tmp_path)
    steps = logic.read_tdc(tmp_path / f"tdc_{CORNER}.csv")
    assert steps["late"][0] == pytest.approx(9.0) and steps["late"][15] == pytest.approx(9.0 + 7.5 * 15)
    assert steps["early"][0] == pytest.approx(8.0) and steps["early"][15] == pytest.approx(8.0 + 7.6 * 15)


@pytest.mark.parametrize("rows", [
    [f"late,{code},{9.0 + 7.5 * code}" for code in range(1, 16)],
    [f"late,{code},{9.0 + 7.5 * code}" for code in range(1, 17)] + [f"early,{code},{100 - code}" for code in range(1, 17)],
    [f"late,{code},{9.0 + 7.5 * code}" for code in range(1, 17)] + [f"lag,{code},{code}" for code in range(1, 17)],
    [f"late,{code},x" for code in range(1, 17)],
])
def test_bad_tdc_table_fails(tmp_path, rows):
    write_corner_tables(tmp_path, tdc_rows=rows)
    with pytest.raises(logic.BenchError):
        logic.read_tdc(tmp_path / f"tdc_{CORNER}.csv")


def test_divider_table_averages_ratios(tmp_path):
    write_corner_tables(tmp_path)
    assert logic.read_divider(tmp_path / f"div_{CORNER}.csv") == [(2.0, 14.5), (3.0, 12.5)]
    (tmp_path / f"div_{CORNER}.csv").write_text("# generated by a test\nratio,frequency_ghz,ck_to_fb_ps\n16,3,12\n")
    with pytest.raises(logic.BenchError):
        logic.read_divider(tmp_path / f"div_{CORNER}.csv")


def test_detector_table(tmp_path):
    write_corner_tables(tmp_path)
    assert logic.read_detector(tmp_path / f"detector_{CORNER}.csv") == {"late": 96.0, "early": 88.0}
    (tmp_path / f"detector_{CORNER}.csv").write_text("# generated by a test\nside,valid_ps\nlate,96.0\n")
    with pytest.raises(logic.BenchError):
        logic.read_detector(tmp_path / f"detector_{CORNER}.csv")


def test_tables_file_needs_every_corner(tmp_path):
    for corner in logic.CORNERS:
        write_corner_tables(tmp_path, corner)
    text = logic.write_tables(tmp_path, tmp_path, tmp_path).read_text().split()
    assert text[:4] == ["corners", "3", "corner", logic.CORNERS[0]]
    assert float(text[5]) == pytest.approx(1.4e9)
    (tmp_path / f"tdc_{logic.CORNERS[2]}.csv").unlink()
    with pytest.raises(logic.BenchError, match="missing"):
        logic.write_tables(tmp_path, tmp_path, tmp_path)


def test_bench_prints_no_figure_it_did_not_read(tmp_path, monkeypatch, capsys):
    for corner in logic.CORNERS:
        write_corner_tables(tmp_path, corner)
    outputs = iter([MODELS_PASS, bench_output().replace("failures = 0\n", ""), "unknown_outputs = 0\n"])
    monkeypatch.setattr(logic, "rtl_sources", lambda: [])
    monkeypatch.setattr(logic, "simulate", lambda *args, **kwargs: next(outputs))
    status = logic.main(["--dco-tables", str(tmp_path), "--tables", str(tmp_path), "--run", str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert status == 1
    assert not [line for line in printed if line.startswith(("failures", "unknown_outputs"))]


def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys):
    for corner in logic.CORNERS:
        write_corner_tables(tmp_path, corner)
    text = bench_output({"ratio_change_ff": 2, "drift_steps_ff_n8_6p0": 6})
    text += ("drift drift_steps_ff_n8_6p0: holds 0, band steps 0 down 2 up, largest |time error| 91.0 ps, "
             "saturated samples 527\n")
    outputs = iter([MODELS_PASS, text, "unknown_outputs = 1\n"])
    monkeypatch.setattr(logic, "rtl_sources", lambda: [])
    monkeypatch.setattr(logic, "RESET_BENCH", tmp_path / f"dco_{CORNER}.csv")
    monkeypatch.setattr(logic, "simulate", lambda *args, **kwargs: next(outputs))
    status = logic.main(["--dco-tables", str(tmp_path), "--tables", str(tmp_path), "--run", str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "failures = 2" in printed and "unknown_outputs = 1" in printed and "misses = 1" in printed
    missed = [line for line in printed if line.startswith("missed ")]
    assert len(missed) == 1 and "drift_steps_ff_n8_6p0: 6 of 12 checks failed, holds 0" in missed[0]
    assert "saturated samples 527" in missed[0]


def test_transfer_steps_are_midpoints():
    text = "\n".join(["    dt ps  code  lead  signed  valid ps"]
                     + [f"{dt:8.2f} {code:5d} {int(dt > 0):5d} {(code + 0.5) * (1 if dt > 0 else -1):7.1f} {90.0:9.1f}"
                        for dt, code in [(4, 0), (8, 0), (10, 1), (-6, 0), (-12, 1)]
                        + [(20 + 8 * k, 2 + k) for k in range(15)] + [(-20 - 7 * k, 2 + k) for k in range(15)]])
    rows = tables.transfer_rows(text)
    assert len(rows) == 35
    late = tables.step_positions(rows, "late")
    early = tables.step_positions(rows, "early")
    assert late[0] == pytest.approx(9.0) and late[1] == pytest.approx(15.0) and late[2] == pytest.approx(24.0)
    assert early[0] == pytest.approx(9.0) and early[1] == pytest.approx(16.0) and early[2] == pytest.approx(23.5)


def test_transfer_that_falls_or_stops_short_fails():
    rows = [(10.0, 3, 1, 90.0), (12.0, 2, 1, 90.0)]
    with pytest.raises(tables.TableError, match="monotonic"):
        tables.step_positions(rows, "late")
    rows = [(float(dt), dt // 8, 1, 90.0) for dt in range(1, 100)]
    with pytest.raises(tables.TableError, match="no step"):
        tables.step_positions(rows, "late")


def test_divider_rows():
    text = ("corner            N   GHz  start delay ps  spread low ck  fb mV  qen0 mW  qen1 mW  cpu s  result\n"
            "tt_0p70v_25c      8  2.00   ramp     14.1    0.20   1.00      3   0.0100   0.0110   30.0  pass\n"
            "tt_0p70v_25c     12  3.00   ramp     13.2    0.20   1.00      3   0.0100   0.0110   30.0  pass\n")
    assert tables.divider_rows(text) == [(8, 2.0, 14.1), (12, 3.0, 13.2)]
    with pytest.raises(tables.TableError):
        tables.divider_rows(text + "tt_0p70v_25c     12  2.00   ramp" + " " * 40 + "FAIL ngspice exited with 1\n")


def test_behavioural_blocks(tmp_path):
    text = logic.simulate([*logic.MODELS, logic.MODEL_BENCH], "models_tb", tmp_path, "models", 120)
    assert logic.parse_models(text) >= 16


def test_failing_behavioural_block_stops_the_bench():
    assert logic.parse_models(MODELS_PASS) == 16
    with pytest.raises(logic.BenchError, match="fail 1"):
        logic.parse_models("FAIL models_tb: band 25\nmodels_tb: 15 passed, 1 failed\n")
    with pytest.raises(logic.BenchError, match="no single summary"):
        logic.parse_models("models_tb: 15 passed\n")


def test_source_list(tmp_path):
    listing = tmp_path / "logic.f"
    listing.write_text("rtl/dsm.sv\n\nrtl/paltick_logic.sv\n")
    (tmp_path / "rtl").mkdir()
    assert [path.name for path in logic.rtl_sources(listing)] == ["dsm.sv", "paltick_logic.sv"]
    listing.write_text("rtl/dsm.sv\nrtl/nothing_here.sv\n")
    with pytest.raises(logic.BenchError, match="missing"):
        logic.rtl_sources(listing)
    listing.write_text("rtl/dsm.sv\n")
    with pytest.raises(logic.BenchError, match="does not list"):
        logic.rtl_sources(listing)
    with pytest.raises(logic.BenchError, match="missing"):
        logic.rtl_sources(tmp_path / "absent.f")
