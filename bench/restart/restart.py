#!/usr/bin/env python3
"""Restart of the detector and divider after en has been low: paltick on transistors at fixed codes."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "common"))

import corner as corners  # noqa: E402
from bench.common.waves import edges as crossings  # noqa: E402
from model import deck  # noqa: E402

RATIO = 12
REF_FIRST = 1e-9
REF_PERIOD = 4e-9
EDGE = 20e-12
RAMP = 0.2e-9
FIRST_COUNT = 5            # ck edges from en rising to the first fb edge, set by the divider's reset
STOP_EDGE = 2              # en falls after this reference edge and rises 1 us later
RUN_AFTER = 3              # reference cycles run after en rises
EN_DELAY = 0.1e-9          # en follows a rising reference edge, as from the sequencer's flop
SETTLE = 12e-9             # coast holds the oscillator 5 to 11 ns after en falls, then ck and fb rest
LEAD_DEADBAND = 2e-12
TIMEOUT_S = 3600

# band and fine code near 3.0 GHz, from the loop bench's presets
CODES = {"tt": (12, 48), "ss": (20, 25), "ff": (8, 39)}

# tdc first step and lsb in ps from bench/tdc/transfer.py, for the expected code of a comparison
TDC_FIGURES = {
    ("tt_0p70v_25c", ""): (7.5, 7.70),
    ("ss_0p665v_125c", ""): (11.5, 10.40),
    ("ff_0p735v_m40c", ""): (5.0, 5.60),
}


class BenchError(Exception):
    pass


def plan(stop_length=1e-6):
    off = REF_FIRST + STOP_EDGE * REF_PERIOD + EN_DELAY
    on = off + stop_length
    end = on - EN_DELAY + RUN_AFTER * REF_PERIOD + 0.5e-9
    return dict(off=off, on=on, stop=end)


LEAVES = ("btro", "wtrn", "pfd", "tdc", "div", "bias", "coast", "clkbuf", "clkgate")
BIAS_NODES = ("vbn", "xbias.vp")


def strip_includes(path):
    return "".join(line for line in Path(path).read_text().splitlines(keepends=True)
                   if not line.lstrip().lower().startswith(".include"))


def block_lines(folder):
    """Every leaf from spice/, and the two parents without their own includes."""
    lines = [f".include {ROOT / 'spice' / (leaf + '.sp')}" for leaf in LEAVES]
    for parent in ("bdco", "paltick"):
        (folder / f"{parent}.sp").write_text(strip_includes(ROOT / "spice" / f"{parent}.sp"))
        lines.append(f".include {folder / (parent + '.sp')}")
    return lines


def bias_point(folder):
    """Operating point of the enabled bias block, so the run starts with vbn settled."""
    (folder / "bias.sp").write_text("\n".join([
        "* paltick bias operating point", f".include {folder / 'header.spice'}",
        f".include {ROOT / 'spice' / 'bias.sp'}", "vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en vbn bias",
        "Cwvbn vbn 0 {cwire*cfactor}", ".control", "op"] + [f"print v({node})" for node in BIAS_NODES]
        + ["quit", ".endc", ".end"]) + "\n")
    text = simulate(folder, "bias", 300)
    point = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("v(") and name[2:-1] in BIAS_NODES:
            point[name[2:-1]] = float(value)
    if set(point) != set(BIAS_NODES) or not 0.1 < point["vbn"] < 1.0:
        raise BenchError(f"no started bias point in {folder / 'bias.log'}: {point}")
    return point


def simulate(folder, name, timeout):
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} ran past {timeout} s") from error
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    if "aborted" in text or "imestep too small" in text or "\nError" in text:
        raise BenchError(f"ngspice failed, see {folder / (name + '.log')}")
    return text


def lines_high(band, fine):
    coarse, medium = divmod(band, 8)
    high = ["hi" if i < coarse else "0" for i in range(3)]
    high += ["hi" if i < medium else "0" for i in range(7)]
    high += ["hi" if i < fine else "0" for i in range(63)]
    return high


def restart_deck(folder, timing, band, fine, bias, max_step):
    bits = ["hi" if (RATIO - 8) >> i & 1 else "0" for i in range(3)]
    codes = lines_high(band, fine)
    edges = [REF_FIRST + k * REF_PERIOD for k in range(int((timing["stop"] - REF_FIRST) / REF_PERIOD) + 1)]
    en = (f"ven xen 0 pwl(0 0 {RAMP:.3g} {{vdd}} {timing['off']:.12g} {{vdd}} "
          f"{timing['off'] + EDGE:.12g} 0 {timing['on']:.12g} 0 {timing['on'] + EDGE:.12g} {{vdd}})")
    lines = ["* paltick restart after a stop", f".include {folder / 'header.spice'}"]
    lines += block_lines(folder)
    lines += ["", f"vip vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", f"vhi hi 0 pwl(0 0 {RAMP:.3g} {{vdd}})", ""]
    lines += deck.reference_lines(deck.Schedule(edges=edges)) + [""]
    lines += [
        "* enables through the logic's output resistance",
        en,
        "ren xen en {100*rfactor}",
        "rben hi ben {100*rfactor}",
        "Cwen en 0 {cwire*cfactor}",
        "Cwben ben 0 {cwire*cfactor}",
        "",
        f"xpll vdd 0 ref ben en 0 0 {' '.join(bits)} {' '.join(codes[:10])}",
        f"+ {' '.join(codes[10:])}",
        "+ " + " ".join(f"t{i}" for i in range(16)) + " lead q0 q1 fb clk_out paltick",
        "cload clk_out 0 {20f*cfactor}",
    ]
    lines += [f"cb{name} {name} 0 {{0.5f*cfactor}}" for name in [f"t{i}" for i in range(16)] + ["lead"]]
    lines += [".ic " + " ".join(f"v(xpll.{node})={value:.6g}" for node, value in bias.items())]
    lines += [
        # the tdc bench's tolerances. a cap above 20 ps stops the run with a time step too small at the
        # reference buffer while it idles
        ".options method=trap reltol=1e-3 chgtol=1e-16 trtol=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {max_step:.3g} {timing['stop']:.12g}",
        "rusage all",
        "wrdata wave.txt v(ref) v(fb) v(xpll.up) v(xpll.dn) v(xpll.ck) v(en) v(lead) "
        + " ".join(f"v(t{i})" for i in range(16)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = ["time", "ref", "fb", "up", "dn", "ck", "en", "lead"] + [f"t{i}" for i in range(16)]


def load(path, stop):
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"unreadable waveform file: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise BenchError(f"waveform file has {data.shape} values, expected {len(COLUMNS)} columns")
    if data[-1, 0] < stop * (1 - 1e-9):
        raise BenchError(f"run stopped at {data[-1, 0] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def ideal_pfd(ref, fb, start):
    """Comparisons of a three-state detector that is idle at `start`: (first edge, later edge, dt, up edges, dn edges).

    dt is t(fb) - t(ref), positive when fb is late. An up edge is expected at every reference edge that finds the
    detector idle or waiting on ref, and likewise for dn.
    """
    events = sorted([(t, "ref") for t in ref if t > start] + [(t, "fb") for t in fb if t > start])
    state, pending, comparisons, up, dn = 0, None, [], [], []
    for when, name in events:
        sign = 1 if name == "ref" else -1
        if state == 0:
            state, pending = sign, when
            (up if name == "ref" else dn).append(when)
        elif state == -sign:
            (up if name == "ref" else dn).append(when)
            dt = when - pending if name == "fb" else pending - when
            comparisons.append((pending, when, dt))
            state, pending = 0, None
    return comparisons, up, dn


def expected_code(dt, first, lsb):
    magnitude = abs(dt)
    if magnitude < first:
        return 0
    return int(min(16, 1 + np.floor((magnitude - first) / lsb)))


def analyse(waves, vdd, timing, figures):
    time, half = waves["time"], vdd / 2
    rising = {name: crossings(time, waves[name], half, True) for name in ("ref", "fb", "up", "dn", "ck")}
    falling = {name: crossings(time, waves[name], half, False) for name in ("fb", "up", "dn")}
    off, on = timing["off"], timing["on"]
    failures, report = [], {}

    # at rest while en is low
    quiet = (time > off + SETTLE) & (time < on)
    if np.any((rising["ck"] > off + SETTLE) & (rising["ck"] < on)):
        failures.append("ck ran while en was low")
    if np.any((falling["fb"] > off + SETTLE) & (falling["fb"] < on)):
        failures.append("fb fell while en was low")
    if not quiet.any():
        raise BenchError("no samples while en was low")
    report["fb_low_v"] = float(vdd - np.min(waves["fb"][quiet]))
    report["dn_stop_v"] = float(np.max(waves["dn"][quiet]))
    if report["fb_low_v"] > 0.1 * vdd:
        failures.append(f"fb sagged by {report['fb_low_v']:.3f} V while en was low")

    # divider count from en rising
    clocks = rising["ck"][rising["ck"] > on]
    edges = rising["fb"][rising["fb"] > on]
    if len(edges) < 2:
        raise BenchError(f"only {len(edges)} fb edges after en rose")
    counts = [int(np.sum((clocks > a) & (clocks <= b))) for a, b in zip([on] + list(edges[:-1]), edges)]
    report["counts"] = counts
    expected = [FIRST_COUNT] + [RATIO] * (len(edges) - 1)
    if counts != expected:
        failures.append(f"ck edges to each fb edge after en rose {counts}, expected {expected}")
    settled = clocks[clocks > clocks[-1] - 3e-9]
    report["ck_first_ns"] = float((clocks[0] - on) * 1e9)
    report["ck_shortest_ps"] = float(np.min(np.diff(clocks)) * 1e12)
    report["ck_ghz"] = float(1e-9 * (len(settled) - 1) / (settled[-1] - settled[0]))

    # detector edges against a three-state detector on the measured inputs, from its first reset
    resets = [t for t in falling["up"] if np.any(np.abs(falling["dn"] - t) < 50e-12)]
    if not resets:
        raise BenchError("up and dn never fell together, so the detector never reset")
    start = resets[0] + 50e-12
    comparisons, up, dn = ideal_pfd(rising["ref"], rising["fb"], start)
    for name, wanted in (("up", up), ("dn", dn)):
        seen = rising[name][rising[name] > start]
        matched = [np.any((seen > t) & (seen < t + 300e-12)) for t in wanted]
        extra = [t for t in seen if not np.any((np.array(wanted) < t) & (np.array(wanted) > t - 300e-12))]
        if not all(matched):
            failures.append(f"{name} missed {matched.count(False)} edges, first after {wanted[matched.index(False)]:.4e} s")
        if extra:
            failures.append(f"{len(extra)} spurious {name} edges, first at {extra[0]:.4e} s")

    # codes against the measured time error
    rows = []
    for n, (first, later, dt) in enumerate(comparisons):
        following = [c[0] for c in comparisons[n + 1:]]
        limit = following[0] - 10e-12 if following else time[-1]
        sample = min(later + 250e-12, limit)
        if sample < later + 200e-12:
            rows.append(dict(dt=dt, first=first, code=None, lead=None, expected=None, after_restart=later > on))
            continue
        index = np.searchsorted(time, sample)
        code = sum(int(waves[f"t{i}"][index] > half) for i in range(16))
        lead = bool(waves["lead"][index] > half)
        rows.append(dict(dt=dt, first=first, code=code, lead=lead, after_restart=later > on,
                         expected=None if figures is None else expected_code(dt, *figures)))
    report["rows"] = rows
    restarted = [row for row in rows if row["after_restart"] and row["code"] is not None]
    if not restarted:
        failures.append("no comparison was read after en rose")
    for row in rows:
        if row["code"] is None:
            continue
        if abs(row["dt"]) > LEAD_DEADBAND and row["lead"] != (row["dt"] > 0):
            failures.append(f"lead {int(row['lead'])} for dt {row['dt'] * 1e12:.1f} ps")
        if row["expected"] is None:
            if abs(row["dt"]) < 200e-12:
                failures.append(f"no tdc figures to judge code {row['code']} at dt {row['dt'] * 1e12:.1f} ps")
            elif row["code"] != 16:
                failures.append(f"code {row['code']} at dt {row['dt'] * 1e12:.1f} ps, expected 16")
        elif abs(row["code"] - row["expected"]) > 1:
            failures.append(f"code {row['code']} at dt {row['dt'] * 1e12:.1f} ps, expected {row['expected']}")
    return report, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--at", default="", help="corner overrides such as temp=125")
    parser.add_argument("--stop-length", type=float, default=1e-6, help="time en is low, s")
    parser.add_argument("--max-step", type=float, default=20e-12, help="largest time step, s")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--no-run", action="store_true", help="analyse the waveforms already in the folder")
    args = parser.parse_args(argv)

    table = corners.corners()
    if args.corner not in table:
        raise BenchError(f"unknown corner {args.corner}")
    overrides = [part.split("=", 1) for part in args.at.split(",") if part]
    vdd = float(dict(overrides).get("vdd", table[args.corner]["vdd"]))
    band, fine = CODES[table[args.corner]["process"]]
    folder = (args.folder or ROOT / "runs" / "local" / "restart" /
              "_".join([args.corner] + ([args.at.replace("=", "")] if args.at else []))).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(args.corner, overrides))
    (folder / ".spiceinit").write_text(corners.spiceinit())

    timing = plan(args.stop_length)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not args.no_run:
        bias = bias_point(folder)
        (folder / "restart.sp").write_text(restart_deck(folder, timing, band, fine, bias, args.max_step))
        (folder / "wave.txt").unlink(missing_ok=True)
        simulate(folder, "restart", TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = (folder / "restart.log").read_text(errors="replace") if (folder / "restart.log").is_file() else ""
    points = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("Accepted timepoints")]
    seconds = [line.split("=")[1].strip() for line in log.splitlines()
               if line.startswith("Total analysis time")]

    waves = load(folder / "wave.txt", timing["stop"])
    figures = TDC_FIGURES.get((args.corner, args.at))
    figures = None if figures is None else tuple(value * 1e-12 for value in figures)
    report, failures = analyse(waves, vdd, timing, figures)

    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, band {band}, fine {fine}, N = {RATIO}, "
          f"en low {args.stop_length * 1e9:.0f} ns")
    print(f"{'dt ps':>12} {'code':>5} {'lead':>5} {'expected':>9}  when")
    for row in report["rows"]:
        code = "-" if row["code"] is None else str(row["code"])
        lead = "-" if row["lead"] is None else str(int(row["lead"]))
        wanted = "-" if row["expected"] is None else str(row["expected"])
        print(f"{row['dt'] * 1e12:12.1f} {code:>5} {lead:>5} {wanted:>9}  "
              f"{'after restart' if row['after_restart'] else 'before stop'}")
    print(f"ck_ghz = {report['ck_ghz']:.4f}")
    print(f"first_ck_ns = {report['ck_first_ns']:.3f}")
    print(f"shortest_ck_period_ps = {report['ck_shortest_ps']:.1f}")
    print(f"first_count = {report['counts'][0]}")
    print(f"fb_sag_mv = {report['fb_low_v'] * 1e3:.1f}")
    print(f"dn_stop_mv = {report['dn_stop_v'] * 1e3:.1f}")
    if not args.no_run:
        print(f"cpu_s = {cpu:.1f}")
    if seconds:
        print(f"ngspice_analysis_s = {seconds[-1]}")
    if points:
        print(f"timepoints = {points[-1]}")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAIL {error}")
        sys.exit(2)
