"""Transient checks of the divider and the frequency counter at one corner."""

import argparse
import os
import random
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT))
import corner as corners  # noqa: E402
from bench.common.waves import WaveError, edges as crossings  # noqa: E402
from bench.common.waves import average as window_average  # noqa: E402

FMAX_GHZ = {"tt_0p70v_25c": 5.0, "ff_0p735v_m40c": 6.0, "ss_0p665v_125c": 4.0}
STATE_NODES = ["an0", "en0", "an1", "en1", "an2", "en2", "fq", "qn0", "m1", "s1"]

# qen and en schedule in ck periods after the clock starts, en edges within the low half of the ck source
TON1, TOFF1, TON2, TSTOP = 40.37, 76.81, 100.63, 120.0
EN_OFF, EN_ON, TEND = 120.75, 150.75, 192.0
SETTLE = 3                 # ck periods allowed after a qen edge
FIRST_COUNT = 5            # ck edges from en rising to the first fb edge, set by the reset state
TIMEOUT_S = 1800
HEADING = (f"{'corner':16} {'N':>3} {'GHz':>5} {'start':>6} {'delay ps':>8} {'spread':>7} {'low ck':>6} "
           f"{'fb mV':>6} {'qen0 mW':>8} {'qen1 mW':>8} {'cpu s':>6}  result")


class CheckError(Exception):
    pass


def average(time, value, start, stop):
    try:
        return window_average(time, value, start, stop, least=10)
    except WaveError as error:
        raise CheckError(f"averaging window: {error}") from None


def write_run(folder, corner, ratio, freq_ghz, max_step, seed, netlist, overrides):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(corner, overrides))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    vdd = dict(overrides).get("vdd", corners.corners()[corner]["vdd"])
    vdd = float(vdd)
    tck = 1e-9 / freq_ghz
    tramp = 200e-12
    tstart = tramp + 100e-12
    bits = ratio - 8
    lines = [f".include {netlist}",
             f".param tck={tck:.6e} tedge={0.08 * tck:.4e} tramp={tramp:.3e} tstart={tstart:.3e}",
             f".param bit0={bits & 1} bit1={(bits >> 1) & 1} bit2={(bits >> 2) & 1}",
             f".param ton1={tstart + TON1 * tck:.6e} toff1={tstart + TOFF1 * tck:.6e} "
             f"ton2={tstart + TON2 * tck:.6e}",
             f".param toff={tstart + EN_OFF * tck:.6e} ton={tstart + EN_ON * tck:.6e}"]

    # random start states hold the supply at vdd, so the operating point keeps them
    if seed is None:
        lines.append(".param vstart=0")
    else:
        lines.append(f".param vstart={vdd}")
        pick = random.Random(seed)
        lines += [f".ic v(xdiv.{node})={vdd * pick.randint(0, 1)}" for node in STATE_NODES]
    tstop = tstart + TEND * tck
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {tstop:.6e} 0 {max_step:.3e}",
              "wrdata waves.txt v(ck) v(fb) v(q0) v(q1) i(vdd)", ".endc"]
    (folder / "run.spice").write_text("\n".join(lines) + "\n")
    return dict(tck=tck, tstart=tstart, tstop=tstop, vdd=vdd)


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(HERE / "tran.sp")], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}")
    text = (folder / "ngspice.log").read_text(errors="replace")
    if "aborted" in text or "Timestep too small" in text:
        raise CheckError("ngspice aborted the transient")
    return cpu


def load(folder, run):
    path = folder / "waves.txt"
    if not path.exists():
        raise CheckError("no waveform file")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise CheckError(f"unreadable waveform file: {error}") from error
    if data.ndim != 2 or data.shape[1] != 6:
        raise CheckError("waveform file has the wrong shape")
    if data[-1, 0] < run["tstop"] * (1 - 1e-6):
        raise CheckError(f"run stopped at {data[-1, 0]:.4e} s before {run['tstop']:.4e} s")
    return {name: data[:, k] for k, name in enumerate(["time", "ck", "fb", "q0", "q1", "ivdd"])}


def check_divider(waves, run, ratio):
    time, half, tck = waves["time"], run["vdd"] / 2, run["tck"]
    ck = crossings(time, waves["ck"], half)
    fb_rise = crossings(time, waves["fb"], half)
    fb_fall = crossings(time, waves["fb"], half, rising=False)
    stop = run["tstart"] + EN_OFF * tck
    ck, fb_rise, fb_fall = ck[ck < stop], fb_rise[fb_rise < stop], fb_fall[fb_fall < stop]
    time, fb = time[time < stop], waves["fb"][time < stop]

    # the first two fb edges are start-up
    edges = fb_rise[2:]
    if len(edges) < 5:
        raise CheckError(f"only {len(fb_rise)} fb rising edges")
    counts = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(edges[:-1], edges[1:])]
    if any(count != ratio for count in counts):
        raise CheckError(f"ck periods between fb edges {counts}, expected {ratio}")
    periods = np.diff(edges) / tck
    if np.max(np.abs(periods - ratio)) > 0.05:
        raise CheckError(f"fb period {periods} ck periods, expected {ratio}")

    # fb must sit at a rail away from its own edges
    moves = np.sort(np.concatenate([fb_rise, fb_fall]))
    settled = np.where(time > edges[0])[0]
    nearest = np.clip(np.searchsorted(moves, time[settled]), 1, len(moves) - 1)
    gap = np.minimum(np.abs(time[settled] - moves[nearest - 1]), np.abs(time[settled] - moves[nearest]))
    quiet = settled[gap > 0.25 * tck]
    level = fb[quiet]
    glitch = float(np.max(np.minimum(np.abs(level), np.abs(run["vdd"] - level))))
    if glitch > 0.15 * run["vdd"]:
        raise CheckError(f"fb strays {1e3 * glitch:.0f} mV from its rail")

    # delay from the ck edge that launches fb, and the low pulse before it
    delays = np.array([edge - ck[ck < edge][-1] for edge in edges])
    lows = np.array([edge - fb_fall[fb_fall < edge][-1] for edge in edges]) / tck
    if np.max(np.abs(lows - 1)) > 0.25:
        raise CheckError(f"fb low for {lows} ck periods, expected 1")
    return dict(delay_ps=1e12 * float(np.mean(delays)), delay_spread_ps=1e12 * float(np.ptp(delays)),
                low_ck=float(np.mean(lows)), glitch_mv=1e3 * glitch, edges=fb_rise)


def check_counter(waves, run):
    time, half, tck, vdd = waves["time"], run["vdd"] / 2, run["tck"], run["vdd"]
    start = run["tstart"]
    ck = crossings(time, waves["ck"], half)
    q0, q1 = (np.sort(np.concatenate([crossings(time, waves[name], half, rising) for rising in (True, False)]))
              for name in ("q0", "q1"))
    q0_fall = crossings(time, waves["q0"], half, rising=False)
    on1, off1, on2, stop = (start + tck * mark for mark in (TON1, TOFF1, TON2, TSTOP))

    # counting windows, the second closed by en falling rather than by qen
    for low, high, settle in ((on1, off1, SETTLE), (on2, stop, 0)):
        toggles = np.sum((q0 > low) & (q0 <= high + settle * tck))
        clocks = np.sum((ck > low) & (ck <= high))
        if abs(toggles - clocks) > 1:
            raise CheckError(f"q0 toggled {toggles} times for {clocks} ck edges while qen was high")
        inner = q1[(q1 > low + SETTLE * tck) & (q1 < high)]
        steps = np.diff(inner) / tck
        if len(inner) < 3 or np.max(np.abs(steps - 2)) > 0.2:
            raise CheckError(f"q1 toggles every {steps} ck periods, expected 2")
        for edge in inner:
            if not np.any((q0_fall < edge) & (q0_fall > edge - tck)):
                raise CheckError(f"q1 edge at {edge:.4e} s does not follow a q0 fall")

    # holding windows, including the power-up state before the first enable
    for low, high in ((start + SETTLE * tck, on1), (off1 + SETTLE * tck, on2)):
        for name, edges in (("q0", q0), ("q1", q1)):
            if np.any((edges > low) & (edges < high)):
                raise CheckError(f"{name} moved while qen was low")
            level = waves[name][np.searchsorted(time, high)]
            if min(level, vdd - level) > 0.1 * vdd:
                raise CheckError(f"{name} sits at {level:.3f} V at the end of a hold")


def check_restart(waves, run, ratio):
    """fb holds high while en is low, and counts FIRST_COUNT and then ratio ck edges after en rises."""
    time, half, tck, vdd = waves["time"], run["vdd"] / 2, run["tck"], run["vdd"]
    off, on = (run["tstart"] + mark * tck for mark in (EN_OFF, EN_ON))
    ck = crossings(time, waves["ck"], half)
    fb_rise = crossings(time, waves["fb"], half)
    fb_fall = crossings(time, waves["fb"], half, rising=False)

    stopped = (time > off + SETTLE * tck) & (time < on)
    if np.any((ck > off + tck) & (ck < on)):
        raise CheckError("ck ran while en was low")
    if np.any((fb_fall > off + SETTLE * tck) & (fb_fall < on)):
        raise CheckError("fb fell while en was low")
    if not stopped.any() or np.min(waves["fb"][stopped]) < 0.9 * vdd:
        raise CheckError("fb did not hold high while en was low")

    clocks = ck[ck > on]
    edges = fb_rise[fb_rise > on]
    if len(edges) < 3:
        raise CheckError(f"only {len(edges)} fb edges after en rose")
    counts = [int(np.sum((clocks > a) & (clocks <= b))) for a, b in zip([on] + list(edges[:-1]), edges)]
    expected = [FIRST_COUNT] + [ratio] * (len(edges) - 1)
    if counts != expected:
        raise CheckError(f"ck edges to each fb edge after en rose {counts}, expected {expected}")
    return counts


def count_errors(waves, run, ratio):
    """First count after en rises and the number of wrong counts, before the stop and after the restart."""
    time, half, tck = waves["time"], run["vdd"] / 2, run["tck"]
    off, on = (run["tstart"] + mark * tck for mark in (EN_OFF, EN_ON))
    ck = crossings(time, waves["ck"], half)
    fb_rise = crossings(time, waves["fb"], half)
    before = fb_rise[fb_rise < off][2:]
    after = np.concatenate([[on], fb_rise[fb_rise > on]])
    if len(before) < 3 or len(after) < 3:
        raise CheckError(f"too few fb edges to count, {len(before)} before the stop and {len(after) - 1} after")
    counts = [int(np.sum((ck > a) & (ck <= b))) for edges in (before, after) for a, b in zip(edges[:-1], edges[1:])]
    first = counts[len(before) - 1]
    expected = [ratio] * (len(before) - 1) + [FIRST_COUNT] + [ratio] * (len(after) - 2)
    return dict(first_count=first, count_errors=sum(c != e for c, e in zip(counts, expected)), counts=len(counts))


def top_frequency(path):
    """fmax_ghz of a bands run, from its log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"no bands log: {error}") from error
    found = {float(value) for value in re.findall(r"\bfmax_ghz\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)}
    if len(found) != 1:
        raise CheckError(f"{path} gives {len(found)} values of fmax_ghz, one expected")
    return found.pop()


def power_mw(waves, run, edges):
    tck, start = run["tck"], run["tstart"]
    windows = {"qen_low": (start + 8 * tck, start + TON1 * tck),
               "qen_high": (start + (TON1 + SETTLE) * tck, start + TOFF1 * tck)}
    result = {}
    for name, (low, high) in windows.items():
        inside = edges[(edges >= low) & (edges <= high)]
        if len(inside) < 2:
            raise CheckError(f"no whole fb period for power with {name}")
        current = average(waves["time"], waves["ivdd"], inside[0], inside[-1])
        result[name] = -1e3 * run["vdd"] * current
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(FMAX_GHZ))
    parser.add_argument("--ratios", default="8,9,10,11,12")
    parser.add_argument("--freqs", default="", help="ck frequencies in GHz or max, default 3,max")
    parser.add_argument("--top-log", type=Path, help="bands log whose fmax_ghz raises max when it is higher")
    parser.add_argument("--seeds", default="", help="random start states, run at N = 12 and the maximum")
    parser.add_argument("--at", default="", help="overrides such as cwire=0.3e-15,temp=125")
    parser.add_argument("--max-step", type=float, default=2e-12)
    parser.add_argument("--runs", type=Path, default=Path(tempfile.gettempdir()) / "paltick-div")
    parser.add_argument("--netlist", type=Path,
                        default=Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "spice" / "div.sp")))
    args = parser.parse_args(argv)

    overrides = [part.split("=", 1) for part in args.at.split(",") if part]
    top = FMAX_GHZ[args.corner]
    if args.top_log:
        try:
            top = max(top, top_frequency(args.top_log))
        except CheckError as error:
            print(f"FAIL {error}")
            return 1
    freqs = [top if f == "max" else float(f) for f in args.freqs.split(",") if f]
    freqs = freqs or [3.0, top]
    if min(freqs) <= 0:
        parser.error("frequencies must be positive")
    ratios = [int(n) for n in args.ratios.split(",") if n]
    if not ratios or min(ratios) < 8 or max(ratios) > 15:
        parser.error("ratios must lie in 8 to 15")
    cases = [(n, f, None) for f in freqs for n in ratios]
    cases += [(12, top, int(s)) for s in args.seeds.split(",") if s]

    failures, cpu_total, figures = 0, 0.0, {"top_ghz": top, "count_errors": 0}
    print(HEADING)
    for ratio, freq, seed in cases:
        name = f"n{ratio}_f{freq:g}" + ("" if seed is None else f"_s{seed}")
        folder = args.runs / (args.corner + "".join(f"_{key}{value}" for key, value in overrides)) / name
        start = "ramp" if seed is None else f"s{seed}"
        label = f"{args.corner:16} {ratio:3d} {freq:5.2f} {start:>6}"
        try:
            run = write_run(folder, args.corner, ratio, freq, args.max_step, seed,
                            args.netlist.resolve(), overrides)
            cpu = simulate(folder)
            cpu_total += cpu
            waves = load(folder, run)
            counted = count_errors(waves, run, ratio)
            figures[f"first_count_{name}"] = counted["first_count"]
            figures[f"count_errors_{name}"] = counted["count_errors"]
            figures["count_errors"] += counted["count_errors"]
            divider = check_divider(waves, run, ratio)
            check_counter(waves, run)
            check_restart(waves, run, ratio)
            power = power_mw(waves, run, divider["edges"])
            print(f"{label} {divider['delay_ps']:8.1f} {divider['delay_spread_ps']:7.2f} "
                  f"{divider['low_ck']:6.2f} {divider['glitch_mv']:6.0f} {power['qen_low']:8.4f} "
                  f"{power['qen_high']:8.4f} {cpu:6.1f}  pass")
        except (CheckError, subprocess.TimeoutExpired, OSError, ValueError) as error:
            failures += 1
            print(f"{label} {'':58}  FAIL {error}")
    print(f"cpu seconds {cpu_total:.1f}, failures {failures}")
    figures |= {"failures": failures, "cpu_s": cpu_total}
    for key, value in figures.items():
        print(f"{key.replace('.', 'p')} = {value:g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
