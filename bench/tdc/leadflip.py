#!/usr/bin/env python3
"""Time error at which the lead flag flips, with the divider's fb and the loop's reference buffer."""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import transfer  # noqa: E402
from model import deck  # noqa: E402

BenchError = transfer.BenchError

RATIO = 12
PERIOD = 4e-9
CK_PERIOD = PERIOD / RATIO
CK_START = 0.5e-9
CK_EDGE = 20e-12
EN_RISE = CK_START + 2.75 * CK_PERIOD          # within the low half of the ck source
FIRST_FB = CK_START + 7 * CK_PERIOD             # fifth ck edge after en rises, from the divider's reset
PATH_GUESS = 20e-12                             # fb delay after its ck edge less the reference buffer's delay
WARMUP = 2
COARSE = [float(t) * 1e-12 for t in range(-60, 61, 10)]
ROUNDS = 3
FINE_POINTS = 8


def stimulus(targets, vdd, step):
    """Reference edges that put fb at each target time error after WARMUP cycles at zero."""
    cycles = [0.0] * WARMUP + list(targets)
    edges = [FIRST_FB + PATH_GUESS + n * PERIOD - target for n, target in enumerate(cycles)]
    stop = edges[-1] + PERIOD / 2 + 0.5e-9
    lines = deck.reference_lines(deck.Schedule(edges=edges))
    lines += [
        f"Vcks cks 0 PULSE(0 {vdd} {CK_START:.6e} {CK_EDGE:.3e} {CK_EDGE:.3e} {CK_PERIOD / 2 - CK_EDGE:.6e} "
        f"{CK_PERIOD:.9e})",
        f"Vens ens 0 PWL(0 0 {EN_RISE:.6e} 0 {EN_RISE + CK_EDGE:.6e} {vdd})",
        f".tran {step:.3e} {stop:.6e} uic",
    ]
    return "\n".join(lines) + "\n", edges, stop


def analyse(waves, edges, vdd, stop):
    time_axis = waves["time"]
    if time_axis[-1] < stop * (1 - 1e-6):
        raise BenchError(f"run stopped at {time_axis[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    half = vdd / 2
    rising = {name: transfer.crossings(time_axis, waves[f"v({name})"], half, True) for name in ("ref", "fb")}
    falling = transfer.crossings(time_axis, waves["v(ref)"], half, False)
    inside = lambda found, low, high: found[(found > low) & (found < high)]
    rows = []
    for n, edge in enumerate(edges[WARMUP:], start=WARMUP):
        ref_edge = transfer.single(inside(rising["ref"], edge - 0.5e-9, edge + 0.5e-9), "ref", n)
        fb_edge = transfer.single(inside(rising["fb"], ref_edge - 1e-9, ref_edge + 1e-9), "fb", n)
        sample = transfer.single(inside(falling, ref_edge + 1e-9, ref_edge + 3e-9), "falling ref", n)
        code = sum(transfer.at(time_axis, waves[f"v(t{i})"], sample) > half for i in range(16))
        rows.append(dict(dt=fb_edge - ref_edge, lead=transfer.at(time_axis, waves["v(lead)"], sample) > half,
                         code=int(code)))
    return rows


def bracket(rows):
    """Largest dt with lead low and smallest dt with lead high; the flag must flip exactly once."""
    ordered = sorted(rows, key=lambda row: row["dt"])
    leads = [row["lead"] for row in ordered]
    if all(leads) or not any(leads):
        raise BenchError(f"lead is {int(leads[0])} at every time error from {ordered[0]['dt'] * 1e12:.2f} "
                         f"to {ordered[-1]['dt'] * 1e12:.2f} ps")
    flips = sum(1 for a, b in zip(leads, leads[1:]) if a != b)
    if flips != 1 or leads[0]:
        raise BenchError(f"lead is not a single low-to-high step in dt: {[int(lead) for lead in leads]}")
    low = max(row["dt"] for row in rows if not row["lead"])
    high = min(row["dt"] for row in rows if row["lead"])
    return low, high


def next_targets(rows, low, high):
    """Source targets that land evenly inside (low, high), from the measured dt less the target of each row."""
    shift = float(np.median([row["dt"] - row["target"] for row in rows]))
    return [value - shift for value in np.linspace(low, high, FINE_POINTS + 2)[1:-1]]


def run_round(folder, targets, vdd, step):
    text, edges, stop = stimulus(targets, vdd, step)
    (folder / "stimulus.spice").write_text(text)
    raw = folder / "tran.raw"
    raw.unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(HERE / "leadflip.sp")], cwd=folder, capture_output=True,
                                text=True, timeout=3600)
    except subprocess.TimeoutExpired as error:
        raise BenchError("ngspice ran out of its hour") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    if "simulation(s) aborted" in log or "Timestep too small" in log:
        raise BenchError(f"ngspice aborted the run, see {folder / 'ngspice.log'}")
    if not raw.exists():
        raise BenchError("ngspice wrote no raw file")
    rows = analyse(transfer.read_raw(raw), edges, vdd, stop)
    for row, target in zip(rows, targets):
        row["target"] = target
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c")
    parser.add_argument("--run", type=Path, default=Path("/tmp/pt/leadflip"))
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15")
    parser.add_argument("--step", type=float, default=20e-12, help="largest time step, s")
    args = parser.parse_args(argv)

    folder = args.run / "_".join([args.corner] + ([args.at] if args.at else []))
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "bench" / "common" / "corner.py"), args.corner, str(folder)]
    subprocess.run(command + (["--at", args.at] if args.at else []), check=True)
    vdd = None
    for line in (folder / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            vdd = float(line.split("=")[1])
    if vdd is None:
        raise BenchError("no vdd in header.spice")

    rows, targets = [], COARSE
    for number in range(1, ROUNDS + 1):
        found = run_round(folder, targets, vdd, args.step)
        for row in found:
            print(f"round {number}: dt {row['dt'] * 1e12:8.3f} ps, lead {int(row['lead'])}, code {row['code']}")
        rows += found
        low, high = bracket(rows)
        targets = next_targets(found, low, high)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, vdd {vdd} V, {len(rows)} points")
    print(f"lead_offset_ps = {(low + high) / 2 * 1e12:.3f}")
    print(f"lead_offset_uncertainty_ps = {(high - low) / 2 * 1e12:.3f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAIL {error}")
        sys.exit(2)
