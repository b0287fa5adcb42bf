#!/usr/bin/env python3
"""Transfer, LSB, saturation and power of the pfd and tdc at one corner."""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from bench.common.waves import edges as crossings  # noqa: E402
PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 18e-12
WARMUP = 2
OUTPUTS = [f"t{i}" for i in range(16)] + ["lead"]
WINDOW = "v(xtdc.p)"


class BenchError(Exception):
    pass


def sweep(short):
    if short:
        points = [-250, -200, -150, -100, -60, -30] + list(range(-24, 0, 4)) + list(range(0, 252, 4))
    else:
        points = list(range(-150, -40, 5)) + list(range(-40, 41, 2)) + list(range(45, 151, 5))
    # fixed-seed shuffle, so a sampler that remembers the last code shows up as a non-monotonic transfer
    np.random.default_rng(1).shuffle(points)
    return [float(p) * 1e-12 for p in points]


def stimulus(delays, vdd, step):
    cycles = [0.0] * WARMUP + delays
    points = ["0 0"]
    for n, delay in enumerate(cycles):
        rise = FIRST_EDGE + n * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    stop = FIRST_EDGE + len(cycles) * PERIOD
    return "\n".join([
        f"Vrs rs 0 PULSE(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "Vfs fs 0 PWL(" + " ".join(points) + ")",
        f".tran {step:.3e} {stop:.6e} uic", ""]), stop


def read_raw(path):
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode().splitlines()
    count = points = None
    names = []
    for number, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[number + 1:number + 1 + count]]
    if not count or not points or len(names) != count:
        raise BenchError(f"{path} has a garbled header")
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if values.size != count * points:
        raise BenchError(f"{path} holds {values.size} values, expected {count * points}")
    table = values.reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def at(time_axis, wave, instant):
    return float(np.interp(instant, time_axis, wave))


def thresholds(points):
    """Position and half-uncertainty of each code step k against |dt|, from (|dt|, code) pairs sorted by |dt|."""
    steps = {}
    for (t_low, c_low), (t_high, c_high) in zip(points, points[1:]):
        for k in range(c_low + 1, c_high + 1):
            steps.setdefault(k, ((t_low + t_high) / 2, (t_high - t_low) / 2))
    return steps


def single(found, name, cycle):
    if len(found) != 1:
        raise BenchError(f"cycle {cycle}: {len(found)} {name} edges where exactly one belongs")
    return found[0]


def analyse(waves, delays, vdd, stop):
    time_axis = waves["time"]
    if time_axis[-1] < stop * (1 - 1e-6):
        raise BenchError(f"run stopped at {time_axis[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    half = vdd / 2
    if WINDOW not in waves:
        raise BenchError(f"no {WINDOW} in the waves")
    rising = {name: crossings(time_axis, waves[f"v({name})"], half, True) for name in ("ref", "fb", "up", "dn")}
    falling = {name: crossings(time_axis, waves[f"v({name})"], half, False) for name in ("ref", "up", "dn")}
    closing = crossings(time_axis, waves[WINDOW], half, False)
    inside = lambda found, low, high: found[(found > low) & (found < high)]
    supply = -waves["i(vdut)"]
    rows = []
    for n, delay in enumerate(delays, start=WARMUP):
        nominal = FIRST_EDGE + n * PERIOD
        ref_edge = single(inside(rising["ref"], nominal - 1e-9, nominal + 1e-9), "ref", n)
        fb_edge = single(inside(rising["fb"], nominal - 1e-9, nominal + 1e-9), "fb", n)
        sample = single(inside(falling["ref"], ref_edge + 1e-9, ref_edge + 3e-9), "falling ref", n)
        first, late = min(ref_edge, fb_edge), max(ref_edge, fb_edge)
        next_delay = delays[n + 1 - WARMUP] if n + 1 - WARMUP < len(delays) else 0.0
        window_end = min(nominal + PERIOD + min(next_delay, 0.0), stop) - 20e-12

        widths, edges = {}, {}
        for name in ("up", "dn"):
            rise = single(inside(rising[name], first - 20e-12, late + 300e-12), f"{name} rising", n)
            fall = single(inside(falling[name], rise, late + 400e-12), f"{name} falling", n)
            widths[name] = fall - rise
            edges[name] = (rise, fall)

        # the window must close while both pulses are still high
        later = max(edges["up"][0], edges["dn"][0])
        close = single(inside(closing, later, late + 400e-12), "window closing", n)
        pulse = (time_axis > first - 20e-12) & (time_axis < late + 400e-12)
        rest = (time_axis > late + 400e-12) & (time_axis < window_end)
        swing = {name: (waves[f"v({name})"][pulse].max(), waves[f"v({name})"][rest].max()) for name in ("up", "dn")}

        bits = {name: at(time_axis, waves[f"v({name})"], sample) > half for name in OUTPUTS}
        code_bits = [bits[f"t{i}"] for i in range(16)]
        bubbles = sum(1 for i in range(15) if code_bits[i + 1] and not code_bits[i])

        # valid: every output within a tenth of the supply of its sampled level
        hold = (time_axis > late) & (time_axis < window_end)
        valid_after = 0.0
        steady = True
        for name in OUTPUTS:
            wave = waves[f"v({name})"][hold]
            off = np.nonzero(np.abs(wave - (vdd if bits[name] else 0.0)) > 0.1 * vdd)[0]
            if off.size:
                last = time_axis[hold][off[-1]]
                valid_after = max(valid_after, last - late)
                steady = steady and last < sample - 1e-9

        span = (time_axis >= nominal - 0.5e-9) & (time_axis <= nominal + PERIOD - 0.5e-9)
        energy = np.trapezoid(supply[span], time_axis[span]) * vdd
        rows.append(dict(dt=fb_edge - ref_edge, code=sum(code_bits), lead=bits["lead"], bubbles=bubbles,
                         valid_after=valid_after, steady=steady, swing=swing, widths=widths,
                         window=close - later, window_margin=min(edges["up"][1], edges["dn"][1]) - close,
                         power=energy / (time_axis[span][-1] - time_axis[span][0])))
    return rows


def summarise(rows, vdd):
    failures = []
    sides = []
    figures = {}
    for sign, name in [(1, "fb late, lead high"), (-1, "fb early, lead low")]:
        points = sorted((abs(row["dt"]), row["code"]) for row in rows if sign * row["dt"] > 0)
        codes = [c for _, c in points]
        if any(b < a for a, b in zip(codes, codes[1:])):
            failures.append(f"{name}: code not monotonic in |dt|")
        steps = thresholds(points)
        if 1 not in steps or 16 not in steps:
            failures.append(f"{name}: the sweep does not reach both code 1 and code 16")
            continue
        (first, first_error), (full, full_error) = steps[1], steps[16]
        lsb, lsb_error = (full - first) / 15, (first_error + full_error) / 15
        print(f"{name}: code 1 from {first * 1e12:.1f} +- {first_error * 1e12:.1f} ps, 16 from "
              f"{full * 1e12:.1f} +- {full_error * 1e12:.1f} ps, lsb {lsb * 1e12:.2f} +- {lsb_error * 1e12:.2f} ps")
        sides.append((name, first, first_error, lsb, lsb_error))
        figures["code16_ps"] = max(figures.get("code16_ps", 0.0), full * 1e12)
    fine = [lsb for _, _, _, lsb, lsb_error in sides if lsb_error < 0.05 * lsb]
    if fine:
        lsb = float(np.mean(fine))
        print(f"mean lsb {lsb * 1e12:.2f} ps, from the finely swept signs")
        figures["lsb_ps"] = lsb * 1e12
        figures["code1_ps"] = max(first for _, first, _, _, _ in sides) * 1e12
        figures["first_step_lsb"] = figures["code1_ps"] * 1e-12 / lsb
        # the logic reads code t as t + 1/2 lsb, so the first step belongs near one lsb
        for name, first, first_error, _, _ in sides:
            if first_error < 0.3 * lsb and not 0.5 < first / lsb < 1.5:
                failures.append(f"{name}: first step at {first / lsb:.2f} lsb")
    else:
        failures.append("no sign swept finely enough for the lsb")

    wrong_lead = [row for row in rows if abs(row["dt"]) > 2e-12 and row["lead"] != (row["dt"] > 0)]
    if wrong_lead:
        failures.append(f"lead has the wrong sign at {len(wrong_lead)} points, first at dt "
                        f"{wrong_lead[0]['dt'] * 1e12:.1f} ps")
    if any(row["bubbles"] for row in rows):
        failures.append("bubbles in the thermometer code")
    if not all(row["steady"] for row in rows):
        failures.append("code not steady from 1 ns before the sampling edge to the next measurement")
    low_swing = min(min(row["swing"]["up"][0], row["swing"]["dn"][0]) for row in rows)
    residue = max(max(row["swing"]["up"][1], row["swing"]["dn"][1]) for row in rows)
    if low_swing < 0.95 * vdd:
        failures.append(f"up or dn peaks at only {low_swing:.3f} V")
    if residue > 0.05 * vdd:
        failures.append(f"up or dn does not return low ({residue:.3f} V)")
    zero = min(rows, key=lambda row: abs(row["dt"]))
    print(f"at dt {zero['dt'] * 1e12:+.2f} ps: up peak {zero['swing']['up'][0]:.3f} V width "
          f"{zero['widths']['up'] * 1e12:.1f} ps, dn peak {zero['swing']['dn'][0]:.3f} V width "
          f"{zero['widths']['dn'] * 1e12:.1f} ps")
    print(f"lowest up or dn peak over the sweep {low_swing:.3f} V, code valid at most "
          f"{max(row['valid_after'] for row in rows) * 1e12:.1f} ps after the later edge")
    near = [row["power"] for row in rows if abs(row["dt"]) < 5e-12]
    print(f"pfd and tdc supply power {np.mean(near) * 1e3:.4f} mW near zero error, "
          f"{max(row['power'] for row in rows) * 1e3:.4f} mW at most")
    if max(row["power"] for row in rows) > 0.5e-3:
        failures.append("power over 0.5 mW")

    margin = min(rows, key=lambda row: row["window_margin"])
    if margin["window_margin"] <= 0:
        failures.append(f"up or dn falls {-margin['window_margin'] * 1e12:.1f} ps before the sampling window "
                        f"closes at dt {margin['dt'] * 1e12:.1f} ps")
    figures |= {"pulse_ps": min(zero["widths"].values()) * 1e12, "window_ps": zero["window"] * 1e12,
                "window_margin_ps": margin["window_margin"] * 1e12,
                "valid_ps": max(row["valid_after"] for row in rows) * 1e12,
                "power_uw": np.mean(near) * 1e6, "failures": len(failures)}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c")
    parser.add_argument("--run", type=Path, default=Path("/tmp/pt/tdc"))
    parser.add_argument("--short", action="store_true", help="coarse sweep for the slow and fast corners")
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15")
    parser.add_argument("--points", default="", help="comma-separated dt values in ps, in place of the sweep")
    parser.add_argument("--step", type=float, default=20e-12, help="largest time step, s")
    args = parser.parse_args(argv)

    label = "points" if args.points else "short" if args.short else "full"
    folder = args.run / "_".join([args.corner, label] + ([args.at] if args.at else []))
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "bench" / "common" / "corner.py"), args.corner, str(folder)]
    subprocess.run(command + (["--at", args.at] if args.at else []), check=True)
    vdd = None
    for line in (folder / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            vdd = float(line.split("=")[1])
    if vdd is None:
        raise BenchError("no vdd in header.spice")
    delays = [float(p) * 1e-12 for p in args.points.split(",")] if args.points else sweep(args.short)
    text, stop = stimulus(delays, vdd, args.step)
    (folder / "stimulus.spice").write_text(text)
    raw = folder / "tran.raw"
    raw.unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", str(HERE / "tran.sp")], cwd=folder, capture_output=True, text=True,
                                timeout=3600)
    except subprocess.TimeoutExpired as error:
        raise BenchError("ngspice ran out of its hour") from error
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    if "simulation(s) aborted" in log or "Timestep too small" in log:
        raise BenchError(f"ngspice aborted the run, see {folder / 'ngspice.log'}")
    if not raw.exists():
        raise BenchError("ngspice wrote no raw file")

    rows = analyse(read_raw(raw), delays, vdd, stop)
    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, vdd {vdd} V, {len(rows)} points, "
          f"ngspice {children.ru_utime + children.ru_stime:.1f} cpu s")
    print(f"{'dt ps':>8} {'code':>5} {'lead':>5} {'signed':>7} {'valid ps':>9}")
    for row in sorted(rows, key=lambda row: row["dt"]):
        signed = (row["code"] + 0.5) * (1 if row["lead"] else -1)
        print(f"{row['dt'] * 1e12:8.2f} {row['code']:5d} {int(row['lead']):5d} {signed:7.1f} "
              f"{row['valid_after'] * 1e12:9.1f}")
    failures = summarise(rows, vdd)
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAIL {error}")
        sys.exit(2)
