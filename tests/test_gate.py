import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "gate"))
import gate  # noqa: E402
import pulses  # noqa: E402

VDD = 0.7
PERIOD = 1 / 3e9
EDGE = 5e-12
DELAY = 30e-12


def trace(time, highs, vdd=VDD):
    """A rail-to-rail signal that is high over each (rise, fall), with 5 ps edges."""
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)


def ideal_run(schedule, period=PERIOD, truncate=True, skip_enable=None, glitch=None, runt=None):
    """ck that runs while en is high and a gate that opens at the third rising edge after oe."""
    time = np.arange(0, schedule.stop, 1e-12)
    ck_highs, out_highs = [], []
    en = schedule.en
    for (on, _), (off, _) in zip(en[0::2], en[1::2]):
        rises = np.arange(on + 1e-9, off, period)
        history = []
        for rise in rises:
            fall = min(rise + period / 2, off) if truncate else rise + period / 2
            ck_highs.append((rise, fall))
            level = [high for t, high in schedule.oe if t + 10e-12 < rise]
            history.append(bool(level[-1]) if level else False)
            if len(history) > 2 and history[-3]:
                out_highs.append((rise + DELAY, fall + DELAY))
    if skip_enable is not None:
        when = [t for t, high in schedule.oe if high][skip_enable]
        out_highs = [(r, f) for r, f in out_highs if not when < r < when + 4 * period]
    if glitch is not None:
        index, width = glitch
        rise, _ = out_highs[index]
        out_highs[index] = (rise, rise + width)
    out = trace(time, out_highs)
    if runt is not None:
        where, height = runt
        out += height * VDD * np.clip(1 - np.abs(time - where) / 40e-12, 0, 1)
    oe = np.interp(time, *zip(*gate_levels(schedule.oe, schedule.stop)))
    return {"time": time, "v(ck)": trace(time, ck_highs), "v(clk_out)": out, "v(oe)": oe}


def gate_levels(edges, stop):
    points, level = [(0.0, 0.0)], 0.0
    for t, high in edges:
        points += [(t, level), (t + 20e-12, VDD if high else 0.0)]
        level = VDD if high else 0.0
    points.append((stop, level))
    return points


# edges and pulses

def test_pulses_known_widths_keep_high_and_low_apart():
    time = np.arange(0, 5e-9, 1e-12)
    highs = [(0.5e-9 + k * PERIOD, 0.5e-9 + k * PERIOD + 0.4 * PERIOD) for k in range(12)]
    wave = pulses.analyse(time, trace(time, highs), VDD)
    found = wave.pulses()
    high = [width for _, width, level in found if level]
    low = [width for _, width, level in found if not level]
    assert np.allclose(high, 0.4 * PERIOD, atol=0.1e-12)
    assert np.allclose(low, 0.6 * PERIOD, atol=0.1e-12)
    assert found[0][2] is True and found[0][0] == pytest.approx(0.5e-9 + EDGE / 2, abs=0.1e-12)
    assert wave.runts == []


def test_runt_below_half_supply_is_caught():
    time = np.arange(0, 5e-9, 1e-12)
    highs = [(1e-9, 1.2e-9), (3e-9, 3.2e-9)]
    quiet = trace(time, highs)
    bump = 0.3 * VDD * np.clip(1 - np.abs(time - 2e-9) / 40e-12, 0, 1)
    wave = pulses.analyse(time, quiet + bump, VDD)
    assert len(wave.runts) == 1
    assert wave.runts[0][1] == pytest.approx(0.3, abs=0.01)
    assert wave.runts[0][2] is True
    assert pulses.shortest(wave.pulses(), wave.runts) == 0.0
    ripple = pulses.analyse(time, quiet + bump / 6, VDD)
    assert ripple.runts == []


def test_low_runt_inside_a_high_pulse_is_caught():
    time = np.arange(0, 5e-9, 1e-12)
    dip = 0.25 * VDD * np.clip(1 - np.abs(time - 2e-9) / 30e-12, 0, 1)
    wave = pulses.analyse(time, trace(time, [(1e-9, 3e-9)]) - dip, VDD)
    assert [runt[2] for runt in wave.runts] == [False]
    assert wave.runts[0][1] == pytest.approx(0.25, abs=0.01)


def test_edge_that_turns_back_is_a_runt():
    time = np.arange(0, 3e-9, 1e-12)
    x = [0, 1e-9, 1.01e-9, 1.05e-9, 1.07e-9, 1.2e-9, 2e-9, 3e-9]
    y = [VDD, VDD, 0.3 * VDD, 0.3 * VDD, 0.0, 0.0, 0.0, 0.0]
    clean = pulses.analyse(time, np.interp(time, x, y), VDD)
    assert clean.runts == []
    y[3] = 0.45 * VDD
    y[2] = 0.15 * VDD
    bent = pulses.analyse(time, np.interp(time, x, y), VDD)
    assert len(bent.runts) == 1
    assert bent.runts[0][1] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("high, low", [(100e-12, 120e-12), (120e-12, 100e-12)])
def test_shortest_pulse_of_either_level_in_either_order(high, low):
    time = np.arange(0, 4e-9, 1e-12)
    highs = [(0.5e-9, 0.5e-9 + high), (1.5e-9, 2e-9), (2e-9 + low, 2.5e-9)]
    found = pulses.analyse(time, trace(time, highs), VDD).pulses()
    assert pulses.shortest(found, []) == pytest.approx(1e12 * min(high, low), abs=0.1)
    widths = {level: min(w for _, w, lv in found if lv == level) for level in (True, False)}
    assert widths[True] == pytest.approx(high, abs=0.1e-12)
    assert widths[False] == pytest.approx(low, abs=0.1e-12)


def test_widest_gap_of_phases():
    assert pulses.widest_gap(np.arange(16) / 16) == pytest.approx(1 / 16)
    assert pulses.widest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert pulses.widest_gap([0.9, 0.2, 0.1]) == pytest.approx(0.7)
    assert pulses.widest_gap([]) == 1.0


# tables

def write_table(path, rows, names=("time", "v(ck)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    return path


def test_table_reads_and_checks_stop(tmp_path):
    rows = [(k * 1e-12, 0.1 * k) for k in range(11)]
    table = pulses.read_table(write_table(tmp_path / "a.txt", rows), ["v(ck)"], 10e-12)
    assert table["v(ck)"][-1] == pytest.approx(1.0)
    with pytest.raises(pulses.MeasureError, match="short"):
        pulses.read_table(tmp_path / "a.txt", ["v(ck)"], 20e-12)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(pulses.MeasureError, match="missing"):
        pulses.read_table(tmp_path / "none.txt", ["v(ck)"], 1e-12)
    rows = [(k * 1e-12, 0.1 * k) for k in range(11)]
    with pytest.raises(pulses.MeasureError, match="no column"):
        pulses.read_table(write_table(tmp_path / "b.txt", rows), ["v(clk_out)"], 10e-12)
    garbled = tmp_path / "c.txt"
    garbled.write_text("time v(ck)\n0 0\n1e-12 oops\n")
    with pytest.raises(pulses.MeasureError):
        pulses.read_table(garbled, ["v(ck)"], 1e-12)
    rows[5] = (5e-12, float("nan"))
    with pytest.raises(pulses.MeasureError, match="garbled"):
        pulses.read_table(write_table(tmp_path / "d.txt", rows), ["v(ck)"], 10e-12)
    rows = [(0.0, 0.0), (2e-12, 0.1), (1e-12, 0.2)]
    with pytest.raises(pulses.MeasureError, match="increase"):
        pulses.read_table(write_table(tmp_path / "e.txt", rows), ["v(ck)"], 1e-12)


# whole bench

@pytest.fixture(scope="module")
def schedule():
    return gate.plan(PERIOD)


def test_schedule_follows_the_sequencer(schedule):
    oe = schedule.oe
    sweep = oe[2:2 + 2 * gate.PHASES]
    assert len(oe) == 2 * gate.PHASES + 4
    assert [high for _, high in sweep] == [True, False] * gate.PHASES
    assert schedule.en[0][0] - schedule.ben[0][0] == pytest.approx(gate.BIAS_CYCLES * gate.REF_PERIOD)
    # the fault drops en with oe high, and oe falls while the ring is stopped
    assert oe[0][0] - schedule.en[0][0] == pytest.approx(gate.START_CHECK * gate.REF_PERIOD)
    assert schedule.en[1] == (schedule.stopped[0], False) and oe[0][1] and oe[0][0] < schedule.en[1][0]
    assert schedule.stopped[0] < oe[1][0] < schedule.stopped[1] == schedule.en[2][0]
    # after the restart oe rises no sooner than the logic can
    assert sweep[0][0] - schedule.en[2][0] == pytest.approx(gate.START_WAIT * gate.REF_PERIOD)
    assert gate.START_WAIT * gate.REF_PERIOD > 150e-9
    assert schedule.starts == [(schedule.en[0][0], oe[0][0]), (schedule.en[2][0], sweep[0][0])]
    assert schedule.sweep == (sweep[0][0], oe[-2][0])
    # the reset drops oe one reference cycle before en, ben and the lines
    assert oe[-2][1] and not oe[-1][1]
    assert schedule.en[3][0] - oe[-1][0] == pytest.approx(gate.REF_PERIOD)
    assert schedule.ben[1] == (schedule.en[3][0], False) and schedule.line_reset == schedule.en[3][0]
    steps = np.diff([t for t, _ in sweep]) / PERIOD
    assert np.allclose(steps, gate.SPACING + gate.PHASE_STEP)


def test_ideal_gate_figures(schedule):
    result = pulses.figures(ideal_run(schedule), schedule, VDD)
    half = 1e12 * PERIOD / 2
    assert result["min_pulse_ps"] == pytest.approx(half, abs=0.2)
    assert result["min_high_ps"] == pytest.approx(half, abs=0.2)
    assert result["runts"] == 0 and result["stray_edges"] == 0
    assert result["latency_min_cycles"] == 3 and result["latency_max_cycles"] == 3
    assert result["enable_phase_gap_pct"] == pytest.approx(200 / 30, abs=0.5)
    assert result["disable_phase_gap_pct"] == pytest.approx(200 / 30, abs=0.5)
    assert result["ck_ghz"] == pytest.approx(3.0, rel=1e-4)
    assert result["powerup_peak_pct"] < 1 and result["reset_peak_pct"] < 1


def test_fault_cuts_the_pulse_in_flight(schedule):
    on, off = schedule.en[0][0], schedule.en[1][0]
    cycles = np.floor((off - on - 1e-9) / PERIOD)
    cut = on + 1e-9 + cycles * PERIOD + 0.25 * PERIOD
    en = list(schedule.en)
    en[1] = (cut, False)
    early = replace(schedule, en=en, stopped=(cut, schedule.stopped[1]))
    result = pulses.figures(ideal_run(early), early, VDD)
    assert result["fault_min_pulse_ps"] == pytest.approx(1e12 * 0.25 * PERIOD, abs=0.5)
    assert result["min_pulse_ps"] == pytest.approx(1e12 * PERIOD / 2, abs=0.2)


def test_short_pulse_in_the_sweep_sets_the_figure(schedule):
    result = pulses.figures(ideal_run(schedule, glitch=(10, 120e-12)), schedule, VDD)
    assert result["min_pulse_ps"] == pytest.approx(120, abs=0.2)
    assert result["min_high_ps"] == pytest.approx(120, abs=0.2)
    assert result["sweep_min_pulse_ps"] == pytest.approx(120, abs=0.2)


def test_runt_during_power_up_sets_the_figure_to_zero(schedule):
    result = pulses.figures(ideal_run(schedule, runt=(schedule.en[0][0] + 2e-9, 0.3)), schedule, VDD)
    assert result["min_pulse_ps"] == 0.0
    assert result["runts"] == 1
    assert result["runt_peak_pct"] == pytest.approx(30, abs=1)
    assert result["powerup_peak_pct"] == pytest.approx(30, abs=1)


def test_pulse_while_the_ring_starts_fails(schedule):
    waves = ideal_run(schedule)
    on = schedule.starts[1][0]
    waves["v(clk_out)"] = waves["v(clk_out)"] + trace(waves["time"], [(on + 5e-9, on + 5.2e-9)])
    with pytest.raises(pulses.MeasureError, match="while the ring started"):
        pulses.figures(waves, schedule, VDD)


def test_start_figures_of_a_quiet_start(schedule):
    result = pulses.figures(ideal_run(schedule), schedule, VDD)
    assert result["start_edges"] == 0 and result["start_peak_pct"] < 1


def test_gate_that_does_not_open_fails(schedule):
    with pytest.raises(pulses.MeasureError, match="did not open"):
        pulses.figures(ideal_run(schedule, skip_enable=5), schedule, VDD)


def test_missing_oe_edge_fails(schedule):
    waves = ideal_run(schedule)
    waves["v(oe)"] = np.zeros_like(waves["time"])
    with pytest.raises(pulses.MeasureError, match="oe crossed"):
        pulses.figures(waves, schedule, VDD)


def test_bias_settling(schedule):
    time = np.arange(0, schedule.en[0][0] + 1e-9, 0.1e-9)
    ben = schedule.ben[0][0]
    vbn = np.where(time < ben, 0.0, 0.45 * (1 - np.exp(-(time - ben) / 8e-9)))
    final, settle, margin = gate.bias_settling({"time": time, "v(vbn)": vbn}, schedule)
    assert final == pytest.approx(0.45, abs=1e-3)
    # 0.45 exp(-t / 8 ns) falls to 10 mV at 30.5 ns
    assert settle == pytest.approx(8 * np.log(45), abs=0.2)
    assert margin == pytest.approx(gate.BIAS_CYCLES * 4 - settle, abs=0.01)


# tuning and runs

def test_tuning_finds_the_nearest_code(monkeypatch, tmp_path):
    def oscillator(folder, includes, band, fine, vbn, vdd):
        return 2.0005e9 + 100e6 * band + 3.1e6 * fine, 1.0

    monkeypatch.setattr(gate, "bias_point", lambda folder, includes: 0.45)
    monkeypatch.setattr(gate, "frequency", oscillator)
    band, fine, tuned, runs, cpu = gate.tune(tmp_path, [], "ff", VDD)
    assert (band, fine) == (9, 32)
    assert tuned == pytest.approx(gate.TARGET - 0.3e6)
    assert runs == cpu


def test_tuning_moves_band_when_the_fine_range_runs_out(monkeypatch, tmp_path):
    def oscillator(folder, includes, band, fine, vbn, vdd):
        return 2.5e9 + 70e6 * band + 2.2e6 * fine, 1.0

    monkeypatch.setattr(gate, "bias_point", lambda folder, includes: 0.45)
    monkeypatch.setattr(gate, "frequency", oscillator)
    band, fine, tuned, _, _ = gate.tune(tmp_path, [], "tt", VDD)
    assert 0 <= fine <= 63 and band != 12
    assert abs(tuned - gate.TARGET) <= 1.1e6


def test_aborted_run_that_exits_zero_fails(monkeypatch, tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'time v(ck)\\n0 0\\n1e-12 0.1\\n' > short.txt\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-12'\necho 'tran simulation(s) aborted'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(gate.BenchError, match="aborted|too small"):
        gate.run(tmp_path, "short", "* deck\n", 1e-9, ["v(ck)"])
    fake.write_text("#!/bin/sh\nprintf 'time v(ck)\\n0 0\\n1e-12 0.1\\n' > short.txt\n")
    with pytest.raises(pulses.MeasureError, match="short of"):
        gate.run(tmp_path, "short", "* deck\n", 1e-9, ["v(ck)"])


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    assert gate.main(["--corner", "tt_0p70v_25c", "--runs", str(tmp_path / "run"), "--code", "12:47"]) == 1


def test_unknown_corner_fails(monkeypatch, tmp_path):
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    with pytest.raises(SystemExit):
        gate.main(["--corner", "nokit_corner", "--runs", str(tmp_path / "run"), "--code", "12:47"])


def test_reset_returns_the_lines_to_band_16(schedule):
    split = schedule.en[0][0] - gate.EN_LEAD
    deck = gate.part_deck(["* models"], 12, 47, schedule, split, schedule.stop,
                          {"v(vbn)": 0.45, "v(n.xbias.nn1#di)": 0.1})
    switched = sorted(line.split()[0][1:] for line in deck.splitlines()
                      if line.startswith(("Vc", "Vm", "Vf")))
    expected = ["c1"] + [f"m{k}" for k in range(4)] + [f"f{k}" for k in range(32, 47)]
    assert switched == sorted(expected)
    c1 = next(line for line in deck.splitlines() if line.startswith("Vc1 "))
    reset = schedule.line_reset - split
    # the port buffer inverts, so its input falls where the line rises
    assert f"pwl(0 {{vdd}} {reset:.12g} {{vdd}} {reset + gate.EDGE:.12g} 0" in c1
    assert "Rf31 logic f31 {1k*rfactor}" in deck and "Rf47 0 f47" in deck and "Rc0 logic c0" in deck
    assert "Xen logic 0 ens en logic_driver" in deck and "Xoe logic 0 oes oe logic_driver" in deck
    assert "Vdd vdd 0 {vdd}" in deck and "Vlogic logic 0 {vdd}" in deck
    assert ".ic v(vbn)=0.45" in deck and "#di" not in deck and "100*rfactor" not in deck
    assert f"tran {gate.STEP} " in deck and f".save {' '.join(gate.VECTORS)}" in deck


def test_bias_start_keeps_the_ring_stopped(schedule):
    split = schedule.en[0][0] - gate.EN_LEAD
    deck = gate.part_deck(["* models"], 12, 47, schedule, 0.0, split)
    assert not any(line.startswith(("Vc", "Vm", "Vf")) for line in deck.splitlines())
    assert "Ven ens 0 pwl(0 {vdd} " in deck and f"pwl(0 {{vdd}} {schedule.ben[0][0]:.12g} {{vdd}}" in deck
    en = next(line for line in deck.splitlines() if line.startswith("Ven "))
    assert " 0 " not in en.split("pwl(")[1] and "tran 10p" in deck and "pwl(0 0 5e-10 {vdd})" in deck
    assert "Vlogic logic 0 pwl(0 0 5e-10 {vdd})" in deck
    assert "write state.raw" in deck and ".ic" not in deck and ".save" not in deck


def test_netlist_without_the_gate_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("btro", "wtrn", "bias", "clkbuf")))
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                        "SIGNOFF_VDD": "0.7", "SIGNOFF_PROCESS": "tt", "SIGNOFF_RATIO": "12"}.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(gate.BenchError, match="lacks clkgate"):
        gate.setup(gate.arguments([]))
    monkeypatch.setenv("SIGNOFF_RATIO", "8")
    with pytest.raises(gate.BenchError, match="N = 12"):
        gate.setup(gate.arguments([]))


def test_runs_join_where_en_rises(monkeypatch, schedule, tmp_path):
    split = schedule.en[0][0] - gate.EN_LEAD
    tables = []

    def fake(folder, name, deck, stop, names=gate.VECTORS, timeout=gate.TIMEOUT):
        time = np.linspace(0.0, stop, 5)
        start = 0.45 if name == "start" else tables[0]
        table = {"time": time, **{vector: np.full(5, start) for vector in gate.VECTORS}}
        if name == "start":
            table["v(vbn)"] = np.linspace(0.40, 0.45, 5)
            (folder / "state.raw").write_text("")
        return table, 1.0

    monkeypatch.setattr(gate, "run", fake)
    monkeypatch.setattr(gate, "read_state", lambda path: {"v(vbn)": 0.45})
    tables.append(0.45)
    waves, first, second = gate.main_run(tmp_path, [], 12, 47, schedule)
    assert waves["time"][4] == pytest.approx(split) and waves["time"][-1] == pytest.approx(schedule.stop)
    assert np.all(np.diff(waves["time"]) > 0) and len(waves["time"]) == 9
    tables[0] = 0.452
    with pytest.raises(gate.BenchError, match="second run"):
        gate.main_run(tmp_path, [], 12, 47, schedule)


def raw_file(path, names, rows, flags="real"):
    header = (f"Title: * deck\nFlags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {len(rows)}\n"
              "Variables:\n" + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.array(rows, dtype=np.float64).tobytes())
    return path


def test_state_is_the_last_point(tmp_path):
    names = ["time", "v(vbn)", "v(n.xbias.nn1#di)", "i(vdd)"]
    path = raw_file(tmp_path / "a.raw", names, [[0, 0.1, 0.2, -1e-6], [1e-9, 0.45, 0.7, -2e-6]])
    assert gate.read_state(path) == {"v(vbn)": 0.45, "v(n.xbias.nn1#di)": 0.7}


def test_broken_state_fails(tmp_path):
    names = ["time", "v(vbn)"]
    with pytest.raises(gate.BenchError, match="missing"):
        gate.read_state(tmp_path / "none.raw")
    path = raw_file(tmp_path / "b.raw", names, [[0, 0.1], [1e-9, 0.45]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(gate.BenchError, match="bytes"):
        gate.read_state(path)
    with pytest.raises(gate.BenchError, match="not a real"):
        gate.read_state(raw_file(tmp_path / "c.raw", names, [[0, 0.1]], flags="complex"))
    with pytest.raises(gate.BenchError, match="finite"):
        gate.read_state(raw_file(tmp_path / "d.raw", names, [[0, float("nan")]]))
