"""Edges, periods, duty cycle and window averages of sampled waveforms.

Crossings are taken on the straight line between the two samples either side of the level. A
sample that sits exactly on the level counts as high.
"""

import math

import numpy as np


class WaveError(ValueError):
    pass


def samples(time, value):
    """time and value as float arrays, checked to form one waveform."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveError(f"unreadable samples ({error})") from None
    if time.ndim != 1 or value.shape != time.shape:
        raise WaveError(f"time of shape {time.shape} against value of shape {value.shape}")
    if len(time) < 2:
        raise WaveError(f"{len(time)} samples, at least 2 needed")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise WaveError("samples that are not finite")
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    return time, value


def checked_level(level):
    try:
        level = float(level)
    except (TypeError, ValueError) as error:
        raise WaveError(f"unreadable level {level!r}") from error
    if not math.isfinite(level):
        raise WaveError(f"level {level} is not finite")
    return level


def crossing_index(value, level, rising=None):
    """Index k of every sample pair k, k + 1 that crosses level.

    rising selects rising (True) or falling (False) crossings, None takes both.
    """
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or len(value) < 2 or not np.isfinite(value).all():
        raise WaveError(f"{value.size} values of shape {value.shape}, a finite row of 2 or more needed")
    above = value >= checked_level(level)
    change = above[1:] != above[:-1]
    if rising is not None:
        change &= above[1:] == bool(rising)
    return np.nonzero(change)[0]


def interpolate(time, value, level, index):
    """Time at which the line from sample k to sample k + 1 meets level, for each k in index."""
    index = np.asarray(index, dtype=int)
    before = value[index] - level
    after = value[index + 1] - level
    share = -before / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def crossings(time, value, level):
    """Times at which value crosses level, and True where it rises."""
    time, value = samples(time, value)
    level = checked_level(level)
    index = crossing_index(value, level)
    return interpolate(time, value, level, index), value[index + 1] >= level


def edges(time, value, level, rising=True):
    """Times at which value rises (or falls, with rising False) through level."""
    time, value = samples(time, value)
    level = checked_level(level)
    return interpolate(time, value, level, crossing_index(value, level, rising))


def rising(time, value, level):
    return edges(time, value, level, True)


def falling(time, value, level):
    return edges(time, value, level, False)


def whole_periods(time, value, level, start, stop, least=1):
    """First edge, length and high time of every whole period between start and stop.

    A period runs from one rising edge to the next, both inside [start, stop]. Crossings of one
    level alternate, so its high time ends at the one falling edge between them. At least `least`
    periods are needed.
    """
    if not stop > start:
        raise WaveError(f"empty window {start:.6g} to {stop:.6g} s")
    if least < 1:
        raise WaveError(f"least must be 1 or more, not {least}")
    times, high = crossings(time, value, level)
    inside = (times >= start) & (times <= stop)
    times, high = times[inside], high[inside]
    rises, falls = times[high], times[~high]
    if len(rises) < least + 1:
        raise WaveError(f"{max(len(rises) - 1, 0)} whole periods between {start:.6g} and {stop:.6g} s, "
                        f"{least} needed")
    following = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return rises[:-1], np.diff(rises), following - rises[:-1]


def duty(time, value, level, start, stop, least=1):
    """High share in percent of the whole periods between start and stop, and their lengths.

    The share is the summed high time over the summed periods, so a long period weighs more.
    """
    _, periods, highs = whole_periods(time, value, level, start, stop, least)
    return 100.0 * float(np.sum(highs) / np.sum(periods)), periods


def average(time, value, start, stop, least=2):
    """Trapezoidal mean of the samples inside [start, stop], over the time they span."""
    time, value = samples(time, value)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < max(least, 2):
        raise WaveError(f"{np.count_nonzero(keep)} samples from {start:.6g} to {stop:.6g} s, "
                        f"{max(least, 2)} needed")
    span = time[keep][-1] - time[keep][0]
    if not span > 0:
        raise WaveError(f"the samples from {start:.6g} to {stop:.6g} s span no time")
    return float(np.trapezoid(value[keep], time[keep]) / span)


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, the two ends interpolated."""
    time, value = samples(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.6g} to {stop:.6g} s lies outside the waveform "
                        f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def mean_between(time, value, start, stop):
    """Time average of value from start to stop."""
    return integral(time, value, start, stop) / (stop - start)
