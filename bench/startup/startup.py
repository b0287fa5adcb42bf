#!/usr/bin/env python3
"""Start of the ring and clkbuf from en: paltick on transistors, bias settled, en from a logic driver."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "bench" / "restart"))

import corner as corners  # noqa: E402
import ngspice  # noqa: E402
import restart  # noqa: E402
from bench.common.waves import edges as crossings  # noqa: E402
from restart import BenchError  # noqa: E402

RATIO = 12
FIRST_COUNT = 5            # ring edges from en to the first fb edge, set by the divider's reset
FB_EDGES = 3
RAMP = 0.2e-9
EN_RISE = 1.0e-9
EDGE = 20e-12
RUN_AFTER = 14e-9
STEP = 2e-12
TIMEOUT_S = 1800
RUNT_SHARE = 0.1
SETTLED = 3e-9

# the sequencer enables the ring at band 16, fine 32
START_CODE = (16, 32)

VECTORS = {"en": "v(en)", "tap": "v(xpll.tap)", "ck": "v(xpll.ck)", "fb": "v(fb)", "vreg": "v(xpll.xdco.vreg)"}


def startup_deck(folder, band, fine, bias, stop):
    bits = ["hi" if (RATIO - 8) >> i & 1 else "0" for i in range(3)]
    codes = restart.lines_high(band, fine)
    lines = ["* paltick start from en", f".include {folder / 'header.spice'}"]
    lines += restart.block_lines(folder) + [f".include {ROOT / 'bench' / 'common' / 'driver.sp'}"]
    lines += [
        "",
        f"vip vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
        f"vhi hi 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
        f"vlogic logic 0 pwl(0 0 {RAMP:.3g} {{vdd}})",
        "",
        "* logic outputs, each through the logic's port buffer, which inverts",
        f"ven ensource 0 pwl(0 0 {RAMP:.3g} {{vdd}} {EN_RISE:.12g} {{vdd}} {EN_RISE + EDGE:.12g} 0)",
        "xen logic 0 ensource en logic_driver",
        "xben logic 0 0 ben logic_driver",
        "xref logic 0 hi ref logic_driver",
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
        ".options method=trap reltol=1e-3",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(VECTORS.values())}",
        f"tran {STEP:.3g} {stop:.12g} 0 {STEP:.3g}",
        "rusage all",
        f"wrdata wave.txt {' '.join(VECTORS.values())}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load(path, stop):
    try:
        table = ngspice.read_table(path, list(VECTORS.values()), stop)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    return {"time": table["time"], **{name: table[vector] for name, vector in VECTORS.items()}}


def analyse(waves, vdd):
    """Figures and failures of one start. Ring edges are rising crossings of the tap's running mid level."""
    time = waves["time"]
    failures, report = [], {}
    en = crossings(time, waves["en"], vdd / 2, True)
    if len(en) != 1:
        raise BenchError(f"en rose {len(en)} times, expected once")
    start = en[0]
    late = time > time[-1] - SETTLED
    if not late.any() or start > time[-1] - 2 * SETTLED:
        raise BenchError("the run ends too soon after en")
    level = 0.5 * (waves["tap"][late].max() + waves["tap"][late].min())
    swing = waves["tap"][late].max() - waves["tap"][late].min()
    if swing < 0.1:
        raise BenchError(f"the tap swings {swing * 1e3:.0f} mV at the end, the ring is not running")
    ring = crossings(time, waves["tap"], level, True)
    ring = ring[ring > start]
    ck = crossings(time, waves["ck"], vdd / 2, True)
    fb = crossings(time, waves["fb"], vdd / 2, True)
    fb = fb[fb > start]
    if len(ring) < 2:
        raise BenchError(f"only {len(ring)} ring edges after en")
    if len(fb) < FB_EDGES:
        raise BenchError(f"only {len(fb)} fb edges after en, {FB_EDGES} needed")
    first = ring[0]

    # clkbuf quiet until the ring's first edge
    before = (time >= start) & (time < first)
    report["ck_before_ring_mv"] = 1e3 * float(waves["ck"][before].max()) if before.any() else 0.0
    early = ck[(ck > start) & (ck < first)]
    if len(early):
        failures.append(f"{len(early)} ck edges before the ring's first edge, the first {1e9 * (early[0] - start):.3f} ns after en")
    if report["ck_before_ring_mv"] > 1e3 * RUNT_SHARE * vdd:
        failures.append(f"ck reached {report['ck_before_ring_mv']:.0f} mV before the ring's first edge")

    # one ck edge in every ring period
    counts = [int(np.count_nonzero((ck >= a) & (ck < b))) for a, b in zip(ring[:-1], ring[1:])]
    wrong = [k for k, count in enumerate(counts) if count != 1]
    if wrong:
        failures.append(f"ring period {wrong[0] + 1} after the first edge holds {counts[wrong[0]]} ck edges")

    # ring edges to each fb edge
    marks = [start, *fb[:FB_EDGES]]
    report["ring_edges_to_fb"] = [int(np.count_nonzero((ring > a) & (ring <= b))) for a, b in zip(marks[:-1], marks[1:])]
    expected = [FIRST_COUNT] + [RATIO] * (FB_EDGES - 1)
    if report["ring_edges_to_fb"] != expected:
        failures.append(f"ring edges to each fb edge {report['ring_edges_to_fb']}, expected {expected}")

    settled = ring[ring > time[-1] - SETTLED]
    if len(settled) < 3:
        raise BenchError("fewer than three ring edges in the last 3 ns")
    vreg_final = float(waves["vreg"][late].mean())
    report.update({
        "first_ring_edge_ns": 1e9 * (first - start),
        "vreg_at_first_edge_pct": 100.0 * float(np.interp(first, time, waves["vreg"])) / vreg_final,
        "first_ck_ns": 1e9 * (ck[ck > start][0] - start) if np.any(ck > start) else float("nan"),
        "first_fb_ns": 1e9 * (fb[0] - start),
        "ring_ghz": 1e-9 * (len(settled) - 1) / (settled[-1] - settled[0]),
        "vreg_v": vreg_final,
        "tap_level_v": level,
    })
    return report, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--at", default="", help="corner overrides such as temp=-40")
    parser.add_argument("--code", default=f"{START_CODE[0]}:{START_CODE[1]}", help="band and fine code, BAND:FINE")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--no-run", action="store_true", help="analyse the waveforms already in the folder")
    args = parser.parse_args(argv)

    table = corners.corners()
    if args.corner not in table:
        raise BenchError(f"unknown corner {args.corner}")
    band, fine = (int(part) for part in args.code.split(":"))
    if not (0 <= band <= 31 and 0 <= fine <= 63):
        raise BenchError(f"code out of range: {args.code}")
    overrides = [part.split("=", 1) for part in args.at.split(",") if part]
    vdd = float(dict(overrides).get("vdd", table[args.corner]["vdd"]))
    name = "_".join([args.corner] + ([args.at.replace("=", "").replace(",", "_")] if args.at else []) + [f"b{band}f{fine}"])
    folder = (args.folder or ROOT / "runs" / "local" / "startup" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(args.corner, overrides))
    (folder / ".spiceinit").write_text(corners.spiceinit())

    stop = EN_RISE + RUN_AFTER
    cpu = None
    if not args.no_run:
        bias = restart.bias_point(folder)
        (folder / "wave.txt").unlink(missing_ok=True)
        try:
            _, cpu = ngspice.run(folder, "startup", startup_deck(folder, band, fine, bias, stop), TIMEOUT_S)
        except ngspice.RunError as error:
            raise BenchError(str(error)) from None
    log = (folder / "startup.log").read_text(errors="replace") if (folder / "startup.log").is_file() else ""
    count, points = ngspice.counts(log)

    report, failures = analyse(load(folder / "wave.txt", stop), vdd)
    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, band {band}, fine {fine}, N = {RATIO}")
    for key, value in report.items():
        print(f"{key} = {' '.join(str(v) for v in value) if isinstance(value, list) else f'{value:.4g}'}")
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    if count is None or points is None:
        raise BenchError(f"no iteration count in {folder / 'startup.log'}")
    print(f"newton_iterations = {count}")
    print(f"timepoints = {points}")
    if cpu is not None:
        print(f"ms_per_iteration = {1e3 * cpu / count:.2f}")
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"FAIL {error}")
        sys.exit(2)
