#!/usr/bin/env python3
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import re  # noqa: E402
import sys  # noqa: E402
import zlib  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "model", ROOT / "bench" / "common", ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import detector  # noqa: E402
import measure  # noqa: E402
import zdomain  # noqa: E402
from model import deck  # noqa: E402

BLOCKS = ("pfd", "tdc")

# the tdc's front (start and window chains, every sampler footer, the lead sampler and the first
# stage) is the part of the block that sets the first step, so the run holds only that subcircuit
SUBCIRCUITS = {"pfd": "pfd", "tdc": "tdc_front"}
FRONT_STAGES = 1
FRONT_PORTS = ["p", f"m{FRONT_STAGES + 1}"] + [f"y{k}" for k in range(FRONT_STAGES + 1, deck.TDC_LINES + 1)]
CODES = [f"t{i}" for i in range(FRONT_STAGES)]
PERIOD = detector.PERIOD
FIRST = detector.FIRST
EDGE = detector.EDGE
# the first steps move by less than 0.002 lsb with this step cap between edges instead of the sweep's
STEP = 50e-12
READ_AFTER = detector.READ_AFTER
TIMEOUT = 2400

# fb late, then fb early by the same error, with no warm-up cycle: the first steps move by less than
# 0.005 lsb without one. The tap and window timing depends on the error by a few tenths of a ps, so it
# is timed at 40 ps, inside the sweep's range, where the front reads its full code
ERROR = 40e-12
# the run ends this long after the last read
AFTER_READ = 50e-12
CYCLES = (ERROR, -ERROR)
SIDES = {"late": 0, "early": 1}

# a copy's code may differ from the one its timing predicts where the window's close lies this near a
# tap, because the samplers' own offsets are taken as nominal. Codes further off are listed as misses
# and counted in the figures, since the positions then leave out a sampler offset that large.
CODE_TOLERANCE = 1.5e-12

OPTIONS = ".option reltol=1e-3 chgtol=1e-16 trtol=1"


def copy_name(block, copy):
    return SUBCIRCUITS[block] if copy == 0 else f"{block}_seed{copy}"


def subckt_text(setup, block, name=None):
    """Subcircuit `name` (default the block's own) as the run simulates it: from the signoff netlist, or
    spice/BLOCK.sp."""
    name = name or block
    source = Path(setup.netlist) if setup.netlist is not None else ROOT / "spice" / f"{block}.sp"
    text = source.read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"{source} holds no subcircuit {name}")
    return found.group(0)


def shift(seed, block, device, sigma):
    """Threshold shift of one transistor, drawn from the seed and the block and device names."""
    key = zlib.crc32(f"{block}.{device.lower()}".encode())
    return float(np.random.default_rng([seed, key]).normal(0.0, sigma))


def with_mismatch(text, block, seed, sigma):
    """A renamed copy of one block's subcircuit with delvtrand on every transistor, and the count shifted."""
    lines, count = [], 0
    source = text.splitlines()
    for index, line in enumerate(source):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], copy_name(block, seed), 1)
        elif words and words[0].lower() == ".ends":
            line = f".ends {copy_name(block, seed)}"
        elif words and words[0][0] in "Nn":
            if index + 1 < len(source) and source[index + 1].startswith("+"):
                raise measure.MeasureError(f"{block}: continued device line {words[0]} is not handled")
            line = line.split("$")[0].rstrip() + f" delvtrand={shift(seed, block, words[0], sigma):.6g}"
            count += 1
        lines.append(line)
    if count == 0:
        raise measure.MeasureError(f"{block}: no transistor took a threshold shift")
    return "\n".join(lines) + "\n", count


def node(name, copy):
    return f"{name}_{copy}"


def probes(copy):
    stems = ["ref", "fb", "up", "dn", "p"]
    return [f"v({node(stem, copy)})" for stem in stems] + [f"v(xtdc_{copy}.l{k})" for k in range(1, FRONT_STAGES + 1)]


def read_times():
    return {side: FIRST + index * PERIOD + abs(CYCLES[index]) + READ_AFTER for side, index in SIDES.items()}


def mismatch_deck(setup, folder, seeds, sigma):
    """Every seed's pfd and tdc front side by side, each behind its own reference buffer and fb driver."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ref_points, fb_points = ["0 0"], ["0 0"]
    for index, error in enumerate(CYCLES):
        ref = FIRST + index * PERIOD
        for points, edge in ((ref_points, ref), (fb_points, ref + error)):
            rise = edge - EDGE / 2
            points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {{vdd}}", f"{rise + PERIOD / 2:.12g} {{vdd}}",
                       f"{rise + PERIOD / 2 + EDGE:.12g} 0"]
    stop = max(read_times().values()) + AFTER_READ

    copies, shifted = "", 0
    for seed in seeds:
        for block in BLOCKS:
            text, count = with_mismatch(subckt_text(setup, block, SUBCIRCUITS[block]), block, seed, sigma)
            copies += text
            shifted += count
    (folder / "copies.sp").write_text(copies)

    lines = ["* paltick pfd and tdc, mismatch seeds side by side", f".include {Path(setup.header).resolve()}"]
    lines += deck.block_lines(setup, folder, BLOCKS)
    lines += [f".include {(folder / 'copies.sp').resolve()}"]
    lines += deck.param_lines(setup)
    lines += [
        # the supplies ramp from zero because the dynamic pfd and the latches have no operating point
        "vip vdd 0 pwl(0 0 0.2n {vdd})",
        "vbench vbench 0 pwl(0 0 0.2n {vdd})",
        "vrefsrc refsrc 0 pwl(" + " ".join(ref_points) + ")",
        "vfbsrc fbsrc 0 pwl(" + " ".join(fb_points) + ")",
    ]
    for copy in [0] + list(seeds):
        ref, fb, up, dn = (node(stem, copy) for stem in ("ref", "fb", "up", "dn"))
        outputs = " ".join(node(name, copy) for name in FRONT_PORTS + CODES + ["lead"])
        lines += [
            "",
            f"rref_{copy} refsrc refin_{copy} {{100*rfactor}}",
            f"Nrefp1_{copy} refmid_{copy} refin_{copy} vbench vbench pmos_lvt l=20n nfin=4",
            f"Nrefn1_{copy} refmid_{copy} refin_{copy} 0 0 nmos_lvt l=20n nfin=4",
            f"Nrefp2_{copy} {ref} refmid_{copy} vbench vbench pmos_lvt l=20n nfin=8",
            f"Nrefn2_{copy} {ref} refmid_{copy} 0 0 nmos_lvt l=20n nfin=8",
            f"rfb_{copy} fbsrc fbin_{copy} {{100*rfactor}}",
            f"Nfbp1_{copy} fbmid_{copy} fbin_{copy} vbench vbench pmos_lvt l=20n nfin=1",
            f"Nfbn1_{copy} fbmid_{copy} fbin_{copy} 0 0 nmos_lvt l=20n nfin=1",
            f"Nfbp2_{copy} {fb} fbmid_{copy} vbench vbench pmos_lvt l=20n nfin=2",
            f"Nfbn2_{copy} {fb} fbmid_{copy} 0 0 nmos_lvt l=20n nfin=1",
            f"xpfd_{copy} vdd 0 {ref} {fb} {up} {dn} {copy_name('pfd', copy)}",
            f"xtdc_{copy} vdd 0 {up} {dn} {outputs} {copy_name('tdc', copy)}",
        ]
        lines += [f"Cw{stem}_{copy} {stem}_{copy} 0 {{cwire*cfactor}}"
                  for stem in ("refin", "refmid", "ref", "fbin", "fbmid", "fb", "up", "dn")]

    # codes and lead of every copy at the logic's sampling time of each side
    lines.append("")
    for side, time in read_times().items():
        for copy in [0] + list(seeds):
            for name in CODES + ["lead"]:
                lines.append(f".meas tran {side}_{name}_{copy} find v({node(name, copy)}) at={time:.12g}")

    vectors = ["v(vdd)"] + [probe for copy in [0] + list(seeds) for probe in probes(copy)]
    kept = [f"v({node(name, copy)})" for copy in [0] + list(seeds)
            for name in CODES + ["lead"]]
    # tighter charge and truncation limits: at the defaults a floating stack node stops the run
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", "save " + " ".join(vectors + kept),
              f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g} uic", "rusage all",
              f"wrdata {folder.resolve() / 'wave.txt'} " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, shifted


def measured_levels(log, names):
    text = Path(log).read_text(errors="replace")
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise measure.MeasureError(f"{log}: no measurement for {', '.join(missing[:4])}"
                                   f"{' and more' if len(missing) > 4 else ''}")
    return {name: float(found[name.lower()]) for name in names}


def single(edges, low, high, what):
    chosen = edges[(edges > low) & (edges < high)]
    if len(chosen) != 1:
        raise measure.MeasureError(f"{len(chosen)} edges of {what} between {low:.6g} and {high:.6g} s, one needed")
    return float(chosen[0])


def copy_timing(wave, copy, half):
    """Per side of one copy: set error, tap times less the window, up and dn delays, and the predicted count."""
    time = wave["time"]
    result = {}
    for side, index in SIDES.items():
        nominal = FIRST + index * PERIOD
        ref = single(measure.rising_edges(time, wave[f"v({node('ref', copy)})"], half), nominal - PERIOD / 4,
                     nominal + PERIOD / 4, f"ref of copy {copy}")
        fb = single(measure.rising_edges(time, wave[f"v({node('fb', copy)})"], half), nominal - PERIOD / 4,
                    nominal + PERIOD / 4, f"fb of copy {copy}")
        first, later = min(ref, fb), max(ref, fb)
        up = single(measure.rising_edges(time, wave[f"v({node('up', copy)})"], half), first, first + PERIOD / 3,
                    f"up of copy {copy}")
        dn = single(measure.rising_edges(time, wave[f"v({node('dn', copy)})"], half), first, first + PERIOD / 3,
                    f"dn of copy {copy}")
        close = single(measure.rising_edges(time, -wave[f"v({node('p', copy)})"], -half), later, later + PERIOD / 3,
                       f"the window close of copy {copy}")
        taps = np.array([single(measure.rising_edges(time, wave[f"v(xtdc_{copy}.l{k})"], half), first,
                                first + PERIOD / 3, f"tap {k} of copy {copy}") - first
                         for k in range(1, FRONT_STAGES + 1)])
        result[side] = {"error": fb - ref, "relative": taps - (close - later), "skew": (up - ref) - (dn - fb)}
    return result


def seed_steps(nominal, timings, seeds):
    """Step positions and lead flip of each seed, the nominal steps moved by what the seed's timing moves.

    Copy 0 carries no shift, so its timing is the reference that the nominal sweep's positions belong to.
    Taps past the front move with its last tap, as the stages behind it are run without mismatch.
    """
    reference = timings[0]
    skew = np.mean([reference[side]["skew"] for side in SIDES])
    result = []
    for seed in seeds:
        timing = timings[seed]
        found = {"seed": seed}
        for side in SIDES:
            moved = np.asarray(timing[side]["relative"]) - np.asarray(reference[side]["relative"])
            moved = np.concatenate([moved, np.full(len(nominal[side]) - len(moved), moved[-1])])
            found[side] = [float(value) for value in np.asarray(nominal[side]) + moved]
        found["flip"] = float(nominal["flip"] + np.mean([timing[side]["skew"] for side in SIDES]) - skew)
        result.append(found)
    return result


def check_codes(steps, timings, levels, half):
    """Codes and lead each copy read against those its step positions predict; returns the misses."""
    misses = []
    for found in steps:
        copy = found["seed"]
        for side, sign in (("late", 1), ("early", -1)):
            error = timings[copy][side]["error"]
            read = sum(levels[f"{side}_{name}_{copy}"] > half for name in CODES)
            lead = levels[f"{side}_lead_{copy}"] > half
            positions = np.asarray(found[side])[:len(CODES)]
            predicted = int(np.searchsorted(positions, abs(error), side="right"))
            near = np.min(np.abs(positions - abs(error))) < CODE_TOLERANCE
            if lead != (sign > 0) or (read != predicted and not near):
                misses.append({"seed": copy, "side": side, "read": read, "predicted": predicted, "lead": lead,
                               "error": error, "distance": float(np.min(np.abs(positions - abs(error))))})
    return misses


def settings(header):
    """Seed numbers and threshold sigma: signoff's environment, or the corner's header outside it."""
    if "SIGNOFF_MC_SEEDS" in os.environ:
        count, sigma = os.environ["SIGNOFF_MC_SEEDS"], os.environ.get("SIGNOFF_VT_SIGMA")
    else:
        params = dict(line.split(None, 1)[1].split("=", 1) for line in Path(header).read_text().splitlines()
                      if line.lower().startswith(".param ") and "=" in line)
        count, sigma = params.get("mc_seeds"), params.get("vt_sigma")
    if count is None or sigma is None:
        raise measure.MeasureError(f"no seed count or threshold sigma for the mismatch run ({header})")
    count, sigma = int(float(count)), float(sigma)
    if count < 2 or not sigma > 0:
        raise measure.MeasureError(f"mismatch run needs two seeds or more and a positive sigma, not {count} and {sigma}")
    return list(range(1, count + 1)), sigma


def run(setup, folder, nominal, seeds, sigma):
    """Mismatch run of pfd and tdc: each seed's step positions and lead flip, and the run's cost."""
    if not seeds or 0 in seeds:
        raise ValueError("seeds are numbered from 1; copy 0 is the unshifted reference")
    folder = Path(folder)
    text, stop, shifted = mismatch_deck(setup, folder, seeds, sigma)
    path = deck.run(text, folder, TIMEOUT, "mismatch")
    copies = [0] + list(seeds)
    wave = measure.read_wave(path, ["v(vdd)"] + [probe for copy in copies for probe in probes(copy)])
    measure.check_stop(wave, stop, path)
    half = float(wave["v(vdd)"][-1]) / 2
    timings = {copy: copy_timing(wave, copy, half) for copy in copies}
    for copy in copies:
        for side, sign in (("late", 1), ("early", -1)):
            if sign * timings[copy][side]["error"] <= 0:
                raise measure.MeasureError(f"copy {copy}: the {side} cycle has fb on the wrong side of ref")
    names = [f"{side}_{name}_{copy}" for side in SIDES for copy in copies
             for name in CODES + ["lead"]]
    levels = measured_levels(folder / "mismatch.log", names)
    steps = seed_steps(nominal, timings, seeds)
    misses = check_codes(steps, timings, levels, half)
    for found in steps:
        zdomain.Quantiser(tuple(found["late"]), tuple(found["early"]), found["flip"])
    seconds, points = deck.cost(folder / "mismatch.log")
    iterations = newton_iterations(folder / "mismatch.log")
    return steps, {"misses": misses, "shifted": shifted, "cpu_s": seconds, "timepoints": points,
                   "iterations": iterations, "timings": timings, "vdd": 2 * half}


def newton_iterations(log):
    found = re.search(r"^Transient iterations\s*=\s*(\d+)", Path(log).read_text(errors="replace"), re.MULTILINE)
    return int(found.group(1)) if found else None


def seed_lsb(found):
    return zdomain.Quantiser(tuple(found["late"]), tuple(found["early"]), found["flip"]).lsb


def first_step(found):
    """Mean first step of both signs in the seed's own lsb, the figure the calibrated gain follows."""
    return (found["late"][0] + found["early"][0]) / 2 / seed_lsb(found)


def extremes(steps):
    """The seeds with the smallest and the largest first step."""
    ranked = sorted(steps, key=first_step)
    return {"low": ranked[0], "high": ranked[-1]}


def spread(steps):
    """Mean, sigma, least and largest value of every step position of each sign, and of the lead flip (s)."""
    table = {}
    for side in SIDES:
        positions = np.array([found[side] for found in steps])
        table[side] = [(float(np.mean(column)), float(np.std(column, ddof=1)), float(np.min(column)),
                        float(np.max(column))) for column in positions.T]
    flips = np.array([found["flip"] for found in steps])
    table["flip"] = (float(np.mean(flips)), float(np.std(flips, ddof=1)), float(np.min(flips)), float(np.max(flips)))
    return table


def seed_figures(setup, folder, found, calibrate):
    """Bandwidth and peaking at the extreme seeds, beside the spread of the first step.

    calibrate(blocks, name, vdd) returns the bandwidth (Hz) and peaking (dB) that the loop reaches once
    calibration has scaled its gains with those blocks; name is the folder of its runs.
    """
    seeds, sigma = settings(setup.header)
    steps, record = run(setup, folder, found["steps"], seeds, sigma)
    for miss in record["misses"]:
        print(miss_line(miss), file=sys.stderr)
    firsts = [first_step(found_seed) for found_seed in steps]
    figures = {"tdc_first_mean_lsb": float(np.mean(firsts)), "tdc_first_sigma_lsb": float(np.std(firsts, ddof=1)),
               "tdc_first_min_lsb": min(firsts), "tdc_first_max_lsb": max(firsts),
               "tdc_code_misses": len(record["misses"]),
               "tdc_miss_ps": max([miss["distance"] for miss in record["misses"]], default=0.0) * 1e12}
    results = {}
    for name, chosen in extremes(steps).items():
        figures[f"tdc_first_{name}_seed"] = chosen["seed"]
        response = calibrate({**found, "steps": chosen}, f"seed_{name}", record["vdd"])
        figures[f"seed_{name}_locked"] = int(response is not None)
        if response is None:
            continue
        bandwidth, peaking = response
        figures[f"bw_seed_{name}_mhz"] = bandwidth / 1e6
        figures[f"peaking_seed_{name}_db"] = peaking
        results[name] = (bandwidth, peaking)
    figures["seeds_without_lock"] = len(extremes(steps)) - len(results)
    if results:
        figures["bw_mismatch_min_mhz"] = min(value[0] for value in results.values()) / 1e6
        figures["bw_mismatch_max_mhz"] = max(value[0] for value in results.values()) / 1e6
        figures["peaking_mismatch_db"] = max(value[1] for value in results.values())
    return figures, record


def miss_line(miss):
    """A code that the seed's step positions do not explain: the samplers' own offsets are left out of them."""
    return (f"seed {miss['seed']} {miss['side']}: read {miss['read']}{'' if miss['lead'] else ' lead low'} at "
            f"{miss['error'] * 1e12:+.2f} ps, predicted {miss['predicted']}, {miss['distance'] * 1e12:.2f} ps "
            f"from the nearest step")


def first_steps(steps, lsb):
    """First step of each seed in LSB, the larger of its two sides and the smaller."""
    return [(max(found["late"][0], found["early"][0]) / lsb, min(found["late"][0], found["early"][0]) / lsb)
            for found in steps]


def main(argv=None):
    import corner as corners

    parser = argparse.ArgumentParser(description="pfd and tdc under mismatch, every seed side by side")
    parser.add_argument("corner")
    parser.add_argument("--seeds", type=int, help="seeds 1 to this (default mc_seeds of the corner)")
    parser.add_argument("--run", type=Path, help="run folder (runs/local/mismatch/CORNER)")
    parser.add_argument("--at", default="", help="overrides such as cwire=0.3e-15")
    args = parser.parse_args(argv)
    overrides = [part.split("=", 1) for part in args.at.split(",") if part]
    folder = (args.run or ROOT / "runs" / "local" / "mismatch" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header(args.corner, overrides)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    params = dict(line[len(".param "):].split("=", 1) for line in header.splitlines() if line.startswith(".param "))
    vdd = float(params["vdd"])
    seeds, sigma = settings(folder / "header.spice")
    seeds = seeds[:args.seeds] if args.seeds else seeds
    setup = deck.Setup(header=folder / "header.spice")
    try:
        nominal, _, cost = detector.measure_steps(setup, folder / "tdc", vdd)
        steps, record = run(setup, folder / "seeds", nominal, seeds, sigma)
    except (deck.SimulationError, measure.MeasureError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    lsb = zdomain.Quantiser(tuple(nominal["late"]), tuple(nominal["early"]), nominal["flip"]).lsb
    for found in steps:
        print(f"seed {found['seed']:2d}: first step {found['late'][0] * 1e12:6.2f} ps late, "
              f"{found['early'][0] * 1e12:6.2f} ps early, flip {found['flip'] * 1e12:+6.2f} ps")
    table = spread(steps)
    for side in SIDES:
        for k, (mean, sigma_k, low, high) in enumerate(table[side]):
            print(f"{side} step {k + 1:2d}: nominal {nominal[side][k] * 1e12:7.2f} ps, mean {mean * 1e12:7.2f}, "
                  f"sigma {sigma_k * 1e12:5.2f}, least {low * 1e12:7.2f}, largest {high * 1e12:7.2f}")
    firsts = [first_step(found) for found in steps]
    chosen = extremes(steps)
    print(f"first_step_mean_lsb = {np.mean(firsts):.3f}")
    print(f"first_step_sigma_lsb = {np.std(firsts, ddof=1):.3f}")
    print(f"first_step_min_lsb = {min(firsts):.3f} (seed {chosen['low']['seed']})")
    print(f"first_step_max_lsb = {max(firsts):.3f} (seed {chosen['high']['seed']})")
    print(f"flip_sigma_ps = {table['flip'][1] * 1e12:.3f}")
    firsts = first_steps(steps, lsb)
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"first_step_nominal_lsb = {max(nominal['late'][0], nominal['early'][0]) / lsb:.3f}")
    print(f"first_step_low_lsb = {min(low for _, low in firsts):.3f}")
    print(f"first_step_high_lsb = {max(high for high, _ in firsts):.3f}")
    print(f"flip_low_ps = {min(found['flip'] for found in steps) * 1e12:.3f}")
    print(f"flip_high_ps = {max(found['flip'] for found in steps) * 1e12:.3f}")
    for miss in record["misses"]:
        print(miss_line(miss))
    print(f"code_misses = {len(record['misses'])}")
    print(f"sweep_cpu_s = {cost['cpu_s']:.1f}")
    print(f"mismatch_cpu_s = {record['cpu_s']:.1f}")
    print(f"mismatch_timepoints = {record['timepoints']}")
    print(f"mismatch_iterations = {record['iterations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
