import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "loop"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = 4e-9
FIRST = 1e-9

# loop_lock.txt: ref rises at 1 ns + k 4 ns, fb lags by these errors, and the supply current is
# 2 mA, then 3 mA over the last ten cycles, then 5 mA
ERRORS_PS = [110, 80, -14, 9, -21.5, 6, 3, 12, -7, 18, 2, 5]


@pytest.fixture
def lock():
    return measure.read_wave(CASES / "loop_lock.txt", ["v(ref)", "v(fb)", "i(vip)"])


def test_known_waveform(lock):
    result, edges, errors = measure.figures(lock, VDD, FIRST, 12, PERIOD)
    assert result["start_error_ps"] == pytest.approx(110, abs=0.05)
    assert result["settled_error_ps"] == pytest.approx(21.5, abs=0.05)
    assert result["power_mw"] == pytest.approx(2.1, rel=1e-3)
    assert errors * 1e12 == pytest.approx(ERRORS_PS, abs=0.05)
    assert edges == pytest.approx([FIRST + k * PERIOD for k in range(12)], abs=1e-13)


def test_swapped_inputs_change_sign(lock):
    swapped = dict(lock, **{"v(ref)": lock["v(fb)"], "v(fb)": lock["v(ref)"]})
    _, _, errors = measure.figures(swapped, VDD, FIRST, 11, PERIOD)
    assert errors * 1e12 == pytest.approx([-error for error in ERRORS_PS[:11]], abs=0.05)


def test_falling_edges_are_not_taken():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    value = np.array([0.7, 0.7, 0, 0, 0.7, 0.7])
    assert measure.rising_edges(time, value, 0.35) == pytest.approx([3.5e-9])


def test_start_is_the_first_tracking_edge(lock):
    result, _, _ = measure.figures(lock, VDD, FIRST + PERIOD, 11, PERIOD)
    assert result["start_error_ps"] == pytest.approx(80, abs=0.05)


@pytest.mark.parametrize("errors", [[1, 2, 30, -20, 4], [1, 2, -20, 30, 4], [1, 2, -30, 20, 4], [1, 2, 20, -30, 4]])
def test_worst_of_either_sign_and_order(errors):
    assert measure.settled_error(np.array(errors) * 1e-12, last=3) * 1e12 == pytest.approx(30)


def test_worst_counts_only_the_last_cycles():
    assert measure.settled_error([50, 1, -2, 3], last=3) == 3


def test_power_is_the_window_mean():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.array([-1, -1, -3, -3, -3]) * 1e-3
    assert measure.mean_power(time, current, 0.7, 2e-9, 4e-9) * 1e3 == pytest.approx(2.1)
    assert measure.mean_power(time, current, 0.7, 0, 2e-9) * 1e3 == pytest.approx(1.05)


def test_power_window_outside_the_run():
    with pytest.raises(measure.MeasureError):
        measure.mean_power([0, 1e-9], [-1e-3, -1e-3], 0.7, 0, 2e-9)


def test_missing_divider_edge(lock):
    flat = dict(lock, **{"v(fb)": np.zeros_like(lock["v(fb)"])})
    with pytest.raises(measure.MeasureError):
        measure.figures(flat, VDD, FIRST, 12, PERIOD)


def test_too_few_cycles(lock):
    with pytest.raises(measure.MeasureError):
        measure.figures(lock, VDD, FIRST, 20, PERIOD)


def test_short_run(lock):
    measure.check_stop(lock, 54e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_stop(lock, 60e-9)


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_truncated.txt", "loop_absent.txt"])
def test_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(CASES / name)


def test_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wave(CASES / "loop_lock.txt", ["v(ck)"])


def test_drift_is_the_slope_of_the_last_cycles():
    errors = [90.0, 40.0, 10.0] + [5.0 + 0.5 * k for k in range(10)]
    assert measure.drift(errors) == pytest.approx(0.5)
    assert measure.drift([-error for error in errors]) == pytest.approx(0.5)
    assert measure.drift([5.0 + 1.0 * k for k in range(10)]) == pytest.approx(1.0)


def test_drift_of_a_held_error_is_zero():
    assert measure.drift([-13.9] * 10) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("errors", [[1.0] * 9, [1.0] * 9 + [float("nan")]])
def test_drift_needs_ten_finite_cycles(errors):
    with pytest.raises(measure.MeasureError):
        measure.drift(errors)


def test_step_error_known_answer():
    model = 100e-12 * 0.7 ** np.arange(20)
    assert measure.step_error(model, model, 100e-12) == pytest.approx(0.0)
    assert measure.step_error(model, model + 5e-12, 100e-12) == pytest.approx(0.05)
    assert measure.step_error(model, model - 5e-12, -100e-12) == pytest.approx(0.05)


def test_step_error_takes_the_first_twelve_cycles():
    model = np.zeros(40)
    late = np.zeros(40)
    late[12:] = 1.0
    assert measure.step_error(model, late, 1.0) == 0.0
    early = np.zeros(40)
    early[11] = 1.0
    assert measure.step_error(model, early, 1.0) == pytest.approx(np.sqrt(1 / 12))


def test_step_error_catches_a_swapped_sign():
    model = 100e-12 * 0.7 ** np.arange(12)
    assert measure.step_error(model, -model, 100e-12) > 0.5


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_step_error_catches_a_loop_gain_wrong_by_two(scale):
    sys.path.insert(0, str(ROOT / "model"))
    import zdomain

    planned = zdomain.design(5e6)
    model = zdomain.linear_step(planned, 12)
    transistors = zdomain.linear_step(planned.scaled(k_fine=scale), 12)
    assert measure.step_error(model, transistors, 1.0) > 0.20


@pytest.mark.parametrize("model,transistors,step", [(np.zeros(11), np.zeros(12), 1.0), (np.zeros(12), np.zeros(12), 0.0),
                                                    (np.full(12, np.nan), np.zeros(12), 1.0)])
def test_step_error_refuses_bad_input(model, transistors, step):
    with pytest.raises(measure.MeasureError):
        measure.step_error(model, transistors, step)


def clock(tones_dbc, cycles=24, ratio=12, f_ref=250e6, drift=0.0):
    """Rising edges of a clock at ratio f_ref carrying phase tones {offset Hz: dBc}."""
    period = 1 / (ratio * f_ref)
    index = np.arange(-ratio, (cycles + 1) * ratio)
    ideal = index * period * (1 + drift)
    phase = sum(2 * 10 ** (level / 20) * np.sin(2 * np.pi * offset * ideal + 0.3)
                for offset, level in tones_dbc.items())
    return ideal + phase * period / (2 * np.pi)


@pytest.mark.parametrize("spur,other", [(-40.0, -30.0), (-30.0, -40.0)])
def test_tones_known_levels_in_both_orders(spur, other):
    (spur_offset, spur_level), (other_offset, other_level) = measure.tones(
        clock({250e6: spur, 250e6 / 6: other}, drift=1e-4), 4e-9, 24)
    assert spur_offset == pytest.approx(250e6)
    assert spur_level == pytest.approx(spur, abs=0.2)
    assert other_offset == pytest.approx(250e6 / 6)
    assert other_level == pytest.approx(other, abs=0.2)


def test_tones_twice_the_amplitude_is_six_db():
    (_, single), _ = measure.tones(clock({250e6: -40.0, 250e6 / 6: -50.0}), 4e-9, 24)
    (_, double), _ = measure.tones(clock({250e6: -40.0 + 20 * np.log10(2), 250e6 / 6: -50.0}), 4e-9, 24)
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_tones_refuse_short_or_garbled_edges():
    edges = clock({250e6: -40.0})
    with pytest.raises(measure.MeasureError):
        measure.tones(edges[-100:], 4e-9, 24)
    with pytest.raises(measure.MeasureError):
        measure.tones(edges[::-1], 4e-9, 24)
    garbled = edges.copy()
    garbled[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tones(garbled, 4e-9, 24)


def test_vcd_levels_and_words():
    signals = measure.read_vcd(CASES / "logic_events.vcd", ["dlocked", "drdata0", "drdata1"])
    assert measure.level_at(signals["dlocked"], [4.9e-9, 5e-9]).tolist() == [0, 1]
    assert measure.word_at(signals, "drdata", 2, [0.5e-9, 1.5e-9, 2.5e-9]).tolist() == [-1, 1, 2]


def test_vcd_refuses_garbled_or_missing_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(CASES / "logic_garbled.vcd", ["dlocked"])
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(CASES / "logic_events.vcd", ["dlocked", "oe"])
    with pytest.raises(measure.MeasureError):
        measure.read_vcd(tmp_path / "absent.vcd", ["dlocked"])
    signals = measure.read_vcd(CASES / "logic_events.vcd", ["dlocked"])
    with pytest.raises(measure.MeasureError):
        measure.level_at(signals["dlocked"], [-1e-9])


def test_period_is_the_least_squares_slope():
    edges = 1e-9 + np.arange(20) * 333e-12 + np.tile([0.2e-12, -0.2e-12], 10)
    assert measure.period(edges) == pytest.approx(333e-12, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.period(edges[::-1])


def test_cycle_errors_known_answer():
    ref = 1e-9 + 4e-9 * np.arange(6)
    fb = ref + np.array([110, 80, -30, 12, -5, 2]) * 1e-12
    edges, errors = measure.cycle_errors(ref, fb, 1e-9, 6, 4e-9)
    assert np.allclose(edges, ref)
    assert np.allclose(errors * 1e12, [110, 80, -30, 12, -5, 2])


def test_cycle_errors_leave_the_last_fast_edge_its_own_divider_edge():
    # fast edges 0.2 ns apart, the last one 0.1 ns ahead of a divider edge 1.84 ns before the first
    # tracking edge, which the next divider edge lags by 110 ps
    fast = 5.0e-9 + 0.2e-9 * np.arange(7)
    track = 8.12e-9 + 4e-9 * np.arange(4)
    fb = np.array([fast[-1] + 0.1e-9, *(track + 110e-12)])
    edges, errors = measure.cycle_errors(np.concatenate([fast, track]), fb, track[0], 4, 4e-9)
    assert np.allclose(edges, track)
    assert np.allclose(errors * 1e12, 110)


def test_cycle_errors_refuse_two_divider_edges_of_one_reference_edge():
    ref = 1e-9 + 4e-9 * np.arange(4)
    fb = np.sort(np.concatenate([ref + 100e-12, [ref[1] - 300e-12]]))
    with pytest.raises(measure.MeasureError):
        measure.cycle_errors(ref, fb, 1e-9, 4, 4e-9)


def test_cycle_errors_refuse_a_missing_divider_edge():
    ref = 1e-9 + 4e-9 * np.arange(4)
    fb = np.delete(ref + 100e-12, 2)
    with pytest.raises(measure.MeasureError):
        measure.cycle_errors(ref, fb, 1e-9, 4, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_errors(ref, np.array([]), 1e-9, 4, 4e-9)


# locked_rise.vcd: dref rises at 1 ns + k 4 ns for twelve cycles, and dlocked rises 10 ps after the eighth
@pytest.fixture
def rise():
    signals = measure.read_vcd(CASES / "locked_rise.vcd", ["dref", "dlocked"])
    times, levels = signals["dref"]
    return times[levels == 1], signals["dlocked"]


def test_locked_cycle_known_answer(rise):
    ref, locked = rise
    assert measure.locked_cycle(ref, locked, FIRST, PERIOD) == 7
    assert measure.locked_cycle(ref, locked, FIRST + 3 * PERIOD, PERIOD) == 4


def test_locked_cycle_takes_the_edge_before_the_rise():
    ref = FIRST + PERIOD * np.arange(12)
    for cycle in (0, 5, 11):
        for delay in (1e-12, 0.5 * PERIOD, PERIOD - 1e-12):
            locked = (np.array([0.0, ref[cycle] + delay]), np.array([0, 1]))
            assert measure.locked_cycle(ref, locked, FIRST, PERIOD) == cycle


def test_locked_cycle_is_none_for_a_loop_that_has_not_locked(rise):
    ref, _ = rise
    assert measure.locked_cycle(ref, (np.array([0.0, 1e-10]), np.array([-1, 0])), FIRST, PERIOD) is None


def test_locked_cycle_refuses_a_rise_before_tracking(rise):
    ref, locked = rise
    with pytest.raises(measure.MeasureError, match="before the first tracking edge"):
        measure.locked_cycle(ref, locked, FIRST + 9 * PERIOD, PERIOD)


def test_locked_cycle_refuses_a_lock_that_falls_again(rise):
    ref, (times, levels) = rise
    fallen = (np.append(times, times[-1] + PERIOD), np.append(levels, 0))
    with pytest.raises(measure.MeasureError, match="fell again"):
        measure.locked_cycle(ref, fallen, FIRST, PERIOD)
    again = (np.append(fallen[0], fallen[0][-1] + PERIOD), np.append(fallen[1], 1))
    with pytest.raises(measure.MeasureError, match="fell again"):
        measure.locked_cycle(ref, again, FIRST, PERIOD)


def test_locked_cycle_refuses_missing_input(rise):
    ref, locked = rise
    with pytest.raises(measure.MeasureError):
        measure.locked_cycle(ref, (np.array([]), np.array([])), FIRST, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.locked_cycle(np.array([]), locked, FIRST, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.locked_cycle(ref, (locked[0][::-1], locked[1][::-1]), FIRST, PERIOD)


def test_rise_time_known_answer():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    value = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert measure.rise_time(time, value, 1.0, 0.5e-9) == pytest.approx(0.8e-9)
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.rise_time(time, value, 1.0, 3.5e-9)
    with pytest.raises(measure.MeasureError, match="90 %"):
        measure.rise_time(time, np.minimum(value, 0.5), 1.0, 0.0)
