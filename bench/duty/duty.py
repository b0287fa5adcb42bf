#!/usr/bin/env python3
"""Output duty cycle from the ring through clkbuf and clkgate under threshold mismatch."""

import argparse
import os
import re
import sys
import threading
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "bench" / "common"))
import corner as corners  # noqa: E402
import dutycycle  # noqa: E402
import ngspice as runner  # noqa: E402

CELLS = ("btro", "wtrn", "bias", "clkbuf", "clkgate")
REFERENCE = 250e6
STEP = 2e-12
SEED_STEP = 3e-12
TIMEOUT = 1200

# network weights in fine elements, and typical vreg and ring ground against weight for the start
BASE, COARSE, MEDIUM = 187.5, 336, 42
TYPICAL = np.array([(188, 0.1887, 1.43e9, 0.0087), (356, 0.2250, 2.061e9, 0.0153), (524, 0.2521, 2.528e9, 0.0214),
                    (692, 0.2743, 2.9e9, 0.0269), (1028, 0.3099, 3.471e9, 0.0367), (1552, 0.3517, 4.094e9, 0.0495)])

TUNE_SETTLE = 3e-9
TUNE_PERIODS = 10
DRIFT = 2e-4
PULL = 0.15
SEED_PERIODS = 8
SEED_SKIP = 4
# the divider's ck input, charge over swing at typical
DIV_LOAD = 1.05e-15


class BenchError(Exception):
    pass


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of signoff/paltick.limits.toml, outside signoff")
    parser.add_argument("--ratio", type=int, choices=range(8, 13), help="N, outside signoff")
    parser.add_argument("--runs", type=Path, help="run folder outside signoff")
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15,temp=-40")
    parser.add_argument("--seeds", type=int, help="number of seeds (default mc_seeds of the corner)")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--blocks", default=",".join(CELLS), help="blocks that take mismatch, comma separated")
    parser.add_argument("--workers", type=int, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)
    args.blocks = [name for name in args.blocks.split(",") if name]
    unknown = set(args.blocks) - set(CELLS)
    if unknown:
        parser.error(f"unknown blocks {', '.join(sorted(unknown))}")
    return args


class Setup:
    def __init__(self, args):
        under_signoff = "SIGNOFF_HEADER" in os.environ
        if under_signoff:
            if args.corner or args.ratio or args.runs or args.at:
                raise SystemExit("under signoff the corner, ratio and run folder come from the environment")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.ratio = int(float(os.environ["SIGNOFF_RATIO"]))
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.sigma = float(os.environ["SIGNOFF_VT_SIGMA"])
            seeds = int(float(os.environ["SIGNOFF_MC_SEEDS"]))
            header = f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}\n"
            cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            # signoff runs both ratios side by side
            self.workers = args.workers or 1
        else:
            if not args.corner or not args.ratio:
                raise SystemExit("give --corner and --ratio outside signoff")
            self.corner = args.corner
            self.ratio = args.ratio
            if args.corner not in corners.corners():
                raise SystemExit(f"unknown corner {args.corner}")
            overrides = [part.split("=", 1) for part in args.at.split(",") if part]
            header = corners.header(args.corner, overrides)
            params = dict(line[len(".param "):].split("=", 1) for line in header.splitlines()
                          if line.startswith(".param "))
            self.vdd = float(params["vdd"])
            self.sigma = float(params["vt_sigma"])
            seeds = int(float(params["mc_seeds"]))
            tag = args.corner + "".join("_" + part.replace("=", "") for part in args.at.split(",") if part)
            self.folder = (args.runs or ROOT / "runs" / "local" / "duty" / tag / f"n{args.ratio}").resolve()
            cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)
            self.workers = args.workers or 2
        count = seeds if args.seeds is None else args.seeds
        self.seeds = list(range(args.first_seed, args.first_seed + count))
        self.blocks = args.blocks
        self.target = REFERENCE * self.ratio
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "duty_header.spice"
        self.header.write_text(header)
        self.spiceinit = corners.spiceinit()
        self.cells = cells
        self.subckts = parse_subckts(cells + strip_includes(ROOT / "spice" / "bdco.sp"))
        missing = [cell for cell in CELLS + ("bdco",) if cell not in self.subckts]
        if missing:
            raise BenchError(f"the netlist lacks {', '.join(missing)}")
        self.cpu = 0.0
        self.iterations = 0
        self.lock = threading.Lock()


def strip_includes(path):
    return "".join(line for line in Path(path).read_text().splitlines(keepends=True)
                   if not line.lstrip().lower().startswith(".include"))


def statements(text):
    """Netlist lines with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def parse_subckts(text):
    """Ports and instances of every subcircuit: {name: (ports, [(kind, name, nodes, child)])}."""
    table, current = {}, None
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            table[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            plain = [word.lower() for word in words if "=" not in word]
            kind = head[0]
            if kind == "n":
                table[current][1].append((kind, head, plain[1:5], None))
            elif kind == "x":
                table[current][1].append((kind, head, plain[1:-1], plain[-1]))
            elif kind in "rcvl":
                table[current][1].append((kind, head, plain[1:3], None))
            else:
                raise BenchError(f"unexpected device {words[0]} in {current}")
    return table


def internal_nodes(subckts, name, prefix):
    """Hierarchical names of every node that a subcircuit instance owns."""
    ports, devices = subckts[name]
    nodes = []
    for kind, _, connections, child in devices:
        for node in connections:
            if node not in ports and node not in ("0", "gnd") and prefix + node not in nodes:
                nodes.append(prefix + node)
    for kind, instance, connections, child in devices:
        if kind == "x":
            if child not in subckts:
                raise BenchError(f"no subcircuit {child} for {instance}")
            nodes += [node for node in internal_nodes(subckts, child, f"{prefix}{instance}.") if node not in nodes]
    return nodes


def with_mismatch(text, seed, sigma, blocks):
    """The netlist with a threshold shift on every transistor of the given blocks.

    Each shift is drawn from the seed and the block and device names, so a change in one block
    leaves the shifts of every other block as they were.
    """
    lines, current, count = [], None, 0
    source = text.splitlines()
    for index, line in enumerate(source):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        elif words and words[0].lower() == ".ends":
            current = None
        lines.append(line)
        if current in blocks and words and words[0][0] in "Nn":
            # the shift goes at the end of the statement, after any continuation lines
            following = index + 1
            while following < len(source) and source[following].startswith("+"):
                following += 1
            key = zlib.crc32(f"{current}.{words[0].lower()}".encode())
            value = np.random.default_rng([seed, key]).normal(0.0, sigma)
            pending = f" delvtrand={value:.6g}"
            if following == index + 1:
                lines[-1] = line.split("$")[0].rstrip() + pending
            else:
                source[following - 1] = source[following - 1].split("$")[0].rstrip() + pending
            count += 1
    if count == 0 and blocks:
        raise BenchError("no transistor took a threshold shift")
    return "\n".join(lines) + "\n", count


def code_lines(band, fine):
    coarse, medium = divmod(band, 8)
    high = {f"c{k}": k < coarse for k in range(3)}
    high.update({f"m{k}": k < medium for k in range(7)})
    high.update({f"f{k}": k < fine for k in range(63)})
    return high


def guess(band, fine):
    coarse, medium = divmod(band, 8)
    weight = BASE + COARSE * coarse + MEDIUM * medium + fine
    return [float(np.interp(weight, TYPICAL[:, 0], TYPICAL[:, k])) for k in (1, 2, 3)]


def band_for(target):
    return min(range(32), key=lambda band: abs(guess(band, 32)[1] - target))


LINES = [f"c{k}" for k in range(3)] + [f"m{k}" for k in range(7)] + [f"f{k}" for k in range(63)]
PROBES = ["v(tap)", "v(ck)", "v(clk_out)"]


def deck(band, fine, stop, start, step, state_nodes=()):
    levels = code_lines(band, fine)
    lines = ["* duty cycle from the ring to clk_out", ".include duty_header.spice", ".include cells.spice",
             ".include bdco.sp", "", "Vdd vdd 0 {vdd}", "Von on 0 {vdd}", "Voff off 0 0"]
    lines += [f"R{name} {'on' if high else 'off'} {name} 1k" for name, high in levels.items()]
    lines += ["Rben on ben 1k", "Ren on en 1k", "Roe on oe 1k", ""]
    lines += [
        "xbias vdd 0 ben vbn bias",
        "xdco vdd 0 vbn en " + " ".join(LINES[:10]),
        "+ " + " ".join(LINES[10:]) + " tap bdco",
        "xbuf vdd 0 en tap ck clkbuf",
        "xgate vdd 0 en ck oe clk_out clkgate",
        f"Cdiv ck 0 {{{DIV_LOAD:.3g}*cfactor}}",
        "Cload clk_out 0 {20f*cfactor}",
        "Cwvbn vbn 0 {cwire*cfactor}",
        "Cwtap tap 0 {cwire*cfactor}",
        "Cwck ck 0 {cwire*cfactor}",
        "Cwout clk_out 0 {cwire*cfactor}",
        "",
    ]
    for first in range(0, len(start), 8):
        chunk = list(start.items())[first:first + 8]
        lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in chunk))
    saved = PROBES + [f"v({node})" for node in state_nodes if f"v({node})" not in PROBES]
    for first in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[first:first + 8]))
    lines += ["", ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.3g} {stop:.9g} 0 {step:.3g}", "rusage all", f"wrdata waves.txt {' '.join(PROBES)}"]
    if state_nodes:
        lines.append("let k = length(time) - 1")
        for first in range(0, len(state_nodes), 8):
            lines.append("print " + " ".join(f"v({node})[k]" for node in state_nodes[first:first + 8]))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(setup, folder, text, cells, name="run"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(setup.spiceinit)
    (folder / "duty_header.spice").write_text(setup.header.read_text())
    (folder / "cells.spice").write_text(cells)
    (folder / "bdco.sp").write_text(strip_includes(ROOT / "spice" / "bdco.sp"))
    (folder / "waves.txt").unlink(missing_ok=True)
    try:
        log, seconds = runner.run(folder, name, text, TIMEOUT)
    except runner.RunError as error:
        raise BenchError(str(error)) from None
    (folder / f"{name}.cpu").write_text(f"{seconds:.2f}\n")
    iterations, _ = runner.counts(log)
    if iterations is None and any(line.startswith("tran ") for line in text.splitlines()):
        raise BenchError(f"{folder}: no transient iteration count in {name}.log")
    with setup.lock:
        setup.cpu += seconds
        setup.iterations += iterations or 0
    return log


def bias_point(setup):
    folder = setup.folder / "bias"
    text = "\n".join(["* bias operating point", ".include duty_header.spice", ".include cells.spice",
                      "Vdd vdd 0 {vdd}", "Vben ben 0 {vdd}", "xbias vdd 0 ben vbn bias",
                      "Cwvbn vbn 0 {cwire*cfactor}", ".control", "op", "print v(vbn) v(xbias.vp)",
                      "quit", ".endc", ".end"]) + "\n"
    log = ngspice(setup, folder, text, setup.cells, "bias")
    point = {}
    for node in ("vbn", "xbias.vp"):
        found = re.search(rf"^v\({re.escape(node)}\) = (\S+)$", log, re.MULTILINE)
        if not found:
            raise BenchError(f"{folder}: no operating point for {node}")
        point[node] = float(found.group(1))
    if not 0.1 < point["vbn"] < 0.7:
        raise BenchError(f"bias settled at vbn = {point['vbn']:.4g} V, not started")
    return point


def ring_start(band, fine, bias):
    vreg, _, ground = guess(band, fine)
    start = {"xdco.xring.n1": 0.0, "xdco.xring.n2": vreg, "xdco.xring.n3": 0.0, "xdco.xring.n4": vreg, "tap": 0.0}
    start.update({f"xdco.xring.b{k}": vreg for k in range(1, 6)})
    start.update({f"xdco.xring.c{k}": 0.0 for k in range(1, 6)})
    start.update({"xdco.vreg": vreg, "xdco.xring.vgnd": ground})
    start.update(bias)
    return start


def evaluate(setup, folder, stop, state_nodes):
    """Frequency, its drift, the clk_out duty over the last periods and the final state of one run."""
    wave = dutycycle.read_wave(folder / "waves.txt", ["v(ck)", "v(clk_out)"])
    dutycycle.check_stop(wave, stop, folder / "waves.txt")
    edges, rising = dutycycle.crossings(wave["time"], wave["v(ck)"], setup.vdd / 2)
    rises = edges[rising & (edges >= TUNE_SETTLE)]
    if len(rises) < TUNE_PERIODS + 1:
        raise BenchError(f"{folder}: {len(rises)} ck edges after settling, the ring is not running")
    rises = rises[-(TUNE_PERIODS + 1):]
    half = TUNE_PERIODS // 2
    drift = (rises[-1] - rises[-1 - half]) / (rises[half] - rises[0]) - 1
    period = (rises[-1] - rises[0]) / TUNE_PERIODS
    duty, _, _ = dutycycle.duty(wave["time"], wave["v(clk_out)"], setup.vdd / 2,
                                stop - SEED_PERIODS * period, stop, period)
    state = dutycycle.last_values((folder / "run.log").read_text(errors="replace"), state_nodes)
    return {"period": period, "drift": drift, "duty": duty, "state": state}


def point(setup, band, fine, bias, state_nodes, start=None, settle=TUNE_SETTLE):
    """A run at fixed codes with nominal devices, from the ring's start levels or a given state."""
    folder = setup.folder / "tune" / f"b{band}_f{fine}"
    stop = settle + (TUNE_PERIODS + 2) / (0.8 * setup.target)
    text = deck(band, fine, stop, start or ring_start(band, fine, bias), STEP, state_nodes)
    ngspice(setup, folder, text, setup.cells)
    return evaluate(setup, folder, stop, state_nodes)


def tune(setup, bias, state_nodes):
    """Band and fine code nearest the target, with the settled run at those codes."""
    runs = {}

    def measure(points):
        points = [code for code in dict.fromkeys(points) if code not in runs]
        with ThreadPoolExecutor(max_workers=setup.workers) as pool:
            results = list(pool.map(lambda code: point(setup, *code, bias, state_nodes), points))
        runs.update(zip(points, results))

    def frequency(code):
        return 1 / runs[code]["period"]

    # the typical table, scaled by what the corner measures, picks the band
    band = band_for(setup.target)
    for _ in range(4):
        measure([(band, 32)])
        scale = frequency((band, 32)) / guess(band, 32)[1]
        best = min(range(32), key=lambda b: abs(scale * guess(b, 32)[1] - setup.target))
        if best == band or (best, 32) in runs:
            band = min((b for b, code in runs if code == 32), key=lambda b: abs(frequency((b, 32)) - setup.target))
            break
        band = best
    else:
        raise BenchError(f"band search for {setup.target:.6g} Hz did not settle")

    # a secant on the fine code, its first slope from the scaled table
    code = 32
    slope = scale * (guess(band, 40)[1] - guess(band, 24)[1]) / 16
    for _ in range(4):
        new = int(min(max(round(code + (setup.target - frequency((band, code))) / slope), 0), 63))
        if new == code:
            break
        measure([(band, new)])
        slope = (frequency((band, new)) - frequency((band, code))) / (new - code)
        if slope <= 0:
            raise BenchError(f"fine codes {code} and {new} of band {band} do not raise the frequency")
        code = new
    codes = [fine for b, fine in runs if b == band]
    code = min(codes, key=lambda fine: abs(frequency((band, fine)) - setup.target))

    # a run still drifting is continued from its own final state
    result = runs[(band, code)]
    if abs(result["drift"]) > DRIFT:
        result = point(setup, band, code, bias, state_nodes, result["state"], TUNE_SETTLE)
        if abs(result["drift"]) > DRIFT:
            raise BenchError(f"band {band}, fine {code} still drifts by {result['drift']:.2g} after a second run")
    return band, code, result, {key: frequency(key) for key in runs}


def seed_run(setup, seed, nominal, band, fine):
    folder = setup.folder / f"seed{seed:02d}"
    cells, count = with_mismatch(setup.cells, seed, setup.sigma, setup.blocks)
    period = nominal["period"]
    stop = SEED_PERIODS * period
    ngspice(setup, folder, deck(band, fine, stop, nominal["state"], SEED_STEP), cells)
    wave = dutycycle.read_wave(folder / "waves.txt", ["v(clk_out)"])
    dutycycle.check_stop(wave, stop, folder / "waves.txt")
    # mismatch moves the ring by a few percent, so the periods are checked against their own median
    duty, measured, _ = dutycycle.duty(wave["time"], wave["v(clk_out)"], setup.vdd / 2, (SEED_SKIP - 0.25) * period,
                                       wave["time"][-1])
    if abs(measured / period - 1) > PULL:
        raise BenchError(f"{folder}: clk_out period {measured:.4g} s, {period:.4g} s without mismatch")
    return duty, count


def main(argv=None):
    args = arguments(argv)
    began = time.time()
    try:
        setup = Setup(args)
        state_nodes = ["vbn", "tap", "ck", "clk_out"]
        for block, instance in (("bdco", "xdco"), ("bias", "xbias"), ("clkbuf", "xbuf"), ("clkgate", "xgate")):
            state_nodes += internal_nodes(setup.subckts, block, instance + ".")
        bias = bias_point(setup)
        band, fine, nominal, measured = tune(setup, bias, state_nodes)
    except (BenchError, dutycycle.MeasureError) as error:
        print(f"error: {error}")
        return 1
    for (b, code), value in sorted(measured.items()):
        print(f"# band {b}, fine {code}: {value / 1e9:.5f} GHz")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_ghz = {1e-9 / nominal['period']:.5f}")
    print(f"duty_nominal_pct = {nominal['duty']:.3f}")

    def one(seed):
        try:
            return seed, seed_run(setup, seed, nominal, band, fine), None
        except (BenchError, dutycycle.MeasureError) as error:
            return seed, None, error

    failed = False
    values = []
    with ThreadPoolExecutor(max_workers=setup.workers) as pool:
        for seed, result, error in pool.map(one, setup.seeds):
            if error is not None:
                print(f"error: seed {seed}: {error}")
                failed = True
                continue
            print(f"# seed {seed}, {result[1]} transistors shifted")
            print(f"duty_pct = {result[0]:.3f}")
            values.append(result[0])
    if len(values) >= 2:
        mean, sigma = dutycycle.statistics(values)
        print(f"duty_mean_pct = {mean:.3f}")
        print(f"duty_sigma_pct = {sigma:.3f}")
        print(f"duty_low_pct = {min(values):.3f}")
        print(f"duty_high_pct = {max(values):.3f}")
    print(f"cpu_min = {setup.cpu / 60:.2f}")
    print(f"iterations = {setup.iterations}")
    if setup.iterations:
        print(f"ms_per_iteration = {1e3 * setup.cpu / setup.iterations:.3f}")
    print(f"wall_min = {(time.time() - began) / 60:.2f}")
    return 1 if failed or len(values) != len(setup.seeds) else 0


if __name__ == "__main__":
    sys.exit(main())
