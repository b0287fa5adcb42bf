"""Run folders, ngspice runs and edge measurements shared by the clock benches."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT))
import corner  # noqa: E402
from bench.common.waves import WaveError, crossings, whole_periods  # noqa: E402
from bench.common.waves import average as window_average  # noqa: E402


class BenchError(Exception):
    pass


def arguments(description, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default typical)")
    parser.add_argument("--runs", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "runs/local")))
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15,temp=-40")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER"):
        args.corner = [os.environ["SIGNOFF_CORNER"]]
    args.corner = args.corner or ["tt_0p70v_25c"]
    return args


def case_name(name, at=""):
    return name + "".join("_" + part.replace("=", "") for part in at.split(",") if part)


def prepare(folder, cells, name, at=""):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    if signoff_header:
        (folder / "header.spice").write_text(f".include {signoff_header}\n")
    else:
        overrides = [part.split("=", 1) for part in at.split(",") if part]
        (folder / "header.spice").write_text(corner.header(name, overrides))
    signoff_init = Path(os.environ.get("SIGNOFF_DIR", "")) / ".spiceinit"
    if signoff_header and signoff_init.is_file():
        (folder / ".spiceinit").write_text(signoff_init.read_text())
    else:
        (folder / ".spiceinit").write_text(corner.spiceinit())
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_netlist:
        netlist = f".include {signoff_netlist}\n"
    else:
        netlist = "".join(f".include {ROOT / 'spice' / (cell + '.sp')}\n" for cell in cells)
    (folder / "netlist.spice").write_text(netlist)
    return folder


def supply(folder):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in (Path(folder) / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise BenchError(f"{folder}: no supply in header.spice")


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def pwl(points):
    lines = []
    for start in range(0, len(points), 6):
        chunk = " ".join(f"{t:.6g} {v:.5g}" for t, v in points[start:start + 6])
        lines.append(("+ " if start else "") + chunk)
    return "\n".join(lines)


def ring_points(freq, t_on, t_off, t_end, low=-0.2, high=0.9, rest=0.0, per_period=32):
    """Boosted-swing sine that starts at t_on and stops 0.1 ns after t_off, as the ring does."""
    period = 1.0 / freq
    middle, swing = (high + low) / 2, (high - low) / 2
    points = [(0.0, rest), (t_on, rest)]
    t_stop = t_off + 0.1e-9
    step = period / per_period
    k = 1
    while t_on + k * step < t_stop:
        t = t_on + k * step
        points.append((t, middle - swing * math.cos(2 * math.pi * freq * (t - t_on))))
        k += 1
    points.append((t_stop + 0.1e-9, rest))
    points.append((max(t_end, t_stop + 0.2e-9), rest))
    return points


def simulate(folder, deck, table, t_stop, timeout=1800):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    result_file = folder / table
    if result_file.exists():
        result_file.unlink()
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{folder}: ngspice timed out") from error
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if run.returncode != 0:
        raise BenchError(f"{folder}: ngspice exit {run.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
            raise BenchError(f"{folder}: {line.strip()}")
    waves = read_table(result_file)
    if waves["time"][-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"{folder}: run stopped at {waves['time'][-1]:.4g} s, short of {t_stop:.4g} s")
    return waves


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable ({error})") from error
    if not names or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: malformed table")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def pulses(time, value, level):
    """Complete pulses as (start, width, high) between successive crossings."""
    times, rising = crossings(time, value, level)
    return [(times[k], times[k + 1] - times[k], bool(rising[k])) for k in range(len(times) - 1)]


def duty(time, value, level, start, stop):
    """Mean of the high shares of the whole periods between start and stop, rising edge to rising edge."""
    try:
        _, periods, highs = whole_periods(time, value, level, start, stop, least=2)
    except WaveError as error:
        raise BenchError(f"duty window: {error}") from None
    return 100.0 * float(np.mean(highs / periods)), float(np.mean(periods))


def average(time, value, start, stop):
    try:
        return window_average(time, value, start, stop)
    except WaveError as error:
        raise BenchError(f"averaging window: {error}") from None


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
