import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench.common.waves import WaveError, crossings, duty as window_duty  # noqa: E402,F401


class MeasureError(ValueError):
    pass


def read_wave(path, columns=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header {lines[0]!r} does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    wave = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns:
        if name not in wave:
            raise MeasureError(f"{path}: no column {name}")
    return wave


def check_stop(wave, stop, path="waveform"):
    end = wave["time"][-1]
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {end:.6g} s, short of its stop time {stop:.6g} s")


def duty(time, value, level, start, stop, period=None, least=3):
    """High share in percent over the whole periods between start and stop, rising edge to rising edge.

    Returns the duty cycle, the mean period and the number of periods. Every period must lie within
    5 % of the given period, or of the median period when none is given, so a missing pulse or a runt
    fails.
    """
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[0] > start or time[-1] < stop - 1e-6 * (stop - start):
        raise MeasureError(f"waveform does not span {start:.6g} to {stop:.6g} s")
    try:
        share, periods = window_duty(time, value, level, start, stop, least)
    except WaveError as error:
        raise MeasureError(str(error)) from None
    expected = float(np.median(periods)) if period is None else period
    wrong = np.abs(periods / expected - 1) > 0.05
    if np.any(wrong):
        raise MeasureError(f"a period of {periods[wrong][0]:.6g} s where {expected:.6g} s was expected")
    return share, float(np.mean(periods)), len(periods)


def statistics(values):
    """Mean and sample standard deviation of the seeds' duty cycles."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{len(values)} finite values, at least 2 needed")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def last_values(log_text, nodes):
    """Node voltages printed as v(NODE)[k] = VALUE at the end of a run."""
    found = {}
    for line in log_text.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("v(") and name.endswith(")[k]"):
            try:
                found[name[2:-4]] = float(value)
            except ValueError as error:
                raise MeasureError(f"unreadable state line {line!r}") from error
    missing = [node for node in nodes if node not in found]
    if missing:
        raise MeasureError(f"no final value for {len(missing)} nodes, {missing[0]} first")
    if not all(math.isfinite(found[node]) for node in nodes):
        raise MeasureError("a final node value is not finite")
    return {node: found[node] for node in nodes}
