import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench.common.waves import WaveError, integral, rising as rising_edges  # noqa: E402


class MeasureError(ValueError):
    pass


def read_wave(path, columns=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    names = lines[0].split()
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
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    wave = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or ():
        if name not in wave:
            raise MeasureError(f"{path}: no column {name}")
    return wave


def check_stop(wave, stop, path="waveform"):
    end = wave["time"][-1]
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {end:.6g} s, short of its stop time {stop:.6g} s")


def cycle_errors(ref_edges, fb_edges, first, count, period):
    """fb minus ref at each of `count` ref edges from time `first` on (a lagging fb is positive)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    chosen = ref_edges[ref_edges >= first - period / 4][:count]
    if len(chosen) < count:
        raise MeasureError(f"{len(chosen)} reference edges from {first:.6g} s, {count} needed")
    # a divider edge belongs to its nearest reference edge: after a fast start the edge paired with the
    # last fast reference edge can lie within half a period before the first tracking edge
    if not len(fb_edges):
        raise MeasureError("no divider edge")
    owner = ref_edges[np.argmin(np.abs(fb_edges[:, None] - ref_edges[None, :]), axis=1)]
    errors = []
    for edge in chosen:
        near = fb_edges[(np.abs(fb_edges - edge) < period / 2) & (owner == edge)]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} divider edges within half a period of the reference edge at {edge:.6g} s")
        errors.append(near[0] - edge)
    return chosen, np.array(errors)


def settled_error(errors, last=10):
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last:
        raise MeasureError(f"{len(errors)} cycles, {last} needed")
    return float(np.max(np.abs(errors[-last:])))


def drift(errors, last=10):
    """Size of the slope (s per cycle) of a least-squares line through the last errors."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last or last < 3:
        raise MeasureError(f"{len(errors)} cycles, {max(last, 3)} needed for a slope")
    tail = errors[-last:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("errors that are not finite")
    return float(abs(np.polyfit(np.arange(last), tail, 1)[0]))


def locked_cycle(ref_edges, locked, first, period):
    """Reference cycle, counted from the first tracking edge as 0, whose edge raised `locked`.

    locked is (times, levels) from read_vcd. It must not rise before the first tracking edge, and once risen it
    must stay high. None when it has not risen by the end of the run.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    tracking = ref_edges[ref_edges >= first - period / 4]
    times, levels = (np.asarray(part) for part in locked)
    if not len(tracking):
        raise MeasureError(f"no reference edge from {first:.6g} s")
    if not len(times) or np.any(np.diff(times) < 0):
        raise MeasureError("locked has no changes in time order")
    before = np.concatenate(([-1], levels[:-1]))
    rises = times[(levels == 1) & (before != 1)]
    if np.any(rises < tracking[0]):
        raise MeasureError(f"locked rose at {rises[0]:.6g} s, before the first tracking edge at {tracking[0]:.6g} s")
    if not len(rises):
        return None
    fallen = times[(times > rises[0]) & (levels != 1)]
    if len(fallen):
        raise MeasureError(f"locked rose at {rises[0]:.6g} s and fell again at {fallen[0]:.6g} s")
    return int(np.searchsorted(tracking, rises[0], side="right")) - 1


def rise_time(time, value, supply, after):
    """10 to 90 % time of the first rise of value after time `after`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low = rising_edges(time, value, 0.1 * supply)
    low = low[low >= after]
    if not len(low):
        raise MeasureError(f"no rise through 10 % of the supply after {after:.6g} s")
    high = rising_edges(time, value, 0.9 * supply)
    high = high[high > low[0]]
    if not len(high):
        raise MeasureError(f"no rise through 90 % of the supply after {low[0]:.6g} s")
    return float(high[0] - low[0])


def step_error(model, transistors, step, cycles=12):
    """rms difference of two time-error sequences over their first cycles, as a share of the step."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if len(model) < cycles or len(transistors) < cycles:
        raise MeasureError(f"{min(len(model), len(transistors))} cycles, {cycles} needed")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError(f"step {step!r} must be finite and not zero")
    difference = model[:cycles] - transistors[:cycles]
    if not np.all(np.isfinite(difference)):
        raise MeasureError("errors that are not finite")
    return float(np.sqrt(np.mean(difference ** 2)) / abs(step))


def tones(edges, period, cycles):
    """Phase tones of a clock over its last `cycles` reference periods.

    Returns the sideband at the reference offset and the largest other one, each as (offset Hz, dBc).
    The edges are fitted with a straight line, so a steady frequency error is not a tone, and the
    window holds whole reference periods, so the reference offset and its harmonics fall on bins.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 16 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{len(edges)} clock edges, rising and finite ones needed")
    stop = edges[-1]
    start = stop - cycles * period
    inside = edges[edges > start]
    if edges[0] > start or len(inside) < 4 * cycles:
        raise MeasureError(f"clock edges do not cover {cycles} reference periods")
    index = np.arange(len(inside))
    slope, offset = np.polyfit(index, inside, 1)
    phase = 2 * np.pi * (inside - (offset + slope * index)) / slope

    # a sideband of 20 log(beta / 2) for a phase tone of beta radians
    bins = np.arange(1, len(inside) // 2)
    offsets = bins / (cycles * period)
    kernel = np.exp(-2j * np.pi * np.outer(offsets, inside - inside[0]))
    amplitude = 2 * np.abs(kernel @ phase) / len(inside)
    level = 20 * np.log10(np.maximum(amplitude / 2, 1e-30))
    reference = int(np.argmin(np.abs(offsets - 1 / period)))
    if abs(offsets[reference] * period - 1) > 1e-6:
        raise MeasureError("the reference offset falls between bins")
    others = np.delete(np.arange(len(bins)), reference)
    other = others[np.argmax(level[others])]
    return (float(offsets[reference]), float(level[reference])), (float(offsets[other]), float(level[other]))


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a source whose branch current is `current` (ngspice sign)."""
    try:
        charge = integral(time, current, start, stop)
    except WaveError as error:
        raise MeasureError(f"power {error}") from None
    return -supply * charge / (stop - start)


def figures(wave, supply, first, cycles, period, last=10):
    """start_error_ps, settled_error_ps and power_mw of one tracking run."""
    ref = rising_edges(wave["time"], wave["v(ref)"], supply / 2)
    fb = rising_edges(wave["time"], wave["v(fb)"], supply / 2)
    edges, errors = cycle_errors(ref, fb, first, cycles, period)
    following = ref[ref > edges[-1] + period / 2]
    if len(following) == 0:
        raise MeasureError(f"no reference edge closes cycle {cycles}")
    power = mean_power(wave["time"], wave["i(vip)"], supply, edges[cycles - last], following[0])
    result = {
        "start_error_ps": errors[0] * 1e12,
        "settled_error_ps": settled_error(errors, last) * 1e12,
        "power_mw": power * 1e3,
    }
    if not all(math.isfinite(value) for value in result.values()):
        raise MeasureError(f"figures that are not finite: {result}")
    return result, edges, errors


def period(edges):
    """Least-squares period of a run of edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{len(edges)} edges, three or more rising ones needed for a period")
    return float(np.polyfit(np.arange(len(edges)), edges, 1)[0])


def read_vcds(paths, names):
    """read_vcd over several files, each signal taken from the file that holds it."""
    found = {}
    for path in paths:
        text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
        held = [name for name in names if re.search(rf"^\$var wire 1 \S+ {re.escape(name)} \$end", text, re.M)]
        found.update(read_vcd(path, held))
    missing = [name for name in names if name not in found]
    if missing or not paths:
        raise MeasureError(f"no signal {', '.join(missing)} in {', '.join(str(path) for path in paths)}")
    return found


def read_vcd(path, names):
    """Changes of one-bit signals in a VCD file, {name: (times s, levels)}; x and z read as -1."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no event file")
    codes, scale, time = {}, None, 0.0
    changes = {}
    body = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if not body:
            if line.startswith("$timescale"):
                found = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line)
                if not found:
                    raise MeasureError(f"{path}:{number}: unreadable timescale")
                scale = int(found.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                               "fs": 1e-15}[found.group(2)]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) < 6 or fields[2] != "1":
                    raise MeasureError(f"{path}:{number}: only one-bit variables are read")
                codes[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif line.startswith("$enddefinitions"):
                body = True
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except (ValueError, TypeError) as error:
                raise MeasureError(f"{path}:{number}: bad time {line!r}") from error
            continue
        level, code = line[0], line[1:]
        if code not in codes or level not in "01xzXZ":
            raise MeasureError(f"{path}:{number}: unreadable change {line!r}")
        changes[codes[code]].append((time, 1 if level == "1" else 0 if level == "0" else -1))
    if scale is None or not body:
        raise MeasureError(f"{path}: no timescale or no definitions")
    missing = [name for name in names if name not in changes]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    return {name: (np.array([t for t, _ in changes[name]], dtype=float),
                   np.array([v for _, v in changes[name]], dtype=int)) for name in names}


def level_at(signal, time):
    """Level of a signal from read_vcd at each given time (the last change at or before it)."""
    times, levels = signal
    index = np.searchsorted(times, np.asarray(time, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a level is asked for before the signal's first change")
    return levels[index]


def word_at(signals, stem, width, time):
    """Unsigned word from one-bit signals stem0 .. stem(width-1) at the given times; -1 where any bit is x."""
    levels = np.array([level_at(signals[f"{stem}{bit}"], time) for bit in range(width)])
    value = np.sum([(levels[bit] == 1).astype(int) << bit for bit in range(width)], axis=0)
    return np.where(np.any(levels < 0, axis=0), -1, value)
