#!/usr/bin/env python3
"""Clock restorer on the ring: start-up after en, duty cycle, power, tap load and the clamp."""

import argparse
import glob
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "duty"))
sys.path.insert(0, str(ROOT / "bench" / "common"))
import corner as corners  # noqa: E402
import duty  # noqa: E402
import dutycycle  # noqa: E402

# codes near 2.0 and 3.0 GHz at each corner, from the duty bench's band search
CODES = {"tt_0p70v_25c": {"2ghz": (3, 23), "3ghz": (12, 49)},
         "ss_0p665v_125c": {"2ghz": (4, 46), "3ghz": (20, 26)},
         "ff_0p735v_m40c": {"2ghz": (1, 49), "3ghz": (8, 40)}}
SUPPLY_RAMP = 0.2e-9
T_ON = 2e-9
T_OFF = 20e-9
T_STOP = 22e-9
WINDOW = 10
STEP = 2e-12
SETTLED = 0.5


class Bench:
    """The pieces of a duty-bench setup that duty.ngspice needs."""

    def __init__(self, name, folder, at):
        overrides = [part.split("=", 1) for part in at.split(",") if part]
        header = corners.header(name, overrides)
        params = dict(line[len(".param "):].split("=", 1) for line in header.splitlines()
                      if line.startswith(".param "))
        self.vdd = float(params["vdd"])
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "duty_header.spice"
        self.header.write_text(header)
        self.spiceinit = corners.spiceinit()
        self.cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in duty.CELLS)
        self.cpu = 0.0
        self.lock = threading.Lock()


def bands_codes(pattern):
    """Codes near 2.0 and 3.0 GHz from the log of a bands run, the 2 GHz band at mid fine code."""
    paths = glob.glob(pattern)
    if len(paths) != 1:
        raise duty.BenchError(f"{pattern} matches {len(paths)} files, one bands log expected")
    figures = {}
    for line in Path(paths[0]).read_text(errors="replace").splitlines():
        name, _, value = line.partition(" = ")
        if name in ("band_2ghz", "band_3ghz", "fine_word_3ghz"):
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise duty.BenchError(f"{paths[0]}: unreadable {name}") from error
    if len(figures) != 3:
        raise duty.BenchError(f"{paths[0]} lacks band_2ghz, band_3ghz or fine_word_3ghz")
    codes = {"2ghz": (int(figures["band_2ghz"]), 32),
             "3ghz": (int(figures["band_3ghz"]), int(round(figures["fine_word_3ghz"])))}
    if not all(0 <= band <= 31 and 0 <= fine <= 63 for band, fine in codes.values()):
        raise duty.BenchError(f"{paths[0]} gives codes {codes} outside the network")
    return codes


def deck(band, fine, bias):
    levels = duty.code_lines(band, fine)
    lines = ["* clock restorer on the ring", ".include duty_header.spice", ".include cells.spice", ".include bdco.sp", "",
             f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})", f"Vbuf vbuf 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
             "Voff off 0 0"]
    lines += [f"R{name} {'vdd' if high else 'off'} {name} 1k" for name, high in levels.items()]
    lines += [f"Vens ens 0 pwl(0 0 {T_ON:.4g} 0 {T_ON + 20e-12:.4g} {{vdd}} {T_OFF:.4g} {{vdd}} {T_OFF + 20e-12:.4g} 0)",
              "Ren ens en 100", "Rben vdd ben 1k", "Roe vdd oe 1k", "",
              "xbias vdd 0 ben vbn bias",
              "xdco vdd 0 vbn en " + " ".join(duty.LINES[:10]),
              "+ " + " ".join(duty.LINES[10:]) + " tap bdco",
              "Vtap tap tapin 0",
              "xbuf vbuf 0 en tapin ck clkbuf",
              "xgate vdd 0 en ck oe clk_out clkgate",
              f"Cdiv ck 0 {{{duty.DIV_LOAD:.3g}*cfactor}}",
              "Cload clk_out 0 {20f*cfactor}",
              "Cwvbn vbn 0 {cwire*cfactor}", "Cwtap tap 0 {cwire*cfactor}", "Cwck ck 0 {cwire*cfactor}",
              "Cwout clk_out 0 {cwire*cfactor}", "Cwen en 0 {cwire*cfactor}", ""]
    # the bias settles in tens of ns from zero, so it starts at its operating point
    lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in bias.items()))
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3g} {T_STOP:.4g} 0 {STEP:.3g} uic",
              "wrdata waves.txt v(tap) v(en) v(ck) v(xbuf.x) i(vbuf) i(vtap)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(wave, vdd):
    """Figures of one run; raises when a figure can't be taken."""
    time, ck = wave["time"], wave["v(ck)"]
    enable, up = dutycycle.crossings(time, wave["v(en)"], vdd / 2)
    if len(enable) != 2 or not up[0] or up[1]:
        raise dutycycle.MeasureError(f"en crosses vdd/2 {len(enable)} times, one rise and one fall expected")
    on, off = enable
    edges, rising = dutycycle.crossings(time, ck, vdd / 2)
    rises = edges[rising & (edges > on) & (edges < off)]
    if len(rises) < 2 * WINDOW:
        raise dutycycle.MeasureError(f"{len(rises)} rising ck edges while enabled")
    period = float(np.median(np.diff(rises[-WINDOW - 1:])))
    stop = rises[-1]
    start = rises[-WINDOW - 1]
    final, _, _ = dutycycle.duty(time, ck, vdd / 2, start - period / 4, stop + period / 4, period)

    # first period after which every period's duty stays within SETTLED of the final figure
    falls = edges[~rising]
    shares = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        shares.append(100 * (inside[0] - first) / (last - first) if len(inside) == 1 else np.inf)
    shares = np.array(shares)
    outside = np.nonzero(np.abs(shares - final) > SETTLED)[0]
    settle = (rises[outside[-1] + 1] if len(outside) else rises[0]) - on

    window = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(wave["i(vbuf)"][window], time[window]) / (time[window][-1] - time[window][0])
    tap = wave["v(tap)"] - np.mean(wave["v(tap)"][window])
    current = wave["i(vtap)"]
    omega = 2 * np.pi / period
    phasor = np.exp(-1j * omega * time[window])
    admittance = (np.trapezoid(current[window] * phasor, time[window])
                  / np.trapezoid(tap[window] * phasor, time[window]))
    before = time < on
    after = time > off + 0.3e-9
    return {"freq_ghz": 1e-9 / period, "duty_pct": final, "settle_ns": 1e9 * settle, "power_uw": 1e6 * power,
            "tap_load_ff": 1e15 * admittance.imag / omega, "tap_load_us": 1e6 * admittance.real,
            "tap_low_v": float(wave["v(tap)"][window].min()), "tap_high_v": float(wave["v(tap)"][window].max()),
            "off_max_v": float(ck[before & (time > SUPPLY_RAMP * 2)].max()), "rest_max_v": float(ck[after].max())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default all three)")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs" / "local" / "clkbuf")
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15,temp=-40")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    parser.add_argument("--codes-from", help="log of a bands run at the same conditions, a glob matching one file")
    args = parser.parse_args(argv)
    names = args.corner or list(CODES)
    codes = {name: CODES[name] for name in names}
    if args.codes_from:
        if len(names) != 1:
            parser.error("--codes-from takes exactly one --corner")
        try:
            codes[names[0]] = bands_codes(args.codes_from)
        except duty.BenchError as error:
            print(f"error: {error}")
            return 1
    tag = "".join("_" + part.replace("=", "") for part in args.at.split(",") if part)
    cases = [(name, label) for name in names for label in codes[name]]
    benches = {name: Bench(name, args.runs / (name + tag), args.at) for name in names}
    try:
        bias = {name: duty.bias_point(bench) for name, bench in benches.items()}
    except duty.BenchError as error:
        print(f"error: {error}")
        return 1

    def run(case):
        name, label = case
        bench = benches[name]
        band, fine = codes[name][label]
        folder = bench.folder / label
        duty.ngspice(bench, folder, deck(band, fine, bias[name]), bench.cells)
        wave = dutycycle.read_wave(folder / "waves.txt", ["v(ck)", "v(en)", "v(tap)", "i(vbuf)", "i(vtap)"])
        dutycycle.check_stop(wave, T_STOP, folder / "waves.txt")
        return measure(wave, bench.vdd)

    failed = False
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = {case: pool.submit(run, case) for case in cases}
        for (name, label), job in jobs.items():
            try:
                figures = job.result()
            except (duty.BenchError, dutycycle.MeasureError) as error:
                print(f"error: {name} {label}: {error}")
                failed = True
                continue
            print(f"# {name}{tag} {label}, band {codes[name][label][0]} fine {codes[name][label][1]}")
            for key, value in figures.items():
                print(f"{key}_{label} = {value:.5g}")
    print(f"cpu_min = {sum(bench.cpu for bench in benches.values()) / 60:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
