#!/usr/bin/env python3
"""Frequency and supply power of the bdco at given band and fine codes, from short transients."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT))
import corner  # noqa: E402
from bench.common.waves import rising  # noqa: E402

TEMPLATE = HERE / "dco.sp"
LEAVES = [ROOT / "spice" / "btro.sp", ROOT / "spice" / "wtrn.sp"]

# network weights in fine elements
BASE, COARSE, MEDIUM = 187.5, 336, 42

SETTLE = 3e-9
CYCLES = 10
DRIFT = 1e-4
STEP = 2e-12
TIMEOUT = 900

# typical vreg, frequency and ring ground against the fine elements switched on, for initial
# conditions and stop times
TYPICAL = np.array([
    (188, 0.1887, 1.43e+09, 0.0087), (272, 0.2085, 1.774e+09, 0.0121), (356, 0.2250, 2.061e+09, 0.0153),
    (524, 0.2521, 2.528e+09, 0.0214), (692, 0.2743, 2.9e+09, 0.0269), (860, 0.2933, 3.208e+09, 0.0320),
    (1028, 0.3099, 3.471e+09, 0.0367), (1196, 0.3247, 3.698e+09, 0.0411), (1364, 0.3381, 3.897e+09, 0.0452),
    (1552, 0.3517, 4.094e+09, 0.0495)])


class DcoError(Exception):
    pass


def units(band, fine):
    coarse, medium = divmod(band, 8)
    return BASE + COARSE * coarse + MEDIUM * medium + fine


def levels(band, fine):
    if not (0 <= band <= 31 and 0 <= fine <= 63):
        raise DcoError(f"code out of range: band {band}, fine {fine}")
    coarse, medium = divmod(band, 8)
    high = {f"c{k}": k < coarse for k in range(3)}
    high.update({f"m{k}": k < medium for k in range(7)})
    high.update({f"f{k}": k < fine for k in range(63)})
    return high


def guess(band, fine):
    weight = units(band, fine)
    return [float(np.interp(weight, TYPICAL[:, 0], TYPICAL[:, k])) for k in (1, 2, 3)]


def point_text(band, fine, events=(), stop=None, start=None, settle=SETTLE):
    vreg, freq, ground = guess(band, fine)
    if start:
        vreg, ground = start
    stop = float(f"{stop or settle + (CYCLES + 2) / (0.8 * freq):.4g}")
    text = [f".param tstop={stop:.4g} tstep={STEP:.3g}"]
    lines = {"en": True, **levels(band, fine)}
    changes = {}
    for time, name, high in sorted(events):
        if name not in lines:
            raise DcoError(f"no line {name}")
        changes.setdefault(name, []).append((time, high))
    for name, high in lines.items():
        if name not in changes:
            text.append(f"R{name} {'on' if high else 'off'} {name} 1k")
            continue
        # 20 ps edges through the same 1k
        points, level = [(0, high)], high
        for time, new in changes[name]:
            points += [(time, level), (time + 20e-12, new)]
            level = new
        wave = " ".join(f"{time:.4g} {'{vdd}' if value else '0'}" for time, value in points)
        text += [f"V{name} {name}s 0 pwl({wave})", f"R{name} {name}s {name} 1k"]
    # ring started mid-cycle with its boost nodes restored; vgnd starts at its running level,
    # because a step there kicks vbn through the footer gate, and vbn then takes 10 ns to settle
    ring = {"xring.n1": 0, "xring.n2": vreg, "xring.n3": 0, "xring.n4": vreg, "tap": 0}
    ring.update({f"xring.b{k}": vreg for k in range(1, 6)})
    ring.update({f"xring.c{k}": 0 for k in range(1, 6)})
    ring.update({"vreg": vreg, "vring": vreg, "vbn": 0.45, "xring.vgnd": ground})
    text.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in ring.items()))
    return "\n".join(text) + "\n", stop


def prepare(folder, header, netlists):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = Path(header).resolve()
    if not header.is_file():
        raise DcoError(f"no header file {header}")
    (folder / "header.spice").write_text(f".include {header}\n")
    starts = [header.parent / ".spiceinit", Path(os.environ.get("SIGNOFF_DIR", "/nonexistent")) / ".spiceinit"]
    start = next((path.read_text() for path in starts if path.is_file()), corner.spiceinit())
    (folder / ".spiceinit").write_text(start)
    names = []
    for netlist in netlists:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise DcoError(f"no netlist file {netlist}")
        names.append(f".include {netlist}\n")
    (folder / "netlist.spice").write_text("".join(names))
    shutil.copy(TEMPLATE, folder / "dco.sp")
    return folder


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    text = Path(header).read_text()
    for line in text.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    for line in text.splitlines():
        if line.startswith(".include"):
            inner = Path(line.split(None, 1)[1].strip())
            if inner.is_file() and inner.suffix != ".pm":
                return supply(inner)
    raise DcoError(f"{header}: no vdd parameter")


def ngspice(folder, timeout=TIMEOUT):
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "dco.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise DcoError(f"{folder}: ngspice exit code {process.returncode}, see ngspice.log")
    return usage.ru_utime + usage.ru_stime


def read_waves(path, stop):
    if not path.is_file():
        raise DcoError(f"{path}: missing, the run produced no waves")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise DcoError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise DcoError(f"{path}: garbled table")
    waves = dict(zip(names, table.T))
    if "time" not in waves or waves["time"][-1] < stop * (1 - 1e-6):
        reached = waves.get("time", [0])[-1]
        raise DcoError(f"{path}: run stopped at {reached:.4g} s before {stop:.4g} s")
    return waves


def evaluate(waves, vdd, settle=SETTLE, cycles=CYCLES):
    time, tap = waves["time"], waves["v(tap)"]
    late = time >= settle
    if late.sum() < 10:
        raise DcoError("no samples after settling")
    high, low = float(tap[late].max()), float(tap[late].min())
    if high - low < 0.1:
        raise DcoError(f"tap swing only {high - low:.3g} V, the ring is not running")
    middle = (high + low) / 2
    edges = rising(time[late], tap[late], middle)
    if len(edges) < cycles + 1:
        raise DcoError(f"{len(edges)} rising edges after settling, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]
    half = cycles // 2
    drift = (edges[-1] - edges[-1 - half]) / (edges[half] - edges[0]) - 1
    window = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    inside = time[window][-1] - time[window][0]
    drawn = -np.trapezoid(waves["i(vdd)"][window], time[window]) / inside
    ring = np.trapezoid(waves["v(vreg)"][window] * waves["i(vprobe)"][window], time[window]) / inside
    return {"freq": cycles / span, "power": vdd * drawn, "ring_power": ring,
            "vreg": float(waves["v(vreg)"][window].mean()), "vgnd": float(waves["v(xring.vgnd)"][window].mean()),
            "vbn": float(waves["v(vbn)"][window].mean()), "tap_high": high, "tap_low": low,
            "tap_mean": float(np.trapezoid(tap[window], time[window]) / inside), "drift": float(drift)}


def run_point(header, netlists, band, fine, folder, timeout=TIMEOUT, start=None):
    # a run that is still drifting is repeated once from its own levels with twice the settling,
    # which is needed at the slow corner's low bands, where vreg settles in about 0.8 ns
    seconds, settle = 0, SETTLE
    for again in (False, True):
        folder = prepare(folder, header, netlists)
        text, stop = point_text(band, fine, start=start, settle=settle)
        (folder / "point.spice").write_text(text)
        seconds += ngspice(folder, timeout)
        result = evaluate(read_waves(folder / "waves.txt", stop), supply(header), settle)
        if again or abs(result["drift"]) < DRIFT:
            break
        start, settle = (result["vreg"], result["vgnd"]), 2 * SETTLE
    result.update(band=band, fine=fine, cpu_s=seconds, repeated=again)
    return result


def run_events(header, netlists, band, fine, folder, events, stop, timeout=TIMEOUT):
    folder = prepare(folder, header, netlists)
    text, stop = point_text(band, fine, events, stop)
    (folder / "point.spice").write_text(text)
    seconds = ngspice(folder, timeout)
    return read_waves(folder / "waves.txt", stop), seconds


def cycle_means(waves, start):
    """Per-cycle mean of vreg and period, from the rising tap edges after start."""
    time, tap = waves["time"], waves["v(tap)"]
    late = time >= start
    middle = (tap[late].max() + tap[late].min()) / 2
    edges = rising(time[late], tap[late], middle)
    if len(edges) < 4:
        raise DcoError(f"{len(edges)} rising edges after {start:.3g} s")
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        means.append(np.trapezoid(waves["v(vreg)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return (edges[:-1] + edges[1:]) / 2, np.diff(edges), np.array(means)


def step_response(header, netlists, folder, band=12, fine=24, codes=8, at=6e-9, after=6e-9):
    """vreg time constant and frequency change after a step of fine codes."""
    events = [(at, f"f{k}", True) for k in range(fine, fine + codes)]
    waves, seconds = run_events(header, netlists, band, fine, folder, events, at + after)
    middle, period, vreg = cycle_means(waves, SETTLE)
    before, final = vreg[middle < at].mean(), vreg[-3:].mean()
    if abs(final - before) < 1e-4:
        raise DcoError(f"vreg moved only {final - before:.3g} V after the step")
    share = np.abs(vreg - before) / abs(final - before)
    after_step = np.where((middle > at) & (share >= 1 - np.exp(-1)))[0]
    if len(after_step) == 0 or after_step[0] == 0:
        raise DcoError("vreg did not settle after the step")
    k = after_step[0]
    crossing = np.interp(1 - np.exp(-1), [share[k - 1], share[k]], [middle[k - 1], middle[k]])
    return {"tau": crossing - at, "vreg_step": final - before,
            "freq_before": 1 / period[middle < at].mean(), "freq_after": 1 / period[-3:].mean(), "cpu_s": seconds}


def enable_response(header, netlists, folder, band=12, fine=32, low=6e-9, high=16e-9, after=8e-9):
    """Stop and restart of the ring when en falls and rises again."""
    cycle = [(low, "en", False), (high, "en", True)]
    waves, seconds = run_events(header, netlists, band, fine, folder, cycle, high + after)
    time, tap = waves["time"], waves["v(tap)"]
    running = (time > SETTLE) & (time < low)
    middle = (tap[running].max() + tap[running].min()) / 2
    edges = rising(time, tap, middle)
    stopped = (time > high - 1e-9) & (time < high)
    late = edges[edges > high]
    if len(late) < 6:
        raise DcoError(f"ring did not restart, {len(late)} edges after en rose")
    period = np.diff(late)
    settled = late[1:][np.abs(period / period[-1] - 1) < 0.01]
    return {"last_edge_after_low": float(edges[edges < high].max() - low),
            "tap_stopped": float(tap[stopped].mean()), "tap_stopped_spread": float(np.ptp(tap[stopped])),
            "vreg_stopped": float(waves["v(vreg)"][stopped].mean()),
            "first_edge_after_high": float(late[0] - high), "period_within_1pct": float(settled[0] - high),
            "freq_restarted": float(1 / period[-1]), "cpu_s": seconds}


def measure(header, netlists, points, folder, workers=1, timeout=TIMEOUT, starts=None):
    """Frequency (Hz), supply power (W) and ring power (W) at each (band, fine) point, in order.

    starts may give (vreg, vgnd) for some points, from runs nearby, in place of the typical table.
    """
    folder = Path(folder)
    starts = starts or {}

    def one(point):
        band, fine = point
        return run_point(header, netlists, band, fine, folder / f"b{band:02d}_f{fine:02d}", timeout, starts.get(point))

    with ThreadPoolExecutor(max(1, min(workers, 2))) as pool:
        return list(pool.map(one, points))


def between(low, high, band, codes):
    """Starting levels for codes of one band, interpolated from its runs at codes 0 and 63."""
    return {(band, code): tuple(float(np.interp(code, [0, 63], [low[key], high[key]])) for key in ("vreg", "vgnd"))
            for code in codes}


def find_word(header, netlists, target, folder, workers=1, tries=6):
    """Band and fine word (with fraction) for the target frequency, within a quarter of a fine code.

    Among the bands that hold the target, the one that puts the word nearer code 31.5 is kept.
    """
    band = int(np.argmin([abs(guess(b, 32)[1] - target) for b in range(32)]))
    runs, spans, ends = [], {}, {}
    for _ in range(tries):
        low, high = measure(header, netlists, [(band, 0), (band, 63)], folder, workers)
        runs += [low, high]
        spans[band], ends[band] = (low["freq"], high["freq"]), (low, high)
        if low["freq"] <= target <= high["freq"]:
            break
        # a band step is about MEDIUM / 63 of the fine span
        estimate = (target - low["freq"]) / ((high["freq"] - low["freq"]) * MEDIUM / 63)
        move = int(np.clip(np.floor(estimate), -8, 8)) or (1 if target > high["freq"] else -1)
        if not 0 <= band + move <= 31:
            move = int(np.clip(band + move, 0, 31)) - band
        if move == 0 or band + move in spans:
            raise DcoError(f"{target:.4g} Hz lies outside the range of every band")
        band += move
    else:
        raise DcoError(f"no band holds {target:.4g} Hz after {tries} tries")

    position = (target - spans[band][0]) / (spans[band][1] - spans[band][0])
    neighbour = band - 1 if position < 0.15 else band + 1 if position > 0.85 else None
    if neighbour is not None and 0 <= neighbour <= 31:
        low, high = measure(header, netlists, [(neighbour, 0), (neighbour, 63)], folder, workers)
        runs += [low, high]
        ends[neighbour] = (low, high)
        other = (target - low["freq"]) / (high["freq"] - low["freq"])
        if 0 <= other <= 1 and abs(other - 0.5) < abs(position - 0.5):
            band, position = neighbour, other
        spans[neighbour] = (low["freq"], high["freq"])

    code = int(np.clip(np.floor(63 * position), 0, 62))
    for _ in range(tries):
        pair = [(band, code), (band, code + 1)]
        starts = between(*ends[band], band, [code, code + 1])
        below, above = measure(header, netlists, pair, folder, workers, starts=starts)
        runs += [below, above]
        step = above["freq"] - below["freq"]
        if step <= 0:
            raise DcoError(f"fine codes {code} and {code + 1} of band {band} do not rise")
        if target < below["freq"] and code > 0:
            code = max(0, code - max(1, int((below["freq"] - target) / step)))
        elif target > above["freq"] and code < 62:
            code = min(62, code + max(1, int((target - above["freq"]) / step)))
        else:
            break
    else:
        raise DcoError(f"fine word for {target:.4g} Hz not bracketed after {tries} tries")
    word = code + (target - below["freq"]) / (above["freq"] - below["freq"])
    if not 0 <= word <= 63:
        raise DcoError(f"fine word {word:.3f} outside the fine range")
    return band, float(word), runs


def corner_header(corner_name, folder, at=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [part.split("=", 1) for part in at.split(",") if part]
    (folder / "header.spice").write_text(corner.header(corner_name, overrides))
    (folder / ".spiceinit").write_text(corner.spiceinit())
    return folder / "header.spice"


def events(corner_name, folder, at=""):
    header = corner_header(corner_name, folder, at)
    with ThreadPoolExecutor(2) as pool:
        step = pool.submit(step_response, header, LEAVES, Path(folder) / "step")
        enable = pool.submit(enable_response, header, LEAVES, Path(folder) / "enable")
        results = {**{f"step_{key}": value for key, value in step.result().items()},
                   **{f"enable_{key}": value for key, value in enable.result().items()}}
    for key, value in results.items():
        print(f"{key} = {value:.4g}")
    return 0


def points(corner_name, folder, chosen, target, workers, at=""):
    header = corner_header(corner_name, folder, at)
    if target:
        band, word, runs = find_word(header, LEAVES, target, Path(folder) / "runs", workers)
        print(f"band = {band}\nword = {word:.3f}\nruns = {len(runs)}\ncpu_s = {sum(r['cpu_s'] for r in runs):.0f}")
        return 0
    pairs = [tuple(int(x) for x in item.split(":")) for item in chosen.split(",")]
    for r in measure(header, LEAVES, pairs, Path(folder) / "runs", workers):
        print(f"band {r['band']:2d} fine {r['fine']:2d}  {r['freq'] / 1e9:.4f} GHz  {r['power'] * 1e3:.2f} mW"
              f"  ring {r['ring_power'] * 1e3:.2f} mW  vreg {r['vreg']:.4f} V"
              f"  tap {r['tap_low']:.3f} to {r['tap_high']:.3f} V"
              f"  drift {r['drift']:.1e}  cpu {r['cpu_s']:.0f} s")
    return 0


def table(corner_name, folder, fine_codes, workers, at=""):
    folder = Path(folder)
    header = corner_header(corner_name, folder, at)
    grid = [(band, fine) for band in range(32) for fine in fine_codes]
    results = measure(header, LEAVES, grid, folder / "runs", workers)
    freq = {(r["band"], r["fine"]): r["freq"] for r in results}
    low, top = min(fine_codes), max(fine_codes)

    # band that holds 3 ghz, fine curve inside it
    holding = [b for b in range(32) if freq[(b, low)] <= 3e9 <= freq[(b, top)]]
    curve = []
    if holding:
        band = holding[len(holding) // 2]
        codes = sorted((set(range(0, 64, 4)) | {63}) - set(fine_codes))
        ends = [next(r for r in results if (r["band"], r["fine"]) == (band, code)) for code in (low, top)]
        starts = between(*ends, band, range(64)) if (low, top) == (0, 63) else None
        curve = measure(header, LEAVES, [(band, code) for code in codes], folder / "runs", workers, starts=starts)
        freq.update({(r["band"], r["fine"]): r["freq"] for r in curve})
        known = sorted(k for (b, k) in freq if b == band)
        nearest = int(np.interp(3e9, [freq[(band, k)] for k in known], known))
        pair = [(band, code) for code in (nearest, nearest + 1) if (band, code) not in freq and code <= 63]
        curve += measure(header, LEAVES, pair, folder / "runs", workers, starts=starts)
        freq.update({(r["band"], r["fine"]): r["freq"] for r in curve})
        results += curve
    return summarize(results, freq, low, top, holding)


def summarize(results, freq, low, top, holding):
    steps = [freq[(b + 1, low)] - freq[(b, low)] for b in range(31)]
    spans = [freq[(b, top)] - freq[(b, low)] for b in range(32)]
    inside = [b for b in range(31) if freq[(b, top)] >= 2e9 and freq[(b + 1, low)] <= 3e9]
    overlap = [(freq[(b, top)] - freq[(b + 1, low)]) / spans[b] for b in inside]
    ratio = [spans[b] / steps[b] for b in inside]
    summary = {"fmin_ghz": freq[(0, low)] / 1e9, "fmax_ghz": freq[(31, top)] / 1e9,
               "step_min_mhz": min(steps) / 1e6, "step_max_mhz": max(steps) / 1e6,
               "step_min_inside_mhz": min(steps[b] for b in inside) / 1e6 if inside else None,
               "step_max_inside_mhz": max(steps[b] for b in inside) / 1e6 if inside else None,
               "overlap_pct": 100 * min(overlap) if overlap else None,
               "span_over_step": min(ratio) if ratio else None,
               "cpu_s_point": float(np.mean([r["cpu_s"] for r in results])),
               "cpu_s_total": float(sum(r["cpu_s"] for r in results))}
    if holding:
        band = holding[len(holding) // 2]
        codes = sorted(k for (b, k) in freq if b == band)
        values = [freq[(band, k)] for k in codes]
        at = min(max(int(np.searchsorted(values, 3e9)), 1), len(codes) - 1)
        summary["band_3ghz"] = band
        summary["fine_step_3ghz_mhz"] = (values[at] - values[at - 1]) / (codes[at] - codes[at - 1]) / 1e6
        near = min((r for r in results if r["band"] == band), key=lambda r: abs(r["freq"] - 3e9))
        summary["power_3ghz_mw"] = near["power"] * 1e3
        summary["ring_power_3ghz_mw"] = near["ring_power"] * 1e3
    return {"summary": summary, "points": results}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--folder", type=Path, default=Path("/tmp/pt/dco"))
    parser.add_argument("--fine", default="0,63", help="fine codes run in every band")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--at", default="", help="overrides such as cwire=0.3e-15")
    parser.add_argument("--json", type=Path, help="also write the points and summary here")
    parser.add_argument("--events", action="store_true", help="run the fine step and the enable cycle instead")
    parser.add_argument("--points", help="run only these points, such as 0:0,31:63")
    parser.add_argument("--target", type=float, help="find the band and fine word for this frequency (Hz) instead")
    args = parser.parse_args(argv)
    fine_codes = sorted({int(code) for code in args.fine.split(",")})
    if len(fine_codes) < 2:
        parser.error("--fine needs at least two codes")
    folder = args.folder / (args.corner + "".join("_" + part.replace("=", "") for part in args.at.split(",") if part))
    try:
        if args.events:
            return events(args.corner, folder, args.at)
        if args.points or args.target:
            return points(args.corner, folder, args.points, args.target, args.workers, args.at)
        result = table(args.corner, folder, fine_codes, args.workers, args.at)
    except DcoError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    freq = {(r["band"], r["fine"]): r for r in result["points"]}
    print("band  " + "  ".join(f"f{code:<2d} GHz" for code in fine_codes) + "  power mW")
    for band in range(32):
        row = [freq[(band, code)]["freq"] / 1e9 for code in fine_codes]
        power = freq[(band, fine_codes[0])]["power"] * 1e3
        print(f"{band:4d}  " + "  ".join(f"{value:7.4f}" for value in row) + f"  {power:8.2f}")
    for key, value in result["summary"].items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    if args.json:
        args.json.write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
