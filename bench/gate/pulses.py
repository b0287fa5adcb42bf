"""Edges, pulses and runts of the gated clock, and the figures of each gate case."""

import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench.common import ngspice  # noqa: E402
from bench.common.waves import crossings, rising as rising_edges  # noqa: E402

# a runt is an excursion past this share of the supply that turns back before half supply
RUNT_LEVEL = 0.1
MAX_LATENCY = 5


class MeasureError(Exception):
    pass


def read_table(path, names, stop):
    """Columns of an ngspice wrdata table, which must reach the stop time."""
    try:
        return ngspice.read_table(path, names, stop)
    except ngspice.RunError as error:
        raise MeasureError(str(error)) from None


def rebound(excursion):
    """Largest rise of a sequence above its lowest earlier value."""
    return float(np.max(excursion - np.minimum.accumulate(excursion)))


@dataclass
class Wave:
    """Half-supply crossings and runts of one rail-to-rail signal."""
    edges: np.ndarray
    rising: np.ndarray
    runts: list = field(default_factory=list)

    def pulses(self, start=-np.inf, stop=np.inf):
        """(start, width, high) of every whole pulse that begins inside [start, stop)."""
        return [(self.edges[k], self.edges[k + 1] - self.edges[k], bool(self.rising[k]))
                for k in range(len(self.edges) - 1) if start <= self.edges[k] < stop]

    def runts_in(self, start=-np.inf, stop=np.inf):
        return [runt for runt in self.runts if start <= runt[0] < stop]


def analyse(time, value, vdd):
    """Split a signal at half supply and look for runts in every segment.

    A runt is (time, excursion as a share of the supply, True for a high runt). Inside a low
    segment, samples above RUNT_LEVEL that touch neither crossing belong to an excursion that never
    reached half supply. The stretch joined to a crossing is that crossing's edge, and counts as a
    runt only where it turns back by more than RUNT_LEVEL. High segments are read the same way.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    edges, rising = crossings(time, value, vdd / 2)
    bounds = np.concatenate(([0], np.searchsorted(time, edges), [len(time)]))
    last_segment = len(bounds) - 2
    runts = []
    for k in range(len(bounds) - 1):
        first, last = bounds[k], bounds[k + 1]
        if last <= first:
            continue
        share = value[first:last] / vdd
        high = share[0] > 0.5
        excursion = (1 - share) if high else share
        away = np.diff(np.concatenate(([0], (excursion > RUNT_LEVEL).astype(int), [0])))
        for begin, end in zip(np.nonzero(away == 1)[0], np.nonzero(away == -1)[0]):
            joined_start = begin == 0 and k > 0
            joined_end = end == len(share) and k < last_segment
            piece = excursion[begin:end]
            if joined_start and joined_end:
                continue
            if joined_start:
                size = rebound(piece)
            elif joined_end:
                size = rebound(piece[::-1])
            else:
                size = float(piece.max())
            if size > RUNT_LEVEL:
                runts.append((float(time[first + begin]), size, not high))
    return Wave(edges, rising, runts)


def widest_gap(phases):
    """Largest gap between phases on a circle of one period, as a share of the period."""
    if len(phases) == 0:
        return 1.0
    ordered = np.sort(np.mod(phases, 1.0))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 1.0])))))


def shortest(pulses, runts):
    """Shortest pulse in ps, where a runt counts as a pulse of no width."""
    if runts:
        return 0.0
    if not pulses:
        raise MeasureError("no whole output pulse")
    return 1e12 * min(width for _, width, _ in pulses)


@dataclass
class Schedule:
    """Driven edges of ben, en and oe as (time, high), line codes as (time, band, fine), and the
    times that bound each case of the main run and of the reset runs.

    starts holds (en rise, oe rise) of each start of the ring, over which clk_out must stay low.
    stops holds (oe rise, oe fall, end) of each stop, whose gate must be shut from the oe fall to
    end. sweep runs from the first oe rise of the sweep to the last stop's oe rise. Every reset run
    continues the main run from branch, and its oe, en, ben and lines change together at its own
    entry of resets, after which it runs for tail.
    """
    ben: list
    en: list
    oe: list
    lines: list
    sweep: tuple
    starts: list
    stops: list
    branch: float
    resets: list
    reset_code: tuple
    tail: float
    stop: float

    def reset_case(self, index):
        """The drive of one reset run, from the start of the main run to the end of its tail."""
        when = self.resets[index]

        def kept(edges):
            return [edge for edge in edges if edge[0] < self.branch]

        return replace(self, ben=kept(self.ben) + [(when, False)], en=kept(self.en) + [(when, False)],
                       oe=kept(self.oe) + [(when, False)], lines=kept(self.lines) + [(when, *self.reset_code)],
                       resets=[when], stop=when + self.tail)


def oe_edges(waves, edges, vdd, label):
    """Half-supply crossings of oe, which must match the driven edges inside the run."""
    time = waves["time"]
    times, rising = crossings(time, waves["v(oe)"], vdd / 2)
    expected = [high for when, high in edges if time[0] <= when < time[-1]]
    if len(times) != len(expected):
        raise MeasureError(f"{label}: oe crossed half supply {len(times)} times for {len(expected)} driven edges")
    if list(rising) != expected:
        raise MeasureError(f"{label}: oe edges arrived out of order")
    return times, rising


def shut_from(times, rising, when):
    """Start of the shut gate after an oe fall at when, from the crossings of ck and their directions.

    The window starts at the MAX_LATENCY-th ck rise after when. A ring that stops sooner cannot run
    the gate, so the window then starts at the last ck edge after when, or at when if ck is still.
    """
    after = times > when
    rises = times[after & rising]
    if len(rises) >= MAX_LATENCY:
        return rises[MAX_LATENCY - 1]
    moves = times[after]
    return moves[-1] if len(moves) else when


def peak(time, output, wave, start, stop, vdd):
    """Highest output over [start, stop) as a share of the supply, in percent.

    A pulse that is high at start, or a fall that is still under way there, began before the window,
    so the peak is taken from where the output stops falling.
    """
    before = np.count_nonzero(wave.edges < start)
    if before and wave.rising[before - 1]:
        if before == len(wave.edges):
            raise MeasureError(f"clk_out stays high from {start:.6g} s to the end")
        start = wave.edges[before]
    keep = (time >= start) & (time < stop)
    if not keep.any():
        raise MeasureError(f"no samples from {start:.6g} to {stop:.6g} s")
    values = output[keep]
    turn = np.nonzero(np.diff(values) > 0)[0]
    return 100.0 * float(values[turn[0]:].max() if len(turn) else values[-1]) / vdd


def reset_figures(waves, schedule, index, period, vdd):
    """Pulses, runts, phase, stray edges and peak of one reset run.

    The run carries the end of the main run before the branch, so the pulse that spans the branch is
    whole. Pulses count from that one on, and runts from the branch.
    """
    label = f"reset run {index}"
    case = schedule.reset_case(index)
    time = waves["time"]
    if not time[0] < schedule.branch < time[-1]:
        raise MeasureError(f"{label} does not span the branch at {schedule.branch:.6g} s")
    oe_times, oe_rising = oe_edges(waves, case.oe, vdd, label)
    if len(oe_times) == 0 or oe_rising[-1]:
        raise MeasureError(f"{label}: oe does not fall at the reset")
    reset = oe_times[-1]

    ck_times, ck_rising = crossings(time, waves["v(ck)"], vdd / 2)
    ck = ck_times[ck_rising]
    before = ck[ck < reset]
    if len(before) == 0:
        raise MeasureError(f"{label}: ck is not running before the reset at {reset:.6g} s")

    output = waves["v(clk_out)"]
    out = analyse(time, output, vdd)
    earlier = out.edges[out.edges < schedule.branch]
    found = out.pulses(earlier[-1] if len(earlier) else schedule.branch)
    runts = out.runts_in(schedule.branch)
    if not found and not runts:
        raise MeasureError(f"{label}: no whole output pulse")
    shut = shut_from(ck_times, ck_rising, reset)
    return {
        "pulses": found,
        "runts": runts,
        "phase": (reset - before[-1]) / period,
        "stray": int(np.count_nonzero(out.edges[out.rising] >= shut)),
        "peak": peak(time, output, out, shut, np.inf, vdd),
    }


def figures(waves, schedule, vdd, resets):
    """Every figure of the gate bench from the main run and the reset runs."""
    time = waves["time"]
    output = waves["v(clk_out)"]
    out = analyse(time, output, vdd)
    rises = out.edges[out.rising]
    ck_times, ck_rising = crossings(time, waves["v(ck)"], vdd / 2)
    ck = ck_times[ck_rising]
    oe_times, oe_rising = oe_edges(waves, schedule.oe, vdd, "main run")
    if len(oe_times) != len(schedule.oe):
        raise MeasureError(f"main run: oe crossed half supply {len(oe_times)} times for {len(schedule.oe)} driven edges")
    driven = [when for when, _ in schedule.oe]

    def measured(when):
        return oe_times[driven.index(when)]

    sweep_ck = ck[(ck >= schedule.sweep[0]) & (ck < schedule.sweep[1])]
    if len(sweep_ck) < 3:
        raise MeasureError("ck does not run during the sweep")
    period = (sweep_ck[-1] - sweep_ck[0]) / (len(sweep_ck) - 1)

    # clk_out low from each rise of en until oe rises
    if not schedule.starts:
        raise MeasureError("the schedule has no start of the ring")
    starts = [(on, measured(enable)) for on, enable in schedule.starts]
    start_edges = sum(np.count_nonzero((out.edges >= on) & (out.edges < enable)) for on, enable in starts)
    if start_edges:
        raise MeasureError(f"clk_out crossed half supply {start_edges} times while the ring started with oe low")
    start_peaks = [peak(time, output, out, on, enable, vdd) for on, enable in starts]
    if len(start_peaks) < 2:
        raise MeasureError("the schedule has no restart")

    # every oe edge must start or stop the output within MAX_LATENCY ck cycles
    latencies, enable_phases, disable_phases = [], [], []
    for k, (when, high) in enumerate(zip(oe_times, oe_rising)):
        following = oe_times[k + 1] if k + 1 < len(oe_times) else schedule.stop
        before, after = ck[ck < when], ck[ck > when]
        if len(before) == 0 or len(after) < MAX_LATENCY:
            raise MeasureError(f"ck is not running around the oe edge at {when:.6g} s")
        outputs = rises[(rises > when) & (rises < following)]
        if high:
            if len(outputs) == 0:
                raise MeasureError(f"the gate did not open after the oe rise at {when:.6g} s")
            latency = np.count_nonzero(after < outputs[0])
            if latency > MAX_LATENCY:
                raise MeasureError(f"the gate opened {latency} ck cycles after the oe rise at {when:.6g} s")
        else:
            late = outputs[outputs > after[MAX_LATENCY - 1]]
            if len(late):
                raise MeasureError(f"the gate still ran {late[0] - when:.4g} s after the oe fall at {when:.6g} s")
            latency = np.count_nonzero(after < outputs[-1]) + 1 if len(outputs) else 1
        latencies.append(latency)
        if schedule.sweep[0] <= when < schedule.sweep[1]:
            (enable_phases if high else disable_phases).append((when - before[-1]) / period)

    # gate shut before the first start, during each start and after each stop
    if not schedule.stops:
        raise MeasureError("the schedule has no stop")
    stopped = [(shut_from(ck_times, ck_rising, measured(off)), end) for _, off, end in schedule.stops]
    first_oe = oe_times[0]
    shut = [(0.0, first_oe)] + starts + stopped
    stray = sum(np.count_nonzero((rises >= start) & (rises < stop)) for start, stop in shut)
    stop_pulses = [p for on, _, end in schedule.stops for p in out.pulses(measured(on), end)]
    stop_runts = [r for on, _, end in schedule.stops for r in out.runts_in(measured(on), end)]

    # reset runs
    if len(resets) != len(schedule.resets):
        raise MeasureError(f"{len(resets)} reset runs for {len(schedule.resets)} resets")
    cases = [reset_figures(run, schedule, k, period, vdd) for k, run in enumerate(resets)]
    if not cases:
        raise MeasureError("the schedule has no reset")
    reset_pulses = [p for case in cases for p in case["pulses"]]
    reset_runts = [r for case in cases for r in case["runts"]]

    pulses = out.pulses() + reset_pulses
    runts = out.runts + reset_runts
    highs = [width for _, width, high in pulses if high]
    lows = [width for _, width, high in pulses if not high]
    if not highs or not lows:
        raise MeasureError("no whole output pulse")
    result = {
        "start_edges": int(start_edges),
        "start_peak_pct": max(start_peaks),
        "min_pulse_ps": shortest(pulses, runts),
        "min_high_ps": 1e12 * min(highs),
        "min_low_ps": 1e12 * min(lows),
        "runts": len(runts),
        "runt_peak_pct": 100.0 * max((size for _, size, _ in runts), default=0.0),
        "stray_edges": int(stray + sum(case["stray"] for case in cases)),
        "sweep_min_pulse_ps": shortest(out.pulses(*schedule.sweep), out.runts_in(*schedule.sweep)),
        "stop_min_pulse_ps": shortest(stop_pulses, stop_runts),
        "reset_min_pulse_ps": shortest(reset_pulses, reset_runts),
    }
    for k, case in enumerate(cases):
        result[f"reset{k}_min_pulse_ps"] = shortest(case["pulses"], case["runts"])
    for k, case in enumerate(cases):
        result[f"reset_phase{k}_pct"] = 100.0 * case["phase"]
    result.update({
        "reset_phase_gap_pct": 100.0 * widest_gap([case["phase"] for case in cases]),
        "powerup_peak_pct": peak(time, output, out, 0.0, first_oe, vdd),
        "restart_peak_pct": max(start_peaks[1:]),
        "stop_peak_pct": max(peak(time, output, out, start, stop, vdd) for start, stop in stopped),
        "reset_peak_pct": max(case["peak"] for case in cases),
        "latency_min_cycles": min(latencies),
        "latency_max_cycles": max(latencies),
        "enable_phase_gap_pct": 100.0 * widest_gap(enable_phases),
        "disable_phase_gap_pct": 100.0 * widest_gap(disable_phases),
        "ck_ghz": 1e-9 / period,
    })
    return result


def hold_figures(waves, schedule, vdd):
    """Delay of en_held after the first rise of en, and its hold after en falls in the middle stop.

    Both are read where the nets cross half supply.
    """
    time, half = waves["time"], vdd / 2
    figures = {}
    for label, index, rising in (("en_held_delay_ps", 0, True), ("en_hold_ns", 1, False)):
        driven, high = schedule.en[index]
        if high != rising:
            raise MeasureError(f"en edge {index} of the schedule is not a {'rise' if rising else 'fall'}")
        following = schedule.en[index + 1][0] if index + 1 < len(schedule.en) else schedule.stop
        edges = {}
        for name in ("v(en)", "v(en_held)"):
            times, rises = crossings(time, waves[name], half)
            found = times[(rises == rising) & (times >= driven) & (times < following)]
            if len(found) == 0:
                raise MeasureError(f"{name} does not {'rise' if rising else 'fall'} after the driven edge at {driven:.6g} s")
            edges[name] = found[0]
        delay = edges["v(en_held)"] - edges["v(en)"]
        figures[label] = delay * (1e12 if rising else 1e9)
    return figures
