#!/usr/bin/env python3
"""Charge that each analog input of paltick draws from its logic output on every edge."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(ROOT / "bench" / "restart"))

import corner as corners  # noqa: E402
import ngspice  # noqa: E402
import restart  # noqa: E402

RATIO = 12
RAMP = 0.2e-9
EN_RISE = 0.5e-9
RING_START = 4e-9
SPACING = 0.2e-9
EDGE = 20e-12
STEP = 2e-12
TIMEOUT_S = 1800

# band and fine code near 3.0 GHz, as in the restart bench
CODES = {"tt": (12, 48), "ss": (20, 25), "ff": (8, 39)}

LINES = [f"c{k}" for k in range(3)] + [f"m{k}" for k in range(7)] + [f"f{k}" for k in range(63)]
RATIO_PINS = ["p0", "p1", "p2"]
PINS = ["en", "ben", "oe", "qen", *RATIO_PINS, *LINES]
GROUPS = {"en": ["en"], "ben": ["ben"], "oe": ["oe"], "qen": ["qen"], "p": RATIO_PINS,
          "c": LINES[:3], "m": LINES[3:10], "f": LINES[10:]}


def levels(band, fine):
    """Level of every pin while the ring runs at band and fine with N = RATIO."""
    high = dict(zip(LINES, [value == "hi" for value in restart.lines_high(band, fine)]))
    high.update({name: bool((RATIO - 8) >> k & 1) for k, name in enumerate(RATIO_PINS)})
    high.update({"en": True, "ben": True, "oe": False, "qen": True})
    return high


def plan(band, fine):
    """(pin, time, rising) of every driven edge, and the stop time.

    en rises first and falls last, so every other pin toggles with the ring running. Every other pin
    leaves its running level and comes back, one edge every SPACING.
    """
    running = levels(band, fine)
    edges = [("en", EN_RISE, True)]
    when = EN_RISE + RING_START
    for pin in PINS[1:]:
        for high in (not running[pin], running[pin]):
            edges.append((pin, when, high))
            when += SPACING
    edges.append(("en", when, False))
    return edges, when + SPACING


def source(pin, start_high, edges):
    level = "{vdd}" if start_high else "0"
    points = ["0 0", f"{RAMP:.3g} {level}"]
    for _, when, high in edges:
        points.append(f"{when:.12g} {level}")
        level = "{vdd}" if high else "0"
        points.append(f"{when + EDGE:.12g} {level}")
    return f"v{pin} {pin} 0 pwl({' '.join(points)})"


def deck(folder, band, fine, bias, edges, stop):
    running = levels(band, fine)
    lines = ["* paltick analog inputs driven by ideal sources", f".include {folder / 'header.spice'}"]
    lines += restart.block_lines(folder)
    # supplies and lines ramp from zero, because an operating point with the gate's flops cleared
    # does not converge at the fast corner
    lines += ["", f"vip vdd 0 pwl(0 0 {RAMP:.3g} {{vdd}})", "vref ref 0 0", "", "* logic outputs"]
    for pin in PINS:
        own = [edge for edge in edges if edge[0] == pin]
        start_high = running[pin] if pin != "en" else False
        lines.append(source(pin, start_high, own))
    lines += [
        "",
        f"xpll vdd 0 ref ben en oe qen {' '.join(RATIO_PINS)} {' '.join(LINES[:10])}",
        f"+ {' '.join(LINES[10:])}",
        "+ " + " ".join(f"t{i}" for i in range(16)) + " lead q0 q1 fb clk_out paltick",
        "cload clk_out 0 {20f*cfactor}",
    ]
    lines += [f"cb{name} {name} 0 {{0.5f*cfactor}}" for name in [f"t{i}" for i in range(16)] + ["lead"]]
    lines += [".ic " + " ".join(f"v(xpll.{node})={value:.6g}" for node, value in bias.items()), ""]

    # charge from each source over the window after each edge
    for k, (pin, when, high) in enumerate(edges):
        lines.append(f".meas tran q{k}_{pin}_{'rise' if high else 'fall'} integ i(v{pin}) "
                     f"from={when:.12g} to={when + SPACING:.12g}")
    lines += [
        ".options method=trap reltol=1e-3",
        ".control",
        "save i(ven) " + " ".join(f"i(v{pin})" for pin in PINS[1:]),
        f"tran {STEP:.3g} {stop:.12g} 0 {STEP:.3g}",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charges(log, edges):
    """Charge in C that each edge draws from its source, positive into the pin, from the .meas lines."""
    found = {}
    for name, value in re.findall(r"^(q\d+_\w+)\s*=\s*(\S+)", log, re.MULTILINE):
        found[name.lower()] = value
    result = []
    for k, (pin, when, high) in enumerate(edges):
        name = f"q{k}_{pin}_{'rise' if high else 'fall'}"
        if name not in found:
            raise ngspice.RunError(f"no measurement {name} in the log")
        try:
            value = float(found[name])
        except ValueError as error:
            raise ngspice.RunError(f"measurement {name} reads {found[name]!r}") from error
        # an ngspice source's current flows from its plus terminal through the source, so current
        # into the pin is negative
        result.append((pin, high, -value))
    return result


def table(measured, vdd):
    """Largest charge per edge of each pin, in fC, and the same over vdd in fF."""
    rows = {}
    for pin, high, charge in measured:
        rows[pin] = max(rows.get(pin, 0.0), abs(charge))
    return {pin: (1e15 * charge, 1e15 * charge / vdd) for pin, charge in rows.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--at", default="", help="corner overrides such as temp=-40")
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)

    table_of_corners = corners.corners()
    if args.corner not in table_of_corners:
        raise ngspice.RunError(f"unknown corner {args.corner}")
    overrides = [part.split("=", 1) for part in args.at.split(",") if part]
    vdd = float(dict(overrides).get("vdd", table_of_corners[args.corner]["vdd"]))
    band, fine = CODES[table_of_corners[args.corner]["process"]]
    name = "_".join([args.corner] + ([args.at.replace("=", "").replace(",", "_")] if args.at else []))
    folder = (args.folder or ROOT / "runs" / "local" / "pins" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(args.corner, overrides))
    (folder / ".spiceinit").write_text(corners.spiceinit())

    edges, stop = plan(band, fine)
    try:
        bias = restart.bias_point(folder)
    except restart.BenchError as error:
        raise ngspice.RunError(str(error)) from error
    log, cpu = ngspice.run(folder, "pins", deck(folder, band, fine, bias, edges, stop), TIMEOUT_S)
    iterations, points = ngspice.counts(log)
    rows = table(charges(log, edges), vdd)

    print(f"corner {args.corner}{' at ' + args.at if args.at else ''}, band {band}, fine {fine}, N = {RATIO}")
    for pin, (charge, load) in rows.items():
        print(f"{pin}_charge_fc = {charge:.3f}")
        print(f"{pin}_load_ff = {load:.3f}")
    for group, members in GROUPS.items():
        print(f"{group}_largest_load_ff = {max(rows[pin][1] for pin in members):.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if iterations is None or points is None:
        raise ngspice.RunError("no iteration count in the log")
    print(f"newton_iterations = {iterations}")
    print(f"timepoints = {points}")
    print(f"ms_per_iteration = {1e3 * cpu / iterations:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.RunError as error:
        print(f"FAIL {error}")
        sys.exit(2)
