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
HELD_DELAY = 80e-12
HELD_HOLD = 6e-9
# ck starts a little off the reference grid, so that no driven edge lands on a ck edge
CK_START = 1e-9 + 0.1 * PERIOD


def trace(time, highs, vdd=VDD):
    """A rail-to-rail signal that is high over each (rise, fall), with 5 ps edges."""
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    points.append((time[-1] + 1e-9, 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)




def ideal_run(schedule, period=PERIOD, truncate=True, skip_enable=None, glitch=None, runt=None, start=0.0):
    """ck that runs while en is high and a gate that opens at the third rising edge after oe."""
    time = np.arange(start, schedule.stop, 1e-12)
    ck_highs, out_highs = [], []
    en = schedule.en
    for (on, _), (off, _) in zip(en[0::2], en[1::2]):
        rises = np.arange(on + CK_START, off, period)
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
        when, width = glitch
        index = next(k for k, (rise, _) in enumerate(out_highs) if rise > when)
        rise, _ = out_highs[index]
        out_highs[index] = (rise, rise + width)
    out = trace(time, out_highs)
    if runt is not None:
        where, height = runt
        out += height * VDD * np.clip(1 - np.abs(time - where) / 40e-12, 0, 1)
    oe = np.interp(time, *zip(*gate_levels(schedule.oe, schedule.stop)))
    en = np.interp(time, *zip(*gate_levels(schedule.en, schedule.stop)))
    held = [(t + (HELD_DELAY if high else HELD_HOLD), high) for t, high in schedule.en]
    en_held = np.interp(time, *zip(*gate_levels(held, schedule.stop + HELD_HOLD)))
    return {"time": time, "v(ck)": trace(time, ck_highs), "v(clk_out)": out, "v(oe)": oe, "v(en)": en,
            "v(en_held)": en_held}


def ideal_resets(schedule, truncate=True):
    """Reset runs that carry the main run from the split on, as the bench joins them."""
    split = schedule.en[0][0] - gate.EN_LEAD
    return [ideal_run(schedule.reset_case(k), truncate=truncate, start=split) for k in range(len(schedule.resets))]


def measure(schedule, truncate=True, **options):
    main = ideal_run(schedule, truncate=truncate, **options)
    return pulses.figures(main, schedule, VDD, ideal_resets(schedule, truncate))


def ck_rise_after(schedule, when):
    first = schedule.en[0][0] + CK_START
    return first + np.ceil((when - first) / PERIOD) * PERIOD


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
    oe, en, ben = schedule.oe, schedule.en, schedule.ben
    sweep = oe[2:2 + 2 * gate.PHASES]
    assert len(oe) == 2 * gate.PHASES + 4 and len(en) == 4 and len(ben) == 2
    assert [high for _, high in oe[:2]] == [True, False] and [high for _, high in en] == [True, False] * 2
    assert [high for _, high in sweep] == [True, False] * gate.PHASES
    assert en[0][0] - ben[0][0] == pytest.approx(gate.BIAS_CYCLES * gate.REF_PERIOD)

    # the reset runs branch off while the gate is open, and reset a quarter period apart
    check = oe[0][0]
    assert check - en[0][0] == pytest.approx(gate.START_CHECK * gate.REF_PERIOD)
    assert schedule.branch == pytest.approx(check + gate.RUN_CYCLES * PERIOD - gate.BRANCH_LEAD)
    assert schedule.resets[0] - schedule.branch == pytest.approx(gate.BRANCH_LEAD)
    assert np.allclose(np.diff(schedule.resets), PERIOD / 4) and len(schedule.resets) == 4
    assert schedule.resets[-1] < oe[1][0]

    # the main run stops at the next reference edge, keeps ben, and restarts with oe low
    assert 0 < oe[1][0] - schedule.branch <= gate.REF_PERIOD
    assert (oe[1][0] - gate.REF_FIRST) / gate.REF_PERIOD == pytest.approx(round((oe[1][0] - gate.REF_FIRST) / gate.REF_PERIOD))
    assert en[1][0] - oe[1][0] == pytest.approx(2 * gate.REF_PERIOD)
    assert en[2][0] - en[1][0] == pytest.approx(gate.RESTART_CYCLES * gate.REF_PERIOD)
    assert gate.RESTART_CYCLES == 4 and ben[1][0] > en[2][0]

    # after the restart oe rises no sooner than the logic can
    assert sweep[0][0] - en[2][0] == pytest.approx(gate.START_WAIT * gate.REF_PERIOD)
    assert gate.START_WAIT * gate.REF_PERIOD > 150e-9
    assert schedule.starts == [(en[0][0], check), (en[2][0], sweep[0][0])]
    assert schedule.sweep == (sweep[0][0], oe[-2][0])
    steps = np.diff([t for t, _ in sweep]) / PERIOD
    assert np.allclose(steps, gate.SPACING + gate.PHASE_STEP)

    # the final stop drops en and ben and returns the lines two reference cycles after oe
    assert oe[-2][1] and not oe[-1][1]
    assert oe[-1][0] - oe[-2][0] == pytest.approx(gate.RUN_CYCLES * PERIOD)
    assert en[3][0] - oe[-1][0] == pytest.approx(2 * gate.REF_PERIOD)
    assert ben[1] == (en[3][0], False) and schedule.lines == [(en[3][0], 16, 32)]
    assert schedule.stops == [(check, oe[1][0], en[2][0]), (oe[-2][0], oe[-1][0], schedule.stop)]
    assert schedule.stop == pytest.approx(en[3][0] + gate.TAIL)


def test_reset_drops_every_line_at_once(schedule):
    for k, when in enumerate(schedule.resets):
        case = schedule.reset_case(k)
        assert case.oe == [schedule.oe[0], (when, False)]
        assert case.en == [schedule.en[0], (when, False)]
        assert case.ben == [schedule.ben[0], (when, False)]
        assert case.lines == [(when, *gate.RESET_CODE)]
        assert case.stop == pytest.approx(when + gate.TAIL) and gate.TAIL == 5e-9


def test_ideal_gate_figures(schedule):
    result = measure(schedule, truncate=False)
    half = 1e12 * PERIOD / 2
    for name in ["min_pulse_ps", "min_high_ps", "min_low_ps", "sweep_min_pulse_ps", "stop_min_pulse_ps",
                 "reset_min_pulse_ps"] + [f"reset{k}_min_pulse_ps" for k in range(4)]:
        assert result[name] == pytest.approx(half, abs=0.2), name
    assert result["runts"] == 0 and result["stray_edges"] == 0
    assert result["latency_min_cycles"] == 3 and result["latency_max_cycles"] == 3
    assert result["enable_phase_gap_pct"] == pytest.approx(200 / 30, abs=0.5)
    assert result["disable_phase_gap_pct"] == pytest.approx(200 / 30, abs=0.5)
    assert result["ck_ghz"] == pytest.approx(3.0, rel=1e-4)
    for name in ("powerup_peak_pct", "restart_peak_pct", "stop_peak_pct", "reset_peak_pct", "start_peak_pct"):
        assert result[name] < 1, name


def test_reset_phases_of_a_known_case(schedule):
    result = measure(schedule, truncate=False)
    # resets fall 0.9, 0.15, 0.4 and 0.65 periods after a ck rise, and oe crosses 7.5 ps after ck does
    shift = 100 * 7.5e-12 / PERIOD
    for k, phase in enumerate([90, 15, 40, 65]):
        assert result[f"reset_phase{k}_pct"] == pytest.approx(phase + shift, abs=0.05)
    assert result["reset_phase_gap_pct"] == pytest.approx(25, abs=0.05)


def test_reset_on_todays_wiring_cuts_the_pulse_in_flight(schedule):
    result = measure(schedule)
    assert result["reset1_min_pulse_ps"] == pytest.approx(1e12 * 0.15 * PERIOD, abs=0.2)
    assert result["reset2_min_pulse_ps"] == pytest.approx(1e12 * 0.4 * PERIOD, abs=0.2)
    assert result["min_pulse_ps"] == pytest.approx(1e12 * 0.15 * PERIOD, abs=0.2)
    assert result["sweep_min_pulse_ps"] == pytest.approx(1e12 * PERIOD / 2, abs=0.2)
    assert result["stray_edges"] == 0 and result["reset_peak_pct"] < 1


@pytest.mark.parametrize("first, second", [(60e-12, 90e-12), (90e-12, 60e-12)])
def test_shortest_cut_of_any_reset_run_sets_the_figures(schedule, first, second):
    rise = ck_rise_after(schedule, schedule.branch + 0.1e-9)
    # runs 0 and 2 cut a high phase, runs 1 and 3 reset while ck is low
    resets = [rise + first, rise + 1.75 * PERIOD, rise + 2 * PERIOD + second, rise + 3.75 * PERIOD]
    moved = replace(schedule, resets=resets)
    result = measure(moved)
    assert result["reset0_min_pulse_ps"] == pytest.approx(1e12 * first, abs=0.2)
    assert result["reset2_min_pulse_ps"] == pytest.approx(1e12 * second, abs=0.2)
    assert result["reset1_min_pulse_ps"] == pytest.approx(1e12 * PERIOD / 2, abs=0.2)
    assert result["reset_min_pulse_ps"] == pytest.approx(60, abs=0.2)
    assert result["min_pulse_ps"] == pytest.approx(60, abs=0.2)
    assert result["min_high_ps"] == pytest.approx(60, abs=0.2)
    shift = 7.5e-12 / PERIOD
    assert result["reset_phase0_pct"] == pytest.approx(100 * (first / PERIOD + shift), abs=0.05)
    assert result["reset_phase1_pct"] == pytest.approx(100 * (0.75 + shift), abs=0.05)


def test_pulse_across_the_branch_is_whole_in_the_reset_runs(schedule):
    # a long high phase before the branch leaves a 50 ps low phase across it
    rise = ck_rise_after(schedule, schedule.branch - PERIOD / 2) - PERIOD + DELAY
    assert rise < schedule.branch - PERIOD / 2
    main = ideal_run(schedule, glitch=(rise - 1e-12, schedule.branch - rise - 20e-12))
    resets = ideal_resets(schedule)
    edges = pulses.analyse(main["time"], main["v(clk_out)"], VDD).edges
    fall, after = edges[edges < schedule.branch][-1], edges[edges > schedule.branch][0]
    assert after - fall == pytest.approx(50e-12, abs=0.1e-12)
    split = schedule.en[0][0] - gate.EN_LEAD
    for run in resets:
        run["v(clk_out)"] = np.interp(run["time"], main["time"], main["v(clk_out)"]) * (run["time"] < schedule.branch) \
            + run["v(clk_out)"] * (run["time"] >= schedule.branch)
        assert run["time"][0] == pytest.approx(split)
    result = pulses.figures(main, schedule, VDD, resets)
    for k in range(4):
        assert result[f"reset{k}_min_pulse_ps"] == pytest.approx(50, abs=0.2)
    assert result["min_pulse_ps"] == pytest.approx(50, abs=0.2) and result["min_low_ps"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_highest_clk_out_after_any_reset_sets_the_peak(schedule, first, second):
    main = ideal_run(schedule)
    resets = ideal_resets(schedule)
    for run, height in ((resets[1], first), (resets[3], second)):
        where = run["time"][-1] - 1e-9
        run["v(clk_out)"] = run["v(clk_out)"] + height * VDD * np.clip(1 - np.abs(run["time"] - where) / 40e-12, 0, 1)
    result = pulses.figures(main, schedule, VDD, resets)
    assert result["reset_peak_pct"] == pytest.approx(30, abs=0.5)
    assert result["runts"] == 2 and result["min_pulse_ps"] == 0.0 and result["reset_min_pulse_ps"] == 0.0


def test_pulse_after_a_reset_is_stray(schedule):
    main = ideal_run(schedule)
    resets = ideal_resets(schedule)
    run = resets[2]
    end = run["time"][-1]
    run["v(clk_out)"] = run["v(clk_out)"] + trace(run["time"], [(end - 2e-9, end - 1.8e-9)])
    result = pulses.figures(main, schedule, VDD, resets)
    assert result["stray_edges"] == 1 and result["reset_peak_pct"] == pytest.approx(100, abs=0.5)


def test_shut_window_counts_ck_edges():
    times = np.arange(1.0, 17.0)
    rising = np.arange(16) % 2 == 0
    # rises at 1, 3, 5, ...; the fifth after 2.5 is at 11
    assert pulses.shut_from(times, rising, 2.5) == 11.0
    assert pulses.shut_from(times, rising, 0.5) == 9.0
    # a ring that stops sooner: the last edge, rising or falling, or the oe fall itself
    assert pulses.shut_from(times, rising, 9.5) == 16.0
    assert pulses.shut_from(times[:-1], rising[:-1], 9.5) == 15.0
    assert pulses.shut_from(times, rising, 16.5) == 16.5
    assert pulses.MAX_LATENCY == 5


def test_pulse_in_flight_at_a_reset_is_not_stray(schedule):
    # the gate passes a pulse from a ck rise just before the reset, and ck is cut after it
    main = ideal_run(schedule)
    resets = ideal_resets(schedule)
    run = resets[0]
    when = schedule.resets[0]
    rise = when - 10e-12
    ck = np.interp(run["time"], [0, rise, rise + EDGE, when + 40e-12, when + 40e-12 + EDGE, 1], [0, 0, VDD, VDD, 0, 0])
    out = np.interp(run["time"], [0, rise + DELAY, rise + DELAY + EDGE, when + 35e-12, when + 35e-12 + EDGE, 1],
                    [0, 0, VDD, VDD, 0, 0])
    late = run["time"] > when - 0.05e-9
    run["v(ck)"] = np.where(late, ck, run["v(ck)"])
    run["v(clk_out)"] = np.where(late, out, run["v(clk_out)"])
    result = pulses.figures(main, schedule, VDD, resets)
    assert result["reset0_min_pulse_ps"] == pytest.approx(45 - DELAY * 1e12, abs=0.2)
    assert result["stray_edges"] == 0 and result["reset_peak_pct"] < 1


def test_peak_leaves_out_a_pulse_that_began_before_the_window():
    time = np.arange(0, 2e-9, 1e-12)
    out = np.interp(time, [0, 0.2e-9, 0.21e-9, 0.5e-9, 0.6e-9, 2e-9], [0, 0, VDD, VDD, 0, 0])
    wave = pulses.analyse(time, out, VDD)
    # the fall crosses half supply at 0.55 ns and ends at 0.6 ns
    assert pulses.peak(time, out, wave, 0.57e-9, 2e-9, VDD) == pytest.approx(0, abs=1e-9)
    assert pulses.peak(time, out, wave, 0.3e-9, 2e-9, VDD) == pytest.approx(0, abs=1e-9)
    assert pulses.peak(time, out, wave, 0.1e-9, 2e-9, VDD) == pytest.approx(100)
    bump = out + 0.2 * VDD * np.clip(1 - np.abs(time - 1.5e-9) / 40e-12, 0, 1)
    assert pulses.peak(time, bump, wave, 0.57e-9, 2e-9, VDD) == pytest.approx(20, abs=0.1)
    stuck = np.interp(time, [0, 0.2e-9, 0.21e-9, 2e-9], [0, 0, VDD, VDD])
    with pytest.raises(pulses.MeasureError, match="stays high"):
        pulses.peak(time, stuck, pulses.analyse(time, stuck, VDD), 0.5e-9, 2e-9, VDD)


def test_short_pulse_in_the_sweep_sets_the_figure(schedule):
    result = measure(schedule, truncate=False, glitch=(schedule.sweep[0] + 5e-9, 120e-12))
    assert result["min_pulse_ps"] == pytest.approx(120, abs=0.2)
    assert result["min_high_ps"] == pytest.approx(120, abs=0.2)
    assert result["sweep_min_pulse_ps"] == pytest.approx(120, abs=0.2)
    assert result["reset_min_pulse_ps"] == pytest.approx(1e12 * PERIOD / 2, abs=0.2)


def test_short_pulse_in_the_stop_sets_the_figure(schedule):
    result = measure(schedule, truncate=False, glitch=(schedule.branch + 0.5e-9, 110e-12))
    assert result["min_pulse_ps"] == pytest.approx(110, abs=0.2)
    assert result["stop_min_pulse_ps"] == pytest.approx(110, abs=0.2)
    assert result["reset_min_pulse_ps"] == pytest.approx(1e12 * PERIOD / 2, abs=0.2)


def test_runt_during_power_up_sets_the_figure_to_zero(schedule):
    result = measure(schedule, truncate=False, runt=(schedule.en[0][0] + 2e-9, 0.3))
    assert result["min_pulse_ps"] == 0.0
    assert result["runts"] == 1
    assert result["runt_peak_pct"] == pytest.approx(30, abs=1)
    assert result["powerup_peak_pct"] == pytest.approx(30, abs=1)


def test_pulse_while_the_ring_starts_fails(schedule):
    waves = ideal_run(schedule)
    on = schedule.starts[1][0]
    waves["v(clk_out)"] = waves["v(clk_out)"] + trace(waves["time"], [(on + 5e-9, on + 5.2e-9)])
    with pytest.raises(pulses.MeasureError, match="while the ring started"):
        pulses.figures(waves, schedule, VDD, ideal_resets(schedule))


def test_start_figures_of_a_quiet_start(schedule):
    result = measure(schedule, truncate=False)
    assert result["start_edges"] == 0 and result["start_peak_pct"] < 1


def test_gate_that_does_not_open_fails(schedule):
    with pytest.raises(pulses.MeasureError, match="did not open"):
        measure(schedule, skip_enable=5)


def test_gate_that_does_not_close_fails(schedule):
    waves = ideal_run(schedule)
    off = schedule.stops[0][1]
    waves["v(clk_out)"] = waves["v(clk_out)"] + trace(waves["time"], [(off + 3e-9, off + 3.1e-9)])
    with pytest.raises(pulses.MeasureError, match="still ran"):
        pulses.figures(waves, schedule, VDD, ideal_resets(schedule))


def test_missing_oe_edge_fails(schedule):
    waves = ideal_run(schedule)
    waves["v(oe)"] = np.zeros_like(waves["time"])
    with pytest.raises(pulses.MeasureError, match="oe crossed"):
        pulses.figures(waves, schedule, VDD, ideal_resets(schedule))


def test_reset_run_without_its_oe_fall_fails(schedule):
    resets = ideal_resets(schedule)
    run = resets[1]
    run["v(oe)"] = np.where(run["time"] > schedule.branch, VDD, run["v(oe)"])
    with pytest.raises(pulses.MeasureError, match="reset run 1: oe crossed"):
        pulses.figures(ideal_run(schedule), schedule, VDD, resets)


def test_missing_or_short_reset_runs_fail(schedule):
    main = ideal_run(schedule)
    resets = ideal_resets(schedule)
    with pytest.raises(pulses.MeasureError, match="3 reset runs for 4"):
        pulses.figures(main, schedule, VDD, resets[:3])
    late = {name: values[values > schedule.branch] for name, values in resets[0].items()}
    late["time"] = resets[0]["time"][resets[0]["time"] > schedule.branch]
    with pytest.raises(pulses.MeasureError, match="does not span the branch"):
        pulses.figures(main, schedule, VDD, [late] + resets[1:])


def test_reset_run_without_ck_fails(schedule):
    resets = ideal_resets(schedule)
    resets[2]["v(ck)"] = np.zeros_like(resets[2]["time"])
    with pytest.raises(pulses.MeasureError, match="reset run 2: ck is not running"):
        pulses.figures(ideal_run(schedule), schedule, VDD, resets)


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
        return 2.0005e9 + 100e6 * band + 3.1e6 * fine, gate.Cost(1.0, 10, 5)

    monkeypatch.setattr(gate, "bias_point", lambda folder, includes: 0.45)
    monkeypatch.setattr(gate, "frequency", oscillator)
    band, fine, tuned, runs, costs = gate.tune(tmp_path, [], "ff", VDD)
    assert (band, fine) == (9, 32)
    assert tuned == pytest.approx(gate.TARGET - 0.3e6)
    assert runs == len(costs) and gate.total(costs, "iterations") == 10 * runs


def test_tuning_moves_band_when_the_fine_range_runs_out(monkeypatch, tmp_path):
    def oscillator(folder, includes, band, fine, vbn, vdd):
        return 2.5e9 + 70e6 * band + 2.2e6 * fine, gate.Cost(1.0, 10, 5)

    monkeypatch.setattr(gate, "bias_point", lambda folder, includes: 0.45)
    monkeypatch.setattr(gate, "frequency", oscillator)
    band, fine, tuned, _, _ = gate.tune(tmp_path, [], "tt", VDD)
    assert 0 <= fine <= 63 and band != 12
    assert abs(tuned - gate.TARGET) <= 1.1e6


def test_costs_add_up_only_when_every_run_reports():
    costs = [gate.Cost(1.5, 100, 40), gate.Cost(2.0, 300, 60)]
    assert gate.total(costs, "cpu") == 3.5 and gate.total(costs, "iterations") == 400
    assert gate.total(costs + [gate.Cost(1.0, None, None)], "timepoints") is None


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




def test_bias_start_keeps_the_ring_stopped(schedule):
    split = schedule.en[0][0] - gate.EN_LEAD
    deck = gate.part_deck(["* models"], 12, 47, schedule, 0.0, split, name="start", write="start.raw")
    assert not any(line.startswith(("Vc", "Vm", "Vf")) for line in deck.splitlines())
    assert "Ven ens 0 pwl(0 {vdd} " in deck and f"pwl(0 {{vdd}} {schedule.ben[0][0]:.12g} {{vdd}}" in deck
    en = next(line for line in deck.splitlines() if line.startswith("Ven "))
    assert " 0 " not in en.split("pwl(")[1] and f"tran {gate.QUIET_STEP} " in deck and "pwl(0 0 5e-10 {vdd})" in deck
    assert "Vlogic logic 0 pwl(0 0 5e-10 {vdd})" in deck
    assert "write start.raw" in deck and ".ic" not in deck and ".save" not in deck


STATE = {"v(vbn)": 0.45, "v(n.xbias.nn1#di)": 0.1}


def driven(deck):
    """Sources of the deck that change, as name and (time, level) points."""
    sources = {}
    for line in deck.splitlines():
        if line.startswith("V") and "pwl(" in line and not line.startswith(("Vdd ", "Vlogic ")):
            values = line.split("pwl(")[1].rstrip(")").split()
            sources[line.split()[0][1:]] = list(zip(values[0::2], values[1::2]))
    return sources


def test_branch_deck_hands_on_every_node(schedule):
    split = schedule.en[0][0] - gate.EN_LEAD
    deck = gate.part_deck(["* models"], 12, 47, schedule, split, schedule.branch, STATE, "branch", "branch.raw")
    assert "write branch.raw" in deck and ".save" not in deck
    assert ".ic v(vbn)=0.45" in deck and "#di" not in deck
    assert f"tran {gate.STEP} {schedule.branch - split:.12g} " in deck and "wrdata branch.txt" in deck
    assert not any(line.startswith(("Vc", "Vm", "Vf")) for line in deck.splitlines())
    assert "Vdd vdd 0 {vdd}" in deck and "Vlogic logic 0 {vdd}" in deck


def test_reset_decks_drive_every_line_from_the_same_instant(schedule):
    running, reset_code = gate.code_levels(12, 47), gate.code_levels(*gate.RESET_CODE)
    moved = [line for line in running if running[line] != reset_code[line]]
    assert moved == ["c0"] + [f"m{k}" for k in range(4)] + [f"f{k}" for k in range(47)]
    expected = ["ben", "en", "oe"] + moved
    for k, when in enumerate(schedule.resets):
        case = schedule.reset_case(k)
        deck = gate.part_deck(["* models"], 12, 47, case, schedule.branch, case.stop, STATE, f"reset{k}")
        sources = driven(deck)
        assert sorted(sources) == sorted(expected)
        reset = when - schedule.branch
        for name, points in sources.items():
            times = [float(time) for time, _ in points]
            assert times == pytest.approx([0, reset, reset + gate.EDGE, case.stop - schedule.branch]), name
        # the port buffer inverts, so its input rises where the line falls
        assert sources["oe"][1][1] == sources["en"][1][1] == sources["ben"][1][1] == "0"
        assert sources["oe"][2][1] == "{vdd}" and sources["c0"][2][1] == "{vdd}" and sources["f0"][2][1] == "{vdd}"
        assert f".save {' '.join(gate.VECTORS)}" in deck and "write" not in deck
        assert f"wrdata reset{k}.txt" in deck and ".ic v(vbn)=0.45" in deck


def test_final_stop_returns_the_lines_to_band_16(schedule):
    deck = gate.part_deck(["* models"], 12, 47, schedule, schedule.branch, schedule.stop, STATE, "gate")
    sources = driven(deck)
    expected = ["ben", "en", "oe", "c1"] + [f"m{k}" for k in range(4)] + [f"f{k}" for k in range(32, 47)]
    assert sorted(sources) == sorted(expected)
    last = schedule.en[3][0] - schedule.branch
    for name in expected[:2] + expected[3:]:
        assert float(sources[name][-3][0]) == pytest.approx(last), name
    assert "Rf31 logic f31 {1k*rfactor}" in deck and "Rf47 0 f47" in deck and "Rc0 logic c0" in deck
    assert "Xen logic 0 ens en logic_driver" in deck and "Xoe logic 0 oes oe logic_driver" in deck
    assert f"tran {gate.STEP} " in deck and f".save {' '.join(gate.VECTORS)}" in deck and "write" not in deck


def fake_ngspice(missing=(), short=(), offsets=None):
    """ngspice stand-in that writes a flat table for each deck and any raw file it asks for."""
    offsets = offsets or {}

    def run(folder, name, deck, timeout):
        folder = Path(folder)
        (folder / f"{name}.sp").write_text(deck)
        stop = float(next(line.split()[2] for line in deck.splitlines() if line.startswith("tran ")))
        if name not in missing:
            level = 0.45 + offsets.get(name, 0.0)
            rows = [" ".join(f"{value:.15e}" for value in [time] + [level] * len(gate.VECTORS))
                    for time in np.linspace(0.0, stop / 2 if name in short else stop, 5)]
            (folder / f"{name}.txt").write_text(" ".join(["time", *gate.VECTORS]) + "\n" + "\n".join(rows) + "\n")
        for line in deck.splitlines():
            if line.startswith("write "):
                (folder / line.split()[1]).write_text("")
        return "Transient iterations = 120\nTransient timepoints = 40\n", 1.0

    return run


@pytest.fixture
def fake_runs(monkeypatch):
    monkeypatch.setattr(gate, "read_state", lambda path: {"v(vbn)": 0.45})

    def use(**options):
        monkeypatch.setattr(gate.ngspice, "run", fake_ngspice(**options))

    return use


def test_runs_join_at_the_split_and_the_branch(fake_runs, schedule, tmp_path):
    fake_runs()
    split = schedule.en[0][0] - gate.EN_LEAD
    waves, resets, costs = gate.main_run(tmp_path, [], 12, 47, schedule)
    assert waves["time"][0] == 0 and waves["time"][-1] == pytest.approx(schedule.stop)
    assert np.all(np.diff(waves["time"]) > 0) and len(waves["time"]) == 13
    assert np.isclose(waves["time"], schedule.branch, rtol=0, atol=1e-18).sum() == 1
    assert np.isclose(waves["time"], split, rtol=0, atol=1e-18).sum() == 1
    assert len(resets) == 4
    for run, when in zip(resets, schedule.resets):
        assert run["time"][0] == pytest.approx(split) and run["time"][-1] == pytest.approx(when + gate.TAIL)
        assert len(run["time"]) == 9 and np.all(np.diff(run["time"]) > 0)
    assert list(costs) == ["start", "branch", "reset0", "reset1", "reset2", "reset3", "gate"]
    assert all(cost == gate.Cost(1.0, 120, 40) for cost in costs.values())
    assert "write branch.raw" in (tmp_path / "branch.sp").read_text()
    assert not (tmp_path / "branch.raw").exists() and not (tmp_path / "start.raw").exists()


@pytest.mark.parametrize("name", ["branch", "reset1", "gate"])
def test_join_mismatch_fails(fake_runs, schedule, tmp_path, name):
    fake_runs(offsets={name: 0.002})
    with pytest.raises(gate.BenchError, match=f"{name}: v\\(ck\\) starts at 0.452"):
        gate.main_run(tmp_path, [], 12, 47, schedule)


def test_missing_or_short_reset_table_fails(fake_runs, schedule, tmp_path):
    fake_runs(missing=("reset2",))
    with pytest.raises(pulses.MeasureError, match="reset2.txt: missing"):
        gate.main_run(tmp_path, [], 12, 47, schedule)
    fake_runs(short=("reset3",))
    with pytest.raises(pulses.MeasureError, match="reset3.txt: run stopped .* short of"):
        gate.main_run(tmp_path, [], 12, 47, schedule)


def test_script_prints_every_run_cost(monkeypatch, capsys, schedule, tmp_path):
    for name in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    waves = ideal_run(schedule, truncate=False)
    waves["v(vbn)"] = np.full_like(waves["time"], 0.45)
    costs = {name: gate.Cost(2.0, 100, 30) for name in ["start", "branch", "reset0", "reset1", "reset2", "reset3",
                                                          "gate"]}
    costs["gate"] = gate.Cost(50.0, 1000, 300)
    resets = ideal_resets(schedule, truncate=False)
    monkeypatch.setattr(gate, "main_run", lambda folder, includes, band, fine, plan: (waves, resets, costs))
    assert gate.main(["--corner", "tt_0p70v_25c", "--runs", str(tmp_path / "run"), "--code", "12:47"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reset_cpu_s"]) == 8 and float(printed["gate_cpu_s"]) == 52
    assert float(printed["cpu_s"]) == 62 and float(printed["iterations"]) == 1600
    assert float(printed["reset2_iterations"]) == 100 and float(printed["gate_timepoints"]) == 300
    assert float(printed["min_pulse_ps"]) == pytest.approx(1e12 * PERIOD / 2, abs=0.2)


def test_netlist_without_the_gate_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("btro", "wtrn", "bias", "coast", "clkbuf")))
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


# enable hold

def test_hold_figures_of_a_known_hold(schedule):
    result = pulses.hold_figures(ideal_run(schedule), schedule, VDD)
    assert result["en_held_delay_ps"] == pytest.approx(1e12 * HELD_DELAY, abs=0.1)
    assert result["en_hold_ns"] == pytest.approx(1e9 * HELD_HOLD, abs=1e-4)


@pytest.mark.parametrize("hold", [2e-9, 9e-9])
def test_hold_follows_the_middle_stop(schedule, hold):
    waves = ideal_run(schedule)
    held = [(t + (HELD_DELAY if high else hold), high) for t, high in schedule.en]
    waves["v(en_held)"] = np.interp(waves["time"], *zip(*gate_levels(held, schedule.stop + hold)))
    assert pulses.hold_figures(waves, schedule, VDD)["en_hold_ns"] == pytest.approx(1e9 * hold, abs=1e-4)


def test_held_enable_that_never_falls_fails(schedule):
    waves = ideal_run(schedule)
    waves["v(en_held)"] = np.where(waves["time"] > schedule.en[0][0] + 1e-9, VDD, 0.0)
    with pytest.raises(pulses.MeasureError, match="en_held"):
        pulses.hold_figures(waves, schedule, VDD)
