#!/usr/bin/env python3
"""Band coverage, overlap, fine steps and supply pushing of the DCO as the loop biases and loads it."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench" / "common"))
sys.path.insert(0, str(HERE))
import corner as corners  # noqa: E402
import ratio  # noqa: E402
import tuning  # noqa: E402

TEMPLATE = HERE / "bands.sp"
LEAVES = ("btro", "wtrn", "bias", "clkbuf")
TABLES = ROOT / "tests" / "cases" / "tables"

# network weights in fine elements
BASE, COARSE, MEDIUM = 187.5, 336, 42

STEP = 2e-12
SETTLE = 1.0e-9
WINDOW = 1.5e-9
WINDOW_PERIODS = 3
DRIFT = 2e-5
SENSITIVITY = 2.0
BEAT = 1e-4
RUNS = 5
BATCH = 2
PUSH = 10e-3
TIMEOUT = 900
RATIO_TIMEOUT = 120
TARGETS = (2.0e9, 3.0e9)
BENCH_CODES = (0, 63)
TABLE_CODES = (0, 16, 32, 48, 63)

RING = [f"xdco.xring.{kind}{k}" for k in range(1, 6) for kind in "abc"] + [f"xdco.xring.n{k}" for k in range(1, 5)]
RESTORER = ["xbuf.x", "xbuf.y1", "xbuf.y2", "xbuf.o", "ck"]
STATE = RING + ["tap", "xdco.xring.vgnd", "xdco.vreg", "vbn", "xbias.vp",
                "xbuf.p"] + RESTORER + ["ckdiv", "ckgate"]
NETWORK = ["xdco.xnet.vsw", "xdco.xnet.xb"]
VECTORS = ["v(tap)", "v(ck)", "v(xdco.vreg)", "v(xdco.xring.vgnd)", "v(vbn)", "i(vdd)"]
BIAS_NODES = ["vbn", "xbias.vp"] + RESTORER

# typical vreg, frequency and ring ground against the fine elements switched on, for the first runs
TYPICAL = np.array([
    (188, 0.1887, 1.43e+09, 0.0087), (272, 0.2085, 1.774e+09, 0.0121), (356, 0.2250, 2.061e+09, 0.0153),
    (524, 0.2521, 2.528e+09, 0.0214), (692, 0.2743, 2.9e+09, 0.0269), (860, 0.2933, 3.208e+09, 0.0320),
    (1028, 0.3099, 3.471e+09, 0.0367), (1196, 0.3247, 3.698e+09, 0.0411), (1364, 0.3381, 3.897e+09, 0.0452),
    (1552, 0.3517, 4.094e+09, 0.0495)])


FAILURE = re.compile(r"^.*(\b(Error|ERROR|Fatal|FATAL)\b|error:|aborted|[Tt]imestep too small|no such command|"
                     r"is not a valid .* line, ignored|Undefined parameter|Unable to open input file|"
                     r"Too (few|many) parameters for subcircuit).*$", re.MULTILINE)


class BenchError(Exception):
    pass


def units(band, fine):
    coarse, medium = divmod(band, 8)
    return BASE + COARSE * coarse + MEDIUM * medium + fine


def lines(band, fine):
    if not (0 <= band < tuning.BANDS and 0 <= fine <= tuning.FINE_TOP):
        raise BenchError(f"code out of range: band {band}, fine {fine}")
    coarse, medium = divmod(band, 8)
    high = {f"c{k}": k < coarse for k in range(3)}
    high.update({f"m{k}": k < medium for k in range(7)})
    high.update({f"f{k}": k < fine for k in range(tuning.FINE_TOP)})
    return high


class Corner:
    """Header, netlist, supply and run folder of one corner, and every point run there."""

    def __init__(self, folder, header, netlists, vdd, workers=2, sigma=0.0, seeds=0):
        self.folder = Path(folder)
        self.vdd = vdd
        self.sigma = sigma
        self.seeds = list(range(1, seeds + 1))
        self.workers = max(1, min(workers, 2))
        self.results = {}
        self.bias = {}
        self.lock = threading.Lock()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        bdco = self.folder / "bdco.sp"
        bdco.write_text("".join(line for line in (ROOT / "spice" / "bdco.sp").read_text().splitlines(keepends=True)
                                if not line.lstrip().lower().startswith(".include")))
        self.netlist = [Path(path).resolve() for path in netlists] + [bdco.resolve()]
        for path in [self.header] + self.netlist:
            if not path.is_file():
                raise BenchError(f"missing {path}")
        given = [Path(os.environ[name]) / ".spiceinit" for name in ("SPICE_USERINIT_DIR", "SIGNOFF_DIR") if name in os.environ]
        found = [path for path in given if path.is_file()]
        self.spiceinit = found[0].read_text() if found else corners.spiceinit()
        self.cpu = 0.0
        self.iterations = 0

    def prepare(self, folder):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f".include {self.header}\n")
        (folder / "netlist.spice").write_text("".join(f".include {path}\n" for path in self.netlist))
        (folder / ".spiceinit").write_text(self.spiceinit)

    def ngspice(self, folder, deck, timeout=TIMEOUT):
        (folder / "run.sp").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                       stderr=subprocess.STDOUT)
            timer = threading.Timer(timeout, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        seconds = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        text = (folder / "run.log").read_text(errors="replace")
        counted = re.search(r"^Total iterations = (\d+)", text, re.MULTILINE)
        with self.lock:
            self.cpu += seconds
            self.iterations += int(counted.group(1)) if counted else 0
        if code != 0:
            raise BenchError(f"{folder}: ngspice exit code {code}, see run.log")
        failed = FAILURE.search(text)
        if failed:
            raise BenchError(f"{folder}: {failed.group(0).strip()}")
        return text, seconds

    def operating_point(self, dv):
        """Bias and restorer input at their operating point, with the ring's ground path open."""
        if dv in self.bias:
            return self.bias[dv]
        folder = self.folder / f"bias_{dv * 1e3:+.0f}mv"
        self.prepare(folder)
        deck = ["* paltick bias and restorer operating point", ".include header.spice", ".include netlist.spice",
                f".param dv={dv:.6g}", "Vdd vdd 0 {vdd+dv}", "Ren en vdd {100*rfactor}",
                "xbias vdd 0 en vbn bias", "xbuf vdd 0 en tap ck clkbuf",
                "Cwvbn vbn 0 {cwire*cfactor}", "Rtap tap 0 1meg",
                ".control", "set numdgt=12", "op"] + [f"print v({node})" for node in BIAS_NODES] + ["quit", ".endc", ".end"]
        text, _ = self.ngspice(folder, "\n".join(deck) + "\n", 120)
        point = {}
        for node in BIAS_NODES:
            found = re.search(rf"^v\({re.escape(node)}\) = (\S+)$", text, re.MULTILINE)
            if not found:
                raise BenchError(f"{folder}: no operating point for {node}")
            point[node] = float(found.group(1))
        if not 0.1 < point["vbn"] < 1.0:
            raise BenchError(f"bias settled at vbn = {point['vbn']:.4g} V, not started")
        self.bias[dv] = point
        return point

    def start(self, band, fine, dv, known):
        """Initial state and expected frequency of a point, scaled from the nearest of the known points."""
        bias = self.bias[dv]
        weight = units(band, fine)
        done = [(units(b, k), r) for (b, k, d), r in known.items() if d == dv]
        factor = 1.0
        if not done:
            done = [(units(b, k), r) for (b, k, d), r in known.items() if d == 0]
            factor = (self.vdd + dv) / self.vdd
        if not done:
            vreg, freq, ground = (float(np.interp(weight, TYPICAL[:, 0], TYPICAL[:, k])) for k in (1, 2, 3))
            state = {f"xdco.xring.n{k}": (vreg if k % 2 == 0 else 0.0) for k in range(1, 5)}
            state.update({f"xdco.xring.b{k}": vreg for k in range(1, 6)})
            state.update({f"xdco.xring.c{k}": 0.0 for k in range(1, 6)})
            state.update({"tap": 0.0, "xbuf.p": 0.0, "xdco.vreg": vreg, "xdco.xring.vgnd": ground, **bias})
            # tap starts about 0.14 V under its mean, and the coupling capacitor carries about half
            # of that to x
            state["xbuf.x"] = bias["xbuf.x"] - 0.07
            head = self.vdd + dv - 0.01
            return state, {NETWORK[0]: head, NETWORK[1]: head - 0.08 * (head - vreg)}, 0.8 * freq

        # a coarse step changes the network's mix of switch and resistor, so the curve has a kink there
        group = [item for item in done if item[1]["band"] // 8 == band // 8]
        done = group if len(group) >= 3 else done
        near = dict(sorted(done, key=lambda item: (abs(item[0] - weight), item[0]), reverse=True))
        xs = sorted(near, key=lambda x: (abs(x - weight), x))[:4]
        nearest = near[xs[0]]

        # vreg is nearly quadratic in the square root of the network's weight
        def predict(key):
            values = [near[x][key] for x in xs]
            if len(xs) == 1:
                return values[0]
            fit = np.polyfit(np.sqrt(xs), values, min(2, len(xs) - 1))
            return float(np.polyval(fit, np.sqrt(weight)))

        vreg, ground, freq = factor * predict("vreg"), factor * predict("vgnd"), predict("freq")

        # scaled from an instant of the nearest run, so its ripple stays in step with the ring; vbn
        # is carried over too, because a step there settles through the footer gate in tens of ns
        old = nearest["state"]
        scale, lift = vreg / nearest["vreg"], ground / nearest["vgnd"]
        state = {node: old[node] * scale for node in RING + ["tap", "xbuf.p", "xdco.vreg"]}
        state["xdco.xring.vgnd"] = old["xdco.xring.vgnd"] * lift
        state.update({node: old[node] for node in RESTORER + ["ckdiv", "ckgate"]})
        state["xbuf.x"] = old["xbuf.x"] + 0.5 * (state["xbuf.p"] - old["xbuf.p"])
        base = self.bias[nearest["dv"]]
        state.update({node: old[node] + bias[node] - base[node] for node in ("vbn", "xbias.vp")})
        guess = {node: nearest["network"][node] + dv - nearest["dv"] for node in NETWORK}
        return state, guess, 0.95 * freq

    def point_text(self, band, fine, dv, state, guess, stop):
        # guesses on the head and base nodes keep the operating point off a false solution with vsw near
        # ground; guesses on every element node stopped it converging at all
        text = [f".param dv={dv:.6g}"]
        text += [f"R{name} {name} {'vdd' if high else '0'} {{100*rfactor}}" for name, high in lines(band, fine).items()]
        text.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items()))
        text.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()))
        text.append(f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}")
        return "\n".join(text) + "\n"

    def deck(self):
        control = ["let last = length(time) - 1", "print " + " ".join(f"v({node})[last]" for node in STATE + NETWORK)]
        saved = VECTORS + [f"v({node})" for node in STATE + NETWORK if f"v({node})" not in VECTORS]
        text = TEMPLATE.read_text().replace("{vectors}", " ".join(VECTORS)).replace("{saved}", " ".join(saved))
        return text.replace("rusage all\n", "rusage all\n" + "\n".join(control) + "\n")

    def final_state(self, text, folder):
        state = {}
        for node in STATE + NETWORK:
            found = re.search(rf"^v\({re.escape(node)}\)\[last\] = (\S+)$", text, re.MULTILINE)
            if not found:
                raise BenchError(f"{folder}: no final value of {node}")
            state[node] = float(found.group(1))
        return state

    def run(self, band, fine, dv=0.0, known=None):
        """One point, continued from its own final state until its frequency holds."""
        name = f"b{band:02d}_f{fine:02d}" + (f"_{dv * 1e3:+.0f}mv" if dv else "")
        with self.lock:
            known = dict(self.results if known is None else known)
        state, guess, lowest = self.start(band, fine, dv, known)
        settle, seconds, history = SETTLE, 0.0, []
        window = max(WINDOW, (WINDOW_PERIODS + 1.2) / lowest)
        for attempt in range(RUNS):
            folder = self.folder / "runs" / f"{name}_{attempt}"
            self.prepare(folder)
            stop = float(f"{settle + window:.4g}")
            (folder / "point.spice").write_text(self.point_text(band, fine, dv, state, guess, stop))
            text, used = self.ngspice(folder, self.deck())
            seconds += used
            try:
                waves = tuning.read_waves(folder / "waves.txt", stop, ["time"] + VECTORS)
                result = tuning.frequency(waves["time"], waves["v(tap)"], waves["v(ck)"], self.vdd + dv, settle,
                                          WINDOW_PERIODS, waves["v(xdco.vreg)"])
            except tuning.TuningError as error:
                raise BenchError(str(error)) from None
            window_mask = waves["time"] >= settle
            result["vreg"] = result.pop("supply")
            result["vgnd"] = float(waves["v(xdco.xring.vgnd)"][window_mask].mean())
            result["vbn"] = float(waves["v(vbn)"][window_mask].mean())
            result["power"] = float(-(self.vdd + dv) * waves["i(vdd)"][window_mask].mean())
            final = self.final_state(text, folder)
            network = {node: final.pop(node) for node in NETWORK}
            state, guess = final, network
            history.append(result["freq"])
            (folder / "waves.txt").unlink()
            # the period drift carries the step's beat, so settling is judged on vreg, which sets the
            # frequency with a log slope under SENSITIVITY
            if abs(SENSITIVITY * result["supply_drift"]) < DRIFT and abs(result["drift"]) < BEAT:
                break
            settle = 0.0
        else:
            raise BenchError(f"{name}: still moving after {RUNS} runs, vreg drift {result['supply_drift']:.2e}, "
                             f"period drift {result['drift']:.2e}")
        result.update(band=band, fine=fine, dv=dv, cpu_s=seconds, runs=attempt + 1, history=history, state=state,
                      network=network)
        with self.lock:
            self.results[(band, fine, dv)] = result
        (self.folder / "runs" / f"{name}.json").write_text(json.dumps(result, indent=1))
        return result

    def mismatch(self, vreg):
        """Band steps of the network from its element currents with vreg held, nominal and for every seed."""
        if not self.seeds or not self.sigma > 0:
            raise BenchError(f"{len(self.seeds)} mismatch seeds of {self.sigma} V, none to run")
        source = "".join(path.read_text(errors="replace") for path in self.netlist)
        try:
            network = ratio.block(source, "wtrn")
            currents = {}
            for seed in [None] + self.seeds:
                folder = self.folder / "mismatch" / ("nominal" if seed is None else f"seed{seed:02d}")
                self.prepare(folder)
                text, _ = self.ngspice(folder, ratio.deck(network, self.vdd, vreg, seed, self.sigma), RATIO_TIMEOUT)
                currents[seed] = ratio.read_currents(text, seed)
            result = ratio.figures(currents)
        except ratio.RatioError as error:
            raise BenchError(str(error)) from None
        return {"mc_vreg_v": vreg, "mc_sigma_mv": self.sigma * 1e3, **result}

    def measure(self, points):
        """Frequencies at (band, fine) or (band, fine, dv) points, run in batches of two.

        Each batch starts from the points of the batches before it, so the results do not depend
        on which run of a batch ends first.
        """
        points = sorted(((*point, 0.0)[:3] for point in points), key=lambda point: (point[2], units(*point[:2])))
        for dv in sorted({point[2] for point in points}):
            self.operating_point(dv)
        with ThreadPoolExecutor(self.workers) as pool:
            for first in range(0, len(points), BATCH):
                # a batch starts from the points before it alone, also with one worker, where the second
                # run would otherwise see the first
                with self.lock:
                    known = dict(self.results)
                jobs = [pool.submit(self.run, *point, known) for point in points[first:first + BATCH]]
                for job in jobs:
                    job.result()
        return {point if point[2] else point[:2]: self.results[point]["freq"] for point in points}


def grid(codes):
    return [(band, code) for band in range(tuning.BANDS) for code in codes]


def band_figures(freq):
    figures = {"fmin_ghz": freq[(0, 0)] / 1e9, "fmax_ghz": freq[(tuning.BANDS - 1, tuning.FINE_TOP)] / 1e9}
    share, worst = tuning.overlap(freq)
    figures.update(overlap_pct=share, overlap_band=worst)
    for band, step in enumerate(tuning.fine_steps(freq)):
        figures[f"fine_step_mhz_b{band:02d}"] = step / 1e6
    steps = tuning.band_steps(freq)
    for band, step in enumerate(steps):
        figures[f"band_step_codes_b{band:02d}"] = step
    low, high, difference, shared = tuning.step_spread(steps)
    figures.update(band_step_min_codes=low, band_step_max_codes=high, band_step_difference_codes=difference,
                   band_step_difference_band=shared)
    for target in TARGETS:
        band, _ = tuning.band_for(freq, target)
        figures[f"band_{target / 1e9:.0f}ghz"] = band
    return figures


def tune(bench, freq, target):
    """Band and fine word (with fraction) that put the oscillator on target."""
    band, _ = tuning.band_for(freq, target)
    curve = {code: freq[(band, code)] for b, code in freq if b == band}
    for _ in range(RUNS):
        code = tuning.next_code(curve, target)
        if code is None:
            break
        pair = [(band, k) for k in (code, code + 1) if k not in curve]
        curve.update({k: f for (b, k), f in bench.measure(pair).items()})
    else:
        raise BenchError(f"fine word for {target / 1e9:.3f} GHz not bracketed in band {band}")
    word = tuning.word(curve, target)
    below = min(int(word), tuning.FINE_TOP - 1)
    return band, word, curve[below + 1] - curve[below]


def vreg_at(bench, band, word):
    """vreg at a fine word with its fraction, on the line through two adjacent codes run that bracket it."""
    for below in (int(word), int(word) - 1):
        points = [bench.results.get((band, code, 0.0)) for code in (below, below + 1)]
        if below <= word <= below + 1 and None not in points:
            return points[0]["vreg"] + (word - below) * (points[1]["vreg"] - points[0]["vreg"])
    raise BenchError(f"no two adjacent codes run in band {band} bracket fine word {word:.3f}, no vreg for it")


def figures(bench):
    freq = bench.measure(grid(BENCH_CODES))
    result = band_figures(freq)
    band, word, step = tune(bench, freq, 3.0e9)
    result.update(band_3ghz=band, fine_word_3ghz=word, fine_step_3ghz_mhz=step / 1e6)
    code = int(round(word))
    pushed = bench.measure([(band, code, -PUSH / 2), (band, code, PUSH / 2)])
    low, high = pushed[(band, code, -PUSH / 2)], pushed[(band, code, PUSH / 2)]
    result["pushing_code_3ghz"] = code
    result["pushing_mhz_per_mv"] = tuning.pushing(low, high, PUSH) / 1e9
    result.update(bench.mismatch(vreg_at(bench, band, word)))
    return result


def signoff_corner(workers):
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text(errors="replace") if netlist.is_file() else ""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    absent = [leaf for leaf in LEAVES if leaf not in defined]
    if absent:
        raise BenchError(f"{netlist} lacks {', '.join(absent)}; the bench's cell must list every leaf")
    return Corner(folder, os.environ["SIGNOFF_HEADER"], [netlist], float(os.environ["SIGNOFF_VDD"]), workers,
                  float(os.environ["SIGNOFF_VT_SIGMA"]), int(float(os.environ["SIGNOFF_MC_SEEDS"])))


def local_corner(name, at, folder, workers):
    overrides = [part.split("=", 1) for part in at.split(",") if part]
    folder = Path(folder) / (name + "".join("_" + part.replace("=", "") for part in at.split(",") if part))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(name, overrides))
    settings = dict(corners.corners()[name].get("params", {}), **corners.corners()[name])
    settings.update(overrides)
    leaves = [ROOT / "spice" / f"{leaf}.sp" for leaf in LEAVES]
    return Corner(folder / "points", folder / "header.spice", leaves, float(settings["vdd"]), workers,
                  float(settings["vt_sigma"]), int(float(settings["mc_seeds"])))


def report(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of signoff/paltick.limits.toml, outside signoff")
    parser.add_argument("--table", metavar="CORNER", help="write tests/cases/tables/dco_CORNER.csv instead")
    parser.add_argument("--at", default="", help="corner overrides outside signoff, such as cwire=0.3e-15")
    parser.add_argument("--folder", type=Path, default=ROOT / "runs" / "bands")
    parser.add_argument("--mismatch", type=float, metavar="VREG",
                        help="outside signoff, only the network's band steps under mismatch with vreg held at VREG")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("BANDS_WORKERS", "2")),
                        help="ngspice runs at once, 1 or 2 (default $BANDS_WORKERS or 2)")
    args = parser.parse_args(argv)
    if args.workers not in (1, 2):
        parser.error(f"--workers {args.workers}: 1 or 2")
    began = time.time()
    try:
        if "SIGNOFF_DIR" in os.environ:
            if args.corner or args.table or args.at or args.mismatch is not None:
                raise SystemExit("under signoff the corner comes from the environment")
            bench = signoff_corner(args.workers)
        elif args.table or args.corner:
            bench = local_corner(args.table or args.corner, args.at, args.folder, args.workers)
        else:
            raise SystemExit("give --corner or --table outside signoff")

        if args.mismatch is not None:
            if args.table:
                raise SystemExit("give --mismatch with --corner, not --table")
            result = bench.mismatch(args.mismatch)
        elif args.table:
            freq = bench.measure(grid(TABLE_CODES))
            command = f"python3 bench/bands/bands.py --table {args.table}" + (f" --at {args.at}" if args.at else "")
            path = TABLES / f"dco_{args.table}.csv" if not args.at else bench.folder.parent / f"dco_{args.table}.csv"
            path.parent.mkdir(parents=True, exist_ok=True)
            tuning.write_table(path, freq, command)
            result = band_figures(freq)
        else:
            result = figures(bench)
    except (BenchError, tuning.TuningError) as error:
        print(f"bands: {error}", file=sys.stderr)
        return 1
    result["runs"] = len(bench.results)
    result["cpu_minutes"] = bench.cpu / 60
    result["iterations"] = bench.iterations
    if bench.iterations:
        result["ms_per_iteration"] = 1e3 * bench.cpu / bench.iterations
    result["wall_minutes"] = (time.time() - began) / 60
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
