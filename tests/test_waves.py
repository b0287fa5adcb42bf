import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.common import waves  # noqa: E402

VDD = 0.7


def sine(stop=3e-9, step=0.1e-12, freq=1e9, phase=0.0):
    time = np.arange(0, stop + step / 2, step)
    return time, np.sin(2 * np.pi * freq * time + phase)


def clock(period, high_share, stop, delay=0.1e-9, edge=20e-12, step=1e-12):
    """Trapezoidal clock whose high time at vdd/2 is exactly high_share of the period."""
    time = np.arange(0, stop + step / 2, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_share * period) / edge, 0, 1)
    return time, VDD * (rise - fall)


# crossings

def test_sine_crossings_in_time_and_direction():
    time, value = sine(phase=0.3)
    times, rising = waves.crossings(time, value, 0.5)
    # sin(x) = 0.5 at x = pi/6 (rising) and 5 pi/6 (falling)
    rises = (np.pi / 6 - 0.3) / (2 * np.pi * 1e9) + np.arange(3) * 1e-9
    falls = (5 * np.pi / 6 - 0.3) / (2 * np.pi * 1e9) + np.arange(3) * 1e-9
    assert np.allclose(times[rising], rises, rtol=0, atol=2e-15)
    assert np.allclose(times[~rising], falls, rtol=0, atol=2e-15)
    assert list(rising) == [True, False] * 3
    assert np.allclose(waves.rising(time, value, 0.5), rises, rtol=0, atol=2e-15)
    assert np.allclose(waves.falling(time, value, 0.5), falls, rtol=0, atol=2e-15)
    assert np.array_equal(waves.edges(time, value, 0.5), waves.rising(time, value, 0.5))
    assert np.array_equal(waves.edges(time, value, 0.5, rising=False), waves.falling(time, value, 0.5))


def test_direction_follows_the_signal_not_the_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    high_first = np.array([0.7, 0.7, 0.0, 0.0, 0.7])
    times, rising = waves.crossings(time, high_first, 0.35)
    assert list(rising) == [False, True]
    assert times == pytest.approx([1.5, 3.5], abs=1e-12)
    times, rising = waves.crossings(time, VDD - high_first, 0.35)
    assert list(rising) == [True, False]
    assert times == pytest.approx([1.5, 3.5], abs=1e-12)
    assert waves.rising(time, high_first, 0.35) == pytest.approx([3.5], abs=1e-12)
    assert waves.falling(time, high_first, 0.35) == pytest.approx([1.5], abs=1e-12)


def test_linear_interpolation_between_the_two_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.1, 0.5])
    # 0.35 lies 5/8 of the way from 0.1 to 0.5
    assert waves.rising(time, value, 0.35) == pytest.approx([1.625e-9], rel=1e-12)
    assert waves.falling(time, value[::-1], 0.35) == pytest.approx([0.375e-9], rel=1e-12)
    assert len(waves.falling(time, value, 0.35)) == 0


def test_a_sample_on_the_level_counts_as_high():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    through = np.array([0.0, 0.35, 0.7, 0.7])
    assert waves.rising(time, through, 0.35) == pytest.approx([1.0])
    touch = np.array([0.0, 0.35, 0.0, 0.0])
    times, rising = waves.crossings(time, touch, 0.35)
    assert list(rising) == [True, False]
    assert times == pytest.approx([1.0, 1.0])
    assert len(waves.crossings(time, np.array([0.7, 0.35, 0.7, 0.7]), 0.35)[0]) == 0


def test_repeated_time_points_are_read():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 0.7, 0.7])
    assert waves.rising(time, value, 0.35) == pytest.approx([1.0])


def test_index_and_interpolation_agree_with_crossings():
    time, value = sine()
    index = waves.crossing_index(value, 0.2, rising=True)
    assert np.array_equal(waves.interpolate(time, value, 0.2, index), waves.rising(time, value, 0.2))
    assert np.all(value[index] < 0.2) and np.all(value[index + 1] >= 0.2)
    both = waves.crossing_index(value, 0.2)
    assert len(both) == 6 and set(index) < set(both)


@pytest.mark.parametrize("time, value", [
    (None, None),
    ([], []),
    ([0.0], [0.1]),
    ([0.0, 1.0, 2.0], [0.1, 0.2]),
    ([0.0, 1.0, 2.0], [0.1, float("nan"), 0.2]),
    ([0.0, float("inf"), 2.0], [0.1, 0.5, 0.2]),
    ([0.0, 1.0, 2.0], ["0.1", "x", "0.2"]),
    ([0.0, 2.0, 1.0], [0.1, 0.5, 0.2]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_missing_empty_mismatched_or_garbled_samples_fail(time, value):
    for function in (waves.crossings, waves.rising, waves.falling):
        with pytest.raises(waves.WaveError):
            function(time, value, 0.35)


@pytest.mark.parametrize("level", [None, float("nan"), "half"])
def test_a_garbled_level_fails(level):
    time, value = sine()
    with pytest.raises(waves.WaveError):
        waves.crossings(time, value, level)
    with pytest.raises(waves.WaveError):
        waves.crossing_index(value, level)


def test_crossing_index_needs_a_row_of_values():
    for value in ([], [0.1], [[0.0, 1.0]], [0.0, float("nan"), 1.0]):
        with pytest.raises(waves.WaveError):
            waves.crossing_index(value, 0.35)


# periods and duty

@pytest.mark.parametrize("share", [0.3, 0.5, 0.625])
def test_known_duty_and_period(share):
    time, value = clock(0.5e-9, share, 5e-9)
    result, periods = waves.duty(time, value, VDD / 2, 0.2e-9, 5e-9)
    assert result == pytest.approx(100 * share, abs=0.01)
    assert periods == pytest.approx(np.full(len(periods), 0.5e-9), rel=1e-6)
    assert len(periods) == 8


def test_duty_reads_the_high_share_not_the_low_one():
    time, value = clock(0.5e-9, 0.3, 5e-9)
    assert waves.duty(time, value, VDD / 2, 0.2e-9, 5e-9)[0] == pytest.approx(30, abs=0.01)
    assert waves.duty(time, VDD - value, VDD / 2, 0.2e-9, 5e-9)[0] == pytest.approx(70, abs=0.01)


def test_duty_weighs_each_period_by_its_length():
    # a 0.4 ns period high for 0.1 ns, then a 1.2 ns period high for 0.9 ns: 1.0 / 1.6, not the mean 50 %
    time = np.array([0.0, 1.0, 1.001, 1.1, 1.101, 1.4, 1.401, 2.3, 2.301, 2.6, 2.601, 3.0]) * 1e-9
    value = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    result, periods = waves.duty(time, value, VDD / 2, 0.0, 3e-9)
    assert periods == pytest.approx([0.4e-9, 1.2e-9], rel=1e-9)
    assert result == pytest.approx(62.5, abs=1e-6)
    starts, lengths, highs = waves.whole_periods(time, value, VDD / 2, 0.0, 3e-9)
    assert starts == pytest.approx([1.0005e-9, 1.4005e-9], rel=1e-9)
    assert highs == pytest.approx([0.1e-9, 0.9e-9], rel=1e-9)


def test_whole_periods_keep_to_the_window():
    time, value = clock(0.5e-9, 0.5, 5e-9)
    starts, lengths, _ = waves.whole_periods(time, value, VDD / 2, 1.0e-9, 3.0e-9)
    assert np.all(starts >= 1.0e-9) and np.all(starts + lengths <= 3.0e-9)
    assert len(starts) == 3
    # twice the frequency gives twice the periods in the same window
    time, value = clock(0.25e-9, 0.5, 5e-9)
    assert len(waves.whole_periods(time, value, VDD / 2, 1.0e-9, 3.0e-9)[0]) == 7


def test_a_missing_pulse_doubles_a_period_and_a_runt_splits_one():
    time, value = clock(0.5e-9, 0.5, 5e-9)
    held = value.copy()
    held[(time > 2.3e-9) & (time < 2.7e-9)] = VDD
    starts, lengths, highs = waves.whole_periods(time, held, VDD / 2, 0.2e-9, 5e-9)
    assert lengths == pytest.approx([0.5e-9] * 3 + [1.0e-9] + [0.5e-9] * 3, rel=1e-6)
    assert highs[3] == pytest.approx(0.75e-9, rel=1e-6)
    runt = value.copy()
    runt[(time > 2.45e-9) & (time < 2.5e-9)] = VDD
    _, lengths, highs = waves.whole_periods(time, runt, VDD / 2, 0.2e-9, 5e-9)
    assert len(lengths) == 9
    assert np.min(lengths) < 0.2e-9


def test_too_few_periods_or_an_empty_window_fail():
    time, value = clock(0.5e-9, 0.5, 5e-9)
    with pytest.raises(waves.WaveError, match="needed"):
        waves.whole_periods(time, value, VDD / 2, 0.2e-9, 5e-9, least=9)
    assert len(waves.whole_periods(time, value, VDD / 2, 0.2e-9, 5e-9, least=8)[1]) == 8
    with pytest.raises(waves.WaveError):
        waves.duty(time, np.zeros_like(time), VDD / 2, 0.2e-9, 5e-9)
    with pytest.raises(waves.WaveError, match="empty window"):
        waves.duty(time, value, VDD / 2, 3e-9, 1e-9)
    with pytest.raises(waves.WaveError):
        waves.whole_periods(time, value, VDD / 2, 0.2e-9, 5e-9, least=0)
    with pytest.raises(waves.WaveError):
        waves.duty(time[:1], value[:1], VDD / 2, 0.0, 5e-9)


# averages

def test_average_of_the_samples_in_the_window():
    time, value = sine(stop=4e-9, step=1e-12)
    assert waves.average(time, 0.2 + 0.5 * value, 1e-9, 3e-9) == pytest.approx(0.2, abs=1e-9)
    assert waves.average(time, -0.2 + 0.5 * value, 1e-9, 3e-9) == pytest.approx(-0.2, abs=1e-9)
    ramp = np.linspace(0, 1, 11)
    assert waves.average(ramp, 2 * ramp, 0.15, 0.65) == pytest.approx(0.8, abs=1e-12)


def test_average_needs_enough_samples():
    ramp = np.linspace(0, 1, 11)
    with pytest.raises(waves.WaveError):
        waves.average(ramp, ramp, 0.41, 0.49)
    with pytest.raises(waves.WaveError):
        waves.average(ramp, ramp, 0.2, 0.6, least=10)
    assert waves.average(ramp, ramp, 0.0, 1.0, least=10) == pytest.approx(0.5)
    with pytest.raises(waves.WaveError):
        waves.average(ramp, ramp[:5], 0.0, 1.0)
    with pytest.raises(waves.WaveError):
        waves.average(np.array([0.0, 0.5, 0.5, 1.0]), np.ones(4), 0.4, 0.6)


def test_integral_and_mean_interpolate_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([-1.0, -1.0, -3.0, -3.0, -3.0]) * 1e-3
    assert waves.integral(time, current, 2e-9, 4e-9) == pytest.approx(-6e-12, rel=1e-12)
    assert waves.mean_between(time, current, 0.5e-9, 1.5e-9) == pytest.approx(-1.25e-3, rel=1e-12)
    assert waves.mean_between(time, -current, 0.5e-9, 1.5e-9) == pytest.approx(1.25e-3, rel=1e-12)
    assert waves.mean_between(time, current, 1e-9, 3e-9) == pytest.approx(-2.5e-3, rel=1e-12)


def test_integral_window_must_lie_inside_the_waveform():
    time = np.array([0.0, 1.0, 2.0])
    for start, stop in ((-0.5, 1.0), (0.5, 2.5), (1.5, 1.5), (1.5, 0.5)):
        with pytest.raises(waves.WaveError):
            waves.integral(time, time, start, stop)
    with pytest.raises(waves.WaveError):
        waves.mean_between(time, [0.0, float("nan"), 1.0], 0.5, 1.5)
