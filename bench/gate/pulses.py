"""Edges, pulses and runts of the gated clock, and the figures of each gate case."""

import sys
from dataclasses import dataclass, field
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
    """Driven edges of ben, en and oe as (time, high), and the times that bound each case.

    fault runs from the fault's oe rise to the restart, and the ring is stopped from the fault's en
    fall until then. restart runs to the end and holds the sweep and the reset. sweep runs from the
    first oe rise after the restart to the reset's oe rise. The network lines return to band 16 at
    line_reset. starts holds (en rise, oe rise) of each start of the ring, over which clk_out must
    stay low.
    """
    ben: list
    en: list
    oe: list
    sweep: tuple
    fault: tuple
    stopped: tuple
    restart: tuple
    line_reset: float
    stop: float
    starts: list = field(default_factory=list)


def figures(waves, schedule, vdd):
    """Every figure of the gate bench from one run."""
    time = waves["time"]
    output = waves["v(clk_out)"]
    out = analyse(time, output, vdd)
    rises = out.edges[out.rising]
    ck = rising_edges(time, waves["v(ck)"], vdd / 2)
    oe_times, oe_rising = crossings(time, waves["v(oe)"], vdd / 2)
    if len(oe_times) != len(schedule.oe):
        raise MeasureError(f"oe crossed half supply {len(oe_times)} times for {len(schedule.oe)} driven edges")
    if list(oe_rising) != [high for _, high in schedule.oe]:
        raise MeasureError("oe edges arrived out of order")
    sweep_ck = ck[(ck >= schedule.sweep[0]) & (ck < schedule.sweep[1])]
    if len(sweep_ck) < 3:
        raise MeasureError("ck does not run during the sweep")
    period = (sweep_ck[-1] - sweep_ck[0]) / (len(sweep_ck) - 1)

    # every oe edge must start or stop the output within MAX_LATENCY ck cycles
    latencies, enable_phases, disable_phases = [], [], []
    for k, (when, high) in enumerate(zip(oe_times, oe_rising)):
        if schedule.stopped[0] <= when < schedule.stopped[1]:
            continue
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

    # cases in operation, the fault case apart
    after_restart = (oe_times >= schedule.restart[0]) & (oe_times < schedule.restart[1])
    restart_oe, restart_rising = oe_times[after_restart], oe_rising[after_restart]
    if len(restart_oe) < 2 or list(restart_rising[-2:]) != [True, False]:
        raise MeasureError("the reset case needs one oe rise and one oe fall after the restart")
    reset_on = restart_oe[-2]
    first_oe = oe_times[0]
    closed = restart_oe[-1] + MAX_LATENCY * period
    normal = [(0.0, schedule.fault[0]), (schedule.restart[0], schedule.stop)]
    pulses = [p for start, stop in normal for p in out.pulses(start, stop)]
    runts = [r for start, stop in normal for r in out.runts_in(start, stop)]
    highs = [width for _, width, high in pulses if high]
    lows = [width for _, width, high in pulses if not high]
    if not highs or not lows:
        raise MeasureError("no whole output pulse")
    shut = [(0.0, first_oe), (schedule.restart[0], restart_oe[0]), (closed, schedule.stop)]
    stray = sum(np.count_nonzero((rises >= start) & (rises < stop)) for start, stop in shut)

    def peak(start, stop):
        keep = (time >= start) & (time < stop)
        if not keep.any():
            raise MeasureError(f"no samples from {start:.6g} to {stop:.6g} s")
        return 100.0 * float(output[keep].max()) / vdd

    # clk_out low from each rise of en until oe rises
    if not schedule.starts:
        raise MeasureError("the schedule has no start of the ring")
    start_edges = sum(np.count_nonzero((out.edges >= on) & (out.edges < enable)) for on, enable in schedule.starts)
    start_peak = max(peak(on, enable) for on, enable in schedule.starts)
    if start_edges:
        raise MeasureError(f"clk_out crossed half supply {start_edges} times while the ring started with oe low")

    fault_runts = out.runts_in(*schedule.fault)
    return {
        "start_edges": int(start_edges),
        "start_peak_pct": start_peak,
        "min_pulse_ps": shortest(pulses, runts),
        "min_high_ps": 1e12 * min(highs),
        "min_low_ps": 1e12 * min(lows),
        "runts": len(runts),
        "runt_peak_pct": 100.0 * max((size for _, size, _ in runts), default=0.0),
        "stray_edges": int(stray),
        "sweep_min_pulse_ps": shortest(out.pulses(*schedule.sweep), out.runts_in(*schedule.sweep)),
        "powerup_peak_pct": peak(0.0, first_oe),
        "restart_peak_pct": peak(schedule.restart[0], restart_oe[0]),
        "reset_min_pulse_ps": shortest(out.pulses(reset_on, schedule.stop), out.runts_in(reset_on, schedule.stop)),
        "reset_peak_pct": peak(closed, schedule.stop),
        "fault_min_pulse_ps": shortest(out.pulses(*schedule.fault), fault_runts),
        "fault_runts": len(fault_runts),
        "latency_min_cycles": min(latencies),
        "latency_max_cycles": max(latencies),
        "enable_phase_gap_pct": 100.0 * widest_gap(enable_phases),
        "disable_phase_gap_pct": 100.0 * widest_gap(disable_phases),
        "ck_ghz": 1e-9 / period,
    }
