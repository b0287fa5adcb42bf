import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "margins"))
import sweep  # noqa: E402
import table  # noqa: E402

ABOVE = {"name": "bands_high", "min": 3.0, "max": None, "unit": "GHz"}
BELOW = {"name": "spur", "min": None, "max": -35.0, "unit": "dBc"}
WINDOW = {"name": "duty", "min": 47.0, "max": 53.0, "unit": "%"}


def test_margin_has_the_sign_of_the_side():
    assert table.margin(ABOVE, 3.4) == pytest.approx(0.4)
    assert table.margin(ABOVE, 2.9) == pytest.approx(-0.1)
    assert table.margin(BELOW, -70.0) == pytest.approx(35.0)
    assert table.margin(BELOW, -30.0) == pytest.approx(-5.0)


def test_margin_of_a_window_is_the_nearer_side():
    assert table.margin(WINDOW, 52.0) == pytest.approx(1.0)
    assert table.margin(WINDOW, 48.5) == pytest.approx(1.5)


def test_worst_is_the_least_margin_in_either_order():
    values = [(48.6, "a"), (52.1, "b"), (50.0, "c")]
    assert table.worst(WINDOW, values)[1] == "b"
    assert table.worst(WINDOW, values[::-1])[1] == "b"
    assert table.worst(BELOW, [(-70.0, "x"), (-39.0, "y")])[1] == "y"
    assert table.worst(BELOW, [(-39.0, "y"), (-70.0, "x")])[1] == "y"


def test_limit_text():
    assert table.limit_text(ABOVE) == "at least 3 GHz"
    assert table.limit_text(WINDOW) == "47 to 53 %"
    assert table.limit_text({"min": None, "max": 0, "unit": ""}) == "at most 0"


def test_figures_reads_name_number_lines_only():
    text = "band = 12\nnot a figure\nsettled_error_ps = 14.868\nspur_dbc = -70.5\nrow x = 3\n"
    assert table.figures(text, "log") == [("band", 12.0), ("settled_error_ps", 14.868), ("spur_dbc", -70.5)]


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_values_are_grouped_by_row_and_corner(tmp_path):
    write_values(tmp_path, ["duty,tt_0p70v_25c ratio=8,50.5,%,schematic", "duty,tt_0p70v_25c ratio=12,52.1,%,schematic",
                            "duty,ss_0p665v_125c ratio=8,48.0,%,schematic"])
    found = table.read_values(tmp_path)
    assert [value for value, _ in found[("duty", "tt_0p70v_25c")]] == [50.5, 52.1]
    assert [value for value, _ in found[("duty", "ss_0p665v_125c")]] == [48.0]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path)
    write_values(tmp_path, ["duty,tt_0p70v_25c ratio=8,fifty,%,schematic"])
    with pytest.raises(table.TableError):
        table.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(table.TableError):
        table.read_values(tmp_path)


def test_status_table_must_have_its_columns(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| one | two |\n")
    with pytest.raises(table.TableError):
        table.read_status(tmp_path)


def test_a_job_that_was_not_run_fails_unless_partial(tmp_path, monkeypatch):
    with pytest.raises(table.TableError):
        table.job_record(tmp_path / "loop-tt_0p70v_25c")
    monkeypatch.setattr(table, "PARTIAL", True)
    assert table.job_record(tmp_path / "loop-tt_0p70v_25c")["exit"] == "not run"


def test_runs_of_other_circuits_are_refused(tmp_path):
    nominal, doubled = tmp_path / "nominal", tmp_path / "wires" / "gate-tt_0p70v_25c"
    for folder, text in ((nominal, "m1 a b c d nmos_lvt\n"), (doubled / "out", "m1 a b c d nmos_rvt\n")):
        (folder / "netlists").mkdir(parents=True)
        (folder / "netlists" / "clkgate.schematic.spice").write_text(text)
    write_values(doubled / "out", ["gate_pulse,tt_0p70v_25c ratio=12,160,ps,schematic"])
    (doubled / "job.json").write_text(json.dumps({"exit": 0}))
    job = sweep.Job("gate-tt_0p70v_25c", "gate", "tt_0p70v_25c", dict(sweep.DOUBLED))
    with pytest.raises(table.TableError):
        table.signoff_runs([job], tmp_path / "wires", table.netlists(nominal))


def test_sweep_commands():
    jobs = {job.name: job for job in sweep.wire_jobs()}
    argv = jobs["loop-ss_0p665v_125c"].argv(Path("/runs/x"))
    assert argv[:4] == ["signoff", "sim", "signoff/paltick.toml", "loop"]
    assert argv[argv.index("--corner") + 1] == "ss_0p665v_125c"
    assert argv[argv.index("--at") + 1] == "cwire=0.3e-15"
    crossing = {job.name: job for job in sweep.crossing_jobs()}["gate-fast_hot"].argv(Path("/runs/y"))
    assert crossing[crossing.index("--corner") + 1] == "ff_0p735v_m40c"
    assert {"temp=125", "vdd=0.665"} <= set(crossing)


def test_block_runs_of_other_circuits_are_refused(tmp_path):
    folder = tmp_path / "tdc-slow_cold"
    folder.mkdir()
    (folder / "job.log").write_text("first_step_lsb = 1.1\n")
    record = {"exit": 0, "command": "x", "start_utc": "2026-12-21 05:00:00", "end_utc": "2026-12-21 05:10:00",
              "load_start": 1.0, "load_end": 1.0, "cpu_s": 60, "sources": {"tdc.sp": "0" * 16}}
    (folder / "job.json").write_text(json.dumps(record))
    job = sweep.Job("tdc-slow_cold", "tdc", "ss_0p665v_125c", {"temp": "-40"}, command=["true"])
    with pytest.raises(table.TableError):
        table.block_tables([job], tmp_path)
    record["sources"] = sweep.sources()
    (folder / "job.json").write_text(json.dumps(record))
    lines, failed = table.block_tables([job], tmp_path)
    assert failed == [] and any("1.1" in line for line in lines)
